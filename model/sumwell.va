// sumwell: behavioural model of the body-bias generator, for planning a processor (use case 6).
// Compiled by OpenVAF (continuous-time only: no cross, timer, transition, idtmod or absdelay).
// Ports are the top's analog pins (EN is taken as a level between VSS and VDDL), so an instance
// drops into a bench in place of the transistors of cells/sumwell.spice.
//
// Each well, written as the circuit computes it (README, block diagram):
//
//   x    = VSN - V(VTN0)                                   die's nMOS shift as the sensor reads it
//   z    = x - X0                                          squarer's input, offset X0
//   zeff = ZN*tanh(z/ZN) (z < 0), ZP*tanh(z/ZP) (z > 0)    each input follower's current range
//   T    = zeff^2 for |zeff| <= ZS, 2*ZS*|zeff| - ZS^2     translinear loop, then one core device off
//   Isq  = S * ln(1 + exp((G*T + I0) / S))                 gain G, output offset I0; the output
//                                                          diode passes no negative current
//   u    = VOS + A1*x - RF*Isq                             summing amplifier and its network
//   VPW* = u - KH*ln(1 + exp((u - HI)/KH)) + KL*ln(1 + exp((LO - u)/KL))   window limiter, knees KL, KH
//   dV/dt = SR * tanh((VPW* - V) / (SR*TAU))               slew SR, then first order with TAU
//   VPW  = V through ROUT                                  (the pin's load sees ROUT)
//
// and the n-well's mirror, referred to VDDL:
//
//   y    = V(VTP0) - (V(VDDL) - VSG)                       VSP = VDDL - VSG, y = VTP0 - VSP
//   u    = VOS - A1*y + RF*Isq(y)                          (VNW - VDDL before the limiter)
//   VNW* = VDDL + limiter(u; LO, HI, KL, KH)
//
// Every parameter comes from block runs at one corner (benches/model.py writes them):
// VSN/VSG from the sensor and its bias leg, A1 and RF from the network's resistors, G, X0, I0, S
// from the squarer alone, VOS, LO, HI, KL, KH from the amplifier with its network, ROUT from a load
// step, SR and TAU from an input step. While EN is low, or for TREL after it rises (the sequencer's
// count at its clock), both wells are clamped: VPW to VSS, VNW to VDDL.

`include "constants.vams"
`include "disciplines.vams"

module sumwell(VDDA, VSS, VNEG, VDDL, EN, IBIAS, VTN0, VTP0, VPW, VNW);
    inout VDDA, VSS, VNEG, VDDL, EN, IBIAS, VTN0, VTP0, VPW, VNW;
    electrical VDDA, VSS, VNEG, VDDL, EN, IBIAS, VTN0, VTP0, VPW, VNW;
    electrical pww, nww, enf;

    // p-well channel
    parameter real pw_vs = 0.52;            // VSN: sensor output at its 10 uA leg (V)
    parameter real pw_a1 = 5.567;           // RF/R1 of sw_net_pw
    parameter real pw_rf = 1.1e6 from (0:inf);     // RF (ohm)
    parameter real pw_g = 1e-5;             // squarer gain (A/V^2)
    parameter real pw_x0 = 0;               // squarer input offset (V)
    parameter real pw_i0 = 0;               // squarer output offset (A)
    parameter real pw_s = 1e-9 from (0:inf);       // softplus scale of the output diode (A)
    parameter real pw_zs = 1 from (0:inf);         // translinear range (V of x)
    parameter real pw_zn = 1 from (0:inf);         // input follower range, x below X0 (V)
    parameter real pw_zp = 1 from (0:inf);         // input follower range, x above X0 (V)
    parameter real pw_vos = 0;              // amplifier's output offset (V)
    parameter real pw_lo = -0.516;          // reverse edge (V)
    parameter real pw_hi = 0.385;           // forward edge (V)
    parameter real pw_kl = 0.005 from (0:inf);     // knee of the reverse edge (V)
    parameter real pw_kh = 0.005 from (0:inf);     // knee of the forward edge (V)
    parameter real pw_rout = 10 from (0:inf);      // closed-loop output resistance (ohm)
    parameter real pw_sr = 2e6 from (0:inf);       // slew rate (V/s)
    parameter real pw_tau = 1e-7 from (0:inf);     // small-signal time constant (s)
    // n-well channel (edges and offset referred to VDDL)
    parameter real nw_vs = 0.62;            // VSG: VDDL - VSP (V)
    parameter real nw_a1 = 5.094;
    parameter real nw_rf = 1.0e6 from (0:inf);
    parameter real nw_g = 1e-5;
    parameter real nw_x0 = 0;
    parameter real nw_i0 = 0;
    parameter real nw_s = 1e-9 from (0:inf);
    parameter real nw_zs = 1 from (0:inf);
    parameter real nw_zn = 1 from (0:inf);
    parameter real nw_zp = 1 from (0:inf);
    parameter real nw_vos = 0;
    parameter real nw_lo = -0.385;          // forward edge, VNW - VDDL (V)
    parameter real nw_hi = 0.165;           // reverse edge, VNW - VDDL (V)
    parameter real nw_kl = 0.005 from (0:inf);
    parameter real nw_kh = 0.005 from (0:inf);
    parameter real nw_rout = 10 from (0:inf);
    parameter real nw_sr = 2e6 from (0:inf);
    parameter real nw_tau = 1e-7 from (0:inf);
    // bias pin and release
    parameter real ribias = 50e3 from (0:inf);     // IBIAS pin's DC resistance to VSS (ohm)
    parameter real trel = 4e-7 from (0:inf);       // EN to release (s)

    real x, y, isq_p, isq_n, u_p, u_n, t_p, t_n, en;

    // softplus, written so that neither branch overflows
    analog function real softplus;
        input z;
        real z;
        begin
            softplus = max(z, 0.0) + ln(1.0 + exp(-abs(z)));
        end
    endfunction

    // the squarer of one well, from its input x (V) to its output current (A)
    analog function real square;
        input x, g, x0, i0, s, zs, zn, zp;
        real x, g, x0, i0, s, zs, zn, zp;
        real z, zeff, a, tl;
        begin
            z = x - x0;
            if (z < 0.0)
                zeff = zn * tanh(z / zn);
            else
                zeff = zp * tanh(z / zp);
            a = abs(zeff);
            if (a <= zs)
                tl = zeff * zeff;
            else
                tl = 2.0 * zs * a - zs * zs;
            square = s * softplus((g * tl + i0) / s);
        end
    endfunction

    analog function real limiter;
        input u, lo, hi, kl, kh;
        real u, lo, hi, kl, kh;
        begin
            limiter = u - kh * softplus((u - hi) / kh) + kl * softplus((lo - u) / kl);
        end
    endfunction

    analog begin
        // release: EN (0..VDDL) through a first-order lag whose half-way time is TREL
        I(enf, VSS) <+ trel / ln(2.0) * ddt(V(enf, VSS)) + V(enf, VSS) - V(EN, VSS) / max(V(VDDL, VSS), 0.1);
        en = 0.5 * (1.0 + tanh((V(enf, VSS) - 0.5) / 0.02));

        x = pw_vs - V(VTN0, VSS);
        isq_p = square(x, pw_g, pw_x0, pw_i0, pw_s, pw_zs, pw_zn, pw_zp);
        u_p = pw_vos + pw_a1 * x - pw_rf * isq_p;
        t_p = en * limiter(u_p, pw_lo, pw_hi, pw_kl, pw_kh);

        y = V(VTP0, VSS) - (V(VDDL, VSS) - nw_vs);
        isq_n = square(y, nw_g, nw_x0, nw_i0, nw_s, nw_zs, nw_zn, nw_zp);
        u_n = nw_vos - nw_a1 * y + nw_rf * isq_n;
        t_n = en * limiter(u_n, nw_lo, nw_hi, nw_kl, nw_kh);

        // Each well's output V = T - SR*TAU*w, where w is its error in units of SR*TAU:
        //   TAU*dw/dt = (dT/dt)/SR - tanh(w)   <=>   dV/dt = SR*tanh((T - V)/(SR*TAU))
        // slew SR for a large error, first order with TAU for a small one; in DC w = 0, V = T
        // (written in w so that the operating point starts at its own solution).
        t_n = V(VDDL, VSS) + t_n;
        I(pww, VSS) <+ pw_tau * ddt(V(pww, VSS)) - ddt(t_p) / pw_sr + tanh(V(pww, VSS));
        I(nww, VSS) <+ nw_tau * ddt(V(nww, VSS)) - ddt(t_n) / nw_sr + tanh(V(nww, VSS));
        I(VPW, VSS) <+ (V(VPW, VSS) - (t_p - pw_sr * pw_tau * V(pww, VSS))) / pw_rout;
        I(VNW, VSS) <+ (V(VNW, VSS) - (t_n - nw_sr * nw_tau * V(nww, VSS))) / nw_rout;

        // the bias pin's load; the references, supplies and EN draw no current
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / ribias;
    end
endmodule
