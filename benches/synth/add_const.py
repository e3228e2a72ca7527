#!/usr/bin/env python3
# Synthesised add_const on the extracted cells

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# Find the project's package from the bare python3 that signoff runs the post script with
sys.path.insert(0, str(ROOT))
from ulring import char  # noqa: E402
from ulring.stimulus import BENCH_OPTIONS, BenchError, grid_source, level_source, measures, post, rail_misses, step_grid  # noqa: E402

SOURCE = "tests/cases/arith.v"
SCRIPT = "synth/ul12_synth.ys"
DESIGN = "add_const"
BUILD = Path("build") / "synth"
NETLIST = ROOT / BUILD / f"{DESIGN}.spice"
SCHEMATIC = ROOT / "cells" / "{cell}.spice"

# add_const computes y = a + 77 and z = a + 1
WIDTHS = {"a": 8, "y": 9, "z": 8}
INPUTS = ["a"]
PORTS = [f"{name}{bit}" for name, width in WIDTHS.items() for bit in range(width)] + ["vpwr", "vgnd"]
WELLS = {"VPB": "vpwr", "VNB": "vgnd"}

# Operands after power-up, each held for one phase: every bit low and high, alternate bits both
# ways, the constant itself, and back to zero
OPERANDS = [0x00, 0xFF, 0x55, 0xAA, 0x4D, 0x00]

# Phase and input edge at each corner; ss is about 300 times slower at 0.5 V
TIMING = {"tt": (200e-6, 1e-9), "ss": (100e-3, 1e-9)}

# Supply ramps, one deck each. The slow ramp is scaled from tt to ss as the inverter ring slows,
# and lasts a whole number of phases, after which the operands start.
RAMPS = {"fast": {"tt": 1e-9, "ss": 1e-9}, "slow": {"tt": 1e-3, "ss": 100e-3}}
LOAD = 2e-15
SETTLED = 0.10
POINTS = 200
GRID_SHARE = 0.08
BUFFER = "ul12_buf_2"


# Netlist from the synthesis script

def synthesise(root=ROOT):
    """Run the project's synthesis script on add_const and return Yosys's JSON netlist."""
    out = BUILD / f"{DESIGN}.json"
    (root / BUILD).mkdir(parents=True, exist_ok=True)
    commands = f"read_verilog {SOURCE}; hierarchy -top {DESIGN}; script {SCRIPT}; write_json {out}"
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(BUILD / f"{DESIGN}.yosys.log"), "-p", commands],
                                cwd=root, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("yosys is not on PATH") from None
    if result.returncode:
        raise BenchError(f"yosys exited {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")
    return json.loads((root / out).read_text())


def spice(netlist, schematic=SCHEMATIC):
    """A .subckt of the design from Yosys's JSON, with each cell's pins in its schematic's order."""
    modules = netlist.get("modules", {})
    if DESIGN not in modules:
        raise BenchError(f"no module {DESIGN} in the netlist")
    module = modules[DESIGN]

    # Name each bit after its port, in the order of PORTS
    names = {}
    shorts = []
    found = {name: (port["direction"], len(port["bits"])) for name, port in module["ports"].items()}
    wanted = {name: ("input" if name in INPUTS else "output", width) for name, width in WIDTHS.items()}
    if found != wanted:
        raise BenchError(f"ports {found} differ from the bench's {wanted}")
    for name in WIDTHS:
        for bit, net in enumerate(module["ports"][name]["bits"]):
            if not isinstance(net, int):
                raise BenchError(f"{name}[{bit}] is the constant {net}, which no cell drives")
            if net in names:
                shorts.append((f"{name}{bit}", names[net]))
            else:
                names[net] = f"{name}{bit}"

    # Connect every cell, leaving unused outputs open
    lines = [f".subckt {DESIGN} {' '.join(PORTS)}"]
    spare = 0
    for index, (label, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        try:
            pins = char.ports(str(schematic).format(cell=kind), kind)
        except char.CharError as error:
            raise BenchError(f"{label}: {error}") from None
        nets = []
        for pin in pins:
            if pin.upper() in ("VPWR", "VGND"):
                nets.append(pin.lower())
            elif pin.upper() in WELLS:
                nets.append(WELLS[pin.upper()])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    raise BenchError(f"{label}: pin {pin} of {kind} is on {bits}, not one net")
                nets.append(names.setdefault(bits[0], f"n{bits[0]}"))
            elif modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction") == "output":
                spare += 1
                nets.append(f"open{spare}")
            else:
                raise BenchError(f"{label}: input {pin} of {kind} is not connected")
        unknown = set(cell["connections"]) - set(pins)
        if unknown:
            raise BenchError(f"{label}: {kind} has no pin {', '.join(sorted(unknown))}")
        lines.append(f"X{index} {' '.join(nets)} {kind}")

    # Ports that Yosys joined to another port's net
    lines += [f"V{name} {name} {other} 0" for name, other in shorts]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_netlist(root=ROOT):
    text = spice(synthesise(root))
    path = root / BUILD / f"{DESIGN}.spice"
    path.write_text(f"* {DESIGN} of {SOURCE} through {SCRIPT}, written by benches/synth/add_const.py --netlist\n"
                    + text)
    cells = sorted(line.split()[-1] for line in text.splitlines() if line.startswith("X"))
    counted = {cell: cells.count(cell) for cell in dict.fromkeys(cells)}
    print(f"add_const: wrote {path.relative_to(root)} ({', '.join(f'{count} {cell}' for cell, count in counted.items())})")


# Deck

def expected(operand):
    """Level of every output for one operand."""
    total, increment = operand + 77, (operand + 1) & 0xFF
    levels = {f"y{bit}": (total >> bit) & 1 for bit in range(WIDTHS["y"])}
    levels.update({f"z{bit}": (increment >> bit) & 1 for bit in range(WIDTHS["z"])})
    return levels


def lead(corner, ramp):
    """Phases of the first operand before the first measured one: none after a ramp shorter than
    a hundredth of a phase, else as many as the ramp lasts."""
    period, time = TIMING[corner][0], RAMPS[ramp][corner]
    if time < period / 100:
        return 0
    count = round(time / period)
    if abs(count * period - time) > 1e-9 * period:
        raise BenchError(f"{corner}: the {ramp} ramp of {time:g} s is not a whole number of {period:g} s phases")
    return count


def ends(corner, ramp):
    """Time at the end of each measured phase."""
    period = TIMING[corner][0]
    return [(lead(corner, ramp) + index + 1) * period for index in range(len(OPERANDS))]


def deck(corner, ramp):
    period, edge = TIMING[corner]
    rise, first = RAMPS[ramp][corner], lead(corner, ramp)
    operands = [OPERANDS[0]] * first + OPERANDS
    lines = [f"{DESIGN} through synth/ul12_synth.ys on the extracted cells, {ramp} power-up, phases for {corner}",
             "* Generated by benches/synth/add_const.py --write; edit that and run it again.",
             ".param step_scale=1", ".csparam step_scale={step_scale}", f".option {BENCH_OPTIONS}",
             f".include $ROOT/{NETLIST.relative_to(ROOT)}", "",
             "* supply", f"VPWR vpwr 0 pwl(0 0 {rise:.6g} {{vdd}})", ""]

    # Drive every operand bit through a buffer
    lines.append("* operand bits, one level a phase")
    for bit in range(WIDTHS["a"]):
        lines.append(level_source(f"in{bit}", [(operand >> bit) & 1 for operand in operands], period, edge))
    lines += [f"Xbuf{bit} in{bit} a{bit} vpwr 0 vpwr 0 {BUFFER}" for bit in range(WIDTHS["a"])]
    lines += ["", "* design and loads", f"Xdesign {' '.join(PORTS[:-2])} vpwr 0 {DESIGN}"]
    lines += [f"C{port} {port} 0 {LOAD:g}" for port in expected(0)]

    # Bound the step after power-up, after a slow ramp and near every operand edge
    edges = [0.0] + ([rise] if first else [])
    edges += [index * period for index in range(1, len(operands)) if operands[index] != operands[index - 1]]
    lines += ["", "* breakpoints after each input edge", *grid_source()]
    stop = len(operands) * period
    lines += ["", ".control", f"let tstop = {stop:.6g}", f"let tmax = step_scale*{period / POINTS:.6g}"]
    lines += step_grid("vgrid", [f"{time:.6g}" for time in edges], 2 * edge, GRID_SHARE)
    lines.append("tran $&tmax $&tstop 0 $&tmax")

    # Read every output at the end of each phase
    lines += ["", "* levels at the end of each phase"]
    for index, end in enumerate(ends(corner, ramp)):
        lines += [f"meas tran level_{index}_{port} find v({port}) at={end:.6g}" for port in expected(0)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write():
    for ramp in RAMPS:
        for corner in TIMING:
            path = Path(__file__).with_name(f"{DESIGN}_{ramp}_{corner}.sp")
            path.write_text(deck(corner, ramp))
            print(f"add_const: wrote {path.relative_to(ROOT)}")


# Judging a run

def misses(values, vdd):
    """Each output that is not within SETTLED of its rail at the end of a phase."""
    return rail_misses([(f"phase {index} (a = {operand:#04x})", expected(operand))
                        for index, operand in enumerate(OPERANDS)], values, vdd, SETTLED)


def judge(log, vdd):
    """Figures of one run from its ngspice log."""
    names = [f"level_{index}_{port}" for index in range(len(OPERANDS)) for port in expected(0)]
    found = misses(measures(log, names), vdd)
    return {"wrong_outputs": len(found), "adds": 0 if found else 1}, found


def main(argv):
    try:
        if argv[1:] == ["--write"]:
            write()
            return 0
        if argv[1:] == ["--netlist"]:
            write_netlist()
            return 0
    except (BenchError, OSError, ValueError) as error:
        print(f"add_const error: {error}", file=sys.stderr)
        return 1
    if argv[1:]:
        print(f"add_const error: unknown arguments {' '.join(argv[1:])}", file=sys.stderr)
        return 1
    return post(judge, "add_const")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
