# Half-step proof of the sign-off benches

import argparse
import csv
import math
import os
import re
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .tech import ROOT, TechError, read_toml

CONFIG = "signoff/ul12.toml"
LIST = ROOT / "benches" / "proof.toml"
PENDING = ROOT / "signoff" / "pending"
OUT = ROOT / "build" / "bench_proof"
FULL, HALF = 1.0, 0.5
TIMEOUT = 90 * 60
KEYS = {"bench", "corners", "names", "equal", "why"}

RUN_LINE = re.compile(r"^(\S+) (\S+) step_scale=(\S+): (.*)$")
PAIR = re.compile(r"^([^\s=,]+)=(\S+)$")
# signoff sim shortens a long run line, so the figures are read from each run's own log
MORE = re.compile(r" and \d+ more$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
LOGS = ("post.log", "command.log", "run.log")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+):")


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    bench: str
    corners: tuple
    names: tuple
    equal: tuple
    why: str


@dataclass(frozen=True)
class Move:
    bench: str
    corner: str
    name: str
    full: float
    half: float
    share: float
    missed: bool
    equal: bool
    listed: bool = False

    @property
    def key(self):
        return f"proof:{self.bench}:{self.corner}:{self.name}"

    @property
    def line(self):
        share = "must not change" if self.equal else f"{self.share * 100:.3f} %"
        mark = "  LISTED MISS" if self.missed and self.listed else "  MISS" if self.missed else ""
        return f"{self.bench} {self.corner} {self.name}: {self.full:.5g} / {self.half:.5g} ({share}){mark}"


@dataclass
class Output:
    runs: dict
    failed: dict
    unreadable: list
    rows: dict


def name_list(table, key, where):
    value = table.get(key, [])
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise ProofError(f"{where}: {key} must be a list of names")
    return tuple(value)


def settings(path=LIST):
    try:
        table = read_toml(path)
    except TechError as error:
        raise ProofError(str(error)) from None
    limit = table.get("limit")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        raise ProofError(f"{path}: no limit")
    if not 0 < limit < 0.1:
        raise ProofError(f"{path}: limit {limit:g} out of range")
    tables = table.get("figure")
    if not isinstance(tables, list) or not tables:
        raise ProofError(f"{path}: no [[figure]] tables")

    # Read each bench's table
    entries = []
    for number, item in enumerate(tables, start=1):
        where = f"{path}: [[figure]] {number}"
        unknown = sorted(set(item) - KEYS)
        if unknown:
            raise ProofError(f"{where}: unknown key {', '.join(unknown)}")
        bench, why = item.get("bench"), item.get("why")
        if not isinstance(bench, str) or not bench:
            raise ProofError(f"{where}: no bench")
        where = f"{path}: {bench}"
        if not isinstance(why, str) or not why.strip():
            raise ProofError(f"{where}: no why")
        corners, names, equal = (name_list(item, key, where) for key in ("corners", "names", "equal"))
        if not corners:
            raise ProofError(f"{where}: no corners")
        if not names and not equal:
            raise ProofError(f"{where}: no names")
        listed = names + equal
        if len(set(listed)) != len(listed) or len(set(corners)) != len(corners):
            raise ProofError(f"{where}: a figure or corner is listed twice")
        if bench in (entry.bench for entry in entries):
            raise ProofError(f"{where}: listed twice")
        entries.append(Entry(bench, corners, names, equal, why.strip()))
    return float(limit), entries


def value(text):
    try:
        return float(text)
    except ValueError:
        return None


def listed_misses(path=PENDING):
    """Keys of the proof's misses that signoff/pending lists (proof:BENCH:CORNER:FIGURE), each with its reason."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ProofError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        words = line.split(None, 1)
        if not words or not words[0].startswith("proof:"):
            continue
        parts = words[0].split(":")
        if len(parts) != 4 or not all(parts[1:]) or len(words) < 2:
            raise ProofError(f"{path}: {words[0]} is not proof:BENCH:CORNER:FIGURE with a reason")
        if words[0] in found:
            raise ProofError(f"{path}: {words[0]} is listed twice")
        found[words[0]] = words[1].strip()
    return found


def read_output(text, bench):
    """Figures of each run of BENCH in the output of signoff sim, keyed by (corner, step scale).
    A run that printed a message in place of figures goes to failed, a line of BENCH
    that is not a run line to unreadable. Values that are not numbers are kept as None."""
    found = Output({}, {}, [], {})
    for line in text.splitlines():
        row = ROW_LINE.match(line)
        if row:
            found.rows[row.group(1)] = row.group(2).strip()
            continue
        if not line.startswith(f"{bench} "):
            continue
        match = RUN_LINE.match(line)
        scale = value(match.group(3)) if match and match.group(1) == bench else None
        if scale is None:
            found.unreadable.append(line)
            continue
        key = (match.group(2), scale)
        if key in found.runs or key in found.failed:
            found.unreadable.append(line)
            continue

        # Split the figures, where a line that holds none is the run's failure
        parts = [PAIR.match(part) for part in MORE.sub("", match.group(4)).split(", ")]
        if not any(parts):
            found.failed[key] = match.group(4)
            continue
        names = [part.group(1) for part in parts if part]
        if not all(parts) or len(set(names)) != len(names):
            found.unreadable.append(line)
            continue
        found.runs[key] = {part.group(1): value(part.group(2)) for part in parts}
    return found


def run_folder(out, bench, corner, scale):
    """The folder of one run of a signoff sim call that simulate() made."""
    return Path(out) / "runs" / f"{bench}.{corner}" / "spec" / bench / f"{corner}_step_scale_{scale:.1f}"


def log_figures(folder, names):
    """NAMES as one run printed them: the post script's figures first, then the command's, then
    ngspice's. A listed name printed twice in one log is refused, since either could be judged."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise ProofError(f"{folder}: no {', '.join(LOGS)}")
    found = {}
    for path in logs:
        seen = {}
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match or match.group(1) not in names or match.group(1) in found:
                continue
            if match.group(1) in seen:
                raise ProofError(f"{path}: {match.group(1)} is printed twice")
            seen[match.group(1)] = value(match.group(2))
        found.update(seen)
    return found


def exit_failure(code, output, text):
    """Why an exit status of signoff sim fails the proof, or None.
    signoff sim exits 1 where a row misses its bar, pending or not. That status passes
    while every row was measured and one missed, because signoff run judges the rows."""
    if code is None:
        return "signoff sim timed out"
    if code == 0:
        return None
    states = set(output.rows.values())
    if code == 1 and "missed" in states and states <= {"met", "missed"}:
        return None
    last = [line for line in text.splitlines() if line.strip()][-1:]
    return f"signoff sim exited with {code}" + (f" ({last[0].strip()})" if last else "")


def move(full, half):
    if half == 0:
        raise ProofError("zero at half the step")
    return abs(full - half) / abs(half)


def judge(entry, output, limit, corners=None):
    """Moves of every listed figure from the full step to half of it at CORNERS (all of the entry's
    by default), and the failures."""
    moves, failures = [], []
    for line in output.unreadable:
        failures.append(f"unreadable run line: {line}")
    for corner in corners or entry.corners:
        runs = {}
        for scale in (FULL, HALF):
            key = (corner, scale)
            if key in output.failed:
                failures.append(f"{corner} step_scale={scale:g} failed: {output.failed[key]}")
            elif key not in output.runs:
                failures.append(f"no run at {corner} step_scale={scale:g}")
            else:
                runs[scale] = output.runs[key]
        if len(runs) < 2:
            continue

        # Compare each figure of the corner
        for name in entry.names + entry.equal:
            pair = [runs[scale].get(name, "missing") for scale in (FULL, HALF)]
            if "missing" in pair:
                failures.append(f"{corner}: no {name} at step_scale={(FULL, HALF)[pair.index('missing')]:g}")
                continue
            if not all(isinstance(item, float) and math.isfinite(item) for item in pair):
                shown = ", ".join("none" if item is None else f"{item:g}" for item in pair)
                failures.append(f"{corner}: {name} is not a finite number in both runs ({shown})")
                continue
            full, half = pair
            equal = name in entry.equal
            if equal:
                share = 0.0 if full == half else (move(full, half) if half else math.inf)
                missed = full != half
            else:
                try:
                    share = move(full, half)
                except ProofError as error:
                    failures.append(f"{corner}: {name} is {error}")
                    continue
                missed = share > limit
            moves.append(Move(entry.bench, corner, name, full, half, share, missed, equal))
    return moves, failures


def simulate(entry, corner, cores, out, timeout=TIMEOUT, config=CONFIG):
    """Output and exit status of one signoff sim of a bench at one corner and both steps,
    with None as the status after a time-out. Each call has a run folder of its own, so the
    corners of one bench can run side by side."""
    name = f"{entry.bench}.{corner}"
    command = ["signoff", "sim", config, entry.bench, "--corner", corner, "--at", f"step_scale={FULL:g},{HALF:g}",
               "-j", str(cores), "--out", str(Path(out) / "runs" / name)]

    # Run in a session of its own, so that a time-out ends ngspice as well
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except OSError as error:
        raise ProofError(f"cannot start signoff ({error.strerror})") from None
    try:
        text, _ = process.communicate(timeout=timeout)
        code = process.returncode
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        try:
            text, _ = process.communicate(timeout=60)
        except subprocess.TimeoutExpired:
            text = ""
        code = None
    try:
        (Path(out) / f"{name}.txt").write_text(text)
    except OSError as error:
        raise ProofError(f"cannot keep the output ({error.strerror})") from None
    return text, code


def say(text):
    print(text, flush=True)


def prove(path=LIST, jobs=None, out=OUT, timeout=TIMEOUT, log=say, config=CONFIG, pending=PENDING):
    limit, entries = settings(path)
    listed = listed_misses(pending)
    jobs = jobs or os.cpu_count() or 1
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    log(f"bench proof: {len(entries)} benches on {jobs} cores, figures at the full step / half of it, "
        f"limit {limit * 100:g} %")

    lock = threading.Lock()
    moves, failures = [], []
    count = min(2, jobs)

    def run(job):
        entry, corner = job
        label = f"{entry.bench} {corner}"
        try:
            with lock:
                log(f"bench proof: {label} started on {count} cores")
            text, code = simulate(entry, corner, count, out, timeout, config)
        except ProofError as error:
            with lock:
                log(f"bench proof: {label}: FAILED: {error}")
                failures.append(f"{label}: {error}")
            return

        # Take each run's figures from its logs, then judge them and the exit status
        output = read_output(text, entry.bench)
        unread = []
        for scale in (FULL, HALF):
            if (corner, scale) in output.runs:
                try:
                    output.runs[(corner, scale)] = log_figures(run_folder(out, entry.bench, corner, scale),
                                                               entry.names + entry.equal)
                except (ProofError, OSError) as error:
                    unread.append(f"{corner} step_scale={scale:g}: {error}")
        found, failed = judge(entry, output, limit, (corner,))
        found = [replace(item, listed=item.key in listed) for item in found]
        failed = unread + failed
        status = exit_failure(code, output, text)
        if status:
            failed.insert(0, status)
        with lock:
            for item in found:
                log(f"bench proof: {item.line}")
            if not status:
                for name, state in output.rows.items():
                    if state == "missed":
                        log(f"bench proof: {label}: note: row {name} missed its bar, which signoff run judges")
            for reason in failed:
                log(f"bench proof: {label}: FAILED: {reason}")
            moves.extend(found)
            failures.extend(f"{label}: {reason}" for reason in failed)

    # Start in the list's order, each bench's ss run first, so the longest runs lead; the pool's
    # queue hands out the calls in that order, two cores each
    work = [(entry, corner) for entry in entries for corner in sorted(entry.corners, key=lambda name: name != "ss")]
    with ThreadPoolExecutor(max_workers=max(1, jobs // count)) as pool:
        list(pool.map(run, work))

    # Every listed miss must still miss, or its row must go
    measured = {item.key: item for item in moves}
    for key in listed:
        if key in measured and not measured[key].missed:
            failures.append(f"{key} stands in {pending} but moves by {measured[key].share * 100:.3f} %; remove the row")
        elif key not in measured and not any(key == f"proof:{entry.bench}:{corner}:{name}" for entry in entries
                                             for corner in entry.corners for name in entry.names + entry.equal):
            failures.append(f"{key} stands in {pending} but names no figure of the list")

    # Write the moves for the documents
    order = {(entry.bench, corner): number for number, (entry, corner) in
             enumerate((entry, corner) for entry in entries for corner in entry.corners)}
    moves.sort(key=lambda item: order[(item.bench, item.corner)])
    with open(out / "moves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "full", "half", "move_pct"])
        for item in moves:
            writer.writerow([item.bench, item.corner, item.name, f"{item.full:.6g}", f"{item.half:.6g}",
                             f"{item.share * 100:.4g}"])
    return entries, moves, failures, limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulring.bench_proof")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--list", default=str(LIST))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        entries, moves, failures, limit = prove(Path(args.list), args.jobs, Path(args.out), pending=Path(args.pending))
    except ProofError as error:
        print(f"bench proof: FAILED: {error}", file=sys.stderr)
        return 1
    misses = [f"{item.bench} {item.corner} {item.name}" for item in moves if item.missed and not item.listed]
    for item in moves:
        if item.missed and item.listed:
            print(f"bench proof: listed miss {item.key}: {item.share * 100:.3f} % (signoff/pending)")
    if misses or failures:
        print(f"bench proof: FAILED: {len(misses)} of {len(moves)} figures move beyond "
              f"{limit * 100:g} % or change, and {len(failures)} failures: " + "; ".join(misses + failures),
              file=sys.stderr)
        return 1
    listed = sum(item.missed and item.listed for item in moves)
    print(f"bench proof: {len(moves) - listed} of {len(moves)} figures of {len(entries)} benches move by "
          f"{limit * 100:g} % or less at half the step; the others stand in signoff/pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
