#!/usr/bin/env python3
# Step study of one case of a sign-off arcs deck

import argparse
import importlib.util
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

spec = importlib.util.spec_from_file_location("waves", Path(__file__).resolve().parent.parent / "muxfa" / "waves.py")
waves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(waves)

DELAY = 0.5
LOW, HIGH = 0.2, 0.8
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(t|g|meg|k|m|u|n|p|f)?$", re.IGNORECASE)
ABSTOL = re.compile(r"(?<=\sabstol=)\S+", re.IGNORECASE)


def cases(text):
    """The header of the deck and each case: its alter lines and its tran line."""
    lines = text.splitlines()
    start = lines.index(".control")
    head = lines[:start + 1] + [line for line in lines[start + 1:] if line.startswith(("set ", "save "))]
    found, pending = [], []
    for line in lines[start + 1:]:
        if line.startswith("alter "):
            pending.append(line)
        elif line.startswith("tran "):
            found.append((pending, line))
            pending = []
    if not found:
        raise SystemExit("step_study: the deck holds no tran line")
    return head, found


def with_abstol(head, value):
    """The header with the abstol of the check's own option line, the last one, set to VALUE."""
    places = [number for number, line in enumerate(head) if line.lower().startswith(".option")]
    if not places:
        raise SystemExit("step_study: the deck holds no .option line")
    last = places[-1]
    if last + 1 < len(head) and head[last + 1].startswith("+"):
        raise SystemExit("step_study: the last .option line is continued, so its abstol is not read")
    found = ABSTOL.findall(head[last])
    if len(found) != 1:
        raise SystemExit(f"step_study: the last .option line holds {len(found)} abstol settings, not one: "
                         f"{head[last]!r}")
    if not NUMBER.match(found[0]):
        raise SystemExit(f"step_study: abstol={found[0]} of the last .option line is no number")
    line = ABSTOL.sub(f"{value:g}", head[last])
    return head[:last] + [line] + head[last + 1:], found[0]


def crossing(time, values, level, rising):
    """Time of the first crossing of LEVEL in the given sense."""
    found = [at for at, sense in waves.crossings(time, values, level) if sense == (1 if rising else -1)]
    if not found:
        raise SystemExit(f"step_study: no {'rising' if rising else 'falling'} crossing of {level:g} V")
    return found[0]


def measure(head, case, divisor, input_node, output_node, vdd, folder):
    alters, tran = case
    words = tran.split()
    step, stop, start, largest = (float(word) for word in words[1:5])
    control = head.index(".control") + 1

    # Keep ngspice on one thread
    deck = head[:control] + ["set num_threads=1"] + head[control:] + alters + [
        f"tran {step:g} {stop:.12g} {start:g} {largest / divisor:g}",
        f"wrdata wave.txt v({input_node}) v({output_node})", "quit", ".endc", ".end"]
    (folder / "study.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not (folder / "wave.txt").is_file():
        raise SystemExit(f"step_study: ngspice stopped with code {run.returncode}")
    data = np.loadtxt(folder / "wave.txt", ndmin=2)
    if data.shape[1] != 3:
        raise SystemExit(f"step_study: wave.txt holds {data.shape[1]} columns, not time and two nodes")
    time, driven, output = data[:, 0], data[:, 1], data[:, 2]
    in_rising, out_rising = driven[-1] > driven[0], output[-1] > output[0]
    delay = crossing(time, output, DELAY * vdd, out_rising) - crossing(time, driven, DELAY * vdd, in_rising)
    low, high = (LOW, HIGH) if out_rising else (HIGH, LOW)
    transition = crossing(time, output, high * vdd, out_rising) - crossing(time, output, low * vdd, out_rising)
    return largest / divisor, len(time), delay, transition


def main(argv=None):
    parser = argparse.ArgumentParser(prog="step_study.py")
    parser.add_argument("deck", help="an arcs deck of build/signoff/NAME/models/CELL/CORNER")
    parser.add_argument("case", type=int, help="the case's place among the deck's tran lines, from 0")
    parser.add_argument("input")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=0.5)
    parser.add_argument("--divisors", default="1,10,100,1000")
    parser.add_argument("--abstol", type=float, help="also run each step with this abstol in the check's option line")
    args = parser.parse_args(argv)
    head, found = cases(Path(args.deck).read_text())
    if not 0 <= args.case < len(found):
        raise SystemExit(f"step_study: the deck holds {len(found)} cases")
    print(f"step_study: {args.deck} case {args.case}: {' '.join(found[args.case][0])}", flush=True)

    # Pair the check's own header with the changed one
    heads = [("", head)]
    if args.abstol is not None:
        changed, own = with_abstol(head, args.abstol)
        heads.append((f", abstol {args.abstol:g}", changed))
        print(f"step_study: abstol {own} of the check's option line also run as {args.abstol:g}", flush=True)

    for divisor in (float(value) for value in args.divisors.split(",")):
        for label, text in heads:
            with tempfile.TemporaryDirectory(prefix="step_study_") as folder:
                largest, points, delay, transition = measure(text, found[args.case], divisor, args.input,
                                                             args.output, args.vdd, Path(folder))
            print(f"step_study: largest step {largest * 1e6:.4g} us{label}, {points} points: "
                  f"delay {delay * 1e6:.5g} us, transition {transition * 1e6:.5g} us", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
