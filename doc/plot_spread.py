#!/usr/bin/env python3
"""The datasheet's spread curve: the ring frequency per process, wells at the rails and on sumwell.

    python3 doc/plot_spread.py RUN_FOLDER OUT.png

RUN_FOLDER is the spread bench's run folder at one supply corner and 125 C (signoff sim
signoff/sumwell.toml spread --corner tt --at temp=125 --out build/plots/spread_tt:
build/plots/spread_tt/spec/spread/tt_temp_125). Its command.log holds the six ring frequencies
that benches/spread.py printed (rails_P_ring_mhz and sumwell_P_ring_mhz for P in ss, tt, ff)
and the ratio; header.spice gives the corner's temperature and supplies. Grouped bars per
process, the typical frequency (tt at the rails) marked, and each spread (ff - ss) / tt; the
ratio is recomputed with benches/spread.py's own function and must equal the printed one to
its last digit, or the log is not the bench's. A missing or garbled log exits non-zero.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "doc"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
import plot_curves  # noqa: E402
import spread  # noqa: E402

LOG = "command.log"
LIMIT = 0.6666       # the specification's spread row
STRETCH = 0.4        # the stretch row


def frequencies(log_text):
    """({'rails': {P: MHz}, 'sumwell': {P: MHz}}, printed ratio) from the bench's log.

    A missing or unparsed figure, or a printed ratio that the six frequencies do not give
    (to its 5 decimals), raises SystemExit.
    """
    names = [f"{kind}_{process}_ring_mhz" for kind in ("rails", "sumwell") for process in spread.PROCESSES] + ["ratio"]
    try:
        values = spread.figures(log_text, names)
        found = {kind: {process: values[f"{kind}_{process}_ring_mhz"] for process in spread.PROCESSES}
                 for kind in ("rails", "sumwell")}
        ratio = spread.spread_ratio(found["sumwell"], found["rails"])
    except spread.SpreadError as error:
        raise SystemExit(f"plot_spread: {error}")
    if abs(ratio - values["ratio"]) > 0.6e-5:
        raise SystemExit(f"plot_spread: the log's frequencies give a ratio of {ratio:.5f}, it printed {values['ratio']:.5f}")
    return found, values["ratio"]


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, out = Path(argv[1]), argv[2]
    for name in (LOG, "header.spice"):
        if not (folder / name).is_file():
            raise SystemExit(f"plot_spread: no {name} in {folder}")
    found, ratio = frequencies((folder / LOG).read_text())
    c = plot_curves.conditions((folder / "header.spice").read_text())
    corner = folder.name.split("_temp_")[0]
    fig, axis = plt.subplots(figsize=(7.6, 4.4), dpi=100)
    place = np.arange(len(spread.PROCESSES))
    width = 0.36
    for offset, kind, color, label in ((-width / 2, "rails", "0.6", "wells at the rails (VPW = VSS, VNW = VDDL)"),
                                       (width / 2, "sumwell", "C0", "wells on sumwell")):
        table = found[kind]
        heights = [table[process] for process in spread.PROCESSES]
        spread_of = (table["ff"] - table["ss"]) / table["tt"]
        axis.bar(place + offset, heights, width, color=color, label=f"{label}: (ff - ss) / tt = {spread_of:.4f}")
        for x, height in zip(place + offset, heights):
            axis.annotate(f"{height:.1f}", (x, height), ha="center", va="bottom", fontsize=7, xytext=(0, 2),
                          textcoords="offset points")
    typical = found["rails"]["tt"]
    axis.axhline(typical, color="k", ls="--", lw=0.9, label=f"typical: tt at the rails, {typical:.1f} MHz")
    axis.set_xticks(place, [f"{process} die" for process in spread.PROCESSES])
    low = min(min(table.values()) for table in found.values())
    high = max(max(table.values()) for table in found.values())
    axis.set_ylim(low * 0.85, high * 1.06)
    axis.set_ylabel("ring frequency (MHz)")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(f"ring of 15 stages at {c['temp']:g} C, VDDL {c['vddl']:g} V; supplies of {corner} (VDDA {c['vdd']:g} V, "
                   f"VNEG {c['vneg']:g} V)\nspread ratio {ratio:.4f} (at most {LIMIT}; stretch {STRETCH})\n"
                   f"(signoff sim signoff/sumwell.toml spread --corner {corner} --at temp=125; p-well core extracted, "
                   f"the rest schematic)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
