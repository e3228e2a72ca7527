#!/usr/bin/env python3
# gmin sweep of the ul12_inv_1 leakage

import argparse
import csv
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CONFIG = ROOT / "signoff" / "ul12.toml"
NETLIST = ROOT / "build" / "extracted" / "ul12_inv_1.spice"
CORNERS = {"tt": ("tt", 25), "ss": ("ss", -40)}
VDD = 0.5
STATES = ("a_low", "a_high")
FLOOR = 1e-21
TOLERANCE_PCT = 1.0
GMINS = (1e-12, 1e-13, 1e-14, 1e-15, 1e-16, 5e-17, 2e-17, 1e-17, 5e-18, 2e-18, 1e-18, 5e-19, 2e-19, 1e-19, 1e-20, 1e-21)
TIMEOUT = 300

# Share the sizing runner's parser of `name = number` lines
_spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches" / "sizing" / "run.py")
sizing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sizing)

DECK = """\
ul12_inv_1 leakage at gmin = {gmin:g} S, {corner}
.lib {library} {section}
.include {netlist}
.temp {temperature}
.option gmin={gmin:g}

* VPWR sits at 0 V and VGND at -VDD. With VPWR at 0.5 V the supply current
* moved in steps of about 5e-18 A, 5 % of the leakage at ss.
Vss vss 0 {{-{vdd}}}

Vlow vdd_low 0 0
Val a_low 0 {{-{vdd}}}
Xlow a_low y_low vdd_low vss vdd_low vss ul12_inv_1

Vhigh vdd_high 0 0
Vah a_high 0 0
Xhigh a_high y_high vdd_high vss vdd_high vss ul12_inv_1

.control
op
let leak_a_low = -i(Vlow) * {vdd}
let leak_a_high = -i(Vhigh) * {vdd}
print leak_a_low leak_a_high
.endc
.end
"""


class SweepError(Exception):
    pass


def parse_leakage(text):
    """{state: watts} from the `leak_STATE = number` lines of one run."""
    try:
        printed = sizing.parse_results(text, [f"leak_{state}" for state in STATES])
    except sizing.BenchError as error:
        raise SweepError(str(error)) from None
    found = {}
    for state in STATES:
        value = printed[f"leak_{state}"]
        if value <= 0:
            raise SweepError(f"leak_{state}: {value!r} is not a positive leakage")
        found[state] = value
    return found


def deviations(sweep):
    """{corner: {gmin: {state: percent}}} against each corner's run at FLOOR."""
    result = {}
    for corner, runs in sweep.items():
        if FLOOR not in runs:
            raise SweepError(f"{corner}: no run at the floor gmin of {FLOOR:g} S")
        floor = runs[FLOOR]
        result[corner] = {}
        for gmin, leakage in runs.items():
            if set(leakage) != set(STATES):
                raise SweepError(f"{corner} gmin {gmin:g}: states {sorted(leakage)}, expected {list(STATES)}")
            result[corner][gmin] = {state: 100 * abs(leakage[state] - floor[state]) / floor[state] for state in STATES}
    return result


def choose_gmin(sweep, tolerance=TOLERANCE_PCT):
    """Largest gmin at which every corner and state lies within tolerance of the floor."""
    if not sweep:
        raise SweepError("no corners in the sweep")
    values = {frozenset(runs) for runs in sweep.values()}
    if len(values) != 1:
        raise SweepError("the corners were swept over different gmin values")
    table = deviations(sweep)

    # Walk up from the floor and stop at the first miss, so that a value that passes above a failing one is never chosen
    chosen = None
    for gmin in sorted(next(iter(values))):
        if all(table[corner][gmin][state] <= tolerance for corner in table for state in STATES):
            chosen = gmin
        else:
            break
    return chosen


def configured_gmin(config):
    """The one gmin that the [spice] options of the configuration state."""
    try:
        options = sizing.spice_options(config)
    except sizing.BenchError as error:
        raise SweepError(str(error)) from None
    hits = re.findall(rf"\bgmin\s*=\s*({sizing.NUMBER})(?!\S)", options, flags=re.IGNORECASE)
    if len(hits) != 1:
        raise SweepError(f"{config}: [spice] options {options!r} must state gmin exactly once")
    return float(hits[0])


def model_library():
    try:
        return sizing.model_library()
    except sizing.BenchError as error:
        raise SweepError(str(error)) from None


def run_one(corner, gmin, build, ngspice="ngspice"):
    section, temperature = CORNERS[corner]
    folder = build / f"{corner}_{gmin:.0e}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Write the run's deck beside its own .spiceinit
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    (folder / "deck.cir").write_text(DECK.format(gmin=gmin, corner=corner, library=model_library(), section=section,
                                                 netlist=NETLIST, temperature=temperature, vdd=VDD))

    # Run ngspice alone in the folder
    try:
        done = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise SweepError(f"{folder.name}: cannot start ngspice ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"{folder.name}: ngspice timed out after {TIMEOUT} s") from error
    (folder / "ngspice.out").write_text(done.stdout)
    if done.returncode != 0:
        raise SweepError(f"{folder.name}: ngspice exited with {done.returncode}, see {folder / 'ngspice.out'}")
    if re.search(r"^\s*error\b", done.stdout, flags=re.IGNORECASE | re.MULTILINE):
        raise SweepError(f"{folder.name}: ngspice reported an error, see {folder / 'ngspice.out'}")
    try:
        return parse_leakage(done.stdout)
    except SweepError as error:
        raise SweepError(f"{folder.name}: {error}") from error


def print_table(sweep, table, tolerance):
    for corner, runs in sweep.items():
        section, temperature = CORNERS.get(corner, (corner, "?"))
        print(f"\n{corner} {temperature} C, VDD = {VDD} V, leakage in aW")
        print(f"{'gmin (S)':>10} {'A low':>12} {'dev %':>9} {'A high':>12} {'dev %':>9}")
        for gmin in sorted(runs, reverse=True):
            leakage, deviation = runs[gmin], table[corner][gmin]
            mark = "" if all(deviation[state] <= tolerance for state in STATES) else "  over"
            print(f"{gmin:>10.0e} {leakage['a_low'] * 1e18:>12.4g} {deviation['a_low']:>9.3g} "
                  f"{leakage['a_high'] * 1e18:>12.4g} {deviation['a_high']:>9.3g}{mark}")


def write_csv(path, sweep, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "gmin", "state", "leakage_w", "deviation_pct"])
        for corner, runs in sweep.items():
            for gmin in sorted(runs, reverse=True):
                for state in STATES:
                    writer.writerow([corner, f"{gmin:.0e}", state, f"{runs[gmin][state]:.6e}", f"{table[corner][gmin][state]:.4f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/gmin/sweep.py")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "gmin")
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)

    if not NETLIST.is_file():
        print(f"gmin: {NETLIST} missing, run `signoff extract {args.config}` first", file=sys.stderr)
        return 1
    jobs = [(corner, gmin) for corner in CORNERS for gmin in GMINS]
    print(f"gmin: {len(jobs)} ngspice runs in {args.build}", flush=True)

    def work(job):
        try:
            leakage = run_one(*job, args.build, args.ngspice)
            print(f"  done {job[0]} {job[1]:.0e}", flush=True)
            return job, leakage, None
        except SweepError as error:
            print(f"  FAIL {job[0]} {job[1]:.0e}", flush=True)
            return job, None, str(error)

    # Run one single-threaded ngspice per job
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        outcomes = list(pool.map(work, jobs))
    errors = [error for _, _, error in outcomes if error]
    if errors:
        print(f"\ngmin: {len(errors)} runs failed:", file=sys.stderr)
        for error in errors:
            print(f"  {error}", file=sys.stderr)
        return 1

    # Compare every run with the floor
    sweep = {corner: {} for corner in CORNERS}
    for (corner, gmin), leakage, _ in outcomes:
        sweep[corner][gmin] = leakage
    try:
        table = deviations(sweep)
        chosen = choose_gmin(sweep)
        configured = configured_gmin(args.config)
    except SweepError as error:
        print(f"gmin: {error}", file=sys.stderr)
        return 1
    print_table(sweep, table, TOLERANCE_PCT)
    write_csv(args.build / "sweep.csv", sweep, table)

    print(f"\ngmin: largest value within {TOLERANCE_PCT:g} % of {FLOOR:g} S at every corner and state: {chosen:g} S")
    if configured != chosen:
        print(f"gmin: {args.config} states gmin={configured:g}, not the sweep's {chosen:g}", file=sys.stderr)
        return 1
    print(f"gmin: {args.config} states the same value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
