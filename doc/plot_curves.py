#!/usr/bin/env python3
"""The datasheet's transfer curves: each well against the sensed shift, with the law, and its error.

    python3 doc/plot_curves.py RUN_FOLDER CORNER OUT.png

RUN_FOLDER is the curves bench's run folder (signoff sim signoff/sumwell.toml curves
--corner CORNER --out build/curves_CORNER); its run.sp gives the corner's temperature and
supplies for the title. The upper panels are each well and the law clipped to the output range
(the range edges labelled); the lower ones are the well less that target in mV, with the
specification's 30 mV band.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BAND_MV = 30.0


def load(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_curves: {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 12 or len(data) < 10:
        raise SystemExit(f"plot_curves: {path} is not the curves bench's record (12 columns)")
    return {"vpw": data[:, 1], "x": data[:, 3], "eqn": data[:, 5], "vnw": data[:, 7], "y": data[:, 9], "eqp": data[:, 11]}


def conditions(deck_text):
    """{'temp', 'vdd', 'vneg', 'vddl'} from the run deck's .temp and .param lines; a missing one fails."""
    found = {}
    match = re.search(r"(?im)^\.temp\s+(-?[\d.]+)", deck_text)
    if match:
        found["temp"] = float(match[1])
    for name in ("vdd", "vneg", "vddl"):
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(-?[\d.]+)\s*$", deck_text)
        if match:
            found[name] = float(match[1])
    missing = [name for name in ("temp", "vdd", "vneg", "vddl") if name not in found]
    if missing:
        raise SystemExit(f"plot_curves: the run deck gives no {', '.join(missing)}")
    return found


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    folder, corner, out = Path(argv[1]), argv[2], argv[3]
    d = load(folder / "curves.csv")
    run = folder / "run.sp"
    if not run.is_file():
        raise SystemExit(f"plot_curves: no run deck at {run}")
    c = conditions(run.read_text())
    fig, axes = plt.subplots(2, 2, figsize=(8.0, 5.2), dpi=100, sharex="col",
                             gridspec_kw={"height_ratios": [2, 1]})
    for column, (shift, well, law, name, rng) in enumerate(((d["x"], d["vpw"], d["eqn"], "VPW", (-0.5, 0.4)),
                                                          (d["y"], d["vnw"], d["eqp"], "VNW", (1.0, 1.55)))):
        top, bottom = axes[0, column], axes[1, column]
        keep = np.abs(shift) <= 0.2
        top.plot(shift[keep] * 1e3, law[keep], "k--", lw=1, label="law, clipped to the range")
        top.plot(shift[keep] * 1e3, well[keep], "C0", lw=1.5, label=f"{name}, transistors")
        for edge, label in zip(rng, ("reverse edge" if name == "VPW" else "forward edge",
                                     "forward edge" if name == "VPW" else "reverse edge")):
            top.axhline(edge, color="0.6", lw=0.6)
            top.annotate(f"{label} {edge:g} V", (shift[keep][0] * 1e3, edge), fontsize=6, color="0.4",
                         xytext=(2, 2), textcoords="offset points")
        top.set_ylabel(f"{name} (V)")
        top.grid(alpha=0.3)
        top.legend(fontsize=7, loc="center right" if name == "VPW" else "center left")
        error = (well[keep] - law[keep]) * 1e3
        bottom.plot(shift[keep] * 1e3, error, "C3", lw=1.2)
        bottom.axhspan(-BAND_MV, BAND_MV, color="C2", alpha=0.12, label="+-30 mV (specification)")
        bottom.axhline(0, color="0.6", lw=0.6)
        bottom.set_ylabel(f"{name} - law (mV)")
        bottom.set_xlabel(("x = Vtn - VTN0" if name == "VPW" else "y = |Vtp| - |Vtp0|") + " (mV)")
        bottom.grid(alpha=0.3)
        bottom.legend(fontsize=7, loc="lower left")
    fig.suptitle(f"sumwell DC transfer (p-well core extracted, the rest schematic), corner {corner}: {c['temp']:g} C, VDDA {c['vdd']:g} V, "
                 f"VNEG {c['vneg']:g} V, VDDL {c['vddl']:g} V\n(signoff sim signoff/sumwell.toml curves --corner {corner})",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
