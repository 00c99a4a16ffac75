#!/usr/bin/env python3
"""The datasheet's loop curves: loop gain and phase of each well amplifier.

    python3 doc/plot_loop.py RUN_FOLDER OUT.png

RUN_FOLDER is the loop bench's run folder at one corner (signoff sim signoff/sumwell.toml loop
--corner tt --out build/plots/loop_tt: build/plots/loop_tt/spec/loop/tt). Its record
loop_ac.csv holds, for the mid-range point of each well (the sensed shift at +50 mV, 1 kOhm then
50 pF), v(OUT) with the loop broken at the amplifier's output: magnitude in dB and phase in
radians, p-well then n-well. The loop gain is T = -v(OUT) (benches/loop.sp), so |T| is the
magnitude and the phase of T is that of v(OUT) less 180 degrees. The crossover is where |T|
first falls through 0 dB, the phase margin 180 degrees plus the phase of T there. The run's
log (run.log) prints the bench's own crossover and margin of the same points (gbw_pw_mid_hz,
pm_pw_mid, gbw_nw_mid_hz, pm_nw_mid): the curves must agree with them (1 degree, 2 %), or the
record is not the one that they were measured on. A missing or garbled record exits non-zero.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "doc") not in sys.path:
    sys.path.insert(0, str(ROOT / "doc"))
import plot_curves  # noqa: E402

RECORD = "loop_ac.csv"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PM_TOLERANCE_DEG = 1.0
FC_TOLERANCE = 0.02
SHOWN_HZ = 1e8       # above this the record shows only the break's feedthrough


def load(path):
    """{'f', 'pw_db', 'pw_rad', 'nw_db', 'nw_rad'} from the loop record; a garbled one raises SystemExit."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_loop: {path}: {error}")
    if data.shape[1] != 8 or len(data) < 20:
        raise SystemExit(f"plot_loop: {path} is not the loop bench's record (8 columns, at least 20 rows)")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"plot_loop: {path} holds a value that is not finite")
    f = data[:, 0]
    if not all(np.array_equal(f, data[:, column]) for column in (2, 4, 6)) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise SystemExit(f"plot_loop: {path}: the frequencies are not one rising scale")
    return {"f": f, "pw_db": data[:, 1], "pw_rad": data[:, 3], "nw_db": data[:, 5], "nw_rad": data[:, 7]}


def loop_phase_deg(out_rad):
    """Phase of T = -v(OUT) in degrees, unwrapped, its lowest-frequency value in (-180, 180]."""
    phase = np.degrees(np.unwrap(np.asarray(out_rad, float))) - 180.0
    shift = 360.0 * np.ceil((phase[0] - 180.0) / 360.0)
    return phase - shift


def crossover(f, mag_db, phase_deg):
    """(crossover Hz, phase margin deg): where |T| first falls through 0 dB (interpolated in log f);
    a loop whose gain never crosses 0 dB, or starts below it, raises SystemExit."""
    mag_db, phase_deg = np.asarray(mag_db, float), np.asarray(phase_deg, float)
    if mag_db[0] <= 0:
        raise SystemExit("plot_loop: the loop gain starts below 0 dB: no crossover to mark")
    below = np.nonzero(mag_db <= 0)[0]
    if not below.size:
        raise SystemExit("plot_loop: the loop gain never falls through 0 dB in the record")
    k = below[0]
    share = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k])
    lf = np.log10(f[k - 1]) + share * (np.log10(f[k]) - np.log10(f[k - 1]))
    phase = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
    return float(10 ** lf), float(180.0 + phase)


def bench_figures(log_text):
    """The bench's own crossover and margin of the mid-range points from its log; a missing one raises SystemExit."""
    found = {}
    for name in ("gbw_pw_mid_hz", "pm_pw_mid", "gbw_nw_mid_hz", "pm_nw_mid"):
        match = re.search(rf"(?m)^{name}\s*=\s*({NUMBER})(?:\s|$)", log_text)
        if not match:
            raise SystemExit(f"plot_loop: the run log gives no {name}")
        found[name] = float(match[1])
    return found


def agree(name, fc, pm, bench_fc, bench_pm):
    """The curve's crossover and margin against the bench's; a disagreement raises SystemExit."""
    if abs(pm - bench_pm) > PM_TOLERANCE_DEG or abs(fc / bench_fc - 1) > FC_TOLERANCE:
        raise SystemExit(f"plot_loop: {name}: the record gives {fc:.4g} Hz and {pm:.2f} deg, the bench printed "
                         f"{bench_fc:.4g} Hz and {bench_pm:.2f} deg: the record is not the bench's")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, out = Path(argv[1]), argv[2]
    d = load(folder / RECORD)
    for name in ("run.sp", "run.log"):
        if not (folder / name).is_file():
            raise SystemExit(f"plot_loop: no {name} in {folder}")
    c = plot_curves.conditions((folder / "run.sp").read_text())
    bench = bench_figures((folder / "run.log").read_text())
    corner = folder.name
    keep = d["f"] <= SHOWN_HZ
    fig, axes = plt.subplots(2, 1, figsize=(7.0, 5.6), dpi=100, sharex=True)
    for well, label, color, key in (("pw", "p-well (sw_amp_pw)", "C0", "pw"),
                                    ("nw", "n-well (sw_amp_nw)", "C1", "nw")):
        phase = loop_phase_deg(d[f"{well}_rad"])
        fc, pm = crossover(d["f"], d[f"{well}_db"], phase)
        agree(label, fc, pm, bench[f"gbw_{key}_mid_hz"], bench[f"pm_{key}_mid"])
        dc = d[f"{well}_db"][0]
        axes[0].semilogx(d["f"][keep], d[f"{well}_db"][keep], color=color, lw=1.4,
                         label=f"{label}: {dc:.1f} dB at {d['f'][0]:g} Hz, crossover {fc / 1e3:.0f} kHz")
        axes[1].semilogx(d["f"][keep], phase[keep], color=color, lw=1.4, label=f"{label}: phase margin {pm:.1f} deg")
        axes[0].plot([fc], [0], "o", color=color, ms=5)
        axes[1].plot([fc], [pm - 180.0], "o", color=color, ms=5)
        axes[1].annotate("", (fc, -180.0), (fc, pm - 180.0), arrowprops={"arrowstyle": "<->", "color": color, "lw": 0.8})
        axes[1].axvline(fc, color=color, lw=0.5, ls=":")
        axes[0].axvline(fc, color=color, lw=0.5, ls=":")
    axes[0].axhline(0, color="0.4", lw=0.7)
    axes[1].axhline(-180, color="0.4", lw=0.7)
    axes[1].axhline(-130, color="C3", lw=0.8, ls="--", label="50 deg margin (specification)")
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    fig.suptitle(f"sumwell loop gain T, corner {corner}: {c['temp']:g} C, VDDA {c['vdd']:g} V, VNEG {c['vneg']:g} V, "
                 f"VDDL {c['vddl']:g} V; shift +50 mV, 1 kOhm + 50 pF\nloop broken at each amplifier's output; "
                 f"p-well core extracted, the rest schematic\n(signoff sim signoff/sumwell.toml loop --corner {corner}; "
                 f"record {RECORD})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
