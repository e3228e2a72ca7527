#!/usr/bin/env python3
# Adder comparison bench against sky130_fd_sc_hd__fa_1

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import decks  # noqa: E402
import measure  # noqa: E402
from decks import INPUTS, OUTPUTS, DeckError  # noqa: E402
from measure import MeasureError  # noqa: E402
import sta  # noqa: E402

from ulring import char, tech  # noqa: E402

CONFIG = "signoff/ul12.toml"
CORNERS = char.corners()
# Adders of the sign-off bench and of `make compare` when none is named
ADDERS = ["ul12_muxfa_1"]
KIT_CELLS = [decks.REFERENCE] + list(decks.LIBRARY_CELLS["kit"].values())
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
LIBERTY = {name: corner.lib for name, corner in CORNERS.items()}
RESULTS = HERE / "results.txt"
# Only a hung ngspice meets this; every window is fixed in simulated time
HANG_GUARD = 4 * 3600
RAMP_SHARE = 0.1


def pdk_root():
    return tech.pdk_root() / "sky130A"


# Drivers

def drivers(variant, corners):
    """{pin: driver} of a variant: the smallest driver whose load grid covers the pin at every corner."""
    if variant.library == "ul12":
        files = [ROOT / LIBERTY[corner] for corner in corners]
    else:
        # The kit has no 0.5 V Liberty; its typical 1.8 V file gives the pin capacitances and grids
        files = [pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_LIBERTY]
    chosen = {}
    for path in files:
        caps = decks.pin_caps(path, variant.adder)
        limits = {driver: decks.load_limit(path, driver) for driver in decks.DRIVERS[variant.library]}
        for pin, driver in decks.choose_drivers(caps, limits, decks.DRIVERS[variant.library]).items():
            order = decks.DRIVERS[variant.library]
            if pin not in chosen or order.index(driver) > order.index(chosen[pin]):
                chosen[pin] = driver
    return chosen


# Figures from the waves

def arc_figures(waves, variant, drivers_used, vdd, phase, ramp, pins=INPUTS):
    """Each input to each output for both input edges at its slowest side state, with COUT loaded and open."""
    time_ = measure.vector(waves, "time")
    cases = {}
    for case in decks.arc_cases(variant.tag, pins):
        name, pin, state = case["name"], case["pin"], case["state"]
        v = {node: measure.vector(waves, f"v({name}_{node})") for node in ("src", "in", "sum", "cout")}
        inverting = decks.INVERTING[drivers_used[pin]]
        for index, level in enumerate((0, 1, 0)):
            expected = decks.full_add(*decks.ordered(state | {pin: level}))
            end = (index + 1) * phase
            for output in OUTPUTS:
                measure.settle_time(time_, v[output.lower()], expected[output] * vdd, vdd, index * phase, end,
                                    f"{name} {output} in phase {index}")
        for edge, (start, rising) in {"rise": (phase, True), "fall": (2 * phase, False)}.items():
            end = start + phase
            what = f"{name} {pin} {edge}"
            driver_delay = measure.delay(time_, v["src"], v["in"], vdd, rising != inverting, rising, start, end, what)
            if ramp > RAMP_SHARE * driver_delay:
                raise MeasureError(f"{what}: the {ramp:.3g} s ramp is longer than a tenth of the driver's {driver_delay:.3g} s")
            pin_slew = measure.transition(time_, v["in"], vdd, rising, start, end, f"{what} pin")
            before = decks.full_add(*decks.ordered(state | {pin: 0 if rising else 1}))
            after = decks.full_add(*decks.ordered(state | {pin: 1 if rising else 0}))
            for output in OUTPUTS:
                if before[output] == after[output] or (output == "COUT" and not case["cout_load"]):
                    continue
                out_rising = after[output] == 1
                key = (pin, edge, output, case["cout_load"])
                cases.setdefault(key, []).append({
                    "delay": measure.delay(time_, v["in"], v[output.lower()], vdd, rising, out_rising, start, end,
                                           f"{what} to {output}"),
                    "transition": measure.transition(time_, v[output.lower()], vdd, out_rising, start, end,
                                                     f"{what} {output}"),
                    "state": decks.state_name(pin, state), "out_edge": "rise" if out_rising else "fall",
                    "pin_transition": pin_slew, "driver_delay": driver_delay})
    return {key: measure.slowest(found) for key, found in cases.items()}


def add_figures(waves, variant, vdd, phase, count=decks.VECTORS):
    """Mean supply energy per vector of the adder and, apart, of its drivers, and the slowest settling."""
    time_ = measure.vector(waves, "time")
    outputs = {output: measure.vector(waves, f"v({variant.tag}_{output.lower()})") for output in OUTPUTS}
    dut, drv = (measure.vector(waves, f"i(V{variant.tag}_{supply})") for supply in ("dut", "drv"))
    steps = decks.vectors(count)
    energies, driver_energies, settle = [], [], 0.0
    for index, step in enumerate(steps):
        expected = decks.full_add(*step)
        start, end = index * phase, (index + 1) * phase
        for output in OUTPUTS:
            at = measure.settle_time(time_, outputs[output], expected[output] * vdd, vdd, start, end,
                                     f"{variant.tag} vector {index} {output}")
            if index:
                settle = max(settle, at - start)
        if index:
            energies.append(measure.energy(time_, dut, vdd, start, end))
            driver_energies.append(measure.energy(time_, drv, vdd, start, end))
    return {"energy_fj": sum(energies) / len(energies) / 1e-15,
            "driver_energy_fj": sum(driver_energies) / len(driver_energies) / 1e-15,
            "settle_us": settle / 1e-6}


def chain_figures(waves, variant, assignment, vdd, phase):
    """Arrival at the tapped stages from the launch input's 50 % point, for each launch and carry edge,
    and the adders' supply energy per stage per carry transition."""
    time_ = measure.vector(waves, "time")
    a, b = decks.ASSIGNMENTS[assignment]
    found = {}
    for launch in decks.LAUNCHES:
        tag = f"{variant.tag}_{assignment}_{launch}"
        src = measure.vector(waves, f"v({tag}_src)")
        carries = [measure.vector(waves, f"v({tag}_c{stage})") for stage in range(decks.STAGES + 1)]
        sums = [measure.vector(waves, f"v({tag}_s{stage})") for stage in range(1, decks.STAGES + 1)]
        current = measure.vector(waves, f"i(V{tag}_add)")
        inverting = decks.INVERTING[decks.LIBRARY_CELLS[variant.library][launch]]
        for index, carry in enumerate((0, 1, 0)):
            expected = decks.full_add(a, b, carry)
            end = (index + 1) * phase
            for stage in range(decks.STAGES + 1):
                measure.settle_time(time_, carries[stage], carry * vdd, vdd, index * phase, end,
                                    f"{tag} c{stage} in phase {index}")
            for stage, values in enumerate(sums, start=1):
                measure.settle_time(time_, values, expected["SUM"] * vdd, vdd, index * phase, end,
                                    f"{tag} s{stage} in phase {index}")
        for edge, (start, rising) in {"rise": (phase, True), "fall": (2 * phase, False)}.items():
            end = start + phase
            t_src = measure.last_crossing(time_, src, vdd / 2, rising != inverting, start, end, f"{tag} launch")
            for stage in decks.TAPS:
                t_out = measure.last_crossing(time_, carries[stage], vdd / 2, rising, t_src, end, f"{tag} c{stage} {edge}")
                found[(launch, edge, stage)] = t_out - t_src
            found[(launch, edge, "energy")] = measure.energy(time_, current, vdd, start, end) / decks.STAGES
    return found


def leak_figure(log, tag=None, state=None, vdd=0.5):
    """Leakage in fW, or None where the operating point came from ngspice's transient search.
    Given the adder's tag and input state, both outputs must sit within 2 % of their levels."""
    if measure.not_settled(log):
        return None
    names = ["leak_fw"]
    if tag is not None:
        names += [f"v({tag}_sum)", f"v({tag}_cout)"]
    values = measure.printed(log, names)
    if tag is not None:
        expected = decks.full_add(*state)
        for output in OUTPUTS:
            level = values[f"v({tag}_{output.lower()})"]
            if abs(level - expected[output] * vdd) > measure.SETTLED * vdd:
                raise MeasureError(f"{tag} {state}: {output} at {level:.4g} V, not {expected[output]}")
    return values["leak_fw"]


# Sign-off bench

def signoff_writers():
    return [(decks.Writer(variant), drivers(variant, ("tt", "ss"))) for variant in decks.variants(ADDERS)[:-1]]


def signoff_includes(writers):
    """The kit's extracted cells; signoff supplies the library's own."""
    found = []
    for writer, used in writers:
        if writer.variant.library == "kit":
            for cell in [writer.variant.adder] + sorted(set(used.values())):
                path = decks.cell_file(writer.variant, cell)
                text = f"$ROOT/{path.relative_to(ROOT)}"
                if text not in found:
                    found.append(text)
    return found


def signoff_decks():
    """{path: text} of the sign-off decks, the arcs and the additions at each corner."""
    writers = signoff_writers()
    includes = signoff_includes(writers)
    found = {}
    for corner in decks.PHASE:
        found[HERE / f"arcs_{corner}.sp"] = decks.arcs_deck(writers, corner, includes)
        found[HERE / f"add_{corner}.sp"] = decks.add_deck(writers, corner, includes)
    return found


def write_signoff_decks():
    for path, text in signoff_decks().items():
        path.write_text(text)
        print(f"compare: wrote {path.relative_to(ROOT)}")


def ratio_figures(kind, figures, reference="kitx"):
    """Figures of each adder against the kit's extracted fa_1, as the sign-off bench prints them."""
    lines = []
    for tag, found in figures.items():
        if tag == reference:
            continue
        if kind == "arcs":
            ratios = []
            for key, case in found.items():
                pin, edge, output, loaded = key
                if not loaded:
                    continue
                kit = figures[reference].get(key)
                if kit is None:
                    raise MeasureError(f"{reference} has no {pin} {edge} to {output} arc")
                if kit["delay"] <= 0:
                    raise MeasureError(f"{reference} {pin} {edge} to {output}: delay {kit['delay']:.4g} s")
                ratio = case["delay"] / kit["delay"]
                ratios.append(ratio)
                name = f"{tag}_{pin.lower()}_{edge}_{output.lower()}"
                lines.append((f"{name}_us", case["delay"] / 1e-6))
                lines.append((f"{name}_ratio", ratio))
            if not ratios:
                raise MeasureError(f"{tag}: no arc with both outputs loaded")
            lines.append((f"{tag}_arc_ratio_worst", max(ratios)))
        else:
            if figures[reference]["energy_fj"] <= 0:
                raise MeasureError(f"{reference}: energy {figures[reference]['energy_fj']:.4g} fJ")
            lines.append((f"{tag}_energy_fj", found["energy_fj"]))
            lines.append((f"{tag}_energy_ratio", found["energy_fj"] / figures[reference]["energy_fj"]))
    for key, value in (figures[reference].items() if kind == "add" else []):
        lines.append((f"{reference}_{key}", value))
    return lines


def post():
    """Figures of one sign-off run of an arcs or additions deck, from its waves."""
    folder, vdd, corner = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    kinds = [kind for kind in ("arcs", "add") if (folder / f"{kind}.txt").exists()]
    if len(kinds) != 1:
        raise MeasureError(f"{folder}: expected the waves of one deck, found {kinds or 'none'}")
    writers = signoff_writers()
    kind = kinds[0]
    phase = decks.PHASE[corner][kind]
    stop = 3 * phase if kind == "arcs" else (decks.VECTORS + 1) * phase
    waves = measure.read_waves(folder / f"{kind}.txt", stop)
    figures = {}
    for writer, used in writers:
        variant = writer.variant
        if kind == "arcs":
            figures[variant.tag] = arc_figures(waves, variant, used, vdd, phase, decks.RAMP[corner])
        else:
            figures[variant.tag] = add_figures(waves, variant, vdd, phase)
    for name, value in ratio_figures(kind, figures):
        print(f"{name} = {value:.6g}")


# make compare

def kit_cells(build):
    """The kit's cells extracted by signoff extract, and as the kit's own netlist."""
    extracted = build / "compare" / "extracted"
    extracted.mkdir(parents=True, exist_ok=True)
    for cell in KIT_CELLS:
        run = subprocess.run(["signoff", "extract", CONFIG, cell, "--to", str(extracted)], cwd=ROOT,
                             capture_output=True, text=True)
        if run.returncode or not (extracted / f"{cell}.spice").is_file():
            raise DeckError(f"signoff extract {cell} failed: {(run.stdout + run.stderr).strip()[-400:]}")
    netlist = build / "compare" / "netlist"
    netlist.mkdir(parents=True, exist_ok=True)
    source = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise DeckError(f"{source}: {error.strerror}") from None
    for cell in KIT_CELLS:
        start = text.find(f".subckt {cell} ")
        end = text.find(".ends", start)
        if start < 0 or end < 0:
            raise DeckError(f"{source}: no .subckt {cell}")
        (netlist / f"{cell}.spice").write_text(f"* {cell}, the kit's netlist (no junction areas)\n"
                                               + text[start:end] + ".ends\n")


def header(corner, files, options):
    """Models, temperature, options and supply of the sign-off corner, and the cells' netlists."""
    setting = CORNERS[corner]
    lines = [char.models_line(setting), f".temp {setting.temp:g}", f".option {options}", f".param vdd={setting.vdd:g}"]
    return "\n".join(lines + [f".include {path}" for path in files]) + "\n"


def jobs_for(adders, corners, build):
    """(folder, deck, kind, key) of every run."""
    runs = []
    for corner in corners:
        for variant in decks.variants(adders):
            writer = decks.Writer(variant, build)
            used = drivers(variant, corners)
            files = writer.files(["adder", "inv", "nand2", "buf"])
            folder = build / "compare" / "runs" / corner / variant.tag
            runs.append((folder / "arcs", decks.arcs_deck([(writer, used)], corner, []), files, "arcs", (corner, variant, used)))
            runs.append((folder / "add", decks.add_deck([(writer, used)], corner, []), files, "add", (corner, variant, used)))
            for assignment in decks.ASSIGNMENTS:
                runs.append((folder / f"chain_{assignment}", decks.chain_deck(writer, corner, [], assignment), files,
                             "chain", (corner, variant, assignment)))
            for state in decks.states():
                name = "".join(str(level) for level in state)
                runs.append((folder / f"leak_{name}", decks.leak_deck(writer, corner, [], state), files, "leak",
                             (corner, variant, state)))
    return runs


def run_one(job, settings):
    """One deck in its own folder, with the configuration's [spice] options and init lines."""
    options, init = settings
    folder, text, files, kind, key = job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    corner = key[0]
    lines = text.splitlines()
    (folder / "deck.sp").write_text("\n".join(lines[:2] + [header(corner, files, options)] + lines[2:]) + "\n")
    (folder / ".spiceinit").write_text("\n".join(["set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"] + init) + "\n")
    started = time.time()
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise DeckError(f"{folder}: ngspice hung") from None
    seconds = time.time() - started
    log_text = (folder / "run.log").read_text()
    if done.returncode or measure.run_failed(log_text):
        raise DeckError(f"{folder}: ngspice failed (exit {done.returncode}); see run.log")
    return seconds


def figures_of(job, vdd=0.5):
    folder, _, _, kind, key = job
    corner, variant = key[0], key[1]
    phase = decks.PHASE[corner].get(kind)
    if kind == "arcs":
        waves = measure.read_waves(folder / "arcs.txt", 3 * phase)
        return arc_figures(waves, variant, key[2], vdd, phase, decks.RAMP[corner])
    if kind == "add":
        waves = measure.read_waves(folder / "add.txt", (decks.VECTORS + 1) * phase)
        return add_figures(waves, variant, vdd, phase)
    if kind == "chain":
        waves = measure.read_waves(folder / "chain.txt", 3 * phase)
        return chain_figures(waves, variant, key[2], vdd, phase)
    return leak_figure((folder / "run.log").read_text(), variant.tag, key[2], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Adder comparison bench against sky130_fd_sc_hd__fa_1")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("write", help="write the sign-off decks of the arcs and the additions at each corner")
    sub.add_parser("post", help="figures of a sign-off run, from SIGNOFF_DIR")
    sub.add_parser("kit", help="extract the kit's cells into build/compare and copy their netlists")
    run = sub.add_parser("run", help="every part at each corner (make compare)")
    run.add_argument("--adders", nargs="+", default=ADDERS)
    run.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=["tt", "ss"])
    run.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    run.add_argument("--build", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            write_signoff_decks()
        elif args.command == "post":
            post()
        elif args.command == "kit":
            kit_cells(ROOT / "build")
            print(f"compare: {len(KIT_CELLS)} kit cells in build/compare")
        else:
            import results

            kit_cells(args.build)
            settings = char.spice_settings()
            jobs = jobs_for(args.adders, args.corners, args.build)
            print(f"compare: {len(jobs)} ngspice runs on {args.jobs} cores, options {settings[0]}", flush=True)

            def work(job):
                seconds = run_one(job, settings)
                print(f"compare: {job[0].relative_to(args.build)} in {seconds:.0f} s", flush=True)
                return seconds, figures_of(job)

            with ThreadPoolExecutor(args.jobs) as pool:
                done = list(pool.map(work, jobs))
            command = " ".join(["benches/compare/compare.py"] + (argv if argv is not None else sys.argv[1:]))
            results.write(RESULTS, args.adders, args.corners, jobs, done, command, args.build)
    except (DeckError, MeasureError, KeyError, sta.StaError, char.CharError, tech.TechError) as error:
        print(f"compare error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
