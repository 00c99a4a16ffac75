# The model bench's squarer fit overflowed at ff_hot

**Seen.** After sw_bias gained its off hold (doc/notes/seq-reset-bias-before-clamp.md), the CI run
of commit 6a65e69 gave no model_pwell figure at ff_hot and no mc_stretch figure: benches/model.py
and benches/mc.py stopped with `OverflowError: math range error` in model/params.py's fit_squarer,
on the n-well squarer's block run at ff_hot (`signoff sim signoff/sumwell.toml model --corner
ff_hot`, record square_nw/square.csv).

**Cause.** The fit searches the input followers' ranges ZN and ZP as logarithms. At ff_hot the
n-well squarer's record does not bound ZN (the follower never limits inside the span: the datasheet
of commit 673c631 printed ZN = 3.9e53 mV there), so the search from one of the eight starts walked
its logarithm past 709, where exp overflows, and the exception ended the whole fit. The new
devices in sw_bias leave its operating point as it was; they moved the block run's currents by
leakage only, enough to send that one start past the edge.

**Fix.** A start whose search overflows is dropped; the best of the others is kept, and the fit
fails, as before, when no start is left (tests/test_model_params.py: a start made to overflow still
gives the known answer; every start overflowing is refused). Where no start overflowed, the result
is the same as before. The same run then gives model_pwell 6.177 mV at ff_hot (6.18 before the
hold) and mc_stretch 1.5121 (1.512): `signoff sim signoff/sumwell.toml model --corner ff_hot`,
`signoff sim signoff/sumwell.toml mc`.
