# Squarer rework: the whole circuit wakes 30 mV high (taken out again)

**Run.** `signoff run signoff/sumwell.toml -j 8` on the tree of commit 3e9424f (the squarer rework
of doc/notes/squarer-offset-sources.md and its neighbours merged with the reworked amplifiers):

- channel (main_tt, main_corners): VPW settles at 0.3817 V against the law's 0.3493 V at tt, 32.3 mV
  (ff_hot 38.2 mV); the last landing's squarers with the same amplifiers gave 15.5 mV at tt;
- wake: in the own-shift and inside-range cases the p-well is still 28.5 and 30.4 mV from its steady
  twin at 3 us (tt), and the n-well's inside case 19.7 mV; so no settling time can be given;
- match: 3 sigma 37.7 mV (p-well) and 31.4 mV (n-well) at 30 seeds, against 96.5 and 97.3 mV before.

The rework's block benches had all been run with the channel enabled from the start (design decks,
eq, match), none from a wake.

**Cause (as far as found).** The rework's follower bias sources are long devices mirrored from their
own diode BQ, fed by a few uA from the nMOS bias NB; while BIAS_EN is low everything is off, and
after BIAS_EN the DUT's BQ node was 0.6 V from its steady twin's at 0.5 us and still 47 mV at 3 us
(a node probe of the wake case, not kept). The squarer's output is wrong while BQ moves, and the
p-well amplifier is left near its forward edge (0.382 V) after the squarer has settled, a state not
yet understood.

**Fix, for now.** The rework is taken out again (the merge stays in the history at 8e1a8fa, with its
notes); the last landing's squarers and networks return, and with them match_pwell and match_nwell
are open again. Next: bias the follower sources from a node that is settled when REL comes (or
start BQ with a kick while BIAS_EN is in its N_BIAS count), and run the wake bench on every squarer
change.
