"""benches/mc.py and doc/plot_mc.py: a run that can't start, and a garbled table, fail."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("mc_bench", ROOT / "benches" / "mc.py")
plot = load("plot_mc", ROOT / "doc" / "plot_mc.py")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


def test_bench_with_a_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bench.main([]) == 1


def test_bench_header_without_temperature_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include x\n.param vddl=1.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    # a kit with the two files the bench looks for, empty: the header is refused before any run
    for part in (bench.spread.KIT_CELLS, bench.KIT_LIB):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / part).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bench.main([]) == 1


def test_plot_writes_a_small_png(tmp_path):
    out = tmp_path / "hist.png"
    assert plot.main([str(CASES / "dies_ok.csv"), str(out), "test"]) == 0
    assert 0 < out.stat().st_size < 100_000


@pytest.mark.parametrize("name", ["dies_missing_frequency.csv", "dies_unparsed.csv", "dies_nan.csv"])
def test_plot_of_a_garbled_table_fails(tmp_path, name):
    out = tmp_path / "hist.png"
    assert plot.main([str(CASES / name), str(out), "test"]) == 1
    assert not out.exists()
