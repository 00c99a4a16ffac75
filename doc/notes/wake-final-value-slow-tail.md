# The wake bench took a slow tail for a final value

**Seen.** The first wake run at tt (first-cut amplifiers) gave 2.47 us for the p-well. The
record showed VPW at the 50 pF node still creeping: 0.308 V at 2.35 us, 0.329 V at 3.0 us
(about 30 mV/us), while the same channel in DC (the eq bench at its own shift) sits at
0.353 V. benches/settle.py had taken the mean of the record's last 50 ns as the final value,
so a well 24 mV short of its steady state was counted as settled; the whole-circuit channel
run (main_tt) read 0.328 V for the same reason.

**Cause.** A measurement that defined the final value by the end of its own record, and a
record (3 us) shorter than the slowest settling of the first-cut p-well amplifier.

**Fix.** The wake bench now carries an identical channel pair held enabled from t = 0
(benches/common/steady.spice); its wells are the final values, and settle.py fails a record
whose steady twin moves by more than 1 mV or whose well leaves the 10 mV band less than
0.3 us before the end (tests/test_settle.py has a slow-tail case). With the second-round
amplifiers the tail is gone at tt: final VPW 0.3557 V, settled 2.07 us after EN
(`signoff sim signoff/sumwell.toml wake --corner tt`).
