# Curves

Written by `make plots` (Makefile) on 2026-12-24, tree of commit 612328e, with uncommitted changes:
each picture in doc/img/ from its bench's run (the drawn p-well core as its extraction, the rest schematic).

| picture | run | script |
|---|---|---|
| transfer_tt.png | `signoff sim signoff/sumwell.toml curves --corner tt` | doc/plot_curves.py |
| transfer_ss_cold.png | `signoff sim signoff/sumwell.toml curves --corner ss_cold` | doc/plot_curves.py |
| transfer_ff_hot.png | `signoff sim signoff/sumwell.toml curves --corner ff_hot` | doc/plot_curves.py |
| wake_tt.png | `signoff sim signoff/sumwell.toml wake --corner tt` (record wake_1.csv) | doc/plot_wake.py |
| loop_tt.png | `signoff sim signoff/sumwell.toml loop --corner tt` (record loop_ac.csv) | doc/plot_loop.py |
| spread_tt.png | `signoff sim signoff/sumwell.toml spread --corner tt --at temp=125` (command.log) | doc/plot_spread.py |
