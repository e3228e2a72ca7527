#!/usr/bin/env python3
# Restoring margins of ul12_muxfa_1

import importlib.util
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CELL = "ul12_muxfa_1"
POWER, GROUND = "VPWR", "VGND"
PORTS = ["A", "B", "CIN", "COUT", "SUM", "VPWR", "VGND", "VPB", "VNB"]
TIMEOUT = 600
# Sweep step of the switching points at step_scale 1
SWEEP_STEP = 1e-4

# Find the project's package from the bare python3 that signoff runs the command with
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from ulring.stimulus import BENCH_OPTIONS  # noqa: E402

spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches" / "sizing" / "run.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def polarity(self):
        if "pfet" in self.model:
            return "p"
        if "nfet" in self.model:
            return "n"
        return None

    def joins(self, first, second):
        return {self.drain, self.source} == {first, second}


def read_subckt(text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    lines = sizing.joined_lines(text)
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise MarginError(f"{name}: found {len(start)} .subckt lines, expected one")
    for end in range(start[0] + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return lines[start[0]].split()[2:], lines[start[0] + 1:end]
        if words and words[0].lower() == ".subckt":
            break
    raise MarginError(f"{name}: no .ends after its .subckt line")


def read_devices(body):
    devices = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].upper() != "X":
            continue
        if len(words) < 6 or "=" in "".join(words[:6]):
            raise MarginError(f"garbled device line: {line!r}")
        device = Device(*words[:6])
        if device.polarity:
            devices.append(device)
    if not devices:
        raise MarginError("no transistors in the subcircuit")
    return devices


def restorers(devices):
    """{node: inverted node} for every node with a restoring inverter and a keeper that it gates."""
    found = {}
    nodes = {device.gate for device in devices}
    for node in sorted(nodes):
        outputs = set()
        for device in devices:
            if device.gate != node:
                continue
            rail = GROUND if device.polarity == "n" else POWER
            for side, other in ((device.drain, device.source), (device.source, device.drain)):
                if side == rail and other != node:
                    outputs.add((device.polarity, other))
        for inverted in {name for polarity, name in outputs if polarity == "n"} & {name for polarity, name in outputs if polarity == "p"}:
            keepers = [device for device in devices if device.polarity == "p" and device.gate == inverted and device.joins(POWER, node)]
            if keepers:
                found[node] = inverted
    return found


def roles(found, ports):
    """The carry, sum and xor nodes: COUT, SUM, and the one restored node that is no port."""
    inner = [node for node in found if node not in ports]
    missing = [port for port in ("COUT", "SUM") if port not in found]
    if missing or len(inner) != 1 or len(found) != 3:
        raise MarginError(f"expected keepers on COUT, SUM and one inner node, found {sorted(found) or 'none'}")
    return {"carry": "COUT", "sum": "SUM", "xor": inner[0]}


def opened(ports, body, node, inverted, extra, name):
    """A copy of the cell with the keeper of node gated off and the nets in extra brought out as ports."""
    lines = [f".subckt {name} {' '.join(ports + extra)}"]
    count = 0
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "X" and len(words) >= 6 and "pfet" in words[5]:
            device = Device(*words[:6])
            if device.gate == inverted and device.joins(POWER, node):
                words[2] = POWER
                count += 1
                line = " ".join(words)
        lines.append(line)
    if not count:
        raise MarginError(f"no keeper of {node} to open")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def cells(ports, body, role):
    """One copy of the cell for each multiplexer, with its keeper off and the inner restored nodes as ports."""
    found = restorers(read_devices(body))
    xor = role["xor"]
    extra = [xor, found[xor], found["COUT"], found["SUM"]]
    return "\n".join(opened(ports, body, role[name], found[role[name]], extra, f"open_{name}") for name in ROLES)


ROLES = ("carry", "xor", "sum")
# net of each restored node and of its inverse, in the port order of the opened copies
NODES = {"carry": ("cout", "cout_n"), "xor": ("h", "h_n"), "sum": ("sum", "sum_n")}
# Nodes left to the cell: the measured one and any that follow it through a pass device that is on.
# SUM follows COUT_N when H is high, so holding it would short the carry inverter's output.
FREE = {"carry": ("cout", "cout_n", "sum", "sum_n"), "xor": ("h", "h_n"), "sum": ("sum", "sum_n")}


def logic(a, b, carry_in):
    """Levels of the restored nodes for inputs a, b and carry_in."""
    h = a ^ b
    cout = carry_in if h else a
    total = (1 - cout) if h else carry_in
    return {"h": h, "h_n": 1 - h, "cout": cout, "cout_n": 1 - cout, "sum": total, "sum_n": 1 - total}


def rail(level):
    return "VPWR" if level else "VGND"


def instance(name, role, a, b, carry_in, free):
    """A copy with inputs a, b and carry_in (0, 1 or a net), whose restored nodes are held at their
    logic levels except those in free, which get nets of their own named after the instance."""
    levels = logic(a if isinstance(a, int) else 1, b if isinstance(b, int) else 1, carry_in if isinstance(carry_in, int) else 1)
    nets = {node: f"{name}_{node}" if node in free else rail(level) for node, level in levels.items()}
    inputs = [value if isinstance(value, str) else rail(value) for value in (a, b, carry_in)]
    return (f"X{name} {' '.join(inputs)} {nets['cout']} {nets['sum']} {SUPPLY} "
            f"{nets['h']} {nets['h_n']} {nets['cout_n']} {nets['sum_n']} open_{role}")


SUPPLY = "VPWR VGND VPWR VGND"
# inputs (A, B, CIN) that pass a high level to each node with the other pass device's data low
CASES = {
    "carry": {"carry": (0, 1, 1)},
    "xor": {"xor_a0": (0, 1, 0), "xor_a1": (1, 0, 0)},
    "sum": {"sum_a0": (0, 1, 0), "sum_a1": (1, 0, 0), "sum_h0": (1, 1, 1)},
}
LEVELS = {role: [f"level_{case}" for case in cases] for role, cases in CASES.items()}


def level_circuit():
    lines = ["* loaded cascade: CIN high into four stages with A low and B high, every carry keeper off"]
    carry_in = 1
    for stage in range(1, 5):
        lines.append(instance(f"cascade{stage}", "carry", 0, 1, carry_in, FREE["carry"]))
        carry_in = f"cascade{stage}_cout"
    lines += ["", "* xor and sum nodes high through either pass device"]
    for role in ("xor", "sum"):
        for case, (a, b, carry_in) in CASES[role].items():
            lines.append(instance(case, role, a, b, carry_in, FREE[role]))
    probes = {"level_carry": "cascade1_cout"}
    probes.update({f"level_{case}": f"{case}_{NODES[role][0]}" for role in ("xor", "sum") for case in CASES[role]})
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let {name} = v({net})" for name, net in probes.items()]
    lines += [f"print {' '.join(probes)}", ".endc"]
    return "\n".join(lines)


def switch_circuit(role, scale=1.0):
    """The restoring inverter of one multiplexer with its input swept, at SCALE times the sweep step."""
    node, inverse = NODES[role]
    a, b, carry_in = next(iter(CASES[role].values()))
    line = instance("sweep", role, a, b, carry_in, FREE[role]).replace("sweep_" + node + " ", "input ", 1)
    line = line.replace("sweep_" + inverse + " ", "output ", 1)
    return "\n".join([
        "Vinput input 0 0",
        line,
        ".control",
        "set num_threads=1",
        f"dc Vinput 0 $&vdd {SWEEP_STEP * scale:.6g}",
        f"meas dc switch_{role} when v(output)=v(input)",
        ".endc",
    ])


def deck(header, subcircuits, circuit, title):
    return "\n".join([
        f"{title} of {CELL} with one keeper gated off",
        f".include {header}",
        f".option {BENCH_OPTIONS}",
        ".csparam vdd={vdd}",
        subcircuits,
        "VPWR VPWR 0 {vdd}",
        "VGND VGND 0 0",
        circuit,
        ".end",
        "",
    ])


def margins(results):
    """Least delivered level less the switching point, in mV, for each multiplexer."""
    return {role: 1000 * (min(results[name] for name in names) - results[f"switch_{role}"]) for role, names in LEVELS.items()}


def step_scale(environ):
    """The bench proof's step_scale, which signoff passes as SIGNOFF_STEP_SCALE; 1 without it."""
    text = environ.get("SIGNOFF_STEP_SCALE", "1")
    try:
        scale = float(text)
    except ValueError:
        raise MarginError(f"SIGNOFF_STEP_SCALE={text!r} is not a number") from None
    if not math.isfinite(scale) or not 0 < scale <= 1:
        raise MarginError(f"SIGNOFF_STEP_SCALE={text!r} is not within (0, 1]")
    return scale


def main():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise MarginError(f"{error.args[0]} is not set; run this through signoff") from None
    scale = step_scale(os.environ)
    ports, body = read_subckt(netlist.read_text(), CELL)
    if ports != PORTS:
        raise MarginError(f"{CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    role = roles(restorers(read_devices(body)), ports)

    # Run each deck in the bench's own folder
    subcircuits = cells(ports, body, role)
    names = [name for names in LEVELS.values() for name in names] + [f"switch_{role}" for role in LEVELS]
    decks = {"levels": deck(header, subcircuits, level_circuit(), "delivered levels")}
    for role in LEVELS:
        decks[f"switch_{role}"] = deck(header, subcircuits, switch_circuit(role, scale), f"{role} switching point")
    output = ""
    for name, text in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        print(f"margin: running {path}", file=sys.stderr)
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        (folder / f"{name}.out").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise MarginError(f"ngspice failed on {path.name} ({run.returncode}); see {folder / (name + '.out')}")

        # A pseudo-transient operating point ends long before nodes with femtoampere currents settle
        if "Transient op started" in run.stdout + run.stderr:
            raise MarginError(f"{path.name}: Newton found no operating point and ngspice fell back to a transient one; "
                              f"see {folder / (name + '.out')}")
        output += run.stdout
    results = sizing.parse_results(output, names)

    # Print the figures
    for name in names:
        print(f"{name} = {results[name]:.6g}")
    for role, margin in margins(results).items():
        print(f"restore_{role} = {margin:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MarginError, sizing.BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"margin error: {error}", file=sys.stderr)
        sys.exit(1)
