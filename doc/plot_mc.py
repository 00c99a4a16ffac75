#!/usr/bin/env python3
"""The Monte Carlo's histogram: the ring frequency of each die at the rails and with sumwell.

    python3 doc/plot_mc.py DIES.csv OUT.png SOURCE

DIES.csv is the table that benches/mc.py writes in its run folder (model/montecarlo.py's
COLUMNS); SOURCE names the run that made it (the title says it, e.g. "runs/mc.md, make mc,
commit abc1234"). Both distributions share one set of bins; each legend entry gives its sigma, and
the title sigma_reduction.
"""

import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("sumwell_montecarlo", ROOT / "model" / "montecarlo.py")
montecarlo = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(montecarlo)


def plot(dies, out, source):
    rails, sumwell = dies["f_rails_mhz"], dies["f_sumwell_mhz"]
    ratio = montecarlo.sigma_reduction(rails, sumwell)
    low, high = min(rails.min(), sumwell.min()), max(rails.max(), sumwell.max())
    bins = np.linspace(np.floor(low / 5) * 5, np.ceil(high / 5) * 5, 31)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.hist(rails, bins=bins, alpha=0.55, color="tab:gray",
            label=f"wells at the rails, sigma {np.std(rails, ddof=1):.2f} MHz")
    ax.hist(sumwell, bins=bins, alpha=0.65, color="tab:blue",
            label=f"wells on sumwell (model), sigma {np.std(sumwell, ddof=1):.2f} MHz")
    ax.set_xlabel("ring frequency at 125 C, VDDL 1.4 V (MHz, ring fit)")
    ax.set_ylabel("dies")
    ax.set_title(f"{rails.size} dies: sigma_reduction {ratio:.2f}  ({source})", fontsize=9)
    ax.legend(fontsize=8, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        dies = montecarlo.read_dies(Path(args[0]))
    except montecarlo.McError as error:
        print(f"plot_mc: error: {error}", file=sys.stderr)
        return 1
    plot(dies, args[1], args[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
