#!/usr/bin/env python3
"""The datasheet's transfer curves: each well against the sensed shift, with the law.

    python3 doc/plot_curves.py RUN_FOLDER CORNER OUT.png

RUN_FOLDER is the curves bench's run folder (signoff sim signoff/sumwell.toml curves
--corner CORNER --out build/curves_CORNER); the plot's title names that run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12 or len(data) < 10:
        raise SystemExit(f"plot_curves: {path} is not the curves bench's record (12 columns)")
    return {"vpw": data[:, 1], "x": data[:, 3], "eqn": data[:, 5], "vnw": data[:, 7], "y": data[:, 9], "eqp": data[:, 11]}


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    folder, corner, out = Path(argv[1]), argv[2], argv[3]
    d = load(folder / "curves.csv")
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    for ax, shift, well, law, name, rng in ((axes[0], d["x"], d["vpw"], d["eqn"], "VPW", (-0.5, 0.4)),
                                            (axes[1], d["y"], d["vnw"], d["eqp"], "VNW", (1.0, 1.55))):
        keep = np.abs(shift) <= 0.2
        ax.plot(shift[keep] * 1e3, law[keep], "k--", lw=1, label="law, clipped to the range")
        ax.plot(shift[keep] * 1e3, well[keep], "C0", lw=1.5, label=f"{name}, transistors")
        for edge in rng:
            ax.axhline(edge, color="0.7", lw=0.6)
        ax.set_xlabel(("x = Vtn - VTN0" if name == "VPW" else "y = |Vtp| - |Vtp0|") + " (mV)")
        ax.set_ylabel(f"{name} (V)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="best")
    fig.suptitle(f"sumwell DC transfer, schematic, corner {corner} (signoff sim ... curves --corner {corner})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
