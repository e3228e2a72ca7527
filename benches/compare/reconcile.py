#!/usr/bin/env python3
# Chain reconciliation decks

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
for folder in (ROOT, ROOT / "benches" / "chain", ROOT / "benches" / "compare"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
import compare  # noqa: E402
import decks  # noqa: E402
import make_chain  # noqa: E402
import measure  # noqa: E402
from ulring import char  # noqa: E402
from ulring.stimulus import BENCH_OPTIONS  # noqa: E402

CORNER = "ss"
STAGES = make_chain.STAGES
CELLS = ["ul12_nand2_1", "ul12_muxfa_1", "ul12_buf_2", "ul12_inv_1"]
WAVES = "chain.txt"
RUNS = ROOT / "build" / "reconcile" / "runs"
DECKS = ROOT / "build" / "reconcile" / "decks"
LEVELS = {"rise": (0.5, 0.9), "fall": (0.5, 0.1)}
# Stages whose inner nodes are saved too
PROBED = (1, 8, 16)
INNER = ("h", "h_n", "cout_n")

# ngspice's own defaults, which both decks used before a452550
FORMER_OPTIONS = "method=trap reltol=1e-3 trtol=7 abstol=1e-12"


def settings(lines, former=False, step_scale=None, options=None):
    """Lines with the integration settings of before a452550 (no breakpoint grid) or another step scale.
    FORMER may be True or an option line of its own to use without the grid; OPTIONS replaces the
    option line and keeps the grid."""
    if options:
        lines = [f".option {options}" if line.strip() == f".option {BENCH_OPTIONS}" else line for line in lines]
    if former:
        options = FORMER_OPTIONS if former is True else former
        lines = [f".option {options}" if line.strip() == f".option {BENCH_OPTIONS}" else line for line in lines]
        lines = [line for line in lines if not line.startswith(("Vgrid ", "Rgrid ")) and "@vgrid" not in line]
    if step_scale is not None:
        lines = [re.sub(r"\bstep_scale=1\b", f"step_scale={step_scale:g}", line) if line.startswith(".param") else line
                 for line in lines]
    return lines


# Sign-off chain_a0 and its variants

def sign_off_deck(sum_load=False, low_first=False, launches=("nand", "buf"), former=False, step_scale=None):
    """chain16_a0.sp as make_chain.py writes it, with every carry, SUM and the launch saved to WAVES
    after the last run, and the factor under study changed in its text."""
    saved = make_chain.LAUNCHES
    try:
        make_chain.LAUNCHES = {chain: saved[chain] for chain in launches}
        text = make_chain.deck(*make_chain.DECKS["a0"])
    finally:
        make_chain.LAUNCHES = saved
    lines = settings(text.splitlines(), former, step_scale)

    # Load every SUM with ul12_inv_1
    if sum_load:
        loaded = []
        for line in lines:
            loaded.append(line)
            match = re.match(r"^X(\w+)_(\d+) \S+ \S+ \S+ \S+ (\S+) .* ul12_muxfa_1$", line)
            if match:
                chain, stage, net = match.groups()
                loaded.append(f"X{chain}_load{stage} {net} {chain}_l{stage} vpwr vgnd vpwr vgnd ul12_inv_1")
        lines = loaded

    # Start with CIN low, raise it after a phase and lower it after two
    if low_first:
        swap = {
            "Vlaunch launch 0 pulse({vdd} 0 {phase} 1n 1n {phase} 1)": "Vlaunch launch 0 pulse(0 {vdd} {phase} 1n 1n {phase} 1)",
            "Vlaunch_n launch_n 0 pulse(0 {vdd} {phase} 1n 1n {phase} 1)": "Vlaunch_n launch_n 0 pulse({vdd} 0 {phase} 1n 1n {phase} 1)",
        }
        edited = []
        for line in lines:
            line = swap.get(line, line)
            line = re.sub(r"^(\s*if set_\w+) lt high$", r"\1 gt low", line)
            line = re.sub(r"^(\s*if low_\w+) gt low$", r"\1 lt high", line)
            line = re.sub(r"^(\s*if high_\w+) lt high$", r"\1 gt low", line)
            if line.startswith("meas tran t_fall_"):
                line = line.replace("td=$&phase", "td=$&rise_start")
            elif line.startswith("meas tran t_rise_"):
                line = line.replace("td=$&rise_start", "td=$&phase")
            edited.append(line)
        lines = [line.replace("the first CIN is high for a phase, which sets every chain high, then falls for a phase and rises",
                              "the first CIN is low for a phase, rises for a phase and falls") for line in edited]

    # Save the launch, every carry and SUM, and write them after the last run
    nets = ["launch", "launch_n"]
    for chain in launches:
        nets += [f"{chain}_{stage}" for stage in range(STAGES + 1)] + [f"{chain}_sum{stage}" for stage in range(1, STAGES + 1)]
        nets += [f"x{chain}_{stage}.{node}" for stage in PROBED for node in INNER]
    vectors = " ".join(f"v({net})" for net in nets)
    lines = [f"save {vectors}" if line.startswith("save v(launch)") else line for line in lines]
    at = lines.index(f"* settling time of stage {STAGES} after each launch edge, in us")
    lines[at:at] = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {vectors}", "echo phase = $&phase", ""]
    return "\n".join(lines) + "\n"


# Comparison chain and its variants

def compare_deck(sum_load=True, high_first=False, ramp=None, phase=None, tmax=None, former=False, step_scale=None,
                 launches=("nand2",), options=None):
    """chain_deck() of decks.py for the nand2 launch and assignment a0 of ul12_muxfa_1, with the factor
    under study changed through decks.py's tables or in its text."""
    variant = decks.variants(["ul12_muxfa_1"])[0]
    writer = decks.Writer(variant)
    saved = decks.LAUNCHES, dict(decks.PHASE[CORNER]), dict(decks.RAMP), dict(decks.STEPS)
    try:
        decks.LAUNCHES = launches
        if phase is not None:
            decks.PHASE[CORNER]["chain"] = phase
        if ramp is not None:
            decks.RAMP[CORNER] = ramp
        if tmax is not None:
            decks.STEPS["chain"] = decks.PHASE[CORNER]["chain"] / tmax
        text = decks.chain_deck(writer, CORNER, [], "a0")
        used_phase, used_ramp = decks.PHASE[CORNER]["chain"], decks.RAMP[CORNER]
    finally:
        decks.LAUNCHES = saved[0]
        decks.PHASE[CORNER].clear()
        decks.PHASE[CORNER].update(saved[1])
        decks.RAMP.clear()
        decks.RAMP.update(saved[2])
        decks.STEPS.clear()
        decks.STEPS.update(saved[3])
    tag = f"{variant.tag}_a0_nand2"
    lines = settings(text.splitlines(), former, step_scale, options)

    # Leave every SUM open
    if not sum_load:
        lines = [line for line in lines if not re.match(rf"^X{tag}_load\d+ ", line)]

    # Hold CIN high for a phase, lower it for a phase and raise it, as chain_a0 does
    if high_first:
        source = decks.level_source(f"{tag}_src", [1, 0, 1], used_phase, used_ramp)
        lines = [decks.level_source(f"{tag}_src", [0, 1, 0], used_phase, used_ramp) if line == source else line
                 for line in lines]
        lines = [line.replace("The first CIN is low for a phase, rises for a phase, and falls",
                              "The first CIN is high for a phase, falls for a phase, and rises") for line in lines]

    # Save the inner nodes of a few stages as well
    inner = " ".join(f"v(x{tag}_{stage}.{node})" for stage in PROBED for node in INNER)
    lines = [f"{line} {inner}" if line.startswith(("save ", "wrdata chain.txt ")) else line for line in lines]
    lines = [line.replace("wrdata chain.txt", f"wrdata {WAVES}") for line in lines]
    return "\n".join(lines) + "\n"


# Runs

def variants():
    """{name: (family, deck text)}: each deck as it is, then one factor changed at a time."""
    return {
        "a0_base": ("a0", sign_off_deck()),
        "a0_sum_inv": ("a0", sign_off_deck(sum_load=True)),
        "a0_low_first": ("a0", sign_off_deck(low_first=True)),
        "a0_nand_only": ("a0", sign_off_deck(launches=("nand",))),
        "cmp_base": ("cmp", compare_deck()),
        "cmp_sum_open": ("cmp", compare_deck(sum_load=False)),
        "cmp_high_first": ("cmp", compare_deck(high_first=True)),
        "cmp_ramp_1n": ("cmp", compare_deck(ramp=1e-9)),
        "cmp_phase_65m": ("cmp", compare_deck(phase=65.536e-3, tmax=1e-3)),
        "cmp_tmax_393u": ("cmp", compare_deck(tmax=3 * 65.536e-3 / 500)),
        "cmp_half_step": ("cmp", compare_deck(step_scale=0.5)),
        "cmp_former": ("cmp", compare_deck(former=True)),
        "a0_former": ("a0", sign_off_deck(former=True)),
        "cmp_no_grid": ("cmp", compare_deck(former=BENCH_OPTIONS)),
        "cmp_trap": ("cmp", compare_deck(options="method=trap reltol=1e-3 trtol=0.15 abstol=1e-16")),
        "cmp_trtol_7": ("cmp", compare_deck(options="method=gear reltol=1e-3 trtol=7 abstol=1e-16")),
        "cmp_abstol_12": ("cmp", compare_deck(options="method=gear reltol=1e-3 trtol=0.15 abstol=1e-12")),
        "cmp_three": ("cmp", compare_deck(launches=decks.LAUNCHES)),
        "cmp_former_three": ("cmp", compare_deck(launches=decks.LAUNCHES, former=True)),
        "cmp_former_three_abstol": ("cmp", compare_deck(launches=decks.LAUNCHES,
                                                        former="method=trap reltol=1e-3 trtol=7 abstol=1e-16")),
        "cmp_former_three_gear": ("cmp", compare_deck(launches=decks.LAUNCHES,
                                                      former="method=gear reltol=1e-3 trtol=7 abstol=1e-12")),
    }


def full_deck(text):
    """The deck with the header of compare.run_one(): models, temperature, [spice] options, supply value and cells."""
    options, _ = char.spice_settings()
    files = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
    lines = text.splitlines()
    return "\n".join(lines[:2] + [compare.header(CORNER, files, options)] + lines[2:]) + "\n"


def write(names):
    out = DECKS
    out.mkdir(parents=True, exist_ok=True)
    found = variants()
    for name in names:
        path = out / f"{name}.sp"
        path.write_text(full_deck(found[name][1]))
        print(f"reconcile: wrote {path.relative_to(ROOT)}", flush=True)


def run(name):
    """One deck in a folder of its own under build/reconcile/runs, on one thread."""
    _, init = char.spice_settings()
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(DECKS / f"{name}.sp", folder / "deck.sp")
    lines = ["set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10", "set num_threads=1"] + init
    (folder / ".spiceinit").write_text("\n".join(dict.fromkeys(lines)) + "\n")
    started = time.time()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.time() - started
    (folder / "seconds").write_text(f"{seconds:.1f}\n")
    status = "failed" if done.returncode or measure.run_failed((folder / "run.log").read_text()) else "done"
    print(f"reconcile: {name} {status} in {seconds:.0f} s", flush=True)
    return status == "done"


# Figures from the waves

def figures(name, vdd=0.5):
    """Stage arrival after each launch edge of the nand chain, first and last crossing of each level."""
    family = "a0" if name.startswith("a0") else "cmp"
    folder = RUNS / name
    waves = measure.read_waves(folder / WAVES)
    time_ = measure.vector(waves, "time")
    if family == "a0":
        source, carry, source_rises_with_carry = "v(launch)", "v(nand_{})", True
    else:
        source, carry, source_rises_with_carry = "v(muxfa_1_a0_nand2_src)", "v(muxfa_1_a0_nand2_c{})", False
    src = measure.vector(waves, source)
    edges = []
    for rising in (True, False):
        for at in measure.crossings(time_, src, vdd / 2, rising, time_[0], time_[-1]):
            edges.append((at, "rise" if rising == source_rises_with_carry else "fall"))
    edges.sort()
    result = {"name": name, "stop_s": time_[-1], "points": len(time_)}
    seconds = folder / "seconds"
    if seconds.exists():
        result["run_s"] = float(seconds.read_text())
    for index, (start, edge) in enumerate(edges):
        end = edges[index + 1][0] if index + 1 < len(edges) else time_[-1]
        rising = edge == "rise"
        result[f"{edge}_edge_s"] = start
        for stage in range(1, STAGES + 1):
            values = measure.vector(waves, carry.format(stage))
            for level in LEVELS[edge]:
                found = measure.crossings(time_, values, level * vdd, rising, start, end)
                key = f"{edge}{round(level * 100)}_s{stage}"
                result[f"{key}_first_us"] = (found[0] - start) / 1e-6 if found else None
                result[f"{key}_last_us"] = (found[-1] - start) / 1e-6 if found else None
                result[f"{key}_count"] = len(found)
            result[f"{edge}_s{stage}_end_v"] = measure.value_at(time_, values, end)
    log = (folder / "run.log").read_text()
    for key in ("nand_rise", "nand_fall", "phase"):
        match = re.search(rf"^{key}\s*=\s*({measure.NUMBER})", log, re.M)
        if match:
            result[f"printed_{key}"] = float(match.group(1))
    return result


def table(names):
    """Stage 16 of the nand chain at each level in us, at the first crossing and, where it differs, the last."""
    print("| run | rise 50 % | rise 90 % | fall 50 % | fall 10 % | ngspice s |")
    print("| --- | --- | --- | --- | --- | --- |")
    for name in names:
        found = figures(name)
        cells = []
        for key in ("rise50", "rise90", "fall50", "fall10"):
            first, last = found[f"{key}_s16_first_us"], found[f"{key}_s16_last_us"]
            cell = "none" if first is None else f"{first:.1f}"
            if last is not None and last != first:
                cell += f" / {last:.1f}"
            cells.append(cell)
        print(f"| {name} | {' | '.join(cells)} | {found.get('run_s', 0):.0f} |")


def main():
    parser = argparse.ArgumentParser(description="variants of the two ss carry-chain decks")
    parser.add_argument("command", choices=["write", "run", "read", "table"])
    parser.add_argument("names", nargs="*")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    names = args.names or list(variants())
    if args.command == "write":
        write(names)
    elif args.command == "run":
        write(names)
        with ThreadPoolExecutor(args.jobs) as pool:
            if not all(pool.map(run, names)):
                sys.exit(1)
    elif args.command == "table":
        table([name for name in names if (RUNS / name / WAVES).exists()])
    else:
        for name in names:
            found = figures(name)
            (RUNS / name / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
            brief = {key: value for key, value in found.items() if "s16_" in key or not re.search(r"_s\d+_", key)}
            print(json.dumps(brief, indent=1), flush=True)


if __name__ == "__main__":
    main()
