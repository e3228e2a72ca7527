#!/usr/bin/env python3
# Integration settings against the step, on single-cell decks

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from ulring import arc, char

# Corner, cell, pin, side, input edge, slew, load, window, output
CASES = [
    ("ss", "ul12_muxfa_1", "A", {"B": 0, "CIN": 0}, "rise", 500e-9, 5e-15, 32e-3, "SUM"),
    ("ss", "ul12_muxfa_1", "A", {"B": 0, "CIN": 0}, "rise", 10e-6, 2e-15, 32e-3, "SUM"),
    ("ss", "ul12_buf_2", "A", {}, "rise", 32e-3, 1e-15, 256e-3, "X"),
    ("ss", "ul12_nand2_1", "B", {"A": 1}, "rise", 32e-3, 2e-15, 256e-3, "Y"),
    ("ss", "ul12_inv_1", "A", {}, "rise", 200e-9, 0.5e-15, 32e-3, "Y"),
    ("tt", "ul12_muxfa_1", "CIN", {"A": 0, "B": 0}, "rise", 100e-9, 5e-15, 64e-6, "SUM"),
    ("tt", "ul12_muxfa_1", "A", {"B": 0, "CIN": 1}, "fall", 5e-9, 10e-15, 64e-6, "COUT"),
    ("tt", "ul12_inv_1", "A", {}, "rise", 2e-9, 0.5e-15, 64e-6, "Y"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settings_study.py")
    parser.add_argument("--options", help="simulator options in place of the characteriser's")
    parser.add_argument("--share", type=float, help="step share in place of the characteriser's")
    parser.add_argument("--divisors", default="1,2,8", help="the step share and largest step are divided by each")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    divisors = [float(value) for value in args.divisors.split(",")]

    # Run every case at each divisor of the step
    jobs = []
    for case in CASES:
        base = char.settings(case[0], cells=[case[1]])
        base = replace(base, options=args.options if args.options is not None else base.options,
                       step_share=args.share if args.share is not None else base.step_share)
        for divisor in divisors:
            jobs.append((case, replace(base, step_share=base.step_share / divisor, max_step=base.max_step / divisor)))
    for corner in sorted({case[0] for case in CASES}):
        first = next(settings for case, settings in jobs if case[0] == corner)
        print(f"study: {corner} options {first.options!r}, step share {first.step_share:g}, divisors {args.divisors}")

    def one(job):
        case, settings = job
        corner, cell, pin, side, edge, slew, load, window, output = case
        return arc.measure(cell, pin, side, edge, slew, load, corner, window, output=output, run_settings=settings)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    # Print each case's figures and its largest move from the first divisor
    for number, case in enumerate(CASES):
        own = results[number * len(divisors):(number + 1) * len(divisors)]
        texts = []
        for name in ("delay", "slew"):
            values = [result[name] for result in own]
            move = max(abs(value - values[0]) / abs(value) for value in values[1:])
            texts.append(f"{name} " + " / ".join(f"{value * 1e9:.5g}" for value in values) + f" ns (moves {move * 100:.2f} %)")
        print(f"study: {case[0]} {case[1]} {case[2]} {case[4]} -> {case[8]}, {case[5] * 1e9:g} ns, "
              f"{case[6] * 1e15:g} fF: " + ", ".join(texts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
