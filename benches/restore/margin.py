#!/usr/bin/env python3
# Restoring margins of ul12_muxfa_1

import importlib.util
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CELL = "ul12_muxfa_1"
POWER, GROUND = "VPWR", "VGND"
TIMEOUT = 600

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
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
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
    found = restorers(read_devices(body))
    xor = role["xor"]
    return "\n".join([
        opened(ports, body, "COUT", found["COUT"], [found["COUT"]], "open_carry"),
        opened(ports, body, xor, found[xor], [xor, found[xor]], "open_xor"),
        opened(ports, body, "SUM", found["SUM"], [found["SUM"]], "open_sum"),
    ])


SUPPLY = "VPWR VGND VPWR VGND"

LEVEL_CIRCUIT = f"""
* loaded cascade: CIN high into four stages with A low and B high, every carry keeper off
Xc1 VGND VPWR VPWR c1 s1 {SUPPLY} cn1 open_carry
Xc2 VGND VPWR c1 c2 s2 {SUPPLY} cn2 open_carry
Xc3 VGND VPWR c2 c3 s3 {SUPPLY} cn3 open_carry
Xc4 VGND VPWR c3 c4 s4 {SUPPLY} cn4 open_carry

* xor node high through either pass device
Xx0 VGND VPWR VGND xc0 xs0 {SUPPLY} h0 hn0 open_xor
Xx1 VPWR VGND VGND xc1 xs1 {SUPPLY} h1 hn1 open_xor

* sum high with the other pass device's data low
Xs0 VGND VPWR VGND sc0 sum0 {SUPPLY} sn0 open_sum
Xs1 VPWR VGND VGND sc1 sum1 {SUPPLY} sn1 open_sum
Xs2 VPWR VPWR VPWR sc2 sum2 {SUPPLY} sn2 open_sum

.control
set num_threads=1
op
let level_carry = v(c1)
let level_xor_a0 = v(h0)
let level_xor_a1 = v(h1)
let level_sum_a0 = v(sum0)
let level_sum_a1 = v(sum1)
let level_sum_h0 = v(sum2)
print level_carry level_xor_a0 level_xor_a1 level_sum_a0 level_sum_a1 level_sum_h0
.endc
"""

# Each restoring inverter alone with its input swept, so that no bistable copy is solved again at every point
SWITCH_CIRCUITS = {
    "carry": f"Xsweep VGND VPWR VGND input s {SUPPLY} output open_carry",
    "xor": f"Xsweep VGND VPWR VGND c s {SUPPLY} input output open_xor",
    "sum": f"Xsweep VGND VPWR VGND c input {SUPPLY} output open_sum",
}


def deck(header, subcircuits, circuit, title):
    return "\n".join([
        f"{title} of {CELL} with one keeper gated off",
        f".include {header}",
        ".csparam vdd={vdd}",
        subcircuits,
        "VPWR VPWR 0 {vdd}",
        "VGND VGND 0 0",
        circuit,
        ".end",
        "",
    ])


def switch_circuit(role):
    return "\n".join([
        "Vinput input 0 0",
        SWITCH_CIRCUITS[role],
        ".control",
        "set num_threads=1",
        "dc Vinput 0 $&vdd 0.1m",
        f"meas dc switch_{role} when v(output)=v(input)",
        ".endc",
    ])


LEVELS = {
    "carry": ["level_carry"],
    "xor": ["level_xor_a0", "level_xor_a1"],
    "sum": ["level_sum_a0", "level_sum_a1", "level_sum_h0"],
}


def margins(results):
    """Least delivered level less the switching point, in mV, for each multiplexer."""
    return {role: 1000 * (min(results[name] for name in names) - results[f"switch_{role}"]) for role, names in LEVELS.items()}


def main():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise MarginError(f"{error.args[0]} is not set; run this through signoff") from None
    ports, body = read_subckt(netlist.read_text(), CELL)
    role = roles(restorers(read_devices(body)), ports)

    # Run each deck in the bench's own folder
    subcircuits = cells(ports, body, role)
    names = [name for names in LEVELS.values() for name in names] + [f"switch_{role}" for role in LEVELS]
    decks = {"levels": deck(header, subcircuits, LEVEL_CIRCUIT, "delivered levels")}
    for role in LEVELS:
        decks[f"switch_{role}"] = deck(header, subcircuits, switch_circuit(role), f"{role} switching point")
    output = ""
    for name, text in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        print(f"margin: running {path}", file=sys.stderr)
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        (folder / f"{name}.out").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise MarginError(f"ngspice failed on {path.name} ({run.returncode}); see {folder / (name + '.out')}")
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
