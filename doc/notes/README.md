# Design notes

One note for each design failure met while building sumwell: what was seen, its cause and
its fix (or why there is none yet). Decks called scratch decks in these notes (names such as
`ramp/ramp_v9u_tt.sp` or `so_range_tt`) were run outside the project while a block was
designed and are not kept; every figure that stands in the README, the datasheet or
doc/design_review.rst comes from the project's own benches through signoff.
