"""benches/settle.py: the wake bench's settling time."""

from pathlib import Path

import numpy as np
import pytest

import settle

T_EN = 100e-9
TAU = 0.2e-6


def step(final, start=0.0, tau=TAU, end=3e-6, ring=0.0):
    time = np.linspace(0, end, 30001)
    after = np.clip(time - T_EN, 0, None)
    value = final + (start - final) * np.exp(-after / tau) * np.cos(ring * after)
    return time, value


def test_rising_step_known_answer():
    # 0.4 V * exp(-t/tau) = 10 mV  ->  t = tau * ln(40) = 0.7378 us
    time, value = step(0.4)
    assert settle.settle_time(time, value, T_EN) == pytest.approx(TAU * np.log(40), rel=0.005)


def test_falling_step_same_time():
    time, value = step(1.0, start=1.4)
    assert settle.settle_time(time, value, T_EN) == pytest.approx(TAU * np.log(40), rel=0.005)


def test_tolerance_is_not_doubled_or_halved():
    time, value = step(0.4)
    assert settle.settle_time(time, value, T_EN, tol=0.02) == pytest.approx(TAU * np.log(20), rel=0.005)


def test_slow_tail_is_caught_by_the_final_value():
    # a fast step to 0.37 V then a slow tail to 0.40 V: against its own end the record looks
    # settled early; against the true final value it is not settled within the record
    time = np.linspace(0, 3e-6, 30001)
    after = np.clip(time - T_EN, 0, None)
    value = 0.37 * (1 - np.exp(-after / 0.1e-6)) + 0.03 * (1 - np.exp(-after / 5e-6))
    assert settle.settle_time(time, value, T_EN) < 2.9e-6
    with pytest.raises(settle.SettleError):
        settle.settle_time(time, value, T_EN, final=0.40)


def test_steady_value_must_not_move():
    assert settle.steady_value([0.3, 0.3002, 0.2999]) == pytest.approx(0.30003, abs=1e-5)
    with pytest.raises(settle.SettleError):
        settle.steady_value([0.3, 0.302])


def test_ringing_counts_the_last_excursion():
    time, value = step(0.3, tau=0.5e-6, ring=2 * np.pi * 2e6)
    found = settle.settle_time(time, value, T_EN)
    # envelope 0.3 * exp(-t/0.5us) reaches 10 mV at 1.70 us; the last excursion lies just before
    assert 1.3e-6 < found < 1.71e-6


def test_unsettled_record_fails():
    time, value = step(0.4, tau=2e-6)
    with pytest.raises(settle.SettleError):
        settle.settle_time(time, value, T_EN)


def test_record_that_misses_the_start_fails():
    time, value = step(0.4)
    with pytest.raises(settle.SettleError):
        settle.settle_time(time[time > 2e-7], value[time > 2e-7], T_EN)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.read_record(str(tmp_path / "none.csv"))
    bad = tmp_path / "bad.csv"
    bad.write_text("0 0 0 0\n1e-9 0.1 1e-9 nan\n" * 10)
    with pytest.raises(settle.SettleError):
        settle.read_record(str(bad))
    text = tmp_path / "text.csv"
    text.write_text("time v(pwl) time v(nwl)\n" + "0 0 0 0\n" * 20)
    with pytest.raises(settle.SettleError):
        settle.read_record(str(text))
    short = tmp_path / "short.csv"
    short.write_text("0 0 0 0\n" * 20)
    with pytest.raises(settle.SettleError):
        settle.read_record(str(short), columns=8)


def test_main_prints_both_wells_in_us(tmp_path, capsys, monkeypatch):
    time, pwell = step(0.4)
    _, nwell = step(1.1, start=1.4, tau=TAU / 2)
    steady_p, steady_n = np.full_like(time, 0.4), np.full_like(time, 1.1)
    np.savetxt(tmp_path / "wake.csv", np.column_stack([time, pwell, time, nwell, time, steady_p, time, steady_n]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["wake.csv"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["pwell_settle_us"]) == pytest.approx(TAU * np.log(40) * 1e6, rel=0.005)
    assert float(out["nwell_settle_us"]) == pytest.approx(TAU / 2 * np.log(30) * 1e6, rel=0.005)


def test_slowest_case_in_both_orders():
    assert settle.slowest({"own": 1.2e-6, "inside": 1.7e-6}) == ("inside", 1.7e-6)
    assert settle.slowest({"inside": 1.7e-6, "own": 1.2e-6}) == ("inside", 1.7e-6)
    with pytest.raises(settle.SettleError):
        settle.slowest({})


def _record(path, tau_p, tau_n):
    time, pwell = step(0.4, tau=tau_p)
    _, nwell = step(1.1, start=1.4, tau=tau_n)
    steady_p, steady_n = np.full_like(time, 0.4), np.full_like(time, 1.1)
    np.savetxt(path, np.column_stack([time, pwell, time, nwell, time, steady_p, time, steady_n]))


@pytest.mark.parametrize("order", [("fast.csv", "slow.csv"), ("slow.csv", "fast.csv")])
def test_main_takes_the_slowest_record_for_each_well(tmp_path, capsys, monkeypatch, order):
    # the slow record is slow on the p-well and fast on the n-well: each well's worst differs
    _record(tmp_path / "fast.csv", TAU, TAU)
    _record(tmp_path / "slow.csv", 2 * TAU, TAU / 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(list(order) + ["--names", "a,b"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["pwell_settle_us"]) == pytest.approx(2 * TAU * np.log(40) * 1e6, rel=0.005)
    assert float(out["nwell_settle_us"]) == pytest.approx(TAU * np.log(30) * 1e6, rel=0.005)


def test_main_fails_on_names_that_do_not_fit(tmp_path, monkeypatch):
    _record(tmp_path / "one.csv", TAU, TAU)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["one.csv", "--names", "a,b"]) == 1
    assert settle.main(["one.csv", "missing.csv"]) == 1


def test_an_unsettled_well_loses_only_its_own_figure(tmp_path, capsys, monkeypatch):
    _record(tmp_path / "ok.csv", TAU, TAU)
    _record(tmp_path / "slow.csv", 2e-6, TAU)        # the p-well does not settle in 3 us
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["ok.csv", "slow.csv"]) == 0
    captured = capsys.readouterr()
    out = dict(line.split(" = ") for line in captured.out.strip().split("\n"))
    assert "pwell_settle_us" not in out and "pwell_settle_us_1" in out
    assert float(out["nwell_settle_us"]) == pytest.approx(TAU * np.log(30) * 1e6, rel=0.005)
    assert "case 2, pwell" in captured.err


CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name", ["wake_header.csv", "wake_nan.csv", "wake_four_columns.csv"])
def test_written_bad_records_fail(name):
    with pytest.raises(settle.SettleError):
        settle.read_record(str(CASES / name), columns=8)
