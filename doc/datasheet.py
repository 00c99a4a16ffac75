#!/usr/bin/env python3
"""sumwell's datasheet: doc/datasheet.md from its fixed text and the figures of one run.

    python3 doc/datasheet.py RUN_FOLDER --label LABEL [--out doc/datasheet.md]
                             [--template doc/datasheet.in.md]

RUN_FOLDER is the build/signoff folder of one `signoff run` of every configuration in signoff/
(as .ci/run makes it): RUN_FOLDER/NAME/spec/values.csv (row, where, value, unit, netlist) and
RUN_FOLDER/NAME/report.json (verdict, figures, checks) for each. The clone that holds
RUN_FOLDER gives the commit, the configurations (signoff/*.toml with the locked limits that
they include), signoff/pending, model/fitted.json and the records in runs/: the datasheet
describes that tree's run, whatever tree runs this script. LABEL says what kind of run it was
("CI run"); the datasheet names it as "LABEL of commit HASH".

The fixed text (the template) holds the prose and these fields, each replaced from the run:

    {{spec_table}}           every row of the locked limits file: figure at each corner, limit,
                             status, bench, source
    {{own_table}}            the same for the project's own rows (signoff/sumwell.toml)
    {{cells_table}}          the drawn cells' configurations: area, DRC, LVS, their row
    {{verdicts}}             each configuration's verdict
    {{pending}}              signoff/pending's rows, as written there
    {{run}}                  the run's name: LABEL of commit HASH
    {{row NAME}}             a row of signoff/sumwell.toml: its worst figure, corner, limit, status
    {{rebuilt}}              the run's check of the committed fit against a fresh one
    {{spec_rows}} {{own_rows}}  each row's words (about) from its configuration, then what BASIS adds
    {{fig PATH NAME}}        the figure NAME as a bench printed it ("NAME = number") in the file
                             RUN_FOLDER/PATH (its last such line); 4 significant digits
    {{fig PATH NAME mV}}     the same in milli-units (x 1000), 3 significant digits
    {{fit KEY.KEY}}          a value of model/fitted.json (KEY.N: a list's item N)
    {{law pw X}} {{law nw Y}}  the fit's law at a shift X or Y in volts: VPW, or VNW at the fit's VDDL
    {{record FILE NAME}}     NAME=number in a record under runs/, as written (every occurrence must agree)
    {{plots}}                the line of runs/plots.md that says when and on which tree the curves were made
                             (this tree's: the pictures are the ones beside this script)

A missing or garbled values.csv or report.json, a row in a run that its configuration does not
have, a row of a configuration that its run does not mention, a figure at a corner the
configuration does not have, or a field that cannot be filled, exits non-zero and writes nothing.
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
TOP = "sumwell"
LIMITS = "signoff/sumwell.limits.toml"
PWELL_CORE = ("sw_square_n", "sw_net_pw", "sw_amp_pw")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}

# What makes each row's figure in signoff/sumwell.toml: the p-well channel, the n-well channel,
# both (the whole circuit, the ring on both wells), the model, the logic or its flow. The source
# column follows from it and from which cells the run simulated as their extraction.
MAKER = {
    "spread": "both", "spread_stretch": "both", "main_tt": "both", "main_corners": "both", "power": "both",
    "eq_pwell": "pwell", "pwell_fbb": "pwell", "pwell_rbb": "pwell", "wake_pwell": "pwell", "pm_pwell": "pwell",
    "match_pwell": "pwell", "pwell_low": "pwell", "pwell_hold_drift": "pwell", "pm5_pwell": "pwell",
    "sense_n_shift": "pwell", "wake_mm_pwell": "pwell",
    "eq_nwell": "nwell", "nwell_fbb": "nwell", "nwell_rbb": "nwell", "wake_nwell": "nwell", "pm_nwell": "nwell",
    "match_nwell": "nwell", "nwell_high": "nwell", "nwell_hold_drift": "nwell", "nwx_track": "nwell",
    "nwx_max": "nwell", "pm5_nwell": "nwell", "sense_p_shift": "nwell", "wake_mm_nwell": "nwell",
    "sq_term_nwell": "nwell",
    "model_pwell": "model", "mc_stretch": "model",
    "logic_bench": "logic", "logic_reset": "logic",
    "flow_violations": "flow", "flow_slack_slow": "flow", "flow_slack_fast": "flow",
}

# What a row's figure rests on beyond its configuration's words (about), written after them in
# the row's line under "What each row measures".
BASIS = {
    "spread": "the ring is sumwell's own, benches/ring.spice: 15 stages of the kit's cells as drawn, "
              "9 inv_1, 3 nand2_1 and 3 nor2_1, with three transmission gates; the ratio depends on "
              "the ring's mix of stages, and this figure is of this ring",
}


class SheetError(Exception):
    pass


# ---- reading -----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SheetError(f"no configuration at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None


def configuration(root, path):
    """{'name', 'path', 'corners', 'rows', 'own', 'cells'} of a configuration with the files that it includes.

    rows maps each [[spec]] name to its table (in file order); own is the set of the rows that the
    configuration itself holds (not its included limits file); cells the [[cell]] tables.
    """
    top = read_toml(root / path)
    tables = [(path, top)]
    include = top.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        tables.append((name, read_toml(root / name)))
    rows, own, corners, cells = {}, set(), [], []
    # the included (specification's) rows first, as the limits file lists them
    for name, table in reversed(tables):
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise SheetError(f"{name}: a [[spec]] without a name or a figure")
            if spec["name"] in rows:
                raise SheetError(f"{name}: row {spec['name']} is listed twice")
            rows[spec["name"]] = dict(spec, origin=name)
            if name == path:
                own.add(spec["name"])
        corners += [corner["name"] for corner in table.get("corner", [])]
        cells += table.get("cell", [])
    if not corners:
        raise SheetError(f"{path}: no corners")
    return {"name": top.get("name", Path(path).stem), "path": path, "corners": corners, "rows": rows, "own": own,
            "cells": cells, "include": [name for name, _ in tables[1:]]}


def parse_where(where, corners):
    """(corner, detail) of a values.csv 'where': 'tt', 'tt temp=125', 'tt, 3sigma of 30 samples',
    'tt sample 4'; a corner that the configuration lacks or an unread form raises SheetError."""
    match = re.fullmatch(r"(\w+)((?: \w+=[^\s,]+)*)(?:, (\S+) of (\d+) samples| sample (\d+))?", where)
    if not match:
        raise SheetError(f"unread place {where!r}")
    corner = match[1]
    if corner not in corners:
        raise SheetError(f"corner {corner!r} of {where!r} is not one of the configuration's ({', '.join(corners)})")
    if match[3]:
        detail = f"{match[3]} of {match[4]} samples"
    elif match[5]:
        detail = "samples"
    else:
        detail = ""
    return corner, match[2].strip(), detail


def read_values(path, config):
    """{row: [(corner, at, detail, value, unit, netlist)]} from a values.csv; a missing or garbled
    file, or a row that the configuration does not have, raises SheetError."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SheetError(f"no values at {path}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise SheetError(f"{path}: the header is not {','.join(HEADER)}")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise SheetError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        row, where, value, unit, netlist = fields
        if row not in config["rows"]:
            raise SheetError(f"{path}:{number}: row {row!r} is not in {config['path']}")
        try:
            number_value = float(value)
        except ValueError:
            raise SheetError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise SheetError(f"{path}:{number}: value {value!r} is not finite")
        if unit != config["rows"][row].get("unit", ""):
            raise SheetError(f"{path}:{number}: unit {unit!r} where {config['path']} gives {config['rows'][row].get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise SheetError(f"{path}:{number}: netlist {netlist!r} is not one of {', '.join(sorted(NETLISTS))}")
        corner, at, detail = parse_where(where, config["corners"])
        found.setdefault(row, []).append((corner, at, detail, number_value, unit, netlist))
    return found


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SheetError(f"no report at {path}") from None
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise SheetError(f"{path}: no verdict or checks")
    return report


def row_states(report, config):
    """{row: (status, text)} of each row that the report's spec check names, as an item
    ('pass', 'fail') or a note on a stretch row ('stretch met', 'stretch missed', 'not measured')."""
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict):
        raise SheetError(f"the report of {config['name']} has no spec check")
    states = {}
    for item in spec.get("items", []):
        if item.get("name") in config["rows"]:
            states[item["name"]] = (item.get("status", ""), item.get("text", ""))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed|not measured)\b[^:]*:?\s*(.*)", note)
        if match and match[1] in config["rows"]:
            states[match[1]] = ({"met": "stretch met", "missed": "stretch missed"}.get(match[2], "not measured"), match[3])
    return states


def read_pending(path):
    """[(key, reason)] of signoff/pending; a row with no reason raises SheetError."""
    rows = []
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SheetError(f"no pending list at {path}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SheetError(f"{path}:{number}: a key with no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


# ---- figures -----------------------------------------------------------------------------

def fmt(value, digits=4):
    """A figure with `digits` significant digits, never in exponent form."""
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
        text = f"{value:.{decimals}f}"
    return text


def margin(value, spec):
    """How far inside its limits a value lies (negative outside): the least is the worst."""
    room = math.inf
    if "max" in spec:
        room = min(room, spec["max"] - value)
    if "min" in spec:
        room = min(room, value - spec["min"])
    return room


def worst(values, spec):
    """The value that the row's limits judge worst (the least margin); an empty list raises SheetError."""
    if not values:
        raise SheetError(f"no value for row {spec.get('name')}")
    if "max" not in spec and "min" not in spec:
        raise SheetError(f"row {spec.get('name')} has no limit")
    return min(values, key=lambda value: margin(value, spec))


def limit_text(spec):
    """The row's limit as its configuration writes it."""
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"<= {spec['max']:g}{unit}"
    if "min" in spec:
        return f">= {spec['min']:g}{unit}"
    raise SheetError(f"row {spec.get('name')} has no limit")


def corner_cells(entries, spec, corners):
    """One text a corner: the worst figure there (with the number of samples if several), or ''."""
    cells = []
    for corner in corners:
        here = [entry for entry in entries if entry[0] == corner]
        if not here:
            cells.append("")
            continue
        values = [entry[3] for entry in here]
        text = fmt(worst(values, spec))
        details = sorted({entry[2] for entry in here})
        if len(here) > 1 and details == ["samples"]:
            text += f" (worst of {len(here)} samples, {fmt(min(values))} to {fmt(max(values))})"
        elif len(here) > 1:
            text += f" ({', '.join(d for d in details if d) or 'worst'}; the run gives {len(here)} values, " \
                    f"{fmt(min(values))} to {fmt(max(values))})"
        elif details[0]:
            text += f" ({details[0]})"
        cells.append(text)
    return cells


def status_text(name, state, pending_keys, config_name, measured, stretch):
    """met / missed / pending / stretch, from the report's own status of the row."""
    key = f"{config_name}:spec:{name}"
    pending = key in pending_keys
    status = state[0] if state else ""
    if not measured or status == "not measured":
        words = "not measured"
        if stretch:
            words += " (stretch)"
        return words + (", pending" if pending else "")
    if status == "stretch met":
        return "stretch, met"
    if status == "stretch missed":
        return "stretch, missed"
    if status == "pass":
        return "met"
    if status == "fail":
        return "missed, pending" if pending else "missed"
    raise SheetError(f"row {name}: the report gives no status it can read ({status!r})")


def source_of(name, entries, config, drawn_core):
    """Where a figure comes from: extracted, schematic, model, 'RTL, netlist' or routed."""
    if entries and all(entry[5] == "layout" for entry in entries):
        return "extracted"
    maker = MAKER.get(name)
    if maker is None:
        raise SheetError(f"row {name} of {config['path']}: the datasheet does not know which circuit makes it (doc/datasheet.py MAKER)")
    if maker == "model":
        return "model"
    if maker == "logic":
        return "RTL, netlist"
    if maker == "flow":
        return "routed"
    if maker in ("pwell", "both") and drawn_core:
        return "extracted"
    return "schematic"


def row_table(rows, values, states, config, pending_keys, drawn_core, run_name):
    corners = config["corners"]
    lines = ["| row | limit | " + " | ".join(corners) + " | unit | bench | source | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    notes = []
    for name in rows:
        spec = config["rows"][name]
        entries = values.get(name, [])
        state = states.get(name)
        if not entries and state is None:
            raise SheetError(f"row {name} of {spec['origin']} is not in the run of {config['path']}")
        cells = corner_cells(entries, spec, corners)
        expected = row_corners(spec, corners)
        for index, corner in enumerate(corners):
            if corner not in expected and not cells[index]:
                cells[index] = "-"
        if spec.get("corners") and spec.get("reason"):
            notes.append(f"{name}: at {', '.join(spec['corners'])} only: {spec['reason']}")
        elif spec.get("samples") and not spec.get("corners"):
            notes.append(f"{name}: {spec['samples']} fixed-seed mismatch samples at the typical corner ({expected[0]}), "
                         f"as signoff runs a row with samples")
        at = sorted({entry[1] for entry in entries if entry[1]})
        label = f"{name} ({', '.join(at)})" if at else name
        if entries:
            missing = [corner for index, corner in enumerate(corners) if not cells[index]]
            for corner in missing:
                cells[corners.index(corner)] = "not measured"
        else:
            cells = [cell or "not measured" for cell in cells]
        bench = spec["figure"].split(".")[0]
        status = status_text(name, state, pending_keys, config["name"], bool(entries), spec.get("stretch", False))
        source = source_of(name, entries, config, drawn_core)
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + f" | {spec.get('unit', '')} | {bench} | {source} | {status} |")
    text = "\n".join(lines)
    text += f"\n\nFigures: {run_name}; each at the corner of its column, in the unit of its row; - where the row is not run."
    if notes:
        text += " Rows not run at every corner:\n\n" + "\n".join(f"- {note}" for note in notes)
    return text


def row_corners(spec, corners):
    """The corners that a row runs at: its own list, the typical corner for a mismatch row, or all."""
    if spec.get("corners"):
        return list(spec["corners"])
    if spec.get("samples"):
        if "tt" not in corners:
            raise SheetError(f"row {spec.get('name')} has samples and the configuration no typical corner tt")
        return ["tt"]
    return list(corners)


def describe(rows, config):
    """Each row's line: its configuration's words, then what BASIS adds."""
    lines = []
    for name in rows:
        about = config["rows"][name].get("about", "")
        lines.append(f"- **{name}**: {about}" + (f"; {BASIS[name]}" if name in BASIS else ""))
    return "\n".join(lines)


# ---- the run -----------------------------------------------------------------------------

def repository(folder):
    """(root, commit, clean) of the git clone that holds the run folder."""
    try:
        root = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True, text=True, check=True).stdout.strip()
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SheetError(f"{folder} is not inside a git clone: its commit is unknown") from None
    return Path(root), commit, not changes


def drawn_core_in_run(run, config):
    """The p-well core's cells that the configuration draws and that the run extracted.

    A cell with a layout key and no extraction in the run raises SheetError."""
    drawn = [cell["name"] for cell in config["cells"] if cell.get("layout") and cell.get("name") in PWELL_CORE]
    for cell in drawn:
        if not (run / config["name"] / "cells" / cell / "flat.spice").is_file():
            raise SheetError(f"{config['path']} draws {cell}, but the run holds no extraction of it ({run / config['name'] / 'cells' / cell})")
    return drawn


def log_figure(path, name):
    """The last 'name = number' that a run's log printed; a missing file or figure raises SheetError."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise SheetError(f"no log at {path}") from None
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
    if not found:
        raise SheetError(f"{path} prints no {name}")
    return float(found[-1])


def significant(number):
    """How many significant digits a printed number carries (1.5066 -> 5, 2.0e-3 -> 2)."""
    mantissa = re.split(r"[eE]", number)[0].lstrip("+-").replace(".", "").lstrip("0")
    return max(len(mantissa), 1)


def record_figure(path, name):
    """NAME=number in a record under runs/: every occurrence must give the same number, to the
    digits of the shortest (a summary line may print it rounded); the longest is returned."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SheetError(f"no record at {path}") from None
    found = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*({NUMBER})(?![\w.])", text)
    if not found:
        raise SheetError(f"{path} gives no {name}")
    digits = min(significant(number) for number in found)
    if len({f"{float(number):.{digits}g}" for number in found}) != 1:
        raise SheetError(f"{path} gives {name} as {', '.join(sorted(set(found)))}")
    return max(found, key=significant)


def fit_value(fitted, key):
    """A number of model/fitted.json by its dotted key (a list's item by its index)."""
    value = fitted
    for part in key.split("."):
        if isinstance(value, list) and part.isdigit() and int(part) < len(value):
            value = value[int(part)]
        elif isinstance(value, dict) and part in value:
            value = value[part]
        else:
            raise SheetError(f"model/fitted.json has no {key}")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise SheetError(f"model/fitted.json's {key} is not a number")
    return float(value)


def law(fitted, well, shift):
    """The fit's law at a shift (V): VPW = A1n*x - A2n*x^2, or VNW = VDDL - (A1p*y - A2p*y^2)."""
    if well == "pw":
        return fit_value(fitted, "n.a1") * shift - fit_value(fitted, "n.a2_per_v") * shift ** 2
    if well == "nw":
        return fit_value(fitted, "definition.vddl_v") - (fit_value(fitted, "p.a1") * shift - fit_value(fitted, "p.a2_per_v") * shift ** 2)
    raise SheetError(f"no well {well!r} in the law (pw or nw)")


def plots_line(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SheetError(f"no record of the curves at {path} (make plots writes it)") from None
    match = re.search(r"(?m)^Written by `make plots`.*$", text)
    if not match:
        raise SheetError(f"{path} does not say when and on which tree the curves were made")
    return match[0].rstrip(":")


def build(run, label, template, plots=HERE.parent / "runs" / "plots.md"):
    """The datasheet's text from the run folder and the template's text; plots is the curves' record."""
    run = Path(run)
    if not (run / TOP).is_dir():
        raise SheetError(f"no run of {TOP} at {run / TOP}")
    root, commit, clean = repository(run)
    run_name = f"{label} of commit {commit}" + ("" if clean else " (with uncommitted changes)")
    configs = [configuration(root, str(path.relative_to(root))) for path in sorted((root / "signoff").glob("*.toml"))
               if not path.name.endswith(".limits.toml")]
    main = next((config for config in configs if config["name"] == TOP), None)
    if main is None:
        raise SheetError(f"no signoff/{TOP}.toml in {root}")
    if LIMITS not in main["include"]:
        raise SheetError(f"signoff/{TOP}.toml does not include {LIMITS}")
    for name in BASIS:
        if name not in main["rows"]:
            raise SheetError(f"doc/datasheet.py describes row {name}, which {main['path']} does not have")
    pending = read_pending(root / "signoff" / "pending")
    pending_keys = {key for key, _ in pending}
    tables, verdicts = {}, []
    for config in configs:
        folder = run / config["name"]
        values = read_values(folder / "spec" / "values.csv", config)
        report = read_report(folder / "report.json")
        states = row_states(report, config)
        for name in config["rows"]:
            if name not in values and name not in states:
                raise SheetError(f"row {name} of {config['rows'][name]['origin']} is not in the run of {config['path']} ({folder})")
        verdicts.append(f"- `signoff run {config['path']}`: SIGNOFF {report['verdict']}")
        tables[config["name"]] = (config, values, states, report)
    config, values, states, _ = tables[TOP]
    drawn = drawn_core_in_run(run, config)
    spec_rows = [name for name in config["rows"] if name not in config["own"]]
    own_rows = [name for name in config["rows"] if name in config["own"]]
    main_name = f"`signoff run {config['path']}`, {run_name}"
    fields = {
        "spec_table": row_table(spec_rows, values, states, config, pending_keys, drawn, main_name),
        "own_table": row_table(own_rows, values, states, config, pending_keys, drawn, main_name),
        "spec_rows": describe(spec_rows, config),
        "own_rows": describe(own_rows, config),
        "cells_table": cells_table([tables[c["name"]] for c in configs if c["name"] != TOP], pending_keys, run_name),
        "verdicts": "\n".join(verdicts),
        "pending": "\n".join(f"- `{key}`: {reason}" for key, reason in pending) or "- none",
        "run": run_name,
        "drawn": ", ".join(drawn) or "none",
        "rebuilt": rebuilt_text(tables[TOP][3]),
    }
    fitted_path = root / "model" / "fitted.json"
    try:
        fitted = json.loads(fitted_path.read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise SheetError(f"{fitted_path}: {error}") from None

    def fill(match):
        words = match[1].split()
        if len(words) == 1 and words[0] in fields:
            return fields[words[0]]
        if words[0] == "fig" and len(words) in (3, 4):
            value = log_figure(run / words[1], words[2])
            if len(words) == 4:
                if words[3] != "mV":
                    raise SheetError(f"field {match[0]}: the only scale is mV")
                return fmt(value * 1000, 3)
            return fmt(value)
        if words[0] == "fit" and len(words) == 2:
            return fmt(fit_value(fitted, words[1]))
        if words[0] == "law" and len(words) == 3:
            try:
                shift = float(words[2])
            except ValueError:
                raise SheetError(f"field {match[0]}: {words[2]!r} is not a shift in volts") from None
            return fmt(law(fitted, words[1], shift), 3)
        if words[0] == "record" and len(words) == 3:
            return record_figure(root / "runs" / words[1], words[2])
        if words[0] == "row" and len(words) == 2:
            return row_summary(words[1], config, values, states, pending_keys)
        if words == ["plots"]:
            return plots_line(plots)
        raise SheetError(f"the template's field {match[0]} is not one that the datasheet fills")

    body = re.sub(r"\{\{([^{}]*)\}\}", fill, template)
    if "{{" in body or "}}" in body:
        raise SheetError("the template holds an unclosed field")
    try:
        where = run.resolve().relative_to(root)
    except ValueError:
        where = run
    head = (f"<!-- Generated by doc/datasheet.py (make datasheet RUN=...) from doc/datasheet.in.md and the run folder "
            f"{where} of the clone at commit {commit} ({run_name}). Do not edit: change the template or the run. -->\n")
    return head + body


def row_summary(name, config, values, states, pending_keys):
    """'FIGURE UNIT at CORNER, STATUS' of a row of the top configuration: its worst figure over the corners."""
    if name not in config["rows"]:
        raise SheetError(f"the template names row {name}, which {config['path']} does not have")
    spec, entries = config["rows"][name], values.get(name, [])
    status = status_text(name, states.get(name), pending_keys, config["name"], bool(entries), spec.get("stretch", False))
    if not entries:
        return f"{name}: {status}"
    value = worst([entry[3] for entry in entries], spec)
    corner = next(entry[0] for entry in entries if entry[3] == value)
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return f"{name}: {fmt(value)}{unit} at {corner} ({limit_text(spec)}; {status})"


def rebuilt_text(report):
    """The run's own check that the committed fit equals a fresh one, as the report gives it."""
    check = report["checks"].get("rebuilt")
    if not isinstance(check, dict):
        raise SheetError("the report has no rebuilt check (the fit's files against a fresh run)")
    items = check.get("items", [])
    if not items:
        raise SheetError("the report's rebuilt check lists no file")
    return f"{check.get('status', 'not run')} ({len(items)} files: " + "; ".join(
        f"{item.get('name')} {item.get('status')}" for item in items) + ")"


def cells_table(runs, pending_keys, run_name):
    lines = ["| cell | area | DRC | LVS | row | limit | tt | ss_cold | ff_hot | source | status | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for config, values, states, report in runs:
        checks = report["checks"]
        for name in config["rows"]:
            spec = config["rows"][name]
            entries = values.get(name, [])
            cells = corner_cells(entries, spec, ["tt", "ss_cold", "ff_hot"])
            cells = [cell or "not measured" for cell in cells]
            status = status_text(name, states.get(name), pending_keys, config["name"], bool(entries), spec.get("stretch", False))
            area = report.get("figures", {}).get(f"{config['name']}.area_um2")
            drc = check_text(checks, "drc", config["name"])
            lvs = check_text(checks, "lvs", config["name"])
            source = source_of(name, entries, config, ())
            lines.append(f"| {config['name']} | {fmt(area) + ' um2' if area is not None else 'not measured'} | {drc} | {lvs} | "
                         f"{name}: {spec.get('about', '')} | {limit_text(spec)} | " + " | ".join(cells) +
                         f" | {source} | {status} | SIGNOFF {report['verdict']} |")
    return "\n".join(lines) + f"\n\nFigures: `signoff run signoff/CELL.toml`, {run_name}; each row on the block alone, on its extraction."


def check_text(checks, group, cell):
    """'clean' / 'match' or the failing text of a cell's DRC or LVS check, from the report."""
    check = checks.get(group)
    if not isinstance(check, dict):
        raise SheetError(f"the report of {cell} has no {group} check")
    items = [item for item in check.get("items", []) if item.get("name") == cell]
    if not items:
        raise SheetError(f"the {group} check of {cell}'s report has no item for it")
    item = items[0]
    if item.get("status") == "pass":
        return "clean" if group == "drc" else f"match ({item.get('text', '')})"
    return f"{item.get('status', 'not run')}: {item.get('text', '')}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="the build/signoff folder of one signoff run of every configuration")
    parser.add_argument("--label", required=True, help="what kind of run it was, e.g. 'CI run'")
    parser.add_argument("--out", default=str(HERE / "datasheet.md"))
    parser.add_argument("--template", default=str(HERE / "datasheet.in.md"))
    args = parser.parse_args(argv)
    try:
        try:
            template = Path(args.template).read_text()
        except FileNotFoundError:
            raise SheetError(f"no template at {args.template}") from None
        text = build(args.run, args.label, template)
    except SheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out} written from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
