# Stepped PWL sources and bench logs

import os
import re
import sys
from pathlib import Path


class BenchError(ValueError):
    pass


def level_source(name, levels, phase, ramp):
    """A PWL source on node name that holds each phase's level (0 or 1, of vdd) and ramps at the phase's start."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * phase
            points.append(f"{start:.12g} {{{levels[index - 1]}*vdd}}")
            points.append(f"{start + ramp:.12g} {{{levels[index]}*vdd}}")
    if len(points) == 1:
        return f"V{name} {name} 0 {{{levels[0]}*vdd}}"
    return f"V{name} {name} 0 pwl({' '.join(points)})"


# Option line of every bench deck that the sign-off judges, after the [spice] line. These are the
# characteriser's own integration settings, with abstol 1e-16 at both corners.
BENCH_OPTIONS = "method=gear reltol=1e-3 trtol=0.15 abstol=1e-16"


def grid_source(source="vgrid"):
    """The PWL source, always 0 V, whose breakpoints step_grid() loads, with a load to ground."""
    node = source[1:]
    return [f"V{node} {node} 0 pwl(0 0 1 0)", f"R{node} {node} 0 1meg"]


def step_grid(source, edges, first, share):
    """Control lines that load the PWL source SOURCE with breakpoints after each input edge: the
    nearest FIRST after it and each at most SHARE * step_scale further from the edge than the one
    before, up to the next edge or the end of the run. ngspice shortens its step at every
    breakpoint, so no step near a crossing spans more than that share of the crossing's own delay.
    EDGES holds control expressions in rising order; the deck defines step_scale and tstop."""
    if not edges or not 0 < share < 1 or first <= 0:
        raise ValueError(f"step grid on {source}: {len(edges)} edges, share {share}, first {first}")
    # A vector of one element is a scalar to ngspice, which cannot be indexed, so one spare is kept
    lines = [
        f"let grid_edges = vector({len(edges) + 1})",
        *[f"let grid_edges[{index}] = {edge}" for index, edge in enumerate(edges)],
        f"let grid_growth = 1 + {share:.6g}*step_scale",
        "let grid_points = 0",
        "let grid_pass = 0",
        "while grid_pass < 2",
        "  if grid_pass = 1",
        "    let grid = vector(2*grid_points)*0",
        "    let grid_points = 0",
        "  end",
        "  let grid_index = 0",
        f"  while grid_index < {len(edges)}",
        "    let grid_end = tstop",
        f"    if grid_index < {len(edges) - 1}",
        "      let grid_end = grid_edges[grid_index + 1]",
        "    end",
        f"    let grid_offset = {first:.6g}",
        "    while grid_edges[grid_index] + grid_offset < grid_end",
        "      if grid_pass = 1",
        "        let grid[2*grid_points] = grid_edges[grid_index] + grid_offset",
        "      end",
        "      let grid_points = grid_points + 1",
        "      let grid_offset = grid_offset*grid_growth",
        "    end",
        "    let grid_index = grid_index + 1",
        "  end",
        "  let grid_pass = grid_pass + 1",
        "end",
        f"alter @{source}[pwl] = grid",
    ]
    return lines


def measures(log, names):
    """Values of the named .meas lines in an ngspice log; each must appear exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name}: {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def rail_misses(phases, values, vdd, share):
    """Each output that is not within share * vdd of its rail at the end of a phase. phases holds
    (label, {output: 0 or 1}) in order; values holds level_INDEX_OUTPUT for each."""
    found = []
    for index, (label, levels) in enumerate(phases):
        for name, level in levels.items():
            value = values[f"level_{index}_{name}"]
            if abs(value - level * vdd) > share * vdd:
                found.append(f"{label}: {name} = {value:.4g} V, expected {level}")
    return found


def post(judge, label):
    """Post script of a bench: judge(log, vdd) gives (figures, misses) for run.log in signoff's run
    folder. Each miss goes to stderr and each figure to stdout as name = value; 1 on any error."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if name not in os.environ]
    if missing:
        print(f"{label} error: {missing[0]} is not set (run as the post script of signoff)", file=sys.stderr)
        return 1
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        figures, found = judge((folder / "run.log").read_text(), vdd)
    except (BenchError, OSError, ValueError) as error:
        print(f"{label} error: {error}", file=sys.stderr)
        return 1
    for miss in found:
        print(f"{label}: {miss}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0
