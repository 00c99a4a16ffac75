# Design notes

One note for each design failure met while building sumwell: what was seen, its cause and
its fix (or why there is none yet). Since the second round of the corners, each figure in a
note comes from a committed deck: the project's benches (`signoff sim signoff/sumwell.toml
BENCH --corner C`) or a block's design deck in `benches/design/` (`signoff sim
benches/design/BLOCK.toml NAME --corner C`; those configurations include the project's and
add decks that no row judges). Older notes name scratch decks (such as
`ramp/ramp_v9u_tt.sp` or `so_range_tt`) that were run outside the project and are not kept:
their figures are history, and none of them stands in the README, the datasheet or
doc/design_review.rst, whose figures come from the project's own benches through signoff.
