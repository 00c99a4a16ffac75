# Kit: pfet_01v8 at L 8 to 20 um, W 1 to 3 um does not load at ss

**Failure.** A characterisation deck with a pfet_01v8 of W = 1 um, L = 8 um stopped at ss
(any temperature) with "Fatal: Pclm = -0.00876203 is not positive" for
`pshort_model.25`; ngspice then aborted the DC sweep and kept no vectors (a later script
read stale data files from the tt run before this was seen).

**Cause.** Bin 25 of the kit's pfet_01v8 (lmin 8 um, lmax 20.2 um, wmin 1 um, wmax 3 um)
has a negative PCLM at the ss corner.

**Fix.** The squarers use no pfet_01v8 in that bin (their pfets are L <= 4 um). Scratch
scripts delete old outputs before each run and check the log for "Fatal".
