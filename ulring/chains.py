# Carry runs longer than the chain benches

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .tech import ROOT

ADDER = "ul12_muxfa_1"
PINS = ("A", "B", "CIN", "COUT", "SUM", "VPWR", "VGND", "VPB", "VNB")
BENCH = ROOT / "benches" / "chain" / "make_chain.py"


class ChainError(RuntimeError):
    pass


def covered(bench=BENCH):
    """The stage count of the chain benches."""
    try:
        match = re.search(r"^STAGES = (\d+)$", Path(bench).read_text(), re.M)
    except FileNotFoundError:
        raise ChainError(f"{bench}: no chain bench") from None
    if not match:
        raise ChainError(f"{bench}: no STAGES")
    return int(match.group(1))


def design(paths, top=None, defines=()):
    """The flattened top module of the netlists as Yosys writes it in JSON."""
    if not shutil.which("yosys"):
        raise ChainError("yosys is not on PATH")
    for path in paths:
        if not Path(path).is_file():
            raise ChainError(f"{path}: no such netlist")
    flags = " ".join(f"-D{name}" for name in defines)
    with tempfile.TemporaryDirectory(prefix="chains_") as folder:
        target = Path(folder) / "design.json"
        script = "; ".join([*(f"read_verilog {flags} {Path(path).resolve()}" for path in paths),
                            f"hierarchy {'-top ' + top if top else '-auto-top'}", "flatten",
                            f"setattr -set keep 1 t:{ADDER}", "opt_clean",
                            f"write_json {target}"])
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not target.is_file():
            error = (run.stderr or run.stdout).strip().splitlines()
            raise ChainError(f"yosys cannot read the netlist: {error[-1] if error else 'no message'}")
        modules = json.loads(target.read_text())["modules"]
    tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        raise ChainError(f"the netlist has {len(tops)} top modules")
    if ADDER in modules:
        raise ChainError(f"the netlist defines {ADDER} itself; pass the design alone")
    return tops[0], modules[tops[0]]


def adders(module):
    """CIN and COUT net of every adder, by instance name."""
    found = {}
    for name, cell in module["cells"].items():
        if cell["type"] != ADDER:
            continue
        connections = cell["connections"]
        if any(key.startswith("$") for key in connections):
            if len(connections) not in (5, len(PINS)):
                raise ChainError(f"{name}: {len(connections)} positional connections, not 5 or {len(PINS)}")
            connections = {PINS[int(key[1:]) - 1]: bits for key, bits in connections.items()}
        nets = []
        for pin in ("CIN", "COUT"):
            bits = connections.get(pin)
            if not bits or len(bits) != 1 or bits[0] == "x" or bits[0] == "z":
                raise ChainError(f"{name}: {pin} is not connected to one net")

            # Give a tied pin a net of its own, so that a constant carry starts a run
            nets.append(bits[0] if isinstance(bits[0], int) else f"{name}.{pin}")
        found[name] = tuple(nets)
    return found


def runs(carries):
    """Every run from a first adder to a last one, longest path first, and the adders on loops."""
    after = {name: sorted(other for other, (cin, _) in carries.items() if cin == cout)
             for name, (_, cout) in carries.items()}
    before = {name: 0 for name in carries}
    for targets in after.values():
        for target in targets:
            before[target] += 1

    # Order the adders by carry, leaving those on or behind a loop
    ready = sorted(name for name, count in before.items() if count == 0)
    order = []
    while ready:
        name = ready.pop()
        order.append(name)
        for target in after[name]:
            before[target] -= 1
            if before[target] == 0:
                ready.append(target)
    looped = sorted(name for name, count in before.items() if count > 0)

    # Longest path into each adder
    path = {name: [name] for name in order}
    for name in order:
        for target in after[name]:
            if target in path and len(path[name]) + 1 > len(path[target]):
                path[target] = path[name] + [target]
    ends = [path[name] for name in order if not any(target in path for target in after[name])]
    return sorted(ends, key=lambda run: (-len(run), run)), looped


def check(paths, top=None, defines=(), limit=None):
    limit = limit or covered()
    name, module = design(paths, top, defines)
    carries = adders(module)
    found, looped = runs(carries)
    return name, len(carries), [run for run in found if len(run) > limit], found, looped, limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulring.chains")
    parser.add_argument("netlist", nargs="+")
    parser.add_argument("--top")
    parser.add_argument("-D", dest="defines", action="append", default=[])
    args = parser.parse_args(argv)
    try:
        name, count, long, found, looped, limit = check(args.netlist, args.top, args.defines)
    except ChainError as error:
        print(f"chains: FAILED: {error}", file=sys.stderr)
        return 2
    longest = len(found[0]) if found else 0
    print(f"chains: {name}: {count} adders, carry runs {len(found)}, longest {longest}; the benches cover {limit}")
    for run in long:
        print(f"chains: {name}: run of {len(run)} adders: {' -> '.join(run)}")
    if looped:
        print(f"chains: {name}: loop through {len(looped)} adders: {', '.join(looped)}")
    return 1 if long or looped else 0


if __name__ == "__main__":
    sys.exit(main())
