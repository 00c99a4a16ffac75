# p-well amplifier: forward-limit offset current of the wrong sign

**Failure.** Design deck `benches/design/pw_v3.sp` at tt (`signoff sim benches/design/amp_pw.toml
pw_v3 --corner tt`), references 0.35 V beyond the forward edge: VPW held at 0.610 V at the 50 pF node
and 0.638 V at the pin (pwell_max_v = 0.643 V) instead of 0.385 V.

**Cause.** The forward limiter's pull-up bound was meant to be 20 x (I(XMF2) - 5 uA), so that a 20 uA
tail gives 100 uA at balance and 300 uA fully steered. The 5 uA offset XMLOF was drawn as an nMOS
sink from LD, which adds to the diode's current: the bound was 20 x (I(XMF2) + 5 uA), at least 100 uA
even with XMF2 off, and the limiter never balanced against the 120 uA sink.

**Fix.** XMLOF is a pMOS source from VDDA into LD (gate BIAS, W/L 10/2, 5 uA). With the pair's
degeneration cut from 4 to about 1 kOhm (steeper bound against VPW, so current-ratio errors move the
edge less) the forward edge is 0.3825 / 0.3855 / 0.3905 V at ss_cold / tt / ff_hot (design deck
`benches/design/pw_edge.sp`); with 4 kOhm it was 0.3767 / 0.3851 / 0.3926 V.
