#!/usr/bin/env python3
"""Run the ul12 row-cell sizing benches at tt 25 C and ss -40 C, VDD = 0.5 V.

Usage (from anywhere):

    python3 benches/sizing/run.py                # every deck, both corners
    python3 benches/sizing/run.py -d ul12_inv_1  # one deck, both corners

Each deck ``benches/sizing/NAME.cir`` runs once per corner in its own folder
``build/sizing/NAME_CORNER`` (one ngspice process per run).  The runner writes
into that folder, beside a copy of the deck:

* ``.spiceinit``  -- ``set ngbehavior=hsa``, ``set ng_nomodcheck`` (as the
  PDK's own spinit) and ``set num_threads=1``;
* ``corner.spice`` -- the sky130 model library section, ``.temp`` and
  ``.option gmin=1e-15``;
* ``cells.spice``  -- ``.include`` of the four hand-written schematics in
  ``cells/`` by absolute path, so the schematic is what is simulated.

A deck names the results it must print in a ``* expect: name ...`` line and
prints each one as ``name = value``.  A missing, repeated, garbled or
non-numeric line, or a non-zero ngspice exit, fails the run: the runner exits
non-zero with a message and never reads such a result as zero.

Python 3.11, standard library only.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CELLS = ("ul12_inv_1", "ul12_nand2_1", "ul12_buf_2", "ul12_conb_1")
# corner name -> (model library section, temperature in C)
CORNERS = {"tt": ("tt", 25), "ss": ("ss", -40)}
TIMEOUT_S = 900

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class BenchError(Exception):
    """A run that cannot be trusted: bad output, failed ngspice, missing file."""


def parse_results(text: str, names: list[str] | tuple[str, ...]) -> dict[str, float]:
    """Return {name: value} for every expected name printed as ``name = value``.

    ngspice prints names in lower case; the match is on the whole first token,
    so ``vsw`` does not match a ``vsw_a`` line.  Raises BenchError when a name
    is missing, printed more than once, or its line is not exactly
    ``name = number`` (a number in ngspice's form, e.g. ``2.653590e-01``).
    """
    if not names:
        raise BenchError("no result names to look for")
    lines = text.splitlines()
    found: dict[str, float] = {}
    problems: list[str] = []
    for name in names:
        key = name.lower()
        hits = [ln for ln in lines if re.split(r"[\s=]", ln.strip(), maxsplit=1)[0].lower() == key]
        if not hits:
            problems.append(f"{name}: missing (no '{name} = value' line)")
            continue
        if len(hits) > 1:
            problems.append(f"{name}: printed {len(hits)} times: {hits!r}")
            continue
        m = re.fullmatch(rf"\s*{re.escape(key)}\s*=\s*({_NUMBER})\s*", hits[0], flags=re.IGNORECASE)
        if not m:
            problems.append(f"{name}: garbled or non-numeric line {hits[0]!r}")
            continue
        value = float(m.group(1))
        if not math.isfinite(value):
            problems.append(f"{name}: not finite in {hits[0]!r}")
            continue
        found[name] = value
    if problems:
        raise BenchError("; ".join(problems))
    return found


def expected_names(deck: Path) -> list[str]:
    """Names listed in the deck's ``* expect: a b c`` comment line(s)."""
    names: list[str] = []
    for ln in deck.read_text().splitlines():
        m = re.match(r"\*\s*expect:\s*(.*)$", ln.strip(), flags=re.IGNORECASE)
        if m:
            names += m.group(1).split()
    if not names:
        raise BenchError(f"{deck.name}: no '* expect: ...' line")
    return names


def model_lib() -> Path:
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lib = pdk_root / os.environ.get("PDK", "sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not lib.is_file():
        raise BenchError(f"sky130 model library not found: {lib}")
    return lib


def prepare(deck: Path, corner: str, build: Path) -> Path:
    """Lay out build/sizing/DECK_CORNER and return it."""
    section, temp = CORNERS[corner]
    rundir = build / f"{deck.stem}_{corner}"
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    (rundir / ".spiceinit").write_text(
        "* written by benches/sizing/run.py\n"
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (rundir / "corner.spice").write_text(
        f"* corner {corner}: sky130 {section}, {temp} C (written by run.py)\n"
        f".lib {model_lib()} {section}\n.temp {temp}\n.option gmin=1e-15\n")
    incs = []
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"schematic missing: {path}")
        incs.append(f".include {path}\n")
    (rundir / "cells.spice").write_text("* ul12 schematics (written by run.py)\n" + "".join(incs))
    shutil.copyfile(deck, rundir / "deck.cir")
    return rundir


def run_one(deck: Path, corner: str, build: Path, ngspice: str = "ngspice") -> dict[str, float]:
    """Run one deck at one corner; return its parsed results or raise BenchError."""
    names = expected_names(deck)
    rundir = prepare(deck, corner, build)
    log = rundir / "ngspice.log"
    try:
        proc = subprocess.run([ngspice, "-b", "deck.cir"], cwd=rundir, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError as exc:
        raise BenchError(f"{deck.stem} {corner}: cannot start ngspice ({exc})") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{deck.stem} {corner}: ngspice timed out after {TIMEOUT_S} s") from exc
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        tail = "\n    ".join(proc.stdout.splitlines()[-15:])
        raise BenchError(f"{deck.stem} {corner}: ngspice exited with {proc.returncode} "
                         f"(log {log}):\n    {tail}")
    try:
        return parse_results(proc.stdout, names)
    except BenchError as exc:
        raise BenchError(f"{deck.stem} {corner}: {exc} (log {log})") from exc


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-d", "--deck", action="append", help="deck name (file stem); repeatable")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "sizing")
    ap.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    args = ap.parse_args(argv)

    decks = sorted(HERE.glob("*.cir"))
    if args.deck:
        unknown = set(args.deck) - {d.stem for d in decks}
        if unknown:
            print(f"run.py: unknown deck(s): {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        decks = [d for d in decks if d.stem in args.deck]
    jobs = [(d, c) for d in decks for c in CORNERS]
    print(f"running {len(jobs)} ngspice runs ({len(decks)} decks x {len(CORNERS)} corners) "
          f"in {args.build}", flush=True)

    def work(job):
        deck, corner = job
        try:
            res = run_one(deck, corner, args.build, args.ngspice)
            print(f"  done {deck.stem} {corner}", flush=True)
            return job, res, None
        except BenchError as exc:
            print(f"  FAIL {deck.stem} {corner}", flush=True)
            return job, None, str(exc)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        outcomes = list(pool.map(work, jobs))

    results = {job: res for job, res, err in outcomes if res is not None}
    errors = [err for _, _, err in outcomes if err]
    print()
    print(f"{'deck':<22} {'result':<10} " + " ".join(f"{c + ' ' + str(CORNERS[c][1]) + 'C':>14}" for c in CORNERS))
    for deck in decks:
        for name in expected_names(deck):
            cols = []
            for c in CORNERS:
                res = results.get((deck, c))
                cols.append(f"{res[name]:>14.5g}" if res else f"{'FAILED':>14}")
            print(f"{deck.stem:<22} {name:<10} " + " ".join(cols))
    if errors:
        print(f"\nrun.py: {len(errors)} run(s) failed:", file=sys.stderr)
        for err in errors:
            print(f"  {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
