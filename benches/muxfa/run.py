#!/usr/bin/env python3
# ul12_muxfa_1 sizing runs

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import waves  # noqa: E402

# Share the sizing runner's parser, options and model library
_spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches" / "sizing" / "run.py")
sizing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sizing)

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 25, 100)
SIGNED = (("tt", 25), ("ss", -40))
RESULTS = HERE / "results.txt"
CORNER_TABLE = HERE / "corners.txt"
NETLISTS = ("muxfa.spice", "launch.spice")

# Only a hung ngspice meets this; every window is fixed in simulated time
HANG_GUARD = 3600

# Length of one chain phase in seconds, fixed per corner. A chain that has not
# settled by the end of its phase fails, and the phase is never stretched.
PHASE = {
    ("tt", -40): 10e-3, ("tt", 25): 200e-6, ("tt", 100): 50e-6,
    ("ss", -40): 100e-3, ("ss", 25): 5e-3, ("ss", 100): 1e-3,
    ("ff", -40): 2e-3, ("ff", 25): 100e-6, ("ff", 100): 20e-6,
    ("sf", -40): 20e-3, ("sf", 25): 1e-3, ("sf", 100): 200e-6,
    ("fs", -40): 100e-3, ("fs", 25): 10e-3, ("fs", 100): 2e-3,
}
STEPS_PER_PHASE = 10000
CHAINS = [(launch, abit) for launch in ("nand2", "buf2") for abit in (0, 1)]


def corner_name(process, temperature):
    return f"{process}_{'m' if temperature < 0 else ''}{abs(temperature)}"


def set_params(text, values, where):
    """Replace the value of each named .param in text; an unknown or repeated name fails."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=(\S+)", flags=re.M | re.I)
        hits = pattern.findall(text)
        if len(hits) != 1:
            raise waves.WaveError(f"{where}: .param {name} found {len(hits)} times")
        text = pattern.sub(lambda match: f"{match.group(1)}{name}={value}", text)
    return text


def read_params(path):
    """Every name=number of the .param lines in a file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line):
                values[name.lower()] = float(value)
    return values


def schematic_differences(widths=None, schematic=ROOT / "cells" / "ul12_muxfa_1.spice"):
    """Devices whose width in the cell's schematic differs from the bench's fingers."""
    values = read_params(HERE / "widths.spice") | {name: float(value) for name, value in (widths or {}).items()}
    found = []
    for name, _, _, _, _, width, count in sizing.device_lines(Path(schematic).read_text()):
        key = name.lower()
        fingers, finger = values[f"m_{key}"], values[f"w_{key}"]
        if count != fingers or abs(width / 1000 - finger) > 1e-6:
            found.append(f"{name} {count} x {width / 1000:.2f} against {fingers:g} x {finger:.2f}")
    return found


def devices_without_junctions(text):
    """Names of the sky130 devices in a netlist that lack any of ad, as, pd and ps."""
    missing = []
    for line in sizing.joined_lines(text):
        words = line.split()
        if not words or words[0][0] not in "XxMm" or not any(word.lower().startswith("sky130_fd_pr__") for word in words):
            continue
        stated = {word.split("=")[0].lower() for word in words if "=" in word}
        if not {"ad", "as", "pd", "ps"} <= stated:
            missing.append(words[0])
    return missing


def study_netlists():
    return [HERE / name for name in NETLISTS] + sorted(HERE.glob("*.sp"))


def prepare(deck, process, temperature, folder, params, widths, options):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = deck.read_text()

    # Point the deck at this corner's models and temperature
    lib = re.compile(r"^\.lib\s+\S+\s+\w+\s*$", flags=re.M)
    temp = re.compile(r"^\.temp\s+\S+\s*$", flags=re.M)
    if len(lib.findall(text)) != 1 or len(temp.findall(text)) != 1:
        raise waves.WaveError(f"{deck.name}: needs exactly one .lib line and one .temp line")
    text = lib.sub(f".lib {sizing.model_library()} {process}", text)
    text = temp.sub(f".temp {temperature}", text)

    # Resolve the project's schematics
    text = re.sub(r"^\.include\s+(\.\./\S+)", lambda match: f".include {(HERE / match.group(1)).resolve()}", text, flags=re.M)
    (folder / "deck.sp").write_text(set_params(text, params, deck.name))

    # Write the options and the widths of this run
    (folder / "options.spice").write_text(f".option {options}\n")
    (folder / "widths.spice").write_text(set_params((HERE / "widths.spice").read_text(), widths, "widths.spice"))
    for name in NETLISTS:
        shutil.copyfile(HERE / name, folder / name)


def simulate(folder, ngspice):
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=HANG_GUARD)
    except FileNotFoundError as error:
        raise waves.WaveError(f"cannot start ngspice ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise waves.WaveError(f"ngspice hung past {HANG_GUARD} s") from error
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise waves.WaveError(f"ngspice exited with {done.returncode} (log {folder / 'ngspice.log'})")
    errors = [line for line in done.stdout.splitlines() if re.search(r"\berror\b|singular|timestep too small", line, flags=re.I)]
    if errors:
        raise waves.WaveError(f"ngspice reported {errors[0].strip()!r} (log {folder / 'ngspice.log'})")


def jobs_for(rules, corners):
    jobs = []
    for process, temperature in corners:
        for rule in rules:
            if rule == "chain":
                phase = PHASE[process, temperature]
                timing = {"t_prep": f"{phase / 1000:.4g}", "t_fall": f"{phase:.4g}", "t_rise": f"{2 * phase:.4g}",
                          "t_stop": f"{3 * phase:.4g}", "t_ramp": f"{phase / 10000:.4g}", "t_max": f"{phase / STEPS_PER_PHASE:.4g}"}
                for launch, abit in CHAINS:
                    jobs.append({"rule": rule, "deck": f"chain_{launch}", "variant": f"{launch}_a{abit}", "process": process,
                                 "temperature": temperature, "params": timing | {"abit": abit}, "phase": phase})
            else:
                jobs.append({"rule": rule, "deck": rule, "variant": "", "process": process, "temperature": temperature, "params": {}})
    return jobs


def judge(job, folder):
    """Named figures of one run, each with its verdict."""
    rule = job["rule"]
    if rule == "fight":
        return waves.fight_cases(folder / "fight.dat")
    if rule == "restore":
        return waves.restore_cases(folder / "restore.dat")
    if rule == "cascade":
        return waves.cascade_cases(folder / "cascade.dat")
    if rule == "hand":
        widths = read_params(folder / "widths.spice")
        return waves.hand_ratio(folder / "hand.dat", widths["w_xn5"] * widths["m_xn5"], widths["w_xp4"] * widths["m_xp4"])
    found = waves.chain_cases(folder / "chain.dat", job["phase"], job["variant"].startswith("buf2"))
    for item in found:
        item["case"] = f"{job['variant']} {item['case']}"
    return found


def run_job(job, build, widths, options, ngspice):
    name = "_".join(part for part in (job["deck"], job["variant"].split("_")[-1] if job["rule"] == "chain" else "",
                                      corner_name(job["process"], job["temperature"])) if part)
    folder = build / name
    try:
        prepare(HERE / f"{job['deck']}.sp", job["process"], job["temperature"], folder, job["params"], widths, options)
        simulate(folder, ngspice)
        return judge(job, folder), None
    except (waves.WaveError, sizing.BenchError, OSError) as error:
        return None, f"{name}: {error}"


def parse_widths(pairs):
    widths = {}
    for pair in pairs or []:
        match = re.fullmatch(r"([wml]_x[np]\d+)=([0-9.]+)", pair)
        if not match:
            raise SystemExit(f"muxfa: --set takes w_xn6=1.2 or m_xn6=3, not {pair!r}")
        widths[match.group(1)] = match.group(2)
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/muxfa/run.py")
    parser.add_argument("--rules", default="fight,restore,cascade,chain,hand")
    parser.add_argument("--corners", choices=("signed", "all"), default="signed")
    parser.add_argument("--corner", action="append", help="one corner as process:temperature, repeatable")
    parser.add_argument("--set", action="append", help="width override such as w_xn6=1.2, repeatable")
    parser.add_argument("-j", "--jobs", type=int, default=5)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "muxfa")
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    parser.add_argument("--write", action="store_true", help="write results.txt or corners.txt")
    args = parser.parse_args(argv)

    rules = args.rules.split(",")
    if args.corner:
        corners = [(text.split(":")[0], int(text.split(":")[1])) for text in args.corner]
    else:
        corners = list(SIGNED) if args.corners == "signed" else [(p, t) for p in PROCESSES for t in TEMPERATURES]
    widths = parse_widths(args.set)
    if args.write and widths:
        print("muxfa: --write records the committed widths only", file=sys.stderr)
        return 2
    try:
        options = sizing.spice_options()
    except sizing.BenchError as error:
        print(f"muxfa: {error}", file=sys.stderr)
        return 1

    # Refuse a netlist whose devices lack junction areas
    for path in study_netlists():
        missing = devices_without_junctions(path.read_text())
        if missing:
            print(f"muxfa: {path.name}: no ad, as, pd or ps on {', '.join(missing)}", file=sys.stderr)
            return 1

    try:
        differences = schematic_differences(widths)
    except sizing.BenchError as error:
        print(f"muxfa: cells/ul12_muxfa_1.spice: {error}", file=sys.stderr)
        return 1
    if differences:
        print(f"muxfa: cells/ul12_muxfa_1.spice differs from these widths: {', '.join(differences)}", flush=True)

    jobs = jobs_for([rule for rule in rules if rule != "hand"], corners)
    if "hand" in rules:
        jobs.append({"rule": "hand", "deck": "hand", "variant": "", "process": "tt", "temperature": 25, "params": {}})

    # Start the short sweeps ahead of the chains, so that a stopped run has them all
    jobs.sort(key=lambda job: job["rule"] == "chain")
    print(f"muxfa: {len(jobs)} ngspice runs in {args.build}, {args.jobs} at a time, options {options}", flush=True)
    if widths:
        print(f"muxfa: widths changed: {' '.join(f'{k}={v}' for k, v in widths.items())}", flush=True)

    target = RESULTS if args.corners == "signed" and not args.corner else CORNER_TABLE
    printing = threading.Lock()
    finished = []

    def work(job):
        found, error = run_job(job, args.build, widths, options, args.ngspice)
        label = f"{job['rule']} {job['variant']} {job['process']} {job['temperature']} C".replace("  ", " ")
        with printing:
            print(f"  {'done' if error is None else 'FAIL'} {label}", flush=True)
            finished.append((job, found, error))

            # Keep what has finished, so that a stopped run leaves it behind
            if args.write and len(finished) < len(jobs):
                partial = report(finished, corners)
                note = f"# Incomplete: {len(finished)} of {len(jobs)} runs finished, and the rest are missing."
                write_table(target, [note] + partial)
        return job, found, error

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        outcomes = list(pool.map(work, jobs))

    lines = report(outcomes, corners)
    print("\n".join(lines))
    errors = [error for _, _, error in outcomes if error]
    for error in errors:
        print(f"muxfa: run failed: {error}", file=sys.stderr)
    figures = hand_figures(outcomes)
    if figures:
        lines += ["", "# falling fight of XN5 against XP4 at tt 25 C, single devices against the fight bench"]
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
        print("\n".join(lines[-len(figures) - 1:]))
    if args.write:
        write_table(target, lines)
        print(f"muxfa: wrote {target.relative_to(ROOT)}")
    holds = not errors and all(all(item["holds"] for item in found) for _, found, _ in outcomes if found)
    print(f"muxfa: {'every rule holds' if holds else 'a rule fails or a run failed'}")
    return 0 if holds else 1


def write_table(target, lines):
    command = "make muxfa" if target == RESULTS else "make corners"
    header = [f"# Generated by benches/muxfa/run.py ({command}) from the widths in benches/muxfa/widths.spice.",
              "# Do not edit by hand. Levels and margins in mV, times in us.", ""]
    target.write_text("\n".join(header + lines) + "\n")


def hand_figures(outcomes):
    """The hand check's ratio beside the fight bench's, when both ran at tt 25 C."""
    hand = bench = None
    for job, found, _ in outcomes:
        for item in found or []:
            if item["rule"] == "hand":
                hand = item
            if item["rule"] == "fight" and item["case"] == "carry_a" and (job["process"], job["temperature"]) == ("tt", 25):
                bench = item
    if hand is None or bench is None:
        return {}
    return {"hand_switch": hand["switch"], "hand_pass_current": hand["pass_current"], "hand_keeper_current": hand["keeper_current"],
            "hand_ratio": hand["ratio"], "bench_switch": bench["switch"], "bench_ratio": bench["ratio"]}


def report(outcomes, corners):
    lines = []
    by_rule = {}
    for job, found, error in outcomes:
        key = (job["process"], job["temperature"])
        for item in found or []:
            by_rule.setdefault(item["rule"], {}).setdefault(key, []).append(item)
        if error:
            by_rule.setdefault(job["rule"], {}).setdefault(key, []).append({"rule": job["rule"], "case": job["variant"] or "all",
                                                                            "text": "run failed", "holds": False})

    # One line per case and corner
    for rule in ("fight", "restore", "cascade", "chain", "hand"):
        for key in corners + [("tt", 25)]:
            for item in by_rule.get(rule, {}).pop(key, []):
                verdict = "holds" if item["holds"] else "FAILS"
                lines.append(f"{rule:<8} {item['case']:<17} {key[0]} {key[1]:>4} C  {verdict:<5}  {item['text']}")
                if "delays" in item:
                    lines.append(f"{'':<8} {'':<17} stage delays (us): " + " ".join(f"{delay * 1e6:.3g}" for delay in item["delays"]))

    # Map of where each rule holds
    if len(corners) > 2:
        lines += ["", "rule      " + " ".join(f"{p:>14}" for p in PROCESSES)]
        for rule in ("fight", "restore", "cascade", "chain"):
            for temperature in TEMPERATURES:
                cells = []
                for process in PROCESSES:
                    items = [line for line in lines if line.startswith(f"{rule:<8} ") and f" {process} {temperature:>4} C " in line]
                    failed = sum("FAILS" in line for line in items)
                    cells.append("-" if not items else ("holds" if failed == 0 else f"fails {failed}/{len(items)}"))
                lines.append(f"{rule:<8} {temperature:>4} C " + " ".join(f"{cell:>14}" for cell in cells))
    return lines


if __name__ == "__main__":
    sys.exit(main())
