# n-well amplifier: 0.3 us settling tail inside the range (zero of XCF under the crossover)

**Failure.** `signoff sim benches/design/amp_nw.toml nw_wake --corner tt`, inside-range case:
after the release transient the input error SM - SP decayed from 15 mV to 1 mV with a time
constant of ~0.37 us while G2A hardly moved; the loop bench gave pm_nw_mid = 98 deg (a phase
lead at the crossover) with the lvt pMOS input pair.

**Cause.** XCF (0.29 pF) across RF (~1 MOhm) puts a zero at ~0.55 MHz, under the 0.7 to 1.1 MHz
crossover; the SM pole it was meant to cancel, (R1 || RF) with the pair's input capacitance
(the two gates in series through the tail, ~0.5 pF), sits near 1.2 to 1.9 MHz. The pole-zero
pair under the crossover settles with the zero's time constant, RF * CF ~ 0.3 us.

**Fix.** XCF 7 x 7 um (~0.1 pF): zero near 1.6 MHz, at the pole. Loop bench
(`signoff sim signoff/sumwell.toml loop --corner tt`): pm_nw_mid 75.7 deg, crossover 0.72 MHz;
the inside wake on the deck fell from 2.03 us to 1.30 us.

**Status.** In cells/sw_amp_nw.spice.
