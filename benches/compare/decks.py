# Comparison bench decks

import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# Find the project's package from the bare python3 that signoff runs the post script with
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from ulring.stimulus import BENCH_OPTIONS, grid_source, level_source, step_grid  # noqa: E402
KIT = "sky130_fd_sc_hd"
REFERENCE = f"{KIT}__fa_1"

# Cells of each library that the decks use besides the adder
LIBRARY_CELLS = {
    "ul12": {"inv": "ul12_inv_1", "nand2": "ul12_nand2_1", "buf": "ul12_buf_2"},
    "kit": {"inv": f"{KIT}__inv_1", "nand2": f"{KIT}__nand2_1", "buf": f"{KIT}__buf_2"},
}
# Input drivers in order of size; the first whose load grid covers the pin drives it
DRIVERS = {"ul12": ["ul12_inv_1", "ul12_buf_2"], "kit": [f"{KIT}__inv_1"]}
INVERTING = {"ul12_inv_1": True, "ul12_buf_2": False, "ul12_nand2_1": True,
             f"{KIT}__inv_1": True, f"{KIT}__buf_2": False, f"{KIT}__nand2_1": True}
INPUTS = ("A", "B", "CIN")
OUTPUTS = ("SUM", "COUT")
# Launch cells: an own-library inverter and the sign-off chain benches' nand2 and buf_2
LAUNCHES = ("inv", "nand2", "buf")
# A and B of every chain stage, A != B both ways
ASSIGNMENTS = {"a0": (0, 1), "a1": (1, 0)}
STAGES = 16
TAPS = (1, 2, 4, 8, 12, 16)
LOAD = 5e-15
VECTORS = 64
SEED = 15

# Fixed phase length (s) and ideal input ramp (s) at each corner. A node that has not
# settled by the end of its phase fails the run; no phase is stretched.
PHASE = {
    "tt": {"arcs": 200e-6, "chain": 500e-6, "add": 200e-6},
    "ss": {"arcs": 100e-3, "chain": 2.0, "add": 100e-3},
}
RAMP = {"tt": 0.5e-9, "ss": 10e-9}
# Largest time step as a share of a phase, and the step share of the breakpoints after each
# input edge, the nearest two ramps after it
STEPS = {"arcs": 2000, "chain": 2000, "add": 400}
GRID_SHARE = 0.08


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    """One adder as one netlist source: ul12 cells extracted, or the kit's cell extracted or as its netlist."""
    tag: str
    adder: str
    library: str
    source: str

    def cell(self, role):
        return self.adder if role == "adder" else LIBRARY_CELLS[self.library][role]


def variants(adders):
    """Every adder of the list, then the kit's fa_1 extracted and as its own netlist."""
    found = [Variant(adder.removeprefix("ul12_"), adder, "ul12", "extracted") for adder in adders]
    found.append(Variant("kitx", REFERENCE, "kit", "extracted"))
    found.append(Variant("kitn", REFERENCE, "kit", "netlist"))
    return found


def cell_file(variant, cell, build=ROOT / "build"):
    """The netlist that holds one cell of a variant."""
    if variant.library == "ul12":
        return build / "extracted" / f"{cell}.spice"
    return build / "compare" / variant.source / f"{cell}.spice"


def ports(path, cell):
    """Port order of a subcircuit, in upper case."""
    from ulring import char

    try:
        return [word.upper() for word in char.ports(path, cell) if "=" not in word]
    except char.CharError as error:
        raise DeckError(str(error)) from None


class Writer:
    """Instance lines with pins by name, in each cell's own port order."""

    def __init__(self, variant, build=ROOT / "build"):
        self.variant = variant
        self.build = build
        self.orders = {}

    def files(self, roles):
        return [cell_file(self.variant, self.variant.cell(role), self.build) for role in roles]

    def instance(self, name, role, pins, supply="vpwr"):
        cell = self.variant.cell(role)
        if cell not in self.orders:
            self.orders[cell] = ports(cell_file(self.variant, cell, self.build), cell)
        nets = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"} | {pin.upper(): net for pin, net in pins.items()}
        missing = [port for port in self.orders[cell] if port not in nets]
        if missing:
            raise DeckError(f"{cell}: no net for {', '.join(missing)}")
        return f"X{name} {' '.join(nets[port] for port in self.orders[cell])} {cell}"


def cell_group(path, cell):
    """The Liberty group of one cell, read on its own from a library file of any size; capacitances in fF."""
    from ulring import liberty

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+(?:[eE][+-]?\d+)?)\s*,\s*\"?(ff|pf)\"?\s*\)", text, re.I)
    if not unit:
        raise DeckError(f"{path}: no capacitive_load_unit")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2).lower() == "pf" else 1.0)
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not start:
        raise DeckError(f"{path}: no cell {cell}")
    depth, position = 1, start.end()
    while depth and position < len(text):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
    body = text[start.start():position]
    if depth or re.search(r"\bcell\s*\(", body[start.end() - start.start():]) or not text[position:].strip():
        raise DeckError(f"{path}: cell {cell} is not closed")

    # The library's header holds the table templates that the cell's tables name
    first = re.search(r"\bcell\s*\(", text)
    try:
        group = liberty.read(text[:first.start()] + "\n" + body + "\n}\n").find("cell")[0]
    except liberty.LibertyError as error:
        raise DeckError(f"{path}: cell {cell}: {error}") from None
    return group, scale


def pin_caps(path, cell):
    """Largest of capacitance, rise_capacitance and fall_capacitance of each input of a cell, in fF."""
    group, scale = cell_group(path, cell)
    caps = {}
    for pin in group.find("pin"):
        if pin.attributes.get("direction") != "input":
            continue
        try:
            values = [float(pin.attributes[key]) for key in ("capacitance", "rise_capacitance", "fall_capacitance")
                      if key in pin.attributes]
        except ValueError:
            raise DeckError(f"{path}: {cell} pin {pin.arguments[0]} has a capacitance that is not a number") from None
        if not values:
            raise DeckError(f"{path}: {cell} pin {pin.arguments[0]} states no capacitance")
        caps[pin.arguments[0].upper()] = max(values) * scale
    if not caps:
        raise DeckError(f"{path}: {cell} has no input pin")
    return caps


def load_limit(path, cell):
    """max_capacitance of a cell's output, in fF."""
    group, scale = cell_group(path, cell)
    try:
        values = [float(pin.attributes["max_capacitance"]) for pin in group.find("pin")
                  if "max_capacitance" in pin.attributes]
    except ValueError:
        raise DeckError(f"{path}: {cell} has a max_capacitance that is not a number") from None
    if not values:
        raise DeckError(f"{path}: {cell} states no max_capacitance")
    return min(values) * scale


def choose_drivers(caps, limits, order):
    """{pin: driver}: the first driver in order whose largest load covers the pin."""
    chosen = {}
    for pin, cap in caps.items():
        for driver in order:
            if limits[driver] >= cap:
                chosen[pin] = driver
                break
        else:
            raise DeckError(f"no driver's grid covers {cap:g} on {pin}")
    return chosen


def full_add(a, b, c):
    total = a + b + c
    return {"SUM": total & 1, "COUT": total >> 1}


def ordered(levels):
    """A, B and CIN of a {pin: level} map."""
    return [levels[pin] for pin in INPUTS]


def side_states(pin):
    """The four levels of the two other inputs, in a fixed order."""
    others = [other for other in INPUTS if other != pin]
    return [dict(zip(others, (high, low))) for high in (0, 1) for low in (0, 1)]


def state_name(pin, state):
    return " ".join(f"{other}={state[other]}" for other in INPUTS if other != pin)


def arc_cases(tag, pins=INPUTS):
    """Each input and side state, with COUT loaded and, for SUM, COUT open as well."""
    cases = []
    for pin in pins:
        for index, state in enumerate(side_states(pin)):
            for cout_load in (True, False):
                name = f"{tag}_{pin.lower()}{index}{'' if cout_load else 'o'}"
                cases.append({"name": name, "pin": pin, "state": state, "cout_load": cout_load})
    return cases


def control(save, waves, stop, step, edges, ramp):
    """A transient to STOP whose step is bounded near each input edge and by STEP elsewhere."""
    return ["* breakpoints after each input edge", *grid_source(), "",
            ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(save)}",
            f"let tstop = {stop:.6g}", f"let tmax = step_scale*{step:.6g}",
            *step_grid("vgrid", [f"{edge:.6g}" for edge in edges], 2 * ramp, GRID_SHARE),
            "tran $&tmax $&tstop 0 $&tmax",
            f"wrdata {waves} {' '.join(save)}", ".endc"]


def header_lines(title, includes):
    return [title, "* Generated by benches/compare/compare.py; edit that and run it again.",
            ".param step_scale=1", ".csparam vdd={vdd}", ".csparam step_scale={step_scale}",
            f".option {BENCH_OPTIONS}"] + [f".include {path}" for path in includes] + ["", "VPWR vpwr 0 {vdd}"]


def arcs_deck(variants_drivers, corner, includes, pins=INPUTS):
    """Every input of every adder rising then falling at each side state, both outputs loaded with 5 fF."""
    phase, ramp = PHASE[corner]["arcs"], RAMP[corner]
    lines = header_lines(f"Adder arcs at {corner}, each input driven by its library's driver", includes)
    save = []
    for writer, drivers in variants_drivers:
        tag = writer.variant.tag
        lines += ["", f"* {writer.variant.adder} ({writer.variant.source})"]
        for case in arc_cases(tag, pins):
            name, pin = case["name"], case["pin"]
            driver = drivers[pin]
            src = [0, 1, 0] if not INVERTING[driver] else [1, 0, 1]
            nets = {other: ("vpwr" if level else "0") for other, level in case["state"].items()}
            nets[pin] = f"{name}_in"
            nets["SUM"], nets["COUT"] = f"{name}_sum", f"{name}_cout"
            lines.append(level_source(f"{name}_src", src, phase, ramp))
            role = "inv" if driver == LIBRARY_CELLS[writer.variant.library]["inv"] else "buf"
            lines.append(writer.instance(f"{name}_drv", role, {"A": f"{name}_src", "Y": f"{name}_in", "X": f"{name}_in"}))
            lines.append(writer.instance(f"{name}_dut", "adder", nets))
            lines.append(f"C{name}_sum {name}_sum 0 {LOAD:g}")
            if case["cout_load"]:
                lines.append(f"C{name}_cout {name}_cout 0 {LOAD:g}")
            save += [f"v({name}_src)", f"v({name}_in)", f"v({name}_sum)", f"v({name}_cout)"]
    lines += [""] + control(save, "arcs.txt", 3 * phase, phase / STEPS["arcs"], [phase, 2 * phase], ramp) + [".end", ""]
    return "\n".join(lines)


def vectors(count=VECTORS, seed=SEED):
    """Input vectors of the addition run: all low, then count random ones from a fixed seed."""
    draw = random.Random(seed)
    return [(0, 0, 0)] + [tuple(draw.randint(0, 1) for _ in INPUTS) for _ in range(count)]


def add_deck(variants_drivers, corner, includes, count=VECTORS):
    """Random additions through the input drivers, adder and drivers on supplies of their own."""
    phase, ramp = PHASE[corner]["add"], RAMP[corner]
    steps = vectors(count)
    lines = header_lines(f"Adder additions at {corner}: {count} random vectors, seed {SEED}", includes)
    save = []
    for writer, drivers in variants_drivers:
        tag = writer.variant.tag
        lines += ["", f"* {writer.variant.adder} ({writer.variant.source})",
                  f"V{tag}_dut {tag}_vdut 0 {{vdd}}", f"V{tag}_drv {tag}_vdrv 0 {{vdd}}"]
        nets = {"SUM": f"{tag}_sum", "COUT": f"{tag}_cout"}
        for position, pin in enumerate(INPUTS):
            driver = drivers[pin]
            levels = [step[position] for step in steps]
            src = [1 - level for level in levels] if INVERTING[driver] else levels
            node = f"{tag}_{pin.lower()}"
            nets[pin] = node
            role = "inv" if driver == LIBRARY_CELLS[writer.variant.library]["inv"] else "buf"
            lines.append(level_source(f"{node}_src", src, phase, ramp))
            lines.append(writer.instance(f"{node}_drv", role, {"A": f"{node}_src", "Y": node, "X": node}, f"{tag}_vdrv"))
            save.append(f"v({node})")
        lines.append(writer.instance(f"{tag}_dut", "adder", nets, f"{tag}_vdut"))
        lines += [f"C{tag}_sum {tag}_sum 0 {LOAD:g}", f"C{tag}_cout {tag}_cout 0 {LOAD:g}"]
        save += [f"v({tag}_sum)", f"v({tag}_cout)", f"i(V{tag}_dut)", f"i(V{tag}_drv)"]
    stop = len(steps) * phase
    edges = [index * phase for index in range(1, len(steps)) if steps[index] != steps[index - 1]]
    lines += [""] + control(save, "add.txt", stop, phase / STEPS["add"], edges, ramp) + [".end", ""]
    return "\n".join(lines)


def chain_deck(writer, corner, includes, assignment):
    """16 adders COUT to CIN after each launch cell, each SUM loaded by an inverter, the adders on their own supply."""
    phase, ramp = PHASE[corner]["chain"], RAMP[corner]
    a, b = ASSIGNMENTS[assignment]
    variant = writer.variant
    lines = header_lines(f"{variant.adder} ({variant.source}) {STAGES}-stage carry chains at {corner}, A={a} B={b}", includes)
    save = []
    for launch in LAUNCHES:
        tag = f"{variant.tag}_{assignment}_{launch}"
        cell = LIBRARY_CELLS[variant.library][launch]
        # The first CIN is low for a phase, rises for a phase, and falls
        src = [1, 0, 1] if INVERTING[cell] else [0, 1, 0]
        lines += ["", f"* launch from {cell}", f"V{tag}_add {tag}_vadd 0 {{vdd}}",
                  level_source(f"{tag}_src", src, phase, ramp)]
        pins = {"A": f"{tag}_src", "B": "vpwr", "Y": f"{tag}_c0", "X": f"{tag}_c0"}
        lines.append(writer.instance(f"{tag}_launch", launch, pins))
        for stage in range(1, STAGES + 1):
            nets = {"A": "vpwr" if a else "0", "B": "vpwr" if b else "0", "CIN": f"{tag}_c{stage - 1}",
                    "COUT": f"{tag}_c{stage}", "SUM": f"{tag}_s{stage}"}
            lines.append(writer.instance(f"{tag}_{stage}", "adder", nets, f"{tag}_vadd"))
            lines.append(writer.instance(f"{tag}_load{stage}", "inv", {"A": f"{tag}_s{stage}", "Y": f"{tag}_l{stage}"}))
        save += [f"v({tag}_src)"] + [f"v({tag}_c{stage})" for stage in range(STAGES + 1)]
        save += [f"v({tag}_s{stage})" for stage in range(1, STAGES + 1)] + [f"i(V{tag}_add)"]
    lines += [""] + control(save, "chain.txt", 3 * phase, phase / STEPS["chain"], [phase, 2 * phase], ramp) + [".end", ""]
    return "\n".join(lines)


def leak_deck(writer, corner, includes, state):
    """One adder with its inputs on the rails, its supply current at the operating point."""
    variant = writer.variant
    tag = variant.tag
    lines = header_lines(f"{variant.adder} ({variant.source}) leakage at {corner}, "
                         + " ".join(f"{pin}={level}" for pin, level in zip(INPUTS, state)), includes)
    nets = {pin: ("vpwr" if level else "0") for pin, level in zip(INPUTS, state)}
    nets |= {"SUM": f"{tag}_sum", "COUT": f"{tag}_cout"}
    lines += [f"V{tag}_dut {tag}_vdut 0 {{vdd}}", writer.instance(f"{tag}_dut", "adder", nets, f"{tag}_vdut"),
              "", ".control", "op", f"let leak_fw = -i(V{tag}_dut)*vdd/1e-15",
              f"print v({tag}_sum) v({tag}_cout) leak_fw", ".endc", ".end", ""]
    return "\n".join(lines)


def states():
    return [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
