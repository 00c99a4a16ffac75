"""benches/r11.py: the R11 deck's lines and the reader of its run."""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

import r11

CASES = Path(__file__).resolve().parent / "cases"
LEAVE = {"seq": "a cell left out"}


def walked():
    netlist = r11.read_netlist([CASES / "r11_range.sp"])
    return r11.walk(netlist, "top", LEAVE)


def test_walk_resolves_ports_through_the_hierarchy():
    devices, _, instances, left = walked()
    nodes = {device.path: device.nodes for device in devices}
    # X2 of mid swaps IN and OUT: its nMOS has OUT on its drain and IN on its gate
    assert nodes["xdut.xm.x1.xn1"] == ["in", "out", "0", "0"]
    assert nodes["xdut.xm.x2.xn1"] == ["out", "in", "0", "0"]
    assert nodes["xdut.xm.x2.xh1"] == ["0", "out", "0", "vdd"]
    assert instances == {"leaf": ["xdut.xm.x1", "xdut.xm.x2"]}
    assert left == [("xdut.xs", "seq")]


def test_a_kind_not_1v8_is_skipped():
    devices, others, _, _ = walked()
    # per leaf: nfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt and the dummy nfet_01v8; not the g5v0d10v5, the 3.3 V
    # native or the resistor; the left-out cell's nMOS is not walked
    assert len(devices) == 8
    assert {device.model for device in devices} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
                                                    "sky130_fd_pr__pfet_01v8_hvt"}
    assert others["leaf"] == {"sky130_fd_pr__nfet_g5v0d10v5": 2, "sky130_fd_pr__nfet_03v3_nvt": 2,
                              "sky130_fd_pr__res_high_po": 2}


def test_a_missing_subcircuit_or_file_fails(tmp_path):
    text = (CASES / "r11_cells.spice").read_text().replace("X1 IN OUT VDD VSS leaf", "X1 IN OUT VDD VSS leaf2")
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "deck.sp").write_text((CASES / "r11_range.sp").read_text().replace("r11_cells.spice", "cells.spice"))
    with pytest.raises(r11.R11Error, match="no definition of leaf2"):
        r11.walk(r11.read_netlist([tmp_path / "deck.sp"]), "top", LEAVE)
    with pytest.raises(r11.R11Error, match="no netlist"):
        r11.read_netlist([tmp_path / "absent.spice"])
    with pytest.raises(r11.R11Error, match="0 top-level instances"):
        r11.walk(r11.read_netlist([tmp_path / "cells.spice"]), "top", LEAVE)


def test_deck_keeps_the_cases_and_adds_lines_after_each_transient(tmp_path):
    devices, _, _, _ = walked()
    out = tmp_path / "sub" / "r11.sp"
    count = r11.write_deck(CASES / "r11_range.sp", out, devices)
    assert count == 5  # {0}, {0,in,out}, {0,in,vdd}, {0,out,vdd}, {in,out,vdd}
    lines = out.read_text().split("\n")
    assert lines[0].startswith("* r11:")
    include = next(line for line in lines if line.startswith(".include"))
    assert (out.parent / include.split()[1]).resolve() == (CASES / "r11_cells.spice").resolve()
    control = lines[lines.index(".control"):]
    saved = " ".join(line for line in control if line.startswith("save "))
    for node in ("pk", "out", "in", "vdd"):
        assert node in saved.split()
    first_r11 = next(n for n, line in enumerate(control) if "largest terminal difference in this case" in line)
    # after the second case's transient and its 'end', before the case's own measure
    assert control[first_r11 - 2].strip() == "tran 1n 2u" and control[first_r11 - 1].strip() == "end"
    assert control[next(n for n, line in enumerate(control) if "end of R11 lines" in line) + 1].strip().startswith("meas tran pk")
    assert sum('echo "r11 $case g' in line for line in control) == 5


def test_deck_refuses_a_deck_without_its_loop(tmp_path):
    devices, _, _, _ = walked()
    source = tmp_path / "flat.sp"
    source.write_text("* flat\nV1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n")
    with pytest.raises(r11.R11Error, match="foreach"):
        r11.write_deck(source, tmp_path / "out.sp", devices)


@pytest.mark.slow
def test_lines_known_answer_in_ngspice(tmp_path):
    """The generated lines on two sources: a PWL to 1.2 V at 1 us (1.5 V at 0.5 us in case 2) and
    -0.75 V: the largest difference is 1.95 V at 1 us, then 2.25 V at 0.5 us; a third node held at
    0.3 V lies between them and must not change it."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    lines = r11.group_lines("g1", ["a", "b", "c"], "case") + r11.group_lines("g2", ["0", "c"], "case")
    deck = ["* lines", ".param amp=1.2 tpk=1u", "Va a 0 PWL(0 0 {tpk} {amp} 2u 0.2)", "Vb b 0 -0.75", "Vc c 0 0.3",
            "Ra a 0 1k", "Rb b 0 1k", "Rc c 0 1k", ".control", "foreach case 1 2", "if $case = 2",
            "alterparam amp=1.5", "alterparam tpk=0.5u", "reset", "end", "tran 1n 3u", *lines, 'echo "r11 $case done 2"',
            "end", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found, finished = r11.read_log(done.stdout)
    assert finished == {"1": 2, "2": 2}
    assert found["1"]["g1"].value == pytest.approx(1.95, abs=1e-4)
    assert found["1"]["g1"].time == pytest.approx(1e-6, abs=2e-9)
    assert found["1"]["g1"].volts == pytest.approx({"a": 1.2, "b": -0.75, "c": 0.3}, abs=1e-4)
    assert found["2"]["g1"].value == pytest.approx(2.25, abs=1e-4)
    assert found["2"]["g1"].time == pytest.approx(0.5e-6, abs=2e-9)
    assert found["1"]["g2"].value == pytest.approx(0.3, abs=1e-4)
    assert found["1"]["g2"].volts["0"] == 0


def run_folder():
    devices, _, _, _ = r11.walk(r11.read_netlist([CASES / "r11_run" / "run.sp"]), "top", LEAVE)
    text = (CASES / "r11_run" / "run.log").read_text()
    return devices, text


def test_reader_known_answer():
    devices, text = run_folder()
    worst = r11.judge(devices, *r11.read_log(text))
    block = r11.by_block(worst)
    one, count = block["leaf"]
    assert count == 8
    assert one.device.path == "xdut.xm.x1.xh1"
    assert one.value == pytest.approx(2.1)
    assert (one.line.case, one.line.time) == ("2", 1.5e-6)
    # XH1: d = s = VSS, g = A (IN at -0.3 V), b = VDD
    assert one.pair() == ("b", 1.8, "g", -0.3)
    of = {w.device.path: w for w in worst}
    assert of["xdut.xm.x2.xh1"].value == pytest.approx(1.93)
    assert of["xdut.xm.x1.xn1"].value == pytest.approx(1.5) and of["xdut.xm.x1.xn1"].line.case == "2"
    assert of["xdut.xm.x1.xd1"].value == 0


def test_reader_main_writes_the_record_and_fails_above_the_limit(capsys):
    code = r11.main(["read", str(CASES / "r11_run"), "--top", "top", "--leave", "seq=a cell left out",
                     "--cases", "1=first,2=second"])
    text = capsys.readouterr().out
    assert code == 1
    assert "**2.1000 V** (xdut.xm.x1.xh1, leaf, b 1.8000 V to g -0.3000 V, case 2 (second), 1.5000 us)" in text
    assert "**exceeded**" in text
    assert "- xdut.xs (seq): a cell left out" in text
    assert r11.main(["read", str(CASES / "r11_run"), "--top", "top", "--leave", "seq=x", "--limit", "2.2"]) == 0
    assert "within the limit" in capsys.readouterr().out


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("r11 2 g3 2.1 1.5E-06 0 0 in -0.3 vdd 1.8\n", ""), "4 group lines"),
    (lambda t: t.replace("r11 2 done 5\n", ""), "did not print its last"),
    (lambda t: t.replace("r11 2 g3 2.1 1.5E-06", "r11 2 g3 2.1x 1.5E-06"), "not numbers"),
    (lambda t: t.replace("r11 2 g3 2.1 1.5E-06 0 0 in -0.3 vdd 1.8", "r11 2 g3 2.1 1.5E-06 0 0 in -0.3 vdd"), "garbled"),
    (lambda t: t.replace("r11 2 g3 2.1 1.5E-06 0 0 in -0.3 vdd 1.8", "r11 2 g3 2.2 1.5E-06 0 0 in -0.3 vdd 1.8"), "span"),
    (lambda t: t.replace("in 0 vdd 1.8\nr11 1 g4", "in 0 vdd 1.8\nr11 1 g2 1.2 1E-06 0 0 in 1.2 out 0.6\nr11 1 g4"), "twice"),
    (lambda t: "\n".join(line for line in t.split("\n") if not line.startswith("r11")), "no r11 line"),
])
def test_reader_refuses_a_garbled_or_short_log(edit, message):
    devices, text = run_folder()
    with pytest.raises(r11.R11Error, match=message):
        r11.judge(devices, *r11.read_log(edit(text)))


def test_reader_refuses_a_device_without_its_line():
    devices, text = run_folder()
    # g4's nodes renamed: the devices on {0, out, vdd} have no line
    text = text.replace("0 0 out 0 vdd 1.8", "0 0 outx 0 vdd 1.8").replace("0 0 out -0.13 vdd 1.8", "0 0 outx -0.13 vdd 1.8")
    with pytest.raises(r11.R11Error, match="has no line"):
        r11.judge(devices, *r11.read_log(text))


def test_reader_main_fails_without_a_run(tmp_path, capsys):
    shutil.copy(CASES / "r11_run" / "run.sp", tmp_path / "run.sp")
    assert r11.main(["read", str(tmp_path), "--top", "top", "--leave", "seq=x"]) == 2
    assert "no run.log" in capsys.readouterr().err


def test_worst_does_not_depend_on_order():
    devices, text = run_folder()
    found, done = r11.read_log(text)
    picks = set()
    for seed in range(6):
        shuffled = devices[:]
        random.Random(seed).shuffle(shuffled)
        lines = text.split("\n")
        random.Random(seed).shuffle(lines)
        worst = r11.judge(shuffled, *r11.read_log("\n".join(lines)))
        one, _ = r11.by_block(worst)["leaf"]
        picks.add((one.device.path, one.value, one.line.case))
    assert picks == {("xdut.xm.x1.xh1", 2.1, "2")}


@pytest.mark.parametrize("values", [(1.90, 1.95), (1.95, 1.90)])
def test_unequal_values_in_both_orders(values):
    devices, _ = run_folder()
    a, b = devices[0], devices[1]
    worst = [r11.Worst(a, r11.Line("1", values[0], 1e-6, {n: 0.0 for n in a.nodes})),
             r11.Worst(b, r11.Line("1", values[1], 2e-6, {n: 0.0 for n in b.nodes}))]
    for order in (worst, worst[::-1]):
        one, _ = r11.by_block(order)[a.block]
        assert one.value == 1.95
        assert one.device is (a if values[0] == 1.95 else b)
