# The model's squarer: a square law with offsets misses the p-well at ss_cold by 46 mV (fixed)

**Run.** `signoff sim signoff/sumwell.toml model --corner ss_cold` (benches/model.py), with the
model's first squarer, Isq = S*ln(1 + exp((G*(x - X0)^2 + I0)/S)), fitted on the squarer's block
run over |x| <= 0.15 V: the fit left 21.6 nA rms (the bench's bound is 3 nA) and, with that bound
lifted to see the sweep, the model missed the extracted p-well channel by 46.3 mV at x = +100 mV
(model_pwell's limit is 15 mV). The same form gave 5.2 mV at tt and 6.3 mV on the n-well.

**Cause.** Not the block run: the squarer's current in the channel, read back from the sweep as
(VOS + A1*x - VPW)/RF, lies within 3 nA of the block run's at every x from -0.08 to +0.13 V.
At ss, -40 C the p-well squarer is not a square law over the range. Below x = -0.03 V its output
stays at 33 to 38 nA: the negative side's input follower runs out of current and J stops
growing. Above x = +0.06 V its output grows linearly, by about 3.3 uA/V: J passes 4*IN, one core
device turns off, and the translinear loop's I1A + I1B - 2*IN = J^2/(8*IN) becomes |J| - 2*IN.
This is the same behaviour that makes eq_pwell miss at ss_cold (signoff/pending).

**Fix.** The model's squarer gains the two ranges that the circuit has, each with its own
parameter from the same block run. The input z = x - X0 passes through each follower's range,
zeff = ZN*tanh(z/ZN) for z < 0 and ZP*tanh(z/ZP) for z > 0. The translinear law is zeff^2 up to
|zeff| = ZS and its tangent 2*ZS*|zeff| - ZS^2 beyond. The fit starts from eight
(ZS, ZN, ZP) triples and keeps the best. At ss_cold it leaves 2.2 nA rms, and model_pwell is
10.6 mV. At ff_hot it is 6.2 mV. At tt, where ZS, ZN and ZP come out far beyond the range, the
law is the plain square.
