# One arc of one cell in a deck of its own

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import char
from .tech import ROOT, TechError

NUMBER = char.NUMBER


def deck(cell_name, pin, side, edge, slew, load, corner, options, netlist, lead, window, max_step, output=None,
         step_share=0.0, grid_start=1e-6):
    """A single copy of the cell: the pin switches once after a lead at the
    side state, and the supply's charge is taken over the window after it."""
    cell = char.CELLS[cell_name]
    vdd = corner.vdd
    before = dict(side, **{pin: 0 if edge == "rise" else 1})
    after = dict(side, **{pin: 1 if edge == "rise" else 0})
    outputs = {name: (old, new) for name, old, new in
               ((name, cell.evaluate(before)[name], cell.evaluate(after)[name]) for name in cell.outputs)}
    ramp = slew / (char.SLEW_HIGH - char.SLEW_LOW)
    lines = [f"* {cell_name} {pin} {edge} alone at {corner.name}", char.models_line(corner), f'.include "{netlist}"',
             f".options {options}", f".temp {corner.temp:g}", f"vdd vdd 0 {vdd:g}"]
    nodes = []
    for port in char.ports(netlist, cell_name):
        if port in cell.inputs:
            if port == pin:
                old, new = vdd * before[pin], vdd * after[pin]
                lines.append(f"vin in 0 dc {new:g} pwl(0 {old:g} {lead:g} {old:g} {lead + ramp:g} {new:g})")
                nodes.append("in")
            else:
                nodes.append("vdd" if side[port] else "0")
        elif port in cell.outputs:
            nodes.append(port.lower())
            lines.append(f"c{port.lower()} {port.lower()} 0 {load if port == _loaded(outputs, output) else 0:g}")
        elif char.POWER.get(port) == "supply":
            nodes.append("vdd")
        else:
            nodes.append("0")
    lines.append(f"x1 {' '.join(nodes)} {cell_name}")

    # Bound the step as the characteriser does
    if step_share:
        points = ["0 0"] + char.step_grid(f"{lead:g}", f"{ramp:g}", f"{window:g}", step_share, grid_start, [ramp], window)
        lines += [f"vg g 0 pwl({' '.join(points)})", "rg g 0 1meg"]
    output = _loaded(outputs, output)
    old, new = outputs[output]
    out_edge = "rise" if new > old else "fall"
    low, high = (char.SLEW_LOW, char.SLEW_HIGH) if out_edge == "rise" else (char.SLEW_HIGH, char.SLEW_LOW)
    half = char.DELAY * vdd
    lines += [".control", "set num_threads=1", "op", "let leak = -vdd#branch",
              'echo "arc leak $&leak"',
              f"tran {max_step:g} {lead + window * 1.01:g} 0 {max_step:g}",
              f"meas tran delay trig v(in) val={half:g} {edge}=1 td={lead:g} targ v({output.lower()}) val={half:g} {out_edge}=1 td={lead:g}",
              f"meas tran slew trig v({output.lower()}) val={low * vdd:g} {out_edge}=1 td={lead:g} "
              f"targ v({output.lower()}) val={high * vdd:g} {out_edge}=1 td={lead:g}",
              f"meas tran charge integ vdd#branch from={lead:g} to={lead + window:g}",
              f"meas tran final find v({output.lower()}) at={lead + window:g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", output, out_edge


def _loaded(outputs, wanted):
    switching = [name for name, (old, new) in outputs.items() if old != new]
    if wanted is not None:
        if wanted not in switching:
            raise char.CharError(f"{wanted} does not follow this input in this side state")
        return wanted
    if len(switching) != 1:
        raise char.CharError(f"name the output: {switching} switch here")
    return switching[0]


def measure(cell_name, pin, side, edge, slew, load, corner_name, window, max_step=None, lead=None,
            output=None, config=char.CONFIG, out=ROOT / "build", run_settings=None):
    """Delay, slew and internal energy of one arc, in s and J, at the
    characteriser's options and step bound unless RUN_SETTINGS says otherwise."""
    corner = char.corners(config)[corner_name]
    options, _ = char.spice_settings(config)
    run_settings = run_settings or char.settings(corner_name, char.GRIDS, [cell_name])
    options = f"{options} {run_settings.options}"
    max_step = max_step if max_step is not None else run_settings.max_step
    netlist = (Path(out) / "extracted" / f"{cell_name}.spice").resolve()
    lead = lead if lead is not None else window
    text, loaded, out_edge = deck(cell_name, pin, side, edge, slew, load, corner, options, netlist, lead, window,
                                  max_step, output, run_settings.step_share, run_settings.grid_start)
    with tempfile.TemporaryDirectory(prefix="arc_", dir=Path(out)) as folder:
        (Path(folder) / "arc.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "arc.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(rf"^(delay|slew|charge|final)\s*=\s*({NUMBER})", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = re.match(rf"^arc leak ({NUMBER})$", line.strip())
        if match:
            figures["leak"] = float(match.group(1))
    missing = {"delay", "slew", "charge", "final", "leak"} - set(figures)
    if run.returncode != 0 or missing:
        raise char.CharError(f"arc deck gave no {sorted(missing)} (ngspice code {run.returncode})")
    vdd = corner.vdd
    energy = -vdd * figures["charge"] - vdd * figures["leak"] * window
    if out_edge == "rise":
        energy -= load * vdd * vdd
    settled = abs(figures["final"] - (vdd if out_edge == "rise" else 0)) <= 0.02 * vdd
    return {"delay": figures["delay"], "slew": figures["slew"], "energy": energy, "settled": settled,
            "output": loaded, "edge": out_edge}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulring.arc")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("edge", choices=("rise", "fall"))
    parser.add_argument("--side", default="", help="other inputs, such as B=1,CIN=0")
    parser.add_argument("--slew-ns", type=float, required=True)
    parser.add_argument("--load-ff", type=float, required=True)
    parser.add_argument("--output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--window-ns", type=float, required=True)
    parser.add_argument("--max-step-ns", type=float, help="default: the characteriser's largest step")
    args = parser.parse_args(argv)
    side = {}
    for item in filter(None, args.side.split(",")):
        name, value = item.split("=")
        side[name] = int(value)
    try:
        result = measure(args.cell, args.pin, side, args.edge, args.slew_ns * 1e-9, args.load_ff * 1e-15,
                         args.corner, args.window_ns * 1e-9,
                         args.max_step_ns * 1e-9 if args.max_step_ns else None,
                         output=args.output)
    except (char.CharError, TechError) as error:
        print(f"arc: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} {args.pin} {args.edge} -> {result['output']} {result['edge']}: "
          f"delay {result['delay'] * 1e9:.4g} ns, slew {result['slew'] * 1e9:.4g} ns, "
          f"energy {result['energy'] * 1e15:.4g} fJ, settled {result['settled']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
