# p-well amplifier: reverse edge moved with VNEG

**Failure.** eq bench, ff_hot (VNEG -0.84 V): VPW held at -0.546 V where the equation asked
beyond the reverse edge, 46 mV past -0.5 V (eq.pwell_err_mv = 46.3); at ss_cold it held at
-0.486 V, short of the -0.5 V that the range row needs.

**Cause.** The reverse limiter compared SENSE with 2/3 of VNEG, so the edge followed the VNEG
supply (+-5 %) one for one with two thirds of its tolerance.

**Fix.** The pair compares DS, a tap of a divider from SENSE to VDDL (7 : 18 units of
res_high_po, with a capacitor across each part so DS adds no pole), with VSS: the edge is a
fixed fraction of VDDL and independent of VNEG. Reverse edge now -0.5155 V (tt), -0.507 V
(ss_cold), -0.5165 V (ff_hot) (scratch decks dc/v4_*.sp).
