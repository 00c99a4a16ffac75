# Power over the budget after both amplifiers' fixes

**Failure.** `signoff sim signoff/sumwell.toml power --corner tt`: total_mw 1.554 mW (at most
1.5; the row was met at 1.21 mW in the first landing) once the reworked p-well and n-well
amplifiers were merged (each had been measured beside the other's older cell: 1.488 mW for the
n-well's).

**Cause.** Split by block with the design deck `benches/design/power_split.sp`
(`signoff sim benches/design/amp_pw.toml power_split --corner tt`, 1.550 mW in all): sw_amp_nw
646 uW, sw_amp_pw 548 uW (495 uW with the first landing's cell: the forward limiter's tail went
from 10 to 20 uA between VDDA and VNEG for the 2 V/us wake, and the reverse divider's current
rose for its compensation), sense_n 100 uW, the squarers 60 and 64 uW, sense_p 62 uW, sw_bias
54 uW, sw_vddl_ok 14 uW. Reference branches that only set bias levels ran at 20 uA where 10 uA
settles them before the release.

**Fix.** Reference branches halved at the same current density (so every level stays where it
was): sw_amp_nw's NB reference 20 to 10 uA, its pull-up reference NDS 20 to 10 uA (one diode
unit), its G2B preset diode 10 to 5 uA; sw_amp_pw's NB reference 10 to 5 uA. Same deck:
1.503 mW. Then sw_amp_nw's main pair tail 40 to 30 uA (load diodes W/L 11 to 9, Miller
capacitor 7.0 to 6.1 pF: the same GBW) and its fixed pull-up 110 to 100 uA (2.0 V/us up; the
n-well's rising wakes are at most 0.15 V), the G2B preset re-aimed at 105 uA. Same deck:
1.468 mW; the power bench: 1.472 mW. At tt the loop and wake figures of the n-well stay met
(pm_nwell 76.2 deg, pm5_nwell 62.7 deg, wake_nwell 1.28 us).

**Status.** In cells/sw_amp_nw.spice and cells/sw_amp_pw.spice; every row is judged again by
the whole `signoff run`.
