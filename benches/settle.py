#!/usr/bin/env python3
"""Settling time of the wells after EN, from the wake bench's records.

    python3 benches/settle.py wake_1.csv [wake_2.csv ...] [--names own,inside,reverse]
                              [--t-en 100e-9] [--tol 0.01] [--window 50e-9]

Each record (ngspice wrdata) holds time and value pairs: VPW, VNW at the 50 pF nodes, then
the same wells of an identical channel pair held enabled from the start (the steady
state). Each well's final value is its steady twin's mean over the record (which must
stay within 1 mV of itself: a steady state that moves is an error); its settling time is
the last instant at which it lay more than `tol` from that value, less the time of EN's
rising edge. A well that leaves the band less than 0.3 us before the record ends has
not been seen to settle: that is an error, never a figure. Prints each case's
pwell_settle_us_NAME and nwell_settle_us_NAME, then pwell_settle_us and nwell_settle_us,
the slowest case of each well. Reads $SIGNOFF_DIR/FILE when the environment gives a run folder.
"""

import argparse
import os
import sys

import numpy as np


class SettleError(Exception):
    pass


def read_record(path, columns=4):
    """Rows of floats from a wrdata file; a missing, empty or garbled file raises SettleError."""
    if not os.path.isfile(path):
        raise SettleError(f"no record at {path}")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SettleError(f"{path}:{number}: not numbers: {line.strip()[:60]}") from None
            if len(values) != columns or not all(np.isfinite(values)):
                raise SettleError(f"{path}:{number}: {len(values)} columns or a non-finite value, {columns} finite ones expected")
            rows.append(values)
    if len(rows) < 10:
        raise SettleError(f"{path}: {len(rows)} rows, too few for a settling time")
    return np.array(rows)


def steady_value(value, drift=1e-3):
    """The mean of a steady-state trace; one that moves by more than drift raises SettleError."""
    value = np.asarray(value, float)
    if np.ptp(value) > drift:
        raise SettleError(f"the steady state moves by {np.ptp(value) * 1e3:.2f} mV over the record (at most {drift * 1e3:g} mV)")
    return float(value.mean())


def settle_time(time, value, t_start, final=None, tol=0.01, window=50e-9, hold=0.3e-6):
    """Seconds from t_start to the last instant that value lay more than tol from final
    (by default its own mean over the last window).

    The value must then stay inside the band for at least hold before the record ends,
    or the record cannot tell a settled well from a slow drift.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if np.any(np.diff(time) < 0):
        raise SettleError("time runs backwards")
    if time[0] > t_start or time[-1] - window <= t_start:
        raise SettleError(f"the record ({time[0]:.3g} s to {time[-1]:.3g} s) does not span the start {t_start:.3g} s and a final window")
    if final is None:
        final = value[time >= time[-1] - window].mean()
    after = time >= t_start
    outside = np.abs(value[after] - final) > tol
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t_last = time[after][last]
    if t_last >= time[-1] - max(window, hold):
        raise SettleError(f"still {abs(value[after][last] - final) * 1e3:.1f} mV from its final value at {t_last * 1e6:.3f} us, less than {max(window, hold) * 1e6:.2f} us before the record ends")
    # the band is crossed between this sample and the next: interpolate the crossing
    t_next, v_last, v_next = time[after][last + 1], value[after][last], value[after][last + 1]
    edge = final + tol * np.sign(v_last - final)
    share = (edge - v_last) / (v_next - v_last) if v_next != v_last else 0.0
    return float(t_last + share * (t_next - t_last) - t_start)


def slowest(times):
    """(name, seconds) of the largest settling time in {name: seconds}; an empty table raises SettleError."""
    if not times:
        raise SettleError("no case was measured")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("records", nargs="+")
    parser.add_argument("--names", default="", help="comma-separated case names, one a record")
    parser.add_argument("--t-en", type=float, default=100e-9)
    parser.add_argument("--tol", type=float, default=0.01)
    parser.add_argument("--window", type=float, default=50e-9)
    args = parser.parse_args(argv)
    names = args.names.split(",") if args.names else [str(number) for number in range(1, len(args.records) + 1)]
    try:
        if len(names) != len(args.records):
            raise SettleError(f"{len(names)} names for {len(args.records)} records")
        times = {"pwell": {}, "nwell": {}}
        for case, record in zip(names, args.records):
            data = read_record(os.path.join(os.environ.get("SIGNOFF_DIR", ""), record), columns=8)
            for well, column, twin in (("pwell", 1, 5), ("nwell", 3, 7)):
                try:
                    final = steady_value(data[:, twin])
                    seconds = settle_time(data[:, 0], data[:, column], args.t_en, final, args.tol, args.window)
                except SettleError as error:
                    raise SettleError(f"case {case}, {well}: {error}") from None
                times[well][case] = seconds
                print(f"{well}_settle_us_{case} = {seconds * 1e6:.4f}")
        for well in ("pwell", "nwell"):
            case, seconds = slowest(times[well])
            print(f"{well}_settle_us = {seconds * 1e6:.4f}")
    except SettleError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
