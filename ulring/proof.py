# Half-step proof of the characteriser's settings

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import arc, char
from .tech import ROOT, TechError, read_toml

FIGURES = ("delay", "slew")


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    corner: str
    cell: str
    pin: str
    edge: str
    side: tuple
    output: str
    slew: float
    load: float
    window: float
    why: str

    @property
    def label(self):
        side = ",".join(f"{name}={level}" for name, level in self.side) or "-"
        return (f"{self.cell} {self.pin} {self.edge} ({side}) -> {self.output} at {self.corner}, "
                f"{self.slew * 1e9:g} ns, {self.load * 1e15:g} fF")


def settings(path=char.GRIDS):
    table = read_toml(path).get("proof")
    if not isinstance(table, dict):
        raise ProofError(f"{path}: no [proof] table")
    try:
        limit, smallest = float(table["limit"]), int(table["smallest"])
        fixed = [Sample(entry["corner"], entry["cell"], entry["pin"], entry["edge"],
                        tuple(sorted((name, int(level)) for name, level in entry.get("side", {}).items())),
                        entry["output"], float(entry["slew_ns"]) * 1e-9, float(entry["load_ff"]) * 1e-15,
                        float(entry["window_ns"]) * 1e-9, entry["why"])
                 for entry in table.get("arc", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise ProofError(f"{path}: incomplete [proof] settings ({error})") from None
    if not 0 < limit < 0.1 or smallest < 1:
        raise ProofError(f"{path}: proof limit or count out of range")
    return limit, smallest, fixed


def shortest(corner, cells, count):
    """The COUNT table entries with the smallest ratio of delay to their step's
    window, then the COUNT others with the smallest ratio of transition to delay."""
    entries = []
    for cell_name, entry in cells.items():
        for item in entry["arcs"]:
            for out_edge in ("rise", "fall"):
                table = item[out_edge]
                if "window" not in table:
                    raise ProofError(f"{cell_name}: the tables carry no windows; characterise again")
                in_edge = out_edge if item["sense"] == "positive_unate" else ("fall" if out_edge == "rise" else "rise")
                for row, slew in enumerate(entry["slews"]):
                    for column, load in enumerate(entry["loads"]):
                        delay, window = abs(table["delay"][row][column]), table["window"][row][column]
                        transition = table["slew"][row][column]
                        side = tuple(sorted(table["side"][row][column].items()))
                        sample = Sample(corner, cell_name, item["pin"], in_edge, side, item["output"], slew, load,
                                        window, "")
                        entries.append((delay / window, transition / delay if delay else float("inf"), sample))
    chosen = []
    for key, why in ((0, "delay {:.3g} of its window"), (1, "transition {:.3g} of its delay")):
        ranked = sorted(entries, key=lambda entry: (entry[key], entry[2].label))
        taken = [entry for entry in ranked if entry[2].label not in {sample.label for sample in chosen}][:count]
        chosen += [replace(entry[2], why=why.format(entry[key])) for entry in taken]
    return chosen


def compare(base, half, limit):
    """Moves from the run at the characteriser's step to the run at half of it,
    as (figure, base, half, share); a share above LIMIT is a miss."""
    moves = []
    for name in FIGURES:
        try:
            first, second = float(base[name]), float(half[name])
        except (KeyError, TypeError, ValueError):
            raise ProofError(f"no readable {name} in both runs") from None
        if second == 0:
            raise ProofError(f"{name} at half the step is zero")
        moves.append((name, first, second, abs(first - second) / abs(second)))
    return moves, [move for move in moves if move[3] > limit]


def simulate(sample, run_settings, out):
    side = dict(sample.side)
    return arc.measure(sample.cell, sample.pin, side, sample.edge, sample.slew, sample.load, sample.corner,
                       sample.window, output=sample.output, out=out, run_settings=run_settings)


def prove(corners, out=ROOT / "build", grids=char.GRIDS, jobs=4, log=print):
    limit, count, fixed = settings(grids)
    samples = []
    for corner in corners:
        tables = Path(out) / "char" / corner / "tables.json"
        if not tables.is_file():
            raise ProofError(f"{tables}: no tables; run make char first")
        cells = json.loads(tables.read_text())
        samples += [sample for sample in fixed if sample.corner == corner]
        samples += shortest(corner, cells, count)
    if not samples:
        raise ProofError("no arcs to prove")

    # Run each arc at the characteriser's step and at half of it
    runs = []
    for sample in samples:
        base = char.settings(sample.corner, grids, [sample.cell])
        runs += [(sample, base), (sample, char.halved(base))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: simulate(job[0], job[1], out), runs))

    misses = []
    for number, sample in enumerate(samples):
        base, half = results[2 * number], results[2 * number + 1]
        moves, missed = compare(base, half, limit)
        text = ", ".join(f"{name} {first * 1e9:.5g} / {second * 1e9:.5g} ns ({share * 100:.2f} %)"
                         for name, first, second, share in moves)
        log(f"proof: {sample.label} [{sample.why}]: {text}{'  MISS' if missed else ''}")
        if missed:
            misses.append(sample.label)
    return samples, misses, limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulring.proof")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        samples, misses, limit = prove(args.corners, Path(args.out), jobs=args.jobs)
    except (ProofError, char.CharError, TechError) as error:
        print(f"proof: FAILED: {error}", file=sys.stderr)
        return 1
    if misses:
        print(f"proof: FAILED: {len(misses)} of {len(samples)} arcs move by more than {limit * 100:g} % "
              f"at half the step: " + "; ".join(misses), file=sys.stderr)
        return 1
    print(f"proof: {len(samples)} arcs move by {limit * 100:g} % or less at half the step")
    return 0


if __name__ == "__main__":
    sys.exit(main())
