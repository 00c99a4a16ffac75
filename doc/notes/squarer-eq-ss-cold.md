# eq_pwell at ss_cold: 31.4 mV, at the forward limiter, not the squarer (open)

**Run.** `signoff sim signoff/sumwell.toml eq --corner ss_cold` with the reworked squarers and
the 5 mV grid: eq_pwell 31.42 mV against 30 (eq_nwell 22.80 mV). The sweep written out from
the run's own deck (the same netlist with `wrdata` of PWL, TGN, XN in place of the measures)
puts the largest error at x = +95 mV, where the equation asks for the forward edge (0.4 V)
and VPW stops at 0.3695 V; from x = +0.105 to +0.6 V VPW stays at 0.370 to 0.379 V (errors
-30.5 to -20.9 mV). Inside the range (x from -0.075 to +0.075 V) the error is -1.4 to +6.5 mV.
Before the rework: 116.7 mV on the 50 mV grid, 159 mV on the 5 mV grid (L8), from the
squarer's term.

**Cause.** The p-well amplifier's forward limiter (sw_amp_pw, 11/40 of VDDL = 0.385 V
nominal) holds VPW 15 to 30 mV under the 0.4 V target at ss, -40 C; the squarer's term is
within 10 % of the fit from x = 40 mV up at this corner (sq_pw deck).

**Fix.** Not in the squarer: the limiter's edge at ss, -40 C belongs to sw_amp_pw.
