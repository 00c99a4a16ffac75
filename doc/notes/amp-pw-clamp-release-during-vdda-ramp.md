# p-well amplifier: clamp released while VDDA is only partly up

**Failure.** Scratch transient ramp/ramp_*.sp (VDDL and VNEG up, REL_N at
VNEG asking for release, the equation far beyond the forward edge, VDDA ramped 0 -> corner
value in 1.5 us, held 0.5 us, ramped down in 1.5 us): with the first cut's release path the
clamp let go as soon as REL_N reached a pMOS gate, and on the way down VPW reached 0.486 V (tt)
before the clamp came back. A second cut (a g5v0 pMOS detector with its gate at 2/7 VDDL and
four 1 MOhm nodes in series) released at VDDA 1.34 / 1.53 / 1.09 V (tt / ss_cold / ff_hot) but
re-clamped only at 1.08 / 1.31 / 0.77 V, and VPW still peaked at 0.491 / 0.458 / 0.465 V
(decks ramp/ramp3_*.sp, logs ramp4_*.log; ramp/ramp_base_tt.log:
0.473 V at tt with VNEG ramping with VDDA).

**Cause.** The release path conducted at any VDDA above one pMOS threshold; below about 1.3 V
(tt) the reverse limiter's tail and the sink collapse while the floor and the driver still pull
up. The second cut's decision waited on 1 MOhm nodes (DOK, DET, REL, CG in turn, each charging a
gate), about 0.2 us on a falling VDDA, and its threshold was a |Vgs| that moves with the corner.

**Fix.** A VDDA-good comparator that runs from VDDL alone (VDDL is up first): VA = 4/7 VDDA
against 26/40 VDDL (a tap of the VREFF divider), an nMOS pair with its own ~2 uA reference from
VDDL, lvt pMOS loads and a second stage: NG = VDDL whenever VDDA < 1.59 V, VDDA absent included.
RG (VNEG..VDDA) is pulled up only through REL_N = VNEG and NG = 0, and pulled to VNEG actively by
NG or REL_N; CG is driven actively (VDDL / VNEG) as not RG, with the 1 MOhm pull-up kept as the
default. Scratch decks ramp/ramp_v9u_{tt,ss_cold,ff_hot}.sp (VDDA and VNEG 0 ->
corner value in 1.5 us and back, REL asking for release): release at VDDA 1.62 V, re-clamp at
1.54 / 1.55 / 1.53 V; highest VPW 0.380 / 0.367 / 0.386 V at the pin. With XMSLD in place of XMSG2
(amp-pw-clamp-kick-g2.md, the cell in cells/): 0.366 V at tt (rel_v12_tt.sp, which also ramps VDDA
up and down), 0.376 / 0.388 V at ss_cold / ff_hot (ramp_v12_*.sp); whole-circuit range at tt
0.3834 V (`signoff sim signoff/sumwell.toml range --corner tt`, so_range_tt).
