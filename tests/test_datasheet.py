"""doc/datasheet.py: the datasheet from a run of every configuration, on a run that the test writes.

The run is made up here (tests write it into a temporary clone): the project's own
configurations, pending list, fit and records are copied in, and every row gets figures at its
corners, so that a row added to a configuration without its place in the datasheet fails here.
"""

import csv
import json
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

TEMPLATE = (ROOT / "doc" / "datasheet.in.md").read_text()
# figures that the test sets by hand; every other row gets a value inside its limit
KNOWN = {
    ("eq_pwell", "tt"): [18.30873], ("eq_pwell", "ss_cold"): [164.6667], ("eq_pwell", "ff_hot"): [19.1214],
    ("wake_mm_nwell", "tt"): [0.97, 0.958113, 0.99],
    ("wake_mm_pwell", "tt"): [0.30, 0.385277, 0.2],
    ("match_pwell", "tt"): [-80.17254169696166, 80.16360361121498],
}
FAILED = {"eq_pwell", "wake_mm_nwell", "match_pwell"}
LOGS = {
    "sumwell/spec/channel/{corner}/run.log": "vpw_v               =  3.523873e-01 from=  2.98e-06 to=  3.0e-06\n"
                                             "vnw_v               =  1.014545e+00 from=  2.98e-06 to=  3.0e-06\n"
                                             "eqn_v               =  3.493400e-01\nxn_mv               =  7.628816e+01\n"
                                             "yp_mv               =  1.929922e+02\nring_mhz            =  2.90788e+02\n",
    "sumwell/spec/spread/tt_temp_125/command.log": "sumwell_ss_vpw_v = 0.176985\nsumwell_ss_vnw_v = 1.08684\nratio = 0.65919\n",
    "sumwell/spec/model/{corner}/command.log": "".join(
        f"{name} = 1.25\n" for name in sorted(set(re.findall(r"\{\{fig sumwell/spec/model/\w+/command.log (\w+)\}\}", TEMPLATE)))),
}


def inside(spec):
    """A value inside the row's limits."""
    if "min" in spec and "max" in spec:
        return (spec["min"] + spec["max"]) / 2
    if "max" in spec:
        return spec["max"] - abs(spec["max"]) * 0.1 - 0.01
    return spec["min"] + abs(spec["min"]) * 0.1 + 0.01


def write_run(clone):
    """A clone with the project's configurations and a made-up run of each in build/signoff."""
    for folder in ("signoff", "model", "runs"):
        (clone / folder).mkdir(parents=True)
    for path in (ROOT / "signoff").iterdir():
        shutil.copy(path, clone / "signoff" / path.name)
    shutil.copy(ROOT / "model" / "fitted.json", clone / "model" / "fitted.json")
    # the edges' record as the test writes it (a known answer, not the project's latest record)
    (clone / "runs" / "spread_edges.md").write_text("# Spread ratio with the wells at the output ranges' edges\n\n"
                                                    "## tt\n\n```\nspread_edges tt temp=125.0: edge_ratio=0.43755\n```\n\n"
                                                    "## ss_cold\n\n```\nedge_ratio = 0.43755\n```\n")
    shutil.copy(ROOT / "runs" / "mc.md", clone / "runs" / "mc.md")
    (clone / "runs" / "plots.md").write_text("# Curves\n\nWritten by `make plots` (Makefile) on 2026-12-23, tree of commit 0000000:\n")
    run = clone / "build" / "signoff"
    pending = {line.split()[0] for line in (clone / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    for path in sorted((clone / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = datasheet.configuration(clone, f"signoff/{path.name}")
        folder = run / config["name"]
        (folder / "spec").mkdir(parents=True)
        rows, items, notes = [], [], []
        for name, spec in config["rows"].items():
            at = " temp=125" if spec.get("at") else ""
            netlist = "layout" if config["name"] != "sumwell" else ("configured" if datasheet.MAKER[name] in ("logic", "flow") else "schematic")
            for corner in datasheet.row_corners(spec, config["corners"]):
                values = KNOWN.get((name, corner), [inside(spec)])
                for index, value in enumerate(values):
                    if spec.get("statistic"):
                        where = f"{corner}, {spec['statistic']} of {spec['samples']} samples"
                    elif spec.get("samples"):
                        where = f"{corner} sample {index + 1}"
                    else:
                        where = corner + at
                    rows.append([name, where, repr(value), spec.get("unit", ""), netlist])
            status = "fail" if name in FAILED or f"{config['name']}:spec:{name}" in pending else "pass"
            if spec.get("stretch"):
                notes.append(f"stretch row {name}, {'missed' if status == 'fail' else 'met'} on the schematic: 0.66")
            else:
                items.append({"name": name, "status": status, "text": "figures"})
        with open(folder / "spec" / "values.csv", "w", newline="") as stream:
            csv.writer(stream).writerows([datasheet.HEADER] + rows)
        checks = {"spec": {"status": "open", "items": items, "notes": notes},
                  "rebuilt": {"status": "pass", "items": [{"name": "model/fitted.json", "status": "pass"}]}}
        if config["name"] != "sumwell":
            checks["drc"] = {"status": "pass", "items": [{"name": config["name"], "status": "pass", "text": "no violation"}]}
            checks["lvs"] = {"status": "pass", "items": [{"name": config["name"], "status": "pass", "text": "9 devices match"}]}
        (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {f"{config['name']}.area_um2": 1234.5},
                                                        "checks": checks}))
        for cell in config["cells"]:
            if cell.get("layout"):
                (folder / "cells" / cell["name"]).mkdir(parents=True)
                (folder / "cells" / cell["name"] / "flat.spice").write_text("* extracted\n")
    for pattern, text in LOGS.items():
        for corner in ("tt", "ss_cold", "ff_hot"):
            path = run / pattern.format(corner=corner)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    subprocess.run(["git", "init", "-q", str(clone)], check=True)
    subprocess.run(["git", "-C", str(clone), "add", "signoff", "model", "runs"], check=True)
    subprocess.run(["git", "-C", str(clone), "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-qm", "run"], check=True)
    return run


@pytest.fixture
def run(tmp_path):
    return write_run(tmp_path / "clone")


def generate(run):
    return datasheet.build(run, "CI run", TEMPLATE, plots=run.parent.parent / "runs" / "plots.md")


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{start!r}: {len(found)} lines"
    return found[0]


def test_known_run_gives_each_row_its_figures(run):
    text = generate(run)
    assert text.startswith("<!-- Generated by doc/datasheet.py")
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    assert f"CI run of commit {commit}" in text.splitlines()[0]
    assert line_of(text, "| eq_pwell |") == "| eq_pwell | <= 30 mV | 18.31 | 164.7 | 19.12 | mV | eq | extracted | missed, pending |"
    assert line_of(text, "| eq_nwell |").endswith("| eq | schematic | met |")
    assert line_of(text, "| model_pwell |").endswith("| model | model | met |")
    assert line_of(text, "| mc_stretch |").endswith("| mc | model | stretch, met |")
    assert line_of(text, "| logic_bench |").endswith("| RTL, netlist | met |")
    assert line_of(text, "| flow_slack_fast |").endswith("| routed | met |")
    assert "| spread (temp=125) | <= 0.6666 |" in text
    assert line_of(text, "| spread_stretch (temp=125) |").endswith("| spread | extracted | stretch, met |")
    # the worst of the samples: the least for a lower bound, the greatest for an upper one
    assert "| 0.9581 (worst of 3 samples, 0.9581 to 0.99) |" in line_of(text, "| wake_mm_nwell |")
    assert "| 0.3853 (worst of 3 samples, 0.2 to 0.3853) |" in line_of(text, "| wake_mm_pwell |")
    assert "80.16 (3sigma of 30 samples; the run gives 2 values, -80.17 to 80.16)" in line_of(text, "| match_pwell |")
    # the fixed text's fields from the run's logs and the tree's fit and records
    assert "settles VPW to 0.3524 V" in text and "runs at\n290.8 MHz" in text
    assert "VNW 1.087 V" in text and "the ratio is 0.43755" in text
    assert f"| A1 | {datasheet.fmt(json.loads((ROOT / 'model' / 'fitted.json').read_text())['n']['a1'])} |" in text
    assert "wake_mm_nwell: 0.9581 V at tt (>= 1 V; missed, pending)" in text
    assert "{{" not in text and "}}" not in text
    # every row of every configuration appears
    for path in (run.parent.parent / "signoff").glob("*.toml"):
        if not path.name.endswith(".limits.toml"):
            for name in datasheet.configuration(run.parent.parent, f"signoff/{path.name}")["rows"]:
                assert f"| {name}" in text


def test_row_lines_and_pins_from_the_tree(run):
    text = generate(run)
    spread = line_of(text, "- **spread**:")
    assert "; the ring is sumwell's own, benches/ring.spice:" in spread and "9 inv_1, 3 nand2_1 and 3 nor2_1" in spread
    assert "benches/ring.spice" not in line_of(text, "- **spread_stretch**:")
    vtp0 = json.loads((ROOT / "model" / "fitted.json").read_text())["p"]["vtp0_abs_v"]
    assert f"| VTP0 | analog voltage | in | VDDL - {datasheet.fmt(vtp0)} V," in text


def test_a_described_row_that_the_configuration_lacks_fails(run, monkeypatch):
    monkeypatch.setitem(datasheet.BASIS, "no_row", "a basis")
    with pytest.raises(datasheet.SheetError, match="no_row"):
        generate(run)


def test_drawn_cells_table(run):
    text = generate(run)
    assert "| sw_net_pw | 1234 um2 | clean | match (9 devices match) | a1_pwell_net:" in text
    assert "| extracted | met | SIGNOFF OPEN |" in line_of(text, "| sw_net_pw |")


def test_fmt_known_answers():
    assert datasheet.fmt(164.6667) == "164.7"
    assert datasheet.fmt(-0.5156834) == "-0.5157"
    assert datasheet.fmt(0.0) == "0"
    assert datasheet.fmt(1119190.0) == "1119190"
    assert datasheet.fmt(0.000599958828) == "0.0006"
    assert datasheet.fmt(76.28816, 3) == "76.3"


@pytest.mark.parametrize("values", [[0.2, 0.9, 0.5], [0.9, 0.5, 0.2]])
def test_worst_in_both_orders(values):
    assert datasheet.worst(values, {"name": "up", "max": 1.0}) == 0.9
    assert datasheet.worst(values, {"name": "down", "min": 0.0}) == 0.2
    # two-sided: the least room to either edge
    assert datasheet.worst(values, {"name": "both", "min": 0.15, "max": 1.0}) == 0.2
    assert datasheet.worst(values, {"name": "both", "min": 0.1, "max": 0.6}) == 0.9
    assert datasheet.worst(values, {"name": "both", "min": 0.0, "max": 0.95}) == 0.9


def test_worst_without_a_limit_or_values_fails():
    with pytest.raises(datasheet.SheetError):
        datasheet.worst([1.0], {"name": "none"})
    with pytest.raises(datasheet.SheetError):
        datasheet.worst([], {"name": "up", "max": 1.0})


def test_where_forms():
    corners = ["tt", "ss_cold", "ff_hot"]
    assert datasheet.parse_where("ss_cold", corners) == ("ss_cold", "", "")
    assert datasheet.parse_where("tt temp=125", corners) == ("tt", "temp=125", "")
    assert datasheet.parse_where("tt, 3sigma of 30 samples", corners) == ("tt", "", "3sigma of 30 samples")
    assert datasheet.parse_where("tt sample 4", corners) == ("tt", "", "samples")
    for bad in ("nokit", "tt,", "tt sample", ""):
        with pytest.raises(datasheet.SheetError):
            datasheet.parse_where(bad, corners)


def values_path(run):
    return run / "sumwell" / "spec" / "values.csv"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_values_fail(run):
    values_path(run).unlink()
    with pytest.raises(datasheet.SheetError, match="no values"):
        generate(run)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value", "header"),
    ("18.30873", "failed", "not a number"),
    ("18.30873", "nan", "not finite"),
    ("164.6667,mV", "164.6667,V", "unit"),
    ("eq_pwell,ss_cold,", "eq_pwell,nokit,", "corner"),
    (",schematic", ",guessed", "netlist"),
    ("eq_pwell,tt,", "eq_pwell_old,tt,", "not in"),
])
def test_garbled_values_fail(run, old, new, message):
    edit(values_path(run), old, new)
    with pytest.raises(datasheet.SheetError, match=message):
        generate(run)


def test_a_row_absent_from_the_run_fails(run):
    path = values_path(run)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("eq_nwell,")))
    report = json.loads((run / "sumwell" / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "eq_nwell"]
    (run / "sumwell" / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.SheetError, match="eq_nwell .* is not in the run"):
        generate(run)


def test_a_missing_or_garbled_report_fails(run):
    (run / "sw_net_pw" / "report.json").write_text("{ not json")
    with pytest.raises(datasheet.SheetError):
        generate(run)
    (run / "sw_net_pw" / "report.json").unlink()
    with pytest.raises(datasheet.SheetError, match="no report"):
        generate(run)


def test_a_drawn_cell_without_its_extraction_fails(run):
    shutil.rmtree(run / "sumwell" / "cells" / "sw_amp_pw")
    with pytest.raises(datasheet.SheetError, match="sw_amp_pw"):
        generate(run)


def test_fields_that_cannot_be_filled_fail(run):
    for field in ("{{fig sumwell/spec/channel/tt/run.log no_such_v}}", "{{fig nowhere.log vpw_v}}", "{{fit n.nothing}}",
                  "{{row no_row}}", "{{unknown}}", "{{record spread_edges.md nothing}}", "{{fig sumwell/spec/channel/tt/run.log vpw_v uV}}"):
        with pytest.raises(datasheet.SheetError):
            datasheet.build(run, "CI run", "x " + field, plots=run.parent.parent / "runs" / "plots.md")


def test_main_writes_nothing_when_it_fails(run, tmp_path):
    values_path(run).unlink()
    out = tmp_path / "sheet.md"
    assert datasheet.main([str(run), "--label", "CI run", "--out", str(out)]) == 1
    assert not out.exists()


def test_law_known_answer_and_signs():
    fitted = {"definition": {"vddl_v": 1.4, "vbs_v": [-0.6, 0.45, 43]},
              "n": {"a1": 5.0, "a2_per_v": 10.0}, "p": {"a1": 4.0, "a2_per_v": 8.0}}
    assert datasheet.law(fitted, "pw", 0.1) == pytest.approx(0.4)      # 0.5 - 0.1
    assert datasheet.law(fitted, "pw", -0.1) == pytest.approx(-0.6)    # -0.5 - 0.1
    assert datasheet.law(fitted, "nw", 0.1) == pytest.approx(1.08)     # 1.4 - (0.4 - 0.08)
    assert datasheet.law(fitted, "nw", -0.1) == pytest.approx(1.88)    # 1.4 - (-0.4 - 0.08)
    assert datasheet.fit_value(fitted, "definition.vbs_v.1") == 0.45
    with pytest.raises(datasheet.SheetError):
        datasheet.fit_value(fitted, "definition.vbs_v.5")
    with pytest.raises(datasheet.SheetError):
        datasheet.law(fitted, "xw", 0.1)


def test_record_figure_agrees_to_the_shortest_print(tmp_path):
    record = tmp_path / "r.md"
    record.write_text("summary: ratio=1.5066, x=2\nratio = 1.50663\n")
    assert datasheet.record_figure(record, "ratio") == "1.50663"
    record.write_text("summary: ratio=1.50\nratio = 1.5066\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.record_figure(record, "ratio")
    with pytest.raises(datasheet.SheetError):
        datasheet.record_figure(record, "nothing")
