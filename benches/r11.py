#!/usr/bin/env python3
"""R11: the largest voltage between any two terminals of every 1.8 V device of the whole circuit.

    python3 benches/r11.py deck benches/range.sp build/r11/r11.sp --cells FILE ... [--leave sumwell_seq]
    python3 benches/r11.py read RUN_FOLDER [--limit 1.95] [--cases NAME,NAME,...] [--leave sumwell_seq]

`deck` writes a deck of its own from the range bench (benches/range.sp): its circuit and its cases
unchanged, and in its .control, after each case's transient, lines that compute for every 1.8 V
device the largest difference between any two of its terminals at each instant
(max(terminals) - min(terminals)), and print its highest value over the case, the instant, and the
device's node voltages at that instant:

    r11 CASE gN VALUE TIME NODE VOLTS NODE VOLTS ...

The devices are read from the netlists that the simulation uses (--cells: the drawn cells'
extraction first, since ngspice keeps a subcircuit's first definition, then the schematics and the
kit's cells), walking down from the deck's one instance of sumwell; a device is 1.8 V by its model
name (sky130_fd_pr__*fet_01v8*), so a device added later is not missed. Devices whose terminals sit
on the same nodes share a line. The deck saves only the nodes that it and the range's own measures
use, and drops the previous case's waveforms once its lines are printed.

`read` reads a run folder of that deck (signoff sim ... --out X: X/spec/BENCH/CORNER): it walks the
run's own netlist (run.sp and the cells.spice that it includes) again, finds every 1.8 V device's
line in run.log, and prints a markdown record: for each block the worst device, its terminals, the
pair that sees the difference, the case and the instant; the overall largest difference against
the limit. A device without its line in every case, a line that is garbled or whose value is not
its nodes' spread, a case that did not finish, or a subcircuit with no definition is an error
(exit 2), never a pass; a device above the limit exits 1 after the record is printed.
"""

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a 1.8 V device kind, by its model name: nfet_01v8, pfet_01v8 and their lvt and hvt kinds
LOW_VOLTAGE = re.compile(r"(?i)sky130_fd_pr__\w*fet_01v8\w*")
# the kit's own primitives (transistors, resistors, capacitors): devices, never walked into
PRIMITIVE = re.compile(r"(?i)sky130_fd_pr__\w+")
# the kit's model files, which a run folder's deck includes: not netlists of the circuit
KIT_MODELS = re.compile(r"libs\.tech/")
TERMINALS = ("d", "g", "s", "b")
CONSISTENT_V = 1e-3  # a line's value against the spread of the node voltages that it prints


class R11Error(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    target: str


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)


@dataclass
class Device:
    block: str       # the subcircuit that holds it
    instance: str    # the hierarchical instance of that subcircuit
    name: str
    model: str
    nets: list       # d g s b as the block names them
    nodes: list      # d g s b as the simulation names them

    @property
    def path(self):
        return f"{self.instance}.{self.name}"


def _logical_lines(path):
    """The lines of a SPICE file with continuations joined and comments taken out."""
    lines = []
    for raw in Path(path).read_text(errors="replace").split("\n"):
        line = re.sub(r"\s+(\$\s|\$$|;).*", "", raw.strip())
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(paths, netlist=None, seen=None):
    """Subcircuits and top-level instances of the files, following each .include (not the kit's
    models). The first definition of a subcircuit is kept, as ngspice does. A missing file raises."""
    netlist = netlist or Netlist()
    seen = seen if seen is not None else set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise R11Error(f"no netlist at {path}")
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        inside, control = None, False
        for line in _logical_lines(path):
            words = line.split()
            first = words[0].lower()
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            if control or first == ".endc":
                continue
            if first.startswith(".inc"):
                if len(words) < 2:
                    raise R11Error(f"{path}: an .include without a file")
                name = os.path.expandvars(words[1].strip("'\""))
                if not KIT_MODELS.search(name):
                    read_netlist([path.parent / name], netlist, seen)
            elif first == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = Subckt(words[1].lower(), ports)
            elif first == ".ends":
                if inside is None:
                    raise R11Error(f"{path}: .ends without .subckt")
                netlist.subckts.setdefault(inside.name, inside)
                inside = None
            elif first[0] in "xm":
                element = _element(words, path)
                (inside.elements if inside is not None else netlist.top).append(element)
        if inside is not None:
            raise R11Error(f"{path}: subcircuit {inside.name} has no .ends")
    return netlist


def _element(words, path):
    plain = [word.lower() for word in words if "=" not in word and word.lower() != "params:"]
    if plain[0][0] == "m":
        if len(plain) < 6:
            raise R11Error(f"{path}: a transistor with fewer than four nodes: {' '.join(words)}")
        return Element(plain[0], plain[1:5], plain[5])
    if len(plain) < 3:
        raise R11Error(f"{path}: an instance without nodes: {' '.join(words)}")
    return Element(plain[0], plain[1:-1], plain[-1])


def walk(netlist, top_cell="sumwell", leave=()):
    """The devices under the one top-level instance of top_cell, with their nodes as the
    simulation names them. Returns (1.8 V devices, other devices by block {block: {model: count}},
    instances of each leaf block {block: [instance]}, left-out instances [(instance, subckt)])."""
    leave = {name.lower() for name in leave}
    tops = [element for element in netlist.top if element.target == top_cell.lower()]
    if len(tops) != 1:
        raise R11Error(f"{len(tops)} top-level instances of {top_cell}, one expected")
    devices, others, instances, left = [], defaultdict(lambda: defaultdict(int)), defaultdict(list), []

    def visit(cell, instance, node_of):
        leaf = True

        def node(net):
            if net in ("0", "gnd"):
                return "0"
            return node_of.get(net, f"{instance}.{net}")

        for element in cell.elements:
            if PRIMITIVE.fullmatch(element.target):
                if LOW_VOLTAGE.fullmatch(element.target):
                    if len(element.nodes) != 4:
                        raise R11Error(f"{instance}.{element.name}: a transistor with {len(element.nodes)} nodes, four expected")
                    devices.append(Device(cell.name, instance, element.name, element.target, element.nodes,
                                          [node(net) for net in element.nodes]))
                else:
                    others[cell.name][element.target] += 1
            elif element.target in leave:
                leaf = False
                left.append((f"{instance}.{element.name}", element.target))
            elif element.target in netlist.subckts:
                leaf = False
                child = netlist.subckts[element.target]
                if len(child.ports) != len(element.nodes):
                    raise R11Error(f"{instance}.{element.name}: {len(element.nodes)} nodes for the {len(child.ports)} ports of {child.name}")
                visit(child, f"{instance}.{element.name}", {port: node(net) for port, net in zip(child.ports, element.nodes)})
            else:
                raise R11Error(f"{instance}.{element.name}: no definition of {element.target}")
        if leaf:
            instances[cell.name].append(instance)

    top = tops[0]
    cell = netlist.subckts.get(top.target)
    if cell is None:
        raise R11Error(f"no definition of {top_cell}")
    if len(cell.ports) != len(top.nodes):
        raise R11Error(f"{top.name}: {len(top.nodes)} nodes for the {len(cell.ports)} ports of {top_cell}")
    visit(cell, top.name, {port: ("0" if net in ("0", "gnd") else net) for port, net in zip(cell.ports, top.nodes)})
    if not devices:
        raise R11Error(f"no 1.8 V device under {top.name}")
    return devices, {block: dict(kinds) for block, kinds in others.items()}, dict(instances), left


def groups_of(devices):
    """One group a distinct set of nodes: [(name, sorted nodes)], in a fixed order."""
    sets = sorted({tuple(sorted(set(device.nodes))) for device in devices})
    return [(f"g{number}", nodes) for number, nodes in enumerate(sets, 1)]


def group_lines(name, nodes, var):
    """Control lines that print the group's largest spread over the case, its instant and the
    node voltages then. Pairwise max and min as (a + b +- |a - b|)/2, element by element."""
    terms = ["0" if node == "0" else f"v({node})" for node in nodes]
    lines = [f"let r11_x = {terms[0]} + 0*time", "let r11_n = r11_x"]
    for term in terms[1:]:
        lines += [f"let r11_x = (r11_x + {term} + abs(r11_x - {term}))/2",
                  f"let r11_n = (r11_n + {term} - abs(r11_n - {term}))/2"]
    lines += ["let r11_d = r11_x - r11_n", "let r11_v = vecmax(r11_d)", "let r11_k = r11_d ge r11_v",
              "let r11_t = vecmax(time * r11_k)"]
    shown = []
    for index, (node, term) in enumerate(zip(nodes, terms)):
        lines.append(f"let r11_{index} = mean({term} * r11_k) / mean(r11_k)")
        shown.append(f"{node} $&r11_{index}")
    lines.append(f'echo "r11 ${var} {name} $&r11_v $&r11_t {" ".join(shown)}"')
    return lines


def _depths(lines):
    """The control-block depth before each line (foreach, if, while, repeat, dowhile ... end)."""
    depth, found = 0, []
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        found.append(depth)
        if word in ("foreach", "if", "while", "repeat", "dowhile"):
            depth += 1
        elif word == "end":
            depth -= 1
    return found


def write_deck(source, out, devices, header=()):
    """The source deck with its includes made relative to out, and the R11 lines in its control
    section after each case's transient. Returns the number of groups."""
    source, out = Path(source), Path(out)
    lines = source.read_text().split("\n")
    if not lines or not lines[0].startswith("*"):
        raise R11Error(f"{source}: no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"""(?i)(\s*\.inc\w*\s+)['"]?([^'"\s]+)['"]?(.*)""", line)
        if match and not os.path.isabs(match[2]):
            target = os.path.relpath(source.parent / match[2], out.parent)
            line = f"{match[1]}{target}{match[3]}"
        body.append(line)
    starts = [n for n, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [n for n, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise R11Error(f"{source}: one .control section expected")
    control = body[starts[0] + 1:ends[0]]
    text = "\n".join(control)
    if re.search(r"(?i)\bi\(|@", text):
        raise R11Error(f"{source}: its control section reads currents or device values, which the deck would not save")
    loops = [n for n, line in enumerate(control) if re.match(r"(?i)\s*foreach\s", line)]
    if len(loops) != 1:
        raise R11Error(f"{source}: {len(loops)} foreach loops over the cases in .control, one expected")
    var = control[loops[0]].split()[1]
    depth = _depths(control)
    inner = depth[loops[0]] + 1
    end = next((n for n in range(loops[0] + 1, len(control)) if depth[n] == inner and control[n].split()[:1] == ["end"]), None)
    if end is None:
        raise R11Error(f"{source}: the foreach loop has no end")
    trans = [n for n in range(loops[0] + 1, end) if re.match(r"(?i)\s*tran\s", control[n])]
    if not trans:
        raise R11Error(f"{source}: no transient inside the foreach loop")
    at = next(n for n in range(trans[-1] + 1, end + 1) if depth[n] == inner and not (n < end and control[n].split()[:1] == ["end"]))
    groups = groups_of(devices)
    vectors = list(dict.fromkeys(name.lower() for name in re.findall(r"(?i)\bv\(([^)]+)\)", text)))
    vectors += [node for _, nodes in groups for node in nodes if node != "0"]
    vectors = list(dict.fromkeys(vectors))
    saves = [f"save {' '.join(vectors[n:n + 16])}" for n in range(0, len(vectors), 16)]
    case = ["* --- R11 (benches/r11.py): every 1.8 V device's largest terminal difference in this case",
            "if $r11_seen > 0", "destroy $r11_plot", "end", "set r11_plot = $curplot", "set r11_seen = 1"]
    for name, nodes in groups:
        case += group_lines(name, nodes, var)
    case += ["unlet r11_x r11_n r11_d r11_k", f'echo "r11 ${var} done {len(groups)}"', "* --- end of R11 lines"]
    control = ["* --- R11 (benches/r11.py): only the nodes that are measured are kept", *saves, "set r11_seen = 0",
               *control[:at], *case, *control[at:]]
    title = f"* r11: the largest voltage between any two terminals of every 1.8 V device, over the cases of {source.name}"
    text = "\n".join([title, *(f"* {line}" for line in header), *body[:starts[0] + 1], *control, *body[ends[0]:]])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text if text.endswith("\n") else text + "\n")
    return len(groups)


@dataclass
class Line:
    case: str
    value: float
    time: float
    volts: dict


def read_log(text):
    """{case: {group: Line}} from the run's log, and the cases that printed their last line.
    A garbled r11 line or a group printed twice in one case raises R11Error."""
    found, done = defaultdict(dict), {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.startswith("r11 "):
            continue
        words = line.split()
        if len(words) == 4 and words[2] == "done":
            if not words[3].isdigit():
                raise R11Error(f"log line {number}: garbled: {line[:80]}")
            done[words[1]] = int(words[3])
            continue
        if len(words) < 7 or len(words) % 2 != 1 or not re.fullmatch(r"g\d+", words[2]):
            raise R11Error(f"log line {number}: garbled: {line[:80]}")
        numbers = [words[3], words[4], *words[6::2]]
        if not all(re.fullmatch(NUMBER, word) for word in numbers):
            raise R11Error(f"log line {number}: not numbers: {line[:80]}")
        volts = {node: float(value) for node, value in zip(words[5::2], words[6::2])}
        if len(volts) != (len(words) - 5) // 2:
            raise R11Error(f"log line {number}: a node printed twice")
        entry = Line(words[1], float(words[3]), float(words[4]), volts)
        spread = max(volts.values()) - min(volts.values())
        if abs(spread - entry.value) > CONSISTENT_V:
            raise R11Error(f"log line {number}: value {entry.value:.5g} V but its nodes span {spread:.5g} V")
        if words[2] in found[words[1]]:
            raise R11Error(f"log line {number}: group {words[2]} printed twice in case {words[1]}")
        found[words[1]][words[2]] = entry
    return dict(found), done


@dataclass
class Worst:
    device: Device
    line: Line

    @property
    def value(self):
        return self.line.value

    def pair(self):
        """The terminals at the highest and at the lowest node: ('g', 1.89, 'b', 0.0)."""
        volts = [self.line.volts[node] for node in self.device.nodes]
        high, low = max(volts), min(volts)
        return ("/".join(t for t, v in zip(TERMINALS, volts) if v == high), high,
                "/".join(t for t, v in zip(TERMINALS, volts) if v == low), low)


def _order(worst):
    # highest value first; among equal values the earliest case and instant, then the name:
    # the pick does not depend on the order in which devices or lines come
    return (-worst.value, worst.line.case, worst.line.time, worst.device.path)


def judge(devices, found, done):
    """The worst line of each device over the cases: [Worst], every device accounted for."""
    if not found:
        raise R11Error("the log has no r11 line: the deck did not run its R11 lines")
    cases = sorted(set(found) | set(done), key=lambda case: (len(case), case))
    unfinished = [case for case in cases if case not in done]
    if unfinished:
        raise R11Error(f"case {', '.join(unfinished)} did not print its last R11 line")
    by_nodes = {}
    for case in cases:
        if len(found.get(case, {})) != done[case]:
            raise R11Error(f"case {case}: {len(found.get(case, {}))} group lines where the deck has {done[case]}")
        for group, line in found[case].items():
            key = frozenset(line.volts)
            if by_nodes.setdefault(key, group) != group:
                raise R11Error(f"groups {by_nodes[key]} and {group} print the same nodes")
    worst = []
    for device in devices:
        group = by_nodes.get(frozenset(device.nodes))
        if group is None:
            raise R11Error(f"{device.path} ({device.block}, {device.model}) has no line: the deck was written from another netlist")
        lines = []
        for case in cases:
            if group not in found[case]:
                raise R11Error(f"{device.path}: no line in case {case}")
            lines.append(Worst(device, found[case][group]))
        worst.append(min(lines, key=_order))
    return worst


def by_block(worst):
    """{block: (its worst, its devices)}, blocks in the order first met."""
    blocks = {}
    for one in worst:
        blocks.setdefault(one.device.block, []).append(one)
    return {block: (min(items, key=_order), len(items)) for block, items in blocks.items()}


def record(worst, others, instances, left, limit, case_names=None, leave_reasons=None):
    """The markdown record's body and whether every device is within the limit."""
    case_names = case_names or {}
    leave_reasons = leave_reasons or {}
    blocks = by_block(worst)
    overall = min(worst, key=_order)
    over = sorted((one for one in worst if one.value > limit), key=_order)

    def case(line):
        name = case_names.get(line.case)
        return f"{line.case} ({name})" if name else line.case

    def terminals(device):
        return " ".join(f"{t}={n}" for t, n in zip(TERMINALS, device.nets))

    out = ["## Worst device of each block", "",
           "| block | instances | 1.8 V devices | worst device | model | terminals (d g s b) | pair | largest difference | case | instant |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for block, (one, count) in blocks.items():
        high_t, high_v, low_t, low_v = one.pair()
        out.append(f"| {block} | {len(instances.get(block, []))} | {count} | {one.device.path} | {one.device.model.replace('sky130_fd_pr__', '')} | "
                   f"{terminals(one.device)} | {high_t} {high_v:.4f} V to {low_t} {low_v:+.4f} V | {one.value:.4f} V | "
                   f"{case(one.line)} | {one.line.time * 1e6:.4f} us |")
    quiet = sorted(set(instances) - set(blocks))
    out += ["", "Blocks walked with no 1.8 V device (their devices by kind, not judged here):", ""]
    for block in quiet:
        kinds = ", ".join(f"{count} {kind.replace('sky130_fd_pr__', '')}" for kind, count in sorted(others.get(block, {}).items()))
        out.append(f"- {block} ({len(instances[block])} instance(s)): {kinds or 'no device'}")
    out += ["", "Devices of other kinds in the blocks above (skipped: not 1.8 V by their model name):", ""]
    for block in blocks:
        if others.get(block):
            kinds = ", ".join(f"{count} {kind.replace('sky130_fd_pr__', '')}" for kind, count in sorted(others[block].items()))
            out.append(f"- {block}: {kinds}")
    if left:
        out += ["", "Left out (not walked):", ""]
        for instance, cell in left:
            out.append(f"- {instance} ({cell}): {leave_reasons.get(cell, 'left out by --leave')}")
    high_t, high_v, low_t, low_v = overall.pair()
    out += ["", "## Overall", "",
            f"Largest difference across any two terminals of any of the {len(worst)} 1.8 V devices: "
            f"**{overall.value:.4f} V** ({overall.device.path}, {overall.device.block}, {high_t} {high_v:.4f} V to "
            f"{low_t} {low_v:+.4f} V, case {case(overall.line)}, {overall.line.time * 1e6:.4f} us) against {limit} V: "
            + ("**exceeded**." if over else "within the limit.")]
    if over:
        out += ["", f"Devices above {limit} V ({len(over)}; devices of one block on the same nodes share a row):", "",
                "| devices | block | terminals (d g s b) | pair | largest difference | case | instant |", "|---|---|---|---|---|---|---|"]
        for same in _same_nodes(over):
            one = same[0]
            high_t, high_v, low_t, low_v = one.pair()
            names = ", ".join(other.device.path for other in same[:4]) + (f" and {len(same) - 4} more" if len(same) > 4 else "")
            out.append(f"| {names} | {one.device.block} | {terminals(one.device)} | {high_t} {high_v:.4f} V to "
                       f"{low_t} {low_v:+.4f} V | {one.value:.4f} V | {case(one.line)} | {one.line.time * 1e6:.4f} us |")
    near = sorted((one for one in worst if limit - 0.05 < one.value <= limit), key=_order)
    if near:
        out += ["", f"Devices within 50 mV of the limit ({len(near)}): "
                + "; ".join(f"{one.device.path} {one.value:.4f} V" for one in near[:20]) + ("; ..." if len(near) > 20 else "")]
    return "\n".join(out) + "\n", not over


def _same_nodes(worst):
    """The worst lines in their order, those of one block on the same nodes together."""
    rows = {}
    for one in worst:
        rows.setdefault((one.device.block, frozenset(one.device.nodes)), []).append(one)
    return list(rows.values())


def _pairs(text, what):
    pairs = {}
    for item in filter(None, (text or "").split(",")):
        if "=" not in item:
            raise R11Error(f"{what}: '{item}' is not KEY=TEXT")
        key, value = item.split("=", 1)
        pairs[key.strip().lower()] = value.strip()
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    deck = sub.add_parser("deck", help="write the deck")
    deck.add_argument("source")
    deck.add_argument("out")
    deck.add_argument("--cells", nargs="+", required=True, help="netlists of the cells, the drawn ones' extraction first")
    read = sub.add_parser("read", help="read a run folder and print the record")
    read.add_argument("folder")
    read.add_argument("--limit", type=float, default=1.95)
    read.add_argument("--cases", default="", help="NUMBER=NAME,... for the record")
    for one in (deck, read):
        one.add_argument("--top", default="sumwell")
        one.add_argument("--leave", default="", help="CELL=REASON,...: subcircuits not walked")
    args = parser.parse_args(argv)
    try:
        leave = _pairs(args.leave, "--leave")
        if args.command == "deck":
            netlist = read_netlist([*args.cells, args.source])
            devices, _, _, left = walk(netlist, args.top, leave)
            header = [f"Generated by benches/r11.py from {args.source} and {len(args.cells)} cell netlists: do not edit.",
                      f"{len(devices)} devices of 1.8 V kinds under the top instance of {args.top}; left out: "
                      + (", ".join(f"{i} ({c})" for i, c in left) or "nothing")]
            count = write_deck(args.source, args.out, devices, header)
            print(f"r11: {len(devices)} 1.8 V devices in {count} node groups, written to {args.out}")
            return 0
        folder = Path(args.folder)
        for name in ("run.sp", "run.log"):
            if not (folder / name).is_file():
                raise R11Error(f"no {name} in {folder}: the run did not happen")
        devices, others, instances, left = walk(read_netlist([folder / "run.sp"]), args.top, leave)
        found, done = read_log((folder / "run.log").read_text(errors="replace"))
        worst = judge(devices, found, done)
        text, within = record(worst, others, instances, left, args.limit, _pairs(args.cases, "--cases"), leave)
        sys.stdout.write(text)
        return 0 if within else 1
    except R11Error as error:
        print(f"r11: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
