#!/usr/bin/env python3
"""The datasheet's wake curve: VPW and VNW at the 50 pF nodes against time from EN.

    python3 doc/plot_wake.py RUN_FOLDER OUT.png

RUN_FOLDER is the wake bench's run folder at one corner (signoff sim signoff/sumwell.toml wake
--corner tt --out build/plots/wake_tt: build/plots/wake_tt/spec/wake/tt). The curve is the
bench's own case, wake_1.csv (the references at the fit's nominal values: the corner's own Vt
shift), with the steady twin's value as the final value, the 10 mV band about it, the 2 us limit
and each well's settling time, taken by benches/settle.py's own functions from the same record.
The run deck (run.sp) gives the corner's temperature and supplies for the title. A missing or
garbled record, or a well not seen to settle, exits non-zero.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "doc"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
import plot_curves  # noqa: E402
import settle  # noqa: E402

T_EN = 100e-9        # EN rises at 100 ns in benches/wake.sp
TOL = 0.01           # the specification's 10 mV band
LIMIT_US = 2.0       # the specification's 2 us
RECORD = "wake_1.csv"


def wake(path):
    """{'t_us', 'vpw', 'vnw', 'pw_final', 'nw_final', 'pw_settle_us', 'nw_settle_us'} from a wake record.

    t_us is time from EN; the finals are the steady twins' values; a garbled record or a
    well that does not settle within the record raises SystemExit.
    """
    try:
        data = settle.read_record(str(path), columns=8)
        found = {"t_us": (data[:, 0] - T_EN) * 1e6, "vpw": data[:, 1], "vnw": data[:, 3]}
        for well, column, twin in (("pw", 1, 5), ("nw", 3, 7)):
            final = settle.steady_value(data[:, twin])
            found[f"{well}_final"] = final
            found[f"{well}_settle_us"] = settle.settle_time(data[:, 0], data[:, column], T_EN, final, TOL) * 1e6
    except settle.SettleError as error:
        raise SystemExit(f"plot_wake: {path}: {error}")
    return found


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, out = Path(argv[1]), argv[2]
    w = wake(folder / RECORD)
    run = folder / "run.sp"
    if not run.is_file():
        raise SystemExit(f"plot_wake: no run deck at {run}")
    c = plot_curves.conditions(run.read_text())
    corner = folder.name
    fig, axes = plt.subplots(2, 1, figsize=(7.0, 5.4), dpi=100, sharex=True)
    for axis, name, trace, final, settled in ((axes[0], "VPW", w["vpw"], w["pw_final"], w["pw_settle_us"]),
                                              (axes[1], "VNW", w["vnw"], w["nw_final"], w["nw_settle_us"])):
        axis.plot(w["t_us"], trace, "C0", lw=1.3, label=f"{name} at the 50 pF node")
        axis.axhline(final, color="k", ls="--", lw=0.8, label=f"final value {final:.4f} V (steady twin)")
        axis.axhspan(final - TOL, final + TOL, color="C2", alpha=0.18, label="+-10 mV (specification)")
        axis.axvline(LIMIT_US, color="C3", lw=1.0, label="2 us limit")
        axis.axvline(settled, color="C1", ls=":", lw=1.2)
        axis.text(settled + 0.03, 0.5, f"within 10 mV\nfrom {settled:.2f} us", fontsize=7, color="C1",
                  transform=axis.get_xaxis_transform())
        axis.set_ylabel(f"{name} (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    axes[1].set_xlabel("time from EN rising (us)")
    axes[1].set_xlim(w["t_us"][0], w["t_us"][-1])
    fig.suptitle(f"sumwell wake from EN, corner {corner}: {c['temp']:g} C, VDDA {c['vdd']:g} V, VNEG {c['vneg']:g} V, "
                 f"VDDL {c['vddl']:g} V, own Vt shift, 1 kOhm + 50 pF\n(signoff sim signoff/sumwell.toml wake --corner {corner}; "
                 f"record {RECORD}; p-well core extracted, the rest schematic)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
