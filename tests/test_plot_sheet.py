"""doc/plot_wake.py, doc/plot_loop.py, doc/plot_spread.py: the datasheet's curves from their benches' records."""

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import plot_loop  # noqa: E402
import plot_spread  # noqa: E402
import plot_wake  # noqa: E402

DECK = "* run at tt\n.temp 27\n.param vdd=1.8\n.param vneg=-0.8\n.param vddl=1.4\n"
T_EN = 100e-9


# ---- wake ---------------------------------------------------------------------------------

def write_wake(path, tau_p=0.2e-6, tau_n=0.1e-6, vpw=0.35, vnw=1.015):
    """A wake record as benches/wake.sp writes it: time-value pairs of VPW, VNW and their steady twins."""
    time = np.linspace(0, 3e-6, 6001)
    after = np.clip(time - T_EN, 0, None)
    pw = vpw * (1 - np.exp(-after / tau_p))
    nw = vnw + (1.4 - vnw) * np.exp(-after / tau_n)
    columns = [time, pw, time, nw, time, np.full_like(time, vpw), time, np.full_like(time, vnw)]
    np.savetxt(path, np.column_stack(columns))


def test_wake_known_settling_times(tmp_path):
    # 0.35 V * exp(-t/0.2 us) = 10 mV -> 0.2 us * ln(35); 0.385 V * exp(-t/0.1 us) = 10 mV -> 0.1 us * ln(38.5)
    write_wake(tmp_path / "wake_1.csv")
    w = plot_wake.wake(tmp_path / "wake_1.csv")
    assert w["pw_settle_us"] == pytest.approx(0.2 * np.log(35), rel=0.01)
    assert w["nw_settle_us"] == pytest.approx(0.1 * np.log(38.5), rel=0.01)
    assert w["pw_final"] == pytest.approx(0.35) and w["nw_final"] == pytest.approx(1.015)
    assert w["t_us"][0] == pytest.approx(-0.1)


def test_wake_wells_are_not_swapped(tmp_path):
    write_wake(tmp_path / "wake_1.csv", tau_p=0.1e-6, tau_n=0.2e-6)
    w = plot_wake.wake(tmp_path / "wake_1.csv")
    assert w["pw_settle_us"] < w["nw_settle_us"]
    assert w["vpw"].max() < 0.5 and w["vnw"].min() > 0.9


def test_wake_missing_garbled_or_unsettled_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_wake.wake(tmp_path / "none.csv")
    (tmp_path / "four.csv").write_text("0 1 0 2\n" * 50)
    with pytest.raises(SystemExit):
        plot_wake.wake(tmp_path / "four.csv")
    write_wake(tmp_path / "slow.csv", tau_p=2e-6)
    with pytest.raises(SystemExit):
        plot_wake.wake(tmp_path / "slow.csv")


def test_wake_plot_is_written_and_small(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    write_wake(folder / "wake_1.csv")
    (folder / "run.sp").write_text(DECK)
    plot_wake.main(["plot_wake.py", str(folder), str(tmp_path / "wake.png")])
    assert 0 < (tmp_path / "wake.png").stat().st_size < 100_000
    (folder / "run.sp").unlink()
    with pytest.raises(SystemExit):
        plot_wake.main(["plot_wake.py", str(folder), str(tmp_path / "again.png")])


# ---- loop ---------------------------------------------------------------------------------

def two_pole(f, a0=3000.0, p1=300.0, p2=2e6):
    """v(OUT) of a loop T = a0 / ((1 + jf/p1)(1 + jf/p2)) broken as in benches/loop.sp (v(OUT) = -T)."""
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    return -t


def exact_crossover(a0=3000.0, p1=300.0, p2=2e6):
    f = np.logspace(2, 9, 2_000_001)
    t = np.abs(two_pole(f, a0, p1, p2))
    k = np.nonzero(t <= 1)[0][0]
    return f[k], 180 - np.degrees(np.arctan(f[k] / p1) + np.arctan(f[k] / p2))


def write_loop(folder, pw=(3000.0, 300.0, 2e6), nw=(1500.0, 300.0, 1e6), pm_log=None):
    f = np.logspace(2, 9, 281)
    columns = []
    for params in (pw, nw):
        v = two_pole(f, *params)
        columns += [f, 20 * np.log10(np.abs(v)), f, np.angle(v)]
    np.savetxt(folder / "loop_ac.csv", np.column_stack(columns))
    (fc_p, pm_p), (fc_n, pm_n) = exact_crossover(*pw), exact_crossover(*nw)
    if pm_log is not None:
        pm_p = pm_log
    (folder / "run.log").write_text(f"gbw_pw_mid_hz       =  {fc_p:e}\ngbw_nw_mid_hz       =  {fc_n:e}\n"
                                    f"pm_pw_mid = {pm_p:e}\npm_nw_mid = {pm_n:e}\n")
    (folder / "run.sp").write_text(DECK)
    return (fc_p, pm_p), (fc_n, pm_n)


def test_loop_known_crossover_and_margin(tmp_path):
    write_loop(tmp_path)
    d = plot_loop.load(tmp_path / "loop_ac.csv")
    for well, params in (("pw", (3000.0, 300.0, 2e6)), ("nw", (1500.0, 300.0, 1e6))):
        fc, pm = plot_loop.crossover(d["f"], d[f"{well}_db"], plot_loop.loop_phase_deg(d[f"{well}_rad"]))
        exact_fc, exact_pm = exact_crossover(*params)
        assert fc == pytest.approx(exact_fc, rel=0.01)
        assert pm == pytest.approx(exact_pm, abs=0.3)
    # the p-well loop (GBW 0.9 MHz against a 2 MHz pole) has less margin than a one-pole loop
    assert 60 < exact_crossover()[1] < 70


def test_loop_phase_starts_near_zero_whatever_the_wrap():
    f = np.logspace(2, 8, 200)
    out = np.angle(two_pole(f))
    assert plot_loop.loop_phase_deg(out)[0] == pytest.approx(-np.degrees(np.arctan(100 / 300)), abs=0.01)
    assert plot_loop.loop_phase_deg(out + 2 * np.pi)[0] == pytest.approx(plot_loop.loop_phase_deg(out)[0])


def test_loop_without_a_crossover_fails():
    f = np.logspace(2, 8, 100)
    with pytest.raises(SystemExit):
        plot_loop.crossover(f, np.full(100, 10.0), np.zeros(100))
    with pytest.raises(SystemExit):
        plot_loop.crossover(f, np.full(100, -3.0), np.zeros(100))


def test_loop_record_must_agree_with_the_bench(tmp_path):
    write_loop(tmp_path)
    plot_loop.main(["plot_loop.py", str(tmp_path), str(tmp_path / "loop.png")])
    assert 0 < (tmp_path / "loop.png").stat().st_size < 100_000
    (_, pm_p), _ = write_loop(tmp_path)
    write_loop(tmp_path, pm_log=pm_p + 5.0)
    with pytest.raises(SystemExit):
        plot_loop.main(["plot_loop.py", str(tmp_path), str(tmp_path / "loop2.png")])


def test_loop_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_loop.load(tmp_path / "none.csv")
    (tmp_path / "six.csv").write_text("1 2 1 3 1 4\n" * 40)
    with pytest.raises(SystemExit):
        plot_loop.load(tmp_path / "six.csv")
    (tmp_path / "text.csv").write_text("freq vdb vp\n" + "1 2 1 3 1 4 1 5\n" * 40)
    with pytest.raises(SystemExit):
        plot_loop.load(tmp_path / "text.csv")
    rows = np.column_stack([np.linspace(1, 40, 40)] * 8)
    rows[:, 2] *= 2
    np.savetxt(tmp_path / "scales.csv", rows)
    with pytest.raises(SystemExit):
        plot_loop.load(tmp_path / "scales.csv")
    with pytest.raises(SystemExit):
        plot_loop.bench_figures("gbw_pw_mid_hz = 8e5\npm_pw_mid = 65\n")


# ---- spread -------------------------------------------------------------------------------

SPREAD_LOG = """sumwell_ss_ring_mhz = 230
sumwell_ss_vpw_v = 0.18
sumwell_ss_vnw_v = 1.09
rails_ss_ring_mhz = 200
sumwell_tt_ring_mhz = 250
sumwell_tt_vpw_v = 0
sumwell_tt_vnw_v = 1.40
rails_tt_ring_mhz = 250
sumwell_ff_ring_mhz = 270
sumwell_ff_vpw_v = -0.24
sumwell_ff_vnw_v = 1.56
rails_ff_ring_mhz = 300
ratio = 0.40000
"""


def test_spread_known_answer():
    found, ratio = plot_spread.frequencies(SPREAD_LOG)
    assert ratio == pytest.approx(0.4)
    assert found["rails"] == {"ss": 200.0, "tt": 250.0, "ff": 300.0}
    assert found["sumwell"]["ss"] == 230.0 and found["sumwell"]["ff"] == 270.0


def test_spread_swapped_kinds_fail():
    swapped = SPREAD_LOG.replace("sumwell_", "tmp_").replace("rails_", "sumwell_").replace("tmp_", "rails_")
    with pytest.raises(SystemExit):
        plot_spread.frequencies(swapped)


def test_spread_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_spread.frequencies(SPREAD_LOG.replace("rails_tt_ring_mhz = 250\n", ""))
    with pytest.raises(SystemExit):
        plot_spread.frequencies(SPREAD_LOG.replace("ratio = 0.40000", "ratio = failed"))
    with pytest.raises(SystemExit):
        plot_spread.main(["plot_spread.py", str(tmp_path), str(tmp_path / "spread.png")])


def test_spread_plot_is_written_and_small(tmp_path):
    folder = tmp_path / "tt_temp_125"
    folder.mkdir()
    (folder / "command.log").write_text(SPREAD_LOG)
    (folder / "header.spice").write_text(DECK.replace(".temp 27", ".temp 125"))
    plot_spread.main(["plot_spread.py", str(folder), str(tmp_path / "spread.png")])
    assert 0 < (tmp_path / "spread.png").stat().st_size < 100_000
