#!/usr/bin/env python3
# Row-cell sizing runs

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CONFIG = ROOT / "signoff" / "ul12.toml"
CELLS = ("ul12_inv_1", "ul12_nand2_1", "ul12_buf_2", "ul12_conb_1")
CORNERS = {"tt": ("tt", 25), "ss": ("ss", -40)}
TIMEOUT = 900
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class BenchError(Exception):
    pass


def parse_results(text, names):
    """{name: value} for every expected `name = number` line; anything else missing or odd fails."""
    if not names:
        raise BenchError("no result names to look for")
    lines = text.splitlines()
    found, problems = {}, []
    for name in names:
        key = name.lower()
        hits = [line for line in lines if re.split(r"[\s=]", line.strip(), maxsplit=1)[0].lower() == key]
        if not hits:
            problems.append(f"{name}: missing (no '{name} = value' line)")
            continue
        if len(hits) > 1:
            problems.append(f"{name}: printed {len(hits)} times: {hits!r}")
            continue
        match = re.fullmatch(rf"\s*{re.escape(key)}\s*=\s*({NUMBER})\s*", hits[0], flags=re.IGNORECASE)
        if not match:
            problems.append(f"{name}: garbled or non-numeric line {hits[0]!r}")
            continue
        value = float(match.group(1))
        if not math.isfinite(value):
            problems.append(f"{name}: not finite in {hits[0]!r}")
            continue
        found[name] = value
    if problems:
        raise BenchError("; ".join(problems))
    return found


def expected_names(deck):
    names = []
    for line in deck.read_text().splitlines():
        match = re.match(r"\*\s*expect:\s*(.*)$", line.strip(), flags=re.IGNORECASE)
        if match:
            names += match.group(1).split()
    if not names:
        raise BenchError(f"{deck.name}: no '* expect: ...' line")
    return names


def joined_lines(text):
    """Lines of a netlist with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_lines(text):
    """Name, drain, gate, source, model, finger width in nm and finger count of every transistor line."""
    found = []
    for line in joined_lines(text):
        words = line.split()
        if not re.match(r"X\S", line, re.I) or len(words) < 6 or "fet" not in words[5].lower():
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in parameters:
            raise BenchError(f"device line without w: {line}")
        if not re.fullmatch(r"\d+", parameters.get("m", "1")) or int(parameters.get("m", "1")) < 1:
            raise BenchError(f"device line with a garbled m: {line}")
        found.append((words[0], words[1], words[2], words[3], words[5], round(float(parameters["w"]) * 1000), int(parameters.get("m", "1"))))
    return found


def model_library():
    # The combined library's models are continuous in W; libs.tech/ngspice's jump between width bins
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise BenchError(f"sky130 model library not found: {library}")
    return library


def spice_options(config=None):
    """The [spice] options of the sign-off configuration, which must state gmin."""
    config = Path(config or CONFIG)
    try:
        options = tomllib.loads(config.read_text())["spice"]["options"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{config}: cannot read the [spice] options ({error!r})") from error
    if not isinstance(options, str) or not re.search(r"(?:^|\s)gmin=\S+", options):
        raise BenchError(f"{config}: the [spice] options {options!r} state no gmin")
    return options.strip()


def prepare(deck, corner, build, options):
    section, temperature = CORNERS[corner]
    folder = build / f"{deck.stem}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Write the run's options, models and schematics
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "corner.spice").write_text(f"* corner {corner}\n.lib {model_library()} {section}\n.temp {temperature}\n.option {options}\n")
    includes = []
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"schematic missing: {path}")
        includes.append(f".include {path}\n")
    (folder / "cells.spice").write_text("* ul12 schematics\n" + "".join(includes))
    shutil.copyfile(deck, folder / "deck.cir")
    return folder


def run_one(deck, corner, build, ngspice="ngspice", options=None):
    names = expected_names(deck)
    folder = prepare(deck, corner, build, options or spice_options())
    log = folder / "ngspice.log"
    try:
        done = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{deck.stem} {corner}: cannot start ngspice ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck.stem} {corner}: ngspice timed out after {TIMEOUT} s") from error
    log.write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n    ".join(done.stdout.splitlines()[-15:])
        raise BenchError(f"{deck.stem} {corner}: ngspice exited with {done.returncode} (log {log}):\n    {tail}")
    try:
        return parse_results(done.stdout, names)
    except BenchError as error:
        raise BenchError(f"{deck.stem} {corner}: {error} (log {log})") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sizing/run.py")
    parser.add_argument("-d", "--deck", action="append", help="deck name, repeatable")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    parser.add_argument("--options", action="store_true", help="print the configuration's [spice] options and stop")
    args = parser.parse_args(argv)
    if args.options:
        try:
            print(spice_options())
        except BenchError as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        return 0

    decks = sorted(HERE.glob("*.cir"))
    if args.deck:
        unknown = set(args.deck) - {deck.stem for deck in decks}
        if unknown:
            print(f"sizing: unknown decks: {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        decks = [deck for deck in decks if deck.stem in args.deck]
    try:
        options = spice_options()
    except BenchError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    jobs = [(deck, corner) for deck in decks for corner in CORNERS]
    print(f"sizing: {len(jobs)} ngspice runs in {args.build}, options {options}", flush=True)

    def work(job):
        deck, corner = job
        try:
            results = run_one(deck, corner, args.build, args.ngspice, options)
            print(f"  done {deck.stem} {corner}", flush=True)
            return job, results, None
        except BenchError as error:
            print(f"  FAIL {deck.stem} {corner}", flush=True)
            return job, None, str(error)

    # Run one single-threaded ngspice per job
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        outcomes = list(pool.map(work, jobs))

    # Print the table
    results = {job: found for job, found, _ in outcomes if found is not None}
    errors = [error for _, _, error in outcomes if error]
    print(f"\n{'deck':<22} {'result':<10} " + " ".join(f"{corner + ' ' + str(CORNERS[corner][1]) + 'C':>14}" for corner in CORNERS))
    for deck in decks:
        for name in expected_names(deck):
            columns = [f"{results[deck, corner][name]:>14.5g}" if (deck, corner) in results else f"{'FAILED':>14}" for corner in CORNERS]
            print(f"{deck.stem:<22} {name:<10} " + " ".join(columns))
    if errors:
        print(f"\nsizing: {len(errors)} runs failed:", file=sys.stderr)
        for error in errors:
            print(f"  {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
