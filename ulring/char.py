# NLDM characterisation with ngspice

import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .logic import Cell, bits, walk
from . import liberty
from .tech import ROOT, TechError, pdk_root, read_toml

CONFIG = ROOT / "signoff" / "ul12.toml"
GRIDS = ROOT / "tech" / "ul12_char.toml"

# Thresholds in share of the supply
DELAY = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

CELLS = {
    "ul12_inv_1": Cell("ul12_inv_1", ("A",), {"Y": "!A"}),
    "ul12_buf_2": Cell("ul12_buf_2", ("A",), {"X": "A"}),
    "ul12_nand2_1": Cell("ul12_nand2_1", ("A", "B"), {"Y": "!(A&B)"}),
    "ul12_conb_1": Cell("ul12_conb_1", (), {"HI": "1", "LO": "0"}),
    "ul12_diode_1": Cell("ul12_diode_1", ("DIODE",), {}),
    "ul12_muxfa_1": Cell("ul12_muxfa_1", ("A", "B", "CIN"),
                         {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "(A^B)^CIN"}),
    "ul12_tap_1": Cell("ul12_tap_1", (), {}),
    "ul12_fill_1": Cell("ul12_fill_1", (), {}),
    "ul12_fill_2": Cell("ul12_fill_2", (), {}),
}
POWER = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharError(RuntimeError):
    pass


# Configuration

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def corners(config=CONFIG):
    """The corners of the sign-off configuration and the files it includes."""
    table = read_toml(config)
    found = list(table.get("corner", []))
    include = table.get("include")
    if include:
        found += read_toml(ROOT / include).get("corner", [])
    result = {}
    for entry in found:
        try:
            lib = entry["lib"]
            result[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                           float(entry["temp"]), lib[0] if isinstance(lib, list) else lib)
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise CharError(f"{config}: corner {entry!r} is incomplete ({error})") from None
    if not result:
        raise CharError(f"{config}: no [[corner]] tables")
    return result


def spice_settings(config=CONFIG):
    """Simulator options and init lines from the [spice] section."""
    spice = read_toml(config).get("spice")
    if not isinstance(spice, dict) or "options" not in spice:
        raise CharError(f"{config}: no [spice] options")
    options = spice["options"]
    init = spice.get("init", [])
    if not isinstance(options, str) or not isinstance(init, list):
        raise CharError(f"{config}: [spice] options must be a string and init a list")
    return options, [str(line) for line in init]


@dataclass
class Grid:
    slews: list
    loads: list


@dataclass
class Settings:
    settle: float
    doublings: int
    lead_windows: int
    window: float
    max_step: float
    grids: dict
    options: str = ""
    step_share: float = 0.0
    grid_start: float = 1e-6
    windows: list = None

    def start_window(self, transient):
        """The window that a transient starts from, before any doubling."""
        return self.windows[transient] if self.windows else self.window


def settings(corner, path=GRIDS, cells=None):
    table = read_toml(path)
    run = table.get("run", {})
    entry = table.get("corner", {}).get(corner)
    if entry is None:
        raise CharError(f"{path}: no [corner.{corner}] table")
    try:
        listed = isinstance(entry["window_ns"], list)
        windows = [float(value) * 1e-9 for value in (entry["window_ns"] if listed else [entry["window_ns"]])]
        window = windows[0]
        grids = {}
        for name in cells or CELLS:
            own = entry.get("cell", {}).get(name, {})
            slews = [float(value) * 1e-9 for value in own.get("slew", entry["slew"])]
            loads = [float(value) * 1e-15 for value in own.get("load", entry["load"])]
            if len(slews) < 2 or slews != sorted(set(slews)) or loads != sorted(set(loads)) or not loads:
                raise CharError(f"{path}: {corner} grid of {name} must rise strictly")
            grids[name] = Grid(slews, loads)
        options = " ".join(filter(None, (str(run.get("options", "")), str(entry.get("options", "")))))
        result = Settings(float(entry["settle"]), int(run["doublings"]), int(run["lead_windows"]), window,
                          float(entry["max_step_ns"]) * 1e-9, grids, options,
                          float(run.get("step_share", 0)), float(run.get("grid_start", 1e-6)), windows)
    except (KeyError, TypeError, ValueError) as error:
        raise CharError(f"{path}: incomplete {corner} settings ({error})") from None
    counts = {len(grid.slews) for grid in grids.values()}
    if listed and (counts != {len(windows)} or windows != sorted(windows)):
        raise CharError(f"{path}: {corner} needs one window for each slew, in rising order")
    if not listed:
        result.windows = None
    if not 0 < result.settle < 0.2 or result.doublings < 0 or min(windows) <= 0 or result.max_step <= 0 \
            or result.lead_windows < 1 or not 0 <= result.step_share < 0.5 or not 0 < result.grid_start < 0.1:
        raise CharError(f"{path}: settle, doublings, window or step share out of range")
    return result


def halved(run_settings):
    """The same settings at half the step share and half the largest step."""
    return replace(run_settings, step_share=run_settings.step_share / 2, max_step=run_settings.max_step / 2)


def step_grid(edge, ramp, window, share, first, ramps, start):
    """Breakpoints about an input's 50 % point EDGE + RAMP / 2, each at most SHARE
    of its distance from that point beyond the last, from the edge to the end of
    the WINDOW, the nearest at FIRST of the window START. EDGE, RAMP and WINDOW
    are deck expressions, and RAMPS the values that RAMP takes."""
    centre, half = f"{edge}+{ramp}/2", max(ramps) / 2
    points, distance = [], half
    while distance > first * start:
        points.append(f"{{{centre}-{ramp}/2*{distance / half:.6g}}} 0")
        distance /= 1 + share
    offset = first
    while True:
        points.append(f"{{{centre}+{window}*{offset:.6g}}} 0")
        if offset >= 1:
            return points
        offset *= 1 + share


def ports(netlist, name):
    """The port order of a subcircuit in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharError(f"{netlist}: no such netlist; run signoff extract first") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


# Plan of one session

@dataclass
class Copy:
    cell: str
    index: int
    output: str | None
    load_index: int | None
    load: float

    @property
    def name(self):
        output = "n" if self.output is None else self.output.lower()
        load = "n" if self.load_index is None else self.load_index
        return f"c{self.index}{output}l{load}"


@dataclass
class Event:
    step: int
    cell: str
    pin: str
    edge: str
    before: dict
    after: dict
    changes: dict = field(default_factory=dict)


@dataclass
class Plan:
    corner: Corner
    settings: Settings
    cells: list
    copies: list
    steps: int
    states: dict
    events: list
    transients: list = None


def plan(corner, run_settings, names, transients=None):
    cells = [CELLS[name] for name in names]
    copies, events, states = [], [], {}
    steps = 0
    for index, cell in enumerate(cells):
        grid = run_settings.grids[cell.name]
        if cell.inputs:
            if cell.outputs:
                for output in cell.outputs:
                    for load_index, load in enumerate(grid.loads):
                        copies.append(Copy(cell.name, index, output, load_index, load))
            else:
                copies.append(Copy(cell.name, index, None, None, 0.0))
        path = [bits(state, cell.inputs) for state in walk(len(cell.inputs))]
        states[cell.name] = path
        steps = max(steps, len(path) - 1)
        for step in range(1, len(path)):
            before, after = path[step - 1], path[step]
            pin = next(name for name in cell.inputs if before[name] != after[name])
            event = Event(step, cell.name, pin, "rise" if after[pin] else "fall", before, after)
            old, new = cell.evaluate(before), cell.evaluate(after)
            event.changes = {name: ("rise" if new[name] else "fall") for name in cell.outputs if old[name] != new[name]}
            events.append(event)
    result = Plan(corner, run_settings, cells, copies, steps, states, events)
    count = _transients(result)
    result.transients = list(range(count)) if transients is None else list(transients)
    if not result.transients or any(not 0 <= transient < count for transient in result.transients):
        raise CharError(f"transients {result.transients} are not among the {count} slews")
    return result


def state_at(plan, cell, step):
    path = plan.states[cell]
    return path[min(step, len(path) - 1)]


# Decks

def _number(value):
    return f"{value:.6g}"


def models_line(corner):
    models = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise CharError(f"{models}: no combined models")
    return f'.lib "{models}" {corner.process}'


def _ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def _source(plan, cell, pin, index):
    vdd = plan.corner.vdd
    path = plan.states[cell.name]
    points = [f"0 {_number(vdd * path[0][pin])}"]
    for step in range(1, len(path)):
        if path[step][pin] != path[step - 1][pin]:
            old, new = vdd * path[step - 1][pin], vdd * path[step][pin]
            points.append(f"{{t{step}}} {_number(old)}")
            points.append(f"{{t{step}+r{index}}} {_number(new)}")
    return f"v{index}{pin.lower()} in{index}{pin.lower()} 0 pwl({' '.join(points)})"


def deck(plan, netlists, options, init_lines, tail=()):
    """The transient deck of one corner, with its control block."""
    corner, run_settings = plan.corner, plan.settings
    vdd = corner.vdd
    lines = [f"* ul12 characterisation at {corner.name}", models_line(corner)]
    for cell in plan.cells:
        lines.append(f'.include "{netlists[cell.name]}"')
    lines.append(f".options {options}")
    if run_settings.options:
        lines.append(f".options {run_settings.options}")
    lines += [f".temp {_number(corner.temp)}", ""]

    # Windows and step times
    window = run_settings.start_window(plan.transients[0])
    lead = window * run_settings.lead_windows
    lines.append(f".param w0={_number(lead)} " + " ".join(f"w{k}={_number(window)}" for k in range(1, plan.steps + 1)))
    lines.append(".param t0=0 " + " ".join(f"t{k + 1}={{t{k}+w{k}}}" for k in range(plan.steps + 1)))
    first = {cell.name: run_settings.grids[cell.name].slews[plan.transients[0]] for cell in plan.cells}
    lines.append(".param " + " ".join(f"r{index}={_number(_ramp(first[cell.name]))}" for index, cell in enumerate(plan.cells)))
    lines.append("")

    # Breakpoints that bound each step near an output's crossing by a share of its delay, one set
    # for each slew grid of the cells that switch in that step
    if run_settings.step_share:
        for step in range(1, plan.steps + 1):
            grids = {}
            for index, cell in enumerate(plan.cells):
                if any(event.cell == cell.name and event.step == step for event in plan.events):
                    grids.setdefault(tuple(run_settings.grids[cell.name].slews), index)
            for slews, index in grids.items():
                ramps = [_ramp(slews[transient]) for transient in plan.transients]
                points = ["0 0"] + step_grid(f"t{step}", f"r{index}", f"w{step}", run_settings.step_share,
                                             run_settings.grid_start, ramps, run_settings.start_window(plan.transients[0]))
                lines.append(f"vg{step}_{index} g{step}_{index} 0 pwl({' '.join(points)})")
                lines.append(f"rg{step}_{index} g{step}_{index} 0 1meg")

    # Sources, copies and loads
    for index, cell in enumerate(plan.cells):
        for pin in cell.inputs:
            lines.append(_source(plan, cell, pin, index))
    for copy in plan.copies:
        cell = CELLS[copy.cell]
        order = ports(netlists[copy.cell], copy.cell)
        nodes = []
        for port in order:
            if port in cell.inputs:
                nodes.append(f"{copy.name}_{port.lower()}")
                lines.append(f"vq{copy.name}_{port.lower()} in{copy.index}{port.lower()} {copy.name}_{port.lower()} 0")
            elif port in cell.outputs:
                nodes.append(f"{copy.name}_{port.lower()}")
            elif POWER.get(port) == "supply":
                nodes.append(f"vd{copy.name}")
            elif POWER.get(port) == "ground":
                nodes.append("0")
            else:
                raise CharError(f"{copy.cell}: port {port} is neither a pin of its function nor a supply")
        lines.append(f"vd{copy.name} vd{copy.name} 0 {_number(vdd)}")
        lines.append(f"x{copy.name} {' '.join(nodes)} {copy.cell}")
        if copy.output is not None:
            lines.append(f"cl{copy.name} {copy.name}_{copy.output.lower()} 0 {_number(copy.load)}")
    lines.append("")

    lines += control(plan, init_lines, tail)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _saved(plan):
    names = [f"in{index}{pin.lower()}" for index, cell in enumerate(plan.cells) for pin in cell.inputs]
    for copy in plan.copies:
        cell = CELLS[copy.cell]
        names += [f"{copy.name}_{pin.lower()}" for pin in cell.outputs]
        names.append(f"vd{copy.name}#branch")
        names += [f"vq{copy.name}_{pin.lower()}#branch" for pin in cell.inputs]
    return names


def _checks(plan):
    """Output levels that each step must reach: (step, node, level)."""
    vdd = plan.corner.vdd
    found = []
    for step in range(plan.steps + 1):
        for copy in plan.copies:
            cell = CELLS[copy.cell]
            levels = cell.evaluate(state_at(plan, copy.cell, step))
            for pin, level in levels.items():
                found.append((step, f"{copy.name}_{pin.lower()}", vdd * level))
    return found


def measures(plan, transient):
    """Meas lines of one settled transient, keyed by name."""
    vdd = plan.corner.vdd
    found = {}
    for event in plan.events:
        start, end = f"$&t{event.step}", f"$&t{event.step + 1}"
        index = next(i for i, cell in enumerate(plan.cells) if cell.name == event.cell)
        trig = f"in{index}{event.pin.lower()}"
        for copy in plan.copies:
            if copy.cell != event.cell:
                continue
            key = f"{transient}_{copy.name}_{event.step}"
            found[f"e{key}"] = f"meas tran e{key} integ vd{copy.name}#branch from={start} to={end}"

            # Take input charge on the cell's first copy alone, which has the smallest load
            first = copy is next(other for other in plan.copies if other.cell == event.cell)
            for pin in CELLS[copy.cell].inputs if first else ():
                found[f"q{key}_{pin.lower()}"] = (f"meas tran q{key}_{pin.lower()} integ vq{copy.name}_{pin.lower()}#branch "
                                                  f"from={start} to={end}")
            if copy.output is None or copy.output not in event.changes:
                continue
            node = f"{copy.name}_{copy.output.lower()}"
            edge = event.changes[copy.output]
            low, high = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            found[f"d{key}"] = (f"meas tran d{key} trig v({trig}) val={_number(DELAY * vdd)} {event.edge}=1 td={start} "
                                f"targ v({node}) val={_number(DELAY * vdd)} {edge}=1 td={start}")
            found[f"s{key}"] = (f"meas tran s{key} trig v({node}) val={_number(low * vdd)} {edge}=1 td={start} "
                                f"targ v({node}) val={_number(high * vdd)} {edge}=1 td={start}")
    return found


def control(plan, init_lines, tail=()):
    run_settings = plan.settings
    tolerance = run_settings.settle * plan.corner.vdd
    steps = plan.steps
    lines = [".control"] + list(init_lines)
    lines.append("save time " + " ".join(_saved(plan)))
    for k in range(steps + 1):
        lines += [f"let w{k} = 0", f"let n{k} = 0"]
    lines += ["let transients = 0", "let points = 0", "let failed = 0"]

    checks = _checks(plan)
    for transient in plan.transients:
        lines.append(f"* transient {transient}")
        for index, cell in enumerate(plan.cells):
            slew = run_settings.grids[cell.name].slews[transient]
            lines.append(f"alterparam r{index} = {_number(_ramp(slew))}")

        # Start from this slew's window unless an earlier slew has doubled past it
        window = run_settings.start_window(transient)
        for k in range(steps + 1):
            start = window * run_settings.lead_windows if k == 0 else window
            lines += [f"if w{k} < {_number(start)}", f"let w{k} = {_number(start)}", f"alterparam w{k} = $&w{k}", "end"]
        lines += ["reset", "let again = 1", "while again > 0", "let again = 0"]
        lines.append("let t0 = 0")
        for k in range(steps + 1):
            lines.append(f"let t{k + 1} = t{k} + w{k}")
        lines.append(f"let tmax = {_number(run_settings.max_step)}")
        lines.append(f"let tstop = t{steps + 1} + w{steps} / 100")
        lines.append("tran $&tmax $&tstop 0 $&tmax")

        # Stop at once when ngspice gave up before the end, whose measures would read a cut run
        lines += ["let last = time[length(time) - 1]", f"if last < t{steps + 1}",
                  f'echo "char aborted {transient} at $&last"', "quit 1", "end"]
        lines += ["let transients = transients + 1", "let points = points + length(time)"]
        lines.append(f'echo "char run {transient} points $&points windows" ' + " ".join(f"$&w{k}" for k in range(steps + 1)))

        # Settling of every output at the end of each step
        for k in range(steps + 1):
            lines.append(f"let u{k} = 0")
        for step, node, level in checks:
            # Count a node beyond its rail as settled, because a coupled overshoot at ss decays for milliseconds
            far = f"lv < {_number(level - tolerance)}" if level > 0 else f"lv > {_number(level + tolerance)}"
            lines += [f"let lv = {-1e9 if level > 0 else 1e9:g}", f"meas tran lv find v({node}) at=$&t{step + 1}",
                      f"if {far}",
                      f"let u{step} = 1",
                      f'echo "char unsettled {transient} step {step} node {node} level $&lv window $&w{step}"',
                      "end"]
        for k in range(steps + 1):
            lines += [f"if u{k} > 0",
                      f"if n{k} >= {run_settings.doublings}",
                      "let failed = 1",
                      "else",
                      f"let w{k} = 2 * w{k}", f"let n{k} = n{k} + 1", "let again = 1",
                      f"alterparam w{k} = $&w{k}",
                      "end", "end"]
        lines += ["if failed > 0", "let again = 0", "end", "if again > 0", "reset", "end", "end"]
        lines += ["if failed > 0", f'echo "char failed {transient}"', "quit 1", "end"]

        # Tables of the settled run
        lines.append(f'echo "char begin {transient}"')
        for line in measures(plan, transient).values():
            lines.append(line)
        lines.append(f'echo "char end {transient}"')
    lines.append('echo "char transients $&transients points $&points"')
    lines += list(tail)
    lines += [".endc"]
    return lines


def leak_deck(plan, netlists, options):
    """One copy of each cell in each input state, VGND at -vdd so that the
    measured rail sits at 0 V."""
    corner = plan.corner
    vdd = corner.vdd
    lines = [f"* ul12 leakage at {corner.name}", models_line(corner)]
    for cell in plan.cells:
        lines.append(f'.include "{netlists[cell.name]}"')
    lines += [f".options {options}", f".temp {_number(corner.temp)}", f"vss vss 0 {_number(-vdd)}", ""]
    names = []
    for index, cell in enumerate(plan.cells):
        order = ports(netlists[cell.name], cell.name)
        for number, state in enumerate(cell.states()):
            name = f"k{index}s{number}"
            nodes = []
            for port in order:
                if port in cell.inputs:
                    nodes.append("0" if state[port] else "vss")
                elif port in cell.outputs:
                    nodes.append(f"{name}_{port.lower()}")
                elif POWER.get(port) == "supply":
                    nodes.append(f"vd{name}")
                else:
                    nodes.append("vss")
            lines.append(f"vd{name} vd{name} 0 0")
            lines.append(f"x{name} {' '.join(nodes)} {cell.name}")
            names.append(name)
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def leak_control(names, vdd):
    lines = ["* leakage of every input state", "source leak.sp", "op"]
    for name in names:
        lines.append(f"let p{name} = -{_number(vdd)} * vd{name}#branch")
        lines.append(f'echo "char leak {name} $&p{name}"')
    return lines


# Output of the session

def parse(text, plan, leak_names):
    """Figures of the session, keyed by meas name, with its counts."""
    expected = {transient: set(measures(plan, transient)) for transient in plan.transients}
    result = {"meas": {}, "leak": {}, "transients": None, "points": None}
    section = None
    unsettled = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("char "):
            words = stripped.split()
            if words[1] in ("begin", "end"):
                if len(words) != 3 or not words[2].isdigit() or int(words[2]) not in expected:
                    raise CharError(f"line {number}: cannot read section line {stripped!r}")
                transient = int(words[2])

            # Refuse any other session line while a transient is open
            if section is not None and words[1] != "end":
                raise CharError(f"line {number}: transient {section} has no end line before {stripped!r}")
            if words[1] == "begin":
                section = transient
                continue
            if words[1] == "end":
                if section != transient:
                    opened = "no transient is open" if section is None else f"transient {section} is open"
                    raise CharError(f"line {number}: {stripped!r}, but {opened}")
                missing = expected[section] - set(result["meas"].get(section, {}))
                if missing:
                    raise CharError(f"line {number}: transient {section} lacks {len(missing)} measures, such as {sorted(missing)[0]}")
                section = None
                continue
            if words[1] == "unsettled":
                unsettled.append(stripped)
                continue
            if words[1] == "aborted":
                raise CharError(f"line {number}: transient {words[2]} stopped at {words[-1]} s, before its end; "
                                "see char.err")
            if words[1] == "failed":
                last = [entry for entry in unsettled if entry.split()[2] == words[2]]
                raise CharError(f"an output did not settle within {plan.settings.doublings} doublings of its window: "
                                + "; ".join(last[-4:]))
            if words[1] == "leak":
                if len(words) != 4 or words[2] not in leak_names or not re.fullmatch(NUMBER, words[3]):
                    raise CharError(f"line {number}: cannot read leakage line {stripped!r}")
                if words[2] in result["leak"]:
                    raise CharError(f"line {number}: leakage of {words[2]} printed twice")
                result["leak"][words[2]] = float(words[3])
                continue
            if words[1] == "transients":
                if len(words) != 5 or not re.fullmatch(NUMBER, words[2]) or not re.fullmatch(NUMBER, words[4]):
                    raise CharError(f"line {number}: cannot read count line {stripped!r}")
                if result["transients"] is not None:
                    raise CharError(f"line {number}: count of transients printed twice")
                result["transients"], result["points"] = int(float(words[2])), int(float(words[4]))
                continue
            if words[1] == "run":
                continue
            raise CharError(f"line {number}: unknown line {stripped!r}")
        if section is None or not stripped:
            continue
        match = re.match(rf"^(\w+)\s*=\s*({NUMBER})(\s|$)", stripped)
        if not match or match.group(1) not in expected[section]:
            raise CharError(f"line {number}: cannot read measure line {stripped!r}")
        table = result["meas"].setdefault(section, {})
        if match.group(1) in table:
            raise CharError(f"line {number}: {match.group(1)} measured twice")
        table[match.group(1)] = float(match.group(2))
    if section is not None:
        raise CharError(f"transient {section} has no end line; the session stopped early")
    for transient in expected:
        if transient not in result["meas"]:
            raise CharError(f"transient {transient} has no measures")
    missing = set(leak_names) - set(result["leak"])
    if missing:
        raise CharError(f"no leakage for {sorted(missing)[0]}")
    if result["transients"] is None:
        raise CharError("the session printed no count of transients")
    return result


def _transients(plan):
    counts = {len(grid.slews) for name, grid in plan.settings.grids.items() if name in {cell.name for cell in plan.cells}}
    if len(counts) != 1:
        raise CharError("every cell needs the same number of slews, one transient each")
    return counts.pop()


def write_decks(corner_name, names=None, out=ROOT / "build", config=CONFIG, grids=GRIDS, transients=None, folder=None):
    """Write the session and leakage decks of one corner into FOLDER, by default OUT/char/CORNER."""
    names = names or [name for name in CELLS]
    corner = corners(config).get(corner_name)
    if corner is None:
        raise CharError(f"{config}: no corner {corner_name}")
    run_settings = settings(corner_name, grids, names)
    options, init_lines = spice_settings(config)
    netlists = {name: (Path(out) / "extracted" / f"{name}.spice").resolve() for name in names}
    for name, path in netlists.items():
        ports(path, name)
    session = plan(corner, run_settings, names, transients)
    folder = Path(folder) if folder else Path(out) / "char" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    leak_text, leak_names = leak_deck(session, netlists, options)
    (folder / "leak.sp").write_text(leak_text)
    text = deck(session, netlists, options, init_lines, leak_control(leak_names, corner.vdd))
    (folder / "char.sp").write_text(text)
    return session, folder, leak_names


def run(corner_name, names=None, out=ROOT / "build", config=CONFIG, grids=GRIDS, log=print, transients=None, folder=None):
    """Write and run one session of a corner; returns the parsed figures."""
    session, folder, leak_names = write_decks(corner_name, names, out, config, grids, transients, folder)
    log(f"char {corner_name}: {len(session.copies)} copies, {session.steps} steps, "
        f"transients {', '.join(str(transient) for transient in session.transients)} of {_transients(session)}")
    start = time.monotonic()
    with open(folder / "char.log", "w") as handle, open(folder / "char.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "char.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=errors, text=True)
        lines = []
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            if line.startswith("char run"):
                words = line.split()
                log(f"char {corner_name}: transient {words[2]}, {words[4]} points so far")
        process.wait()
    wall = time.monotonic() - start
    output = "".join(lines)
    result = parse(output, session, leak_names)
    if process.returncode != 0:
        raise CharError(f"ngspice stopped with code {process.returncode}; see {folder / 'char.log'}")
    # Refuse any operating point that Newton and gmin stepping did not find
    notes = (folder / "char.err").read_text()
    if "Transient op started" in notes:
        raise CharError(f"an operating point fell back to a transient; see {folder / 'char.err'}")
    result["wall"] = wall
    result["session"] = session
    result["windows"] = windows(output)
    return result


def merge(parts):
    """One corner's figures from sessions that each ran some of its transients."""
    merged = {"meas": {}, "leak": None, "windows": {}, "transients": 0, "points": 0, "cpu": 0.0}
    for part in parts:
        for transient, table in part["meas"].items():
            if transient in merged["meas"]:
                raise CharError(f"transient {transient} was run by two sessions")
            merged["meas"][transient] = table
            merged["windows"][transient] = part["windows"][transient]
        if merged["leak"] is None:
            merged["leak"] = part["leak"]
        elif merged["leak"] != part["leak"]:
            raise CharError("two sessions of one corner gave different leakage")
        merged["transients"] += part["transients"]
        merged["points"] += part["points"]
        merged["cpu"] += part["wall"]
    return merged


def run_sessions(corner_names, names=None, out=ROOT / "build", config=CONFIG, grids=GRIDS, log=print, jobs=1):
    """Run every transient of every corner as a session of its own, JOBS at a
    time with the longest windows first; returns each corner's merged figures."""
    names = names or [name for name in CELLS]
    jobs_list = []
    for corner_name in corner_names:
        count = len(settings(corner_name, grids, names).grids[names[0]].slews)
        jobs_list += [(corner_name, transient) for transient in range(count)]
    jobs_list.sort(key=lambda job: -job[1])
    started = {corner_name: time.monotonic() for corner_name in corner_names}
    finished = {}

    def one(job):
        corner_name, transient = job
        folder = Path(out) / "char" / corner_name / f"t{transient}"
        result = run(corner_name, names, out, config, grids, log, [transient], folder)
        finished[job] = time.monotonic()
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(jobs_list, pool.map(one, jobs_list)))
    merged = {}
    for corner_name in corner_names:
        own = [job for job in jobs_list if job[0] == corner_name]
        merged[corner_name] = merge([results[job] for job in sorted(own)])
        merged[corner_name]["session"] = plan(results[own[0]]["session"].corner, results[own[0]]["session"].settings, names)
        merged[corner_name]["wall"] = max(finished[job] for job in own) - started[corner_name]
    return merged


# Tables

def windows(text):
    """The windows of each transient's settled run, from its last run line."""
    found = {}
    for line in text.splitlines():
        if line.startswith("char run "):
            words = line.split()
            try:
                found[int(words[2])] = [float(value) for value in words[6:]]
            except (ValueError, IndexError):
                raise CharError(f"cannot read run line {line.strip()!r}") from None
    return found


def slowest(candidates):
    """The candidate with the longest delay; candidates are (delay, slew, energy) with a label."""
    if not candidates:
        raise CharError("no side state to choose from")
    return max(candidates, key=lambda candidate: candidate[0])


def _leak_table(plan, leak):
    table = {}
    for index, cell in enumerate(plan.cells):
        table[cell.name] = [leak[f"k{index}s{number}"] for number in range(len(cell.states()))]
    return table


def _state_number(cell, state):
    number = 0
    for name in cell.inputs:
        number = number * 2 + state[name]
    return number


def _side(event, pin):
    """The other inputs' state during an event, as sorted pairs."""
    return tuple(sorted((name, level) for name, level in event.before.items() if name != pin))


def tables(plan, result, step_windows):
    """NLDM tables, pin capacitance, energy and leakage of every cell."""
    vdd = plan.corner.vdd
    leak = _leak_table(plan, result["leak"])
    count = _transients(plan)
    cells = {}
    for index, cell in enumerate(plan.cells):
        grid = plan.settings.grids[cell.name]
        entry = {"inputs": list(cell.inputs), "outputs": dict(cell.outputs), "slews": grid.slews,
                 "loads": grid.loads, "leakage": [], "capacitance": {}, "arcs": []}
        for number, state in enumerate(cell.states()):
            entry["leakage"].append({"state": state, "power": leak[cell.name][number]})
        events = [event for event in plan.events if event.cell == cell.name]
        copies = [copy for copy in plan.copies if copy.cell == cell.name]
        if not cell.inputs:
            cells[cell.name] = entry
            continue
        first = copies[0]

        def energy(transient, copy, event):
            window = step_windows[transient][event.step]
            supplied = -vdd * result["meas"][transient][f"e{transient}_{copy.name}_{event.step}"]
            static = leak[cell.name][_state_number(cell, event.after)] * window
            return supplied - static

        # Pin capacitance, charge over swing on the lightest copy at the fastest slew. A slow falling
        # input of ul12_muxfa_1 sinks the pass devices' fight current for the whole ramp, which at the
        # top slews is ten to forty times the charge of the pin itself.
        for pin in cell.inputs:
            charges = {"rise": [], "fall": []}
            for event in events:
                if event.pin != pin:
                    continue
                charge = result["meas"][0][f"q0_{first.name}_{event.step}_{pin.lower()}"]
                charges[event.edge].append(abs(charge) / vdd)
            rise = sum(charges["rise"]) / len(charges["rise"])
            fall = sum(charges["fall"]) / len(charges["fall"])
            entry["capacitance"][pin] = {"rise": rise, "fall": fall}

        # Timing and energy of each output against each input, by sense
        for output in cell.outputs:
            loaded = [copy for copy in copies if copy.output == output]
            for pin in cell.inputs:
                switching = [event for event in events if event.pin == pin and output in event.changes]
                if not switching:
                    continue
                senses = {}
                for event in switching:
                    sense = "positive_unate" if event.changes[output] == event.edge else "negative_unate"
                    senses.setdefault(sense, []).append(event)
                all_sides = {_side(event, pin) for event in switching}
                for sense, group in senses.items():
                    sides = sorted({_side(event, pin) for event in group})
                    arc = {"pin": pin, "output": output, "sense": sense,
                           "sides": [dict(side) for side in sides],
                           "whole": len(sides) == len(all_sides)}
                    for edge in ("rise", "fall"):
                        chosen = [event for event in group if event.changes[output] == edge]
                        delay, slew, power, picked, spans = [], [], [], [], []
                        for transient in range(count):
                            row_delay, row_slew, row_power, row_picked, row_span = [], [], [], [], []
                            for copy in loaded:
                                candidates = []
                                for event in chosen:
                                    key = f"{transient}_{copy.name}_{event.step}"
                                    spent = energy(transient, copy, event)
                                    if edge == "rise":
                                        spent -= copy.load * vdd * vdd
                                    spent /= len(event.changes)
                                    side = dict(_side(event, pin))
                                    candidates.append((result["meas"][transient][f"d{key}"],
                                                       result["meas"][transient][f"s{key}"], spent, side,
                                                       step_windows[transient][event.step]))
                                worst = slowest(candidates)
                                row_delay.append(worst[0])
                                row_slew.append(worst[1])
                                row_power.append(sum(candidate[2] for candidate in candidates) / len(candidates))
                                row_picked.append(worst[3])
                                row_span.append(worst[4])
                            delay.append(row_delay)
                            slew.append(row_slew)
                            power.append(row_power)
                            picked.append(row_picked)
                            spans.append(row_span)
                        arc[edge] = {"delay": delay, "slew": slew, "energy": power, "side": picked, "window": spans}
                    entry["arcs"].append(arc)

        cells[cell.name] = entry
    return cells


def characterise(corner_names, out=ROOT / "build", config=CONFIG, grids=GRIDS, names=None, log=print, jobs=1):
    """Run the corners and write their Liberty files into OUT/lib."""
    results = run_sessions(corner_names, names, out, config, grids, log, jobs)
    for corner_name, result in results.items():
        session = result["session"]
        folder = Path(out) / "char" / corner_name
        cells = tables(session, result, result["windows"])
        (folder / "tables.json").write_text(json.dumps(cells, indent=1) + "\n")
        text = liberty.library_text(session.corner, cells, liberty.areas())
        target = Path(out) / "lib" / Path(session.corner.lib).name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        log(f"char {corner_name}: {result['transients']} transients, {result['points']} time points, "
            f"{result['cpu']:.0f} s of ngspice, {result['wall']:.0f} s wall; wrote {target}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulring.char")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--jobs", type=int, default=1, help="sessions at a time, one ngspice thread each")
    parser.add_argument("--bench", action="store_true", help="print each corner's counts and times")
    args = parser.parse_args(argv)
    try:
        results = characterise(args.corners, Path(args.out), Path(args.config), jobs=args.jobs)
    except (CharError, TechError, liberty.LibertyError) as error:
        print(f"char: FAILED: {error}", file=sys.stderr)
        return 1
    if args.bench:
        print(f"{'corner':8} {'transients':>10} {'time points':>12} {'ngspice (s)':>12} {'wall (s)':>9}  jobs {args.jobs}")
        for corner_name, result in results.items():
            print(f"{corner_name:8} {result['transients']:10d} {result['points']:12d} {result['cpu']:12.0f} {result['wall']:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
