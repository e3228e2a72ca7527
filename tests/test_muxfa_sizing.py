# ul12_muxfa_1 sizing verdicts
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MUXFA = ROOT / "benches" / "muxfa"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


waves = load("waves", MUXFA / "waves.py")
run = load("muxfa_run", MUXFA / "run.py")

SWEEP = np.round(np.arange(0, 5001) * 1e-4, 7)
HAND_TOLERANCE = 0.25


def inverter(switch):
    """An inverter whose output meets its input at switch."""
    return np.clip(switch + 8 * (switch - SWEEP), 0, 0.5)


def force(level, slope=1e-9):
    """Forcing current of a node whose free level is level."""
    return slope * (SWEEP - level)


def write_table(path, columns, rows_from=None):
    names = list(columns)
    body = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in body]
    path.write_text("\n".join(lines) + "\n")
    return path


# Reading wrdata files

def test_read_good_file(tmp_path):
    print("wrdata: a whole sweep is read by column name")
    path = write_table(tmp_path / "a.dat", {"v-sweep": SWEEP, "v(sweep)": SWEEP, "v(yn_x)": inverter(0.2)})
    table = run.waves.read_wrdata(path, ["v(sweep)", "v(yn_x)"], scale_end=0.5)
    assert table["v(yn_x)"][0] == pytest.approx(0.5)


def test_missing_file_fails(tmp_path):
    print("wrdata: a missing file must fail")
    with pytest.raises(waves.WaveError, match="cannot read"):
        waves.read_wrdata(tmp_path / "none.dat", ["v(sweep)"])


def test_truncated_sweep_fails(tmp_path):
    print("wrdata: a sweep that stops short of its end must fail")
    short = SWEEP[:3000]
    path = write_table(tmp_path / "a.dat", {"v-sweep": short, "v(sweep)": short})
    with pytest.raises(waves.WaveError, match="truncated"):
        waves.read_wrdata(path, ["v(sweep)"], scale_end=0.5)


def test_cut_line_fails(tmp_path):
    print("wrdata: a last line cut in the middle must fail")
    path = write_table(tmp_path / "a.dat", {"v-sweep": SWEEP, "v(sweep)": SWEEP})
    text = path.read_text()
    path.write_text(text[:-20])
    with pytest.raises(waves.WaveError, match="values, the header"):
        waves.read_wrdata(path, ["v(sweep)"], scale_end=0.5)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("v-sweep v(sweep)\n", "0 rows"),
    ("v-sweep v(other)\n0 0\n0.5 0.5\n", "no column"),
    ("v-sweep v(sweep)\n0 0\n0.5 abc\n", "not numeric"),
    ("v-sweep v(sweep)\n0 0\n0.5 nan\n", "not finite"),
    ("v-sweep v(sweep)\n0 0\n0 0.5\n", "does not rise"),
])
def test_garbled_file_fails(tmp_path, text, reason):
    print(f"wrdata: garbled file must fail ({reason})")
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=reason):
        waves.read_wrdata(path, ["v(sweep)"])


# Levels, switching points and margins

@pytest.mark.parametrize("level, holds", [(0.2301, True), (0.2299, False)])
def test_restore_margin_just_past_limit(level, holds):
    print(f"restore: level {level} V over a 0.200 V switching point, 30 mV needed")
    result = waves.restore(SWEEP, inverter(0.2), force(level))
    assert result["switch"] == pytest.approx(0.2, abs=1e-6)
    assert result["margin"] == pytest.approx(level - 0.2, abs=1e-6)
    assert result["holds"] is holds


@pytest.mark.parametrize("level, holds", [(0.1999, True), (0.2001, False)])
def test_fight_margin_just_past_limit(level, holds):
    print(f"fight: node pulled to {level} V against a 0.200 V switching point")
    pass_current = 3e-9 * np.ones_like(SWEEP)
    keeper_current = 1e-9 * np.ones_like(SWEEP)
    result = waves.fight(SWEEP, inverter(0.2), pass_current, keeper_current, force(level))
    assert result["holds"] is holds
    assert result["ratio"] == pytest.approx(3.0)


def test_free_level_takes_first_stable_level():
    print("level: a load that flips during the sweep adds crossings; the node stops at the first it meets")
    current = force(0.1)
    current = np.where(SWEEP > 0.3, -1e-9 * (0.4 - SWEEP), current)
    crossing = waves.crossings(SWEEP, current)
    assert [direction for _, direction in crossing] == [1, -1, 1]
    assert waves.free_level(SWEEP, current, from_above=False) == pytest.approx(0.1, abs=1e-6)
    assert waves.free_level(SWEEP, current, from_above=True) == pytest.approx(0.4, abs=1e-6)


def test_no_stable_level_fails():
    print("level: a forcing current that never rises through zero must fail")
    with pytest.raises(waves.WaveError, match="no stable level"):
        waves.free_level(SWEEP, -force(0.2), from_above=False)


def test_inverter_that_never_switches_fails():
    print("switch: an output that never meets its input must fail")
    with pytest.raises(waves.WaveError, match="0 times"):
        waves.switching_point(SWEEP, np.full_like(SWEEP, 0.6))


# Chain edges

TIME = np.linspace(0, 30e-6, 30001)


def step(at, rising, width=0.2e-6):
    ramp = np.clip((TIME - at) / width + 0.5, 0, 1)
    return 0.5 * (ramp if rising else 1 - ramp)


def chain_waves(delays, rising, final=None):
    """A launch input at 1 us and stages that cross 50 % after the given delays."""
    launch = step(1e-6, rising)
    cin = step(1.5e-6, rising)
    stages, at = [], 1.5e-6
    for delay in delays:
        at += delay
        stages.append(step(at, rising))
    if final is not None:
        tail = TIME > at + 1e-6
        stages[-1] = np.where(tail, final, stages[-1])
    return launch, cin, stages


@pytest.mark.parametrize("delays, slowest", [([1e-6, 3e-6, 2e-6], 2), ([3e-6, 1e-6, 2e-6], 1), ([1e-6, 2e-6, 3e-6], 3)])
def test_slowest_stage_in_either_order(delays, slowest):
    print(f"chain: stage delays {delays} pick stage {slowest}")
    launch, cin, stages = chain_waves(delays, rising=True)
    result = waves.chain_edge(TIME, launch, True, cin, stages, True, 0.0, 30e-6)
    assert result["slowest"] == slowest
    assert result["delays"] == pytest.approx(delays, rel=1e-3)
    assert result["driver_delay"] == pytest.approx(0.5e-6, rel=1e-3)


def test_slowest_of_equals_is_the_first():
    print("chain: equal delays pick the earlier stage")
    assert waves.slowest_stage([2.0, 2.0, 1.0]) == 1
    with pytest.raises(waves.WaveError):
        waves.slowest_stage([])


@pytest.mark.parametrize("final, rising, holds", [(0.4501, True, True), (0.4499, True, False),
                                                  (0.0499, False, True), (0.0501, False, False)])
def test_settle_band_just_past_limit(final, rising, holds):
    print(f"chain: last stage ends at {final} V on a {'rising' if rising else 'falling'} edge, 10 % band")
    launch, cin, stages = chain_waves([1e-6, 1e-6], rising, final=final)
    if holds:
        result = waves.chain_edge(TIME, launch, rising, cin, stages, rising, 0.0, 30e-6)
        assert 0 < result["settle"] < 29e-6
    else:
        with pytest.raises(waves.WaveError, match="outside the 10% band"):
            waves.chain_edge(TIME, launch, rising, cin, stages, rising, 0.0, 30e-6)


def test_stalled_stage_fails():
    print("chain: a stage that never crosses 50 % must fail")
    launch, cin, stages = chain_waves([1e-6, 1e-6], rising=False)
    stages[0] = np.full_like(TIME, 0.35)
    with pytest.raises(waves.WaveError, match="no falling crossing"):
        waves.chain_edge(TIME, launch, False, cin, stages, False, 0.0, 30e-6)


def chain_file(tmp_path, phase=10e-6, stop=None):
    """A chain run: CIN rises at the start, falls at phase and rises at 2 phase, each stage 0.1 us later."""
    time = np.linspace(0, stop or 3 * phase, 6001)

    def wave(offset, invert=False):
        level = np.zeros_like(time)
        for edge, high in ((0.01 * phase, 1), (phase, 0), (2 * phase, 1)):
            level = np.where(time >= edge + offset, high, level)
        smooth = np.convolve(level, np.ones(5) / 5, mode="same")
        smooth[:3], smooth[-3:] = level[:3], level[-3:]
        return 0.5 * (1 - smooth if invert else smooth)

    columns = {"time": time, "v(in)": wave(0.05e-6, invert=True), "v(cin1)": wave(0.2e-6)}
    for k in range(2, waves.STAGES + 2):
        columns[f"v(cin{k})"] = wave(0.2e-6 + 0.1e-6 * (k - 1))
    return write_table(tmp_path / "chain.dat", columns)


def test_chain_run_holds(tmp_path):
    print("chain: a whole run with a NAND launch gives both edges")
    found = waves.chain_cases(chain_file(tmp_path), 10e-6, input_rises_with_cin=False)
    assert [item["case"] for item in found] == ["set high", "fall", "rise"]
    assert all(item["holds"] for item in found), found
    assert found[1]["delays"][-1] == pytest.approx(0.1e-6, rel=0.05)


def test_chain_run_truncated_fails(tmp_path):
    print("chain: a run that stopped early must fail")
    with pytest.raises(waves.WaveError, match="truncated"):
        waves.chain_cases(chain_file(tmp_path, stop=25e-6), 10e-6, input_rises_with_cin=False)


# Runner

def test_unknown_param_fails():
    print("runner: a width override that names no .param must fail")
    with pytest.raises(waves.WaveError, match="found 0 times"):
        run.set_params(".param w_xn5=1.2 m_xn5=4\n", {"w_xn55": "1"}, "widths.spice")
    assert run.set_params(".param w_xn5=1.2 m_xn5=4\n", {"m_xn5": "2"}, "w") == ".param w_xn5=1.2 m_xn5=2\n"


def test_deck_without_one_lib_line_fails(tmp_path):
    print("runner: a deck must carry exactly one .lib and one .temp line")
    deck = tmp_path / "two.sp"
    deck.write_text("t\n.lib a tt\n.lib b ss\n.temp 25\n.end\n")
    with pytest.raises(waves.WaveError, match="exactly one .lib"):
        run.prepare(deck, "tt", 25, tmp_path / "out", {}, {}, "gmin=2e-18")


def test_bench_adder_matches_schematic():
    print("schematic: the bench adder has the devices and nets of cells/ul12_muxfa_1.spice")

    def devices(text, subckt):
        body = re.search(rf"^\.subckt {subckt} (.*?)$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
        ports = body.group(1).split()
        found = {}
        for line in body.group(2).splitlines():
            words = line.split()
            if words and words[0][0] in "Xx":
                found[words[0].upper()] = tuple(word.lower() for word in words[1:6])
        return ports, found

    _, schematic = devices((ROOT / "cells" / "ul12_muxfa_1.spice").read_text(), "ul12_muxfa_1")
    _, bench = devices((MUXFA / "muxfa.spice").read_text(), "muxfa_core")
    # the bench brings the keeper gates out; the cell ties them to the inverter outputs
    ties = {"keep_h": "h_n", "keep_cout": "cout_n", "keep_sum": "sum_n"}
    bench = {name: tuple(ties.get(net, net) for net in nets) for name, nets in bench.items()}
    assert bench == schematic


def test_hand_check_agrees():
    print(f"hand check: falling-fight ratio of the bench within {HAND_TOLERANCE:.0%} of single-device currents")
    results = (MUXFA / "results.txt").read_text()
    found = run.sizing.parse_results(results, ["hand_ratio", "bench_ratio", "hand_switch", "bench_switch"])
    assert found["hand_switch"] == pytest.approx(found["bench_switch"], abs=1e-3)
    assert found["bench_ratio"] == pytest.approx(found["hand_ratio"], rel=HAND_TOLERANCE)


def test_schematic_differences_named(tmp_path):
    print("runner: devices whose schematic width differs from the bench's fingers are named")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt c A Y\nXN6 y a b 0 sky130_fd_pr__nfet_01v8_lvt w=3.60 l=0.15\n"
                         "XP4 y k v v sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n")
    same = {"w_xn6": "3.6", "m_xn6": "1", "w_xp4": "0.42", "m_xp4": "1"}
    assert run.schematic_differences(same, schematic) == []
    assert run.schematic_differences(same | {"w_xn6": "1.2", "m_xn6": "3"}, schematic) == ["XN6 1 x 3.60 against 3 x 1.20"]
    assert run.schematic_differences(same | {"w_xp4": "0.5"}, schematic) == ["XP4 1 x 0.42 against 1 x 0.50"]


def test_schematic_fingers_read(tmp_path):
    print("runner: a schematic that states fingers with m= matches the bench's fingers")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt c A Y\nXN6 y a b 0 sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15 m=4\n.ends\n")
    assert run.schematic_differences({"w_xn6": "1.2", "m_xn6": "4"}, schematic) == []
    assert run.schematic_differences({"w_xn6": "1.2", "m_xn6": "3"}, schematic) == ["XN6 4 x 1.20 against 3 x 1.20"]
    assert run.schematic_differences({"w_xn6": "4.8", "m_xn6": "1"}, schematic) == ["XN6 4 x 1.20 against 1 x 4.80"]


def test_committed_schematic_matches_widths():
    print("schematic: cells/ul12_muxfa_1.spice draws the study's widths and fingers")
    assert run.schematic_differences() == []


# Junction areas

def test_every_study_device_has_junctions():
    netlists = run.study_netlists()
    print(f"junctions: every device of {len(netlists)} study netlists states ad, as, pd and ps")
    assert {path.name for path in netlists} >= {"muxfa.spice", "launch.spice", "fight.sp", "restore.sp", "cascade.sp",
                                               "hand.sp", "chain_nand2.sp", "chain_buf2.sp"}
    for path in netlists:
        assert run.devices_without_junctions(path.read_text()) == [], path.name


@pytest.mark.parametrize("line, missing", [
    ("XN0 y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.29 pd=2.73 as=0.15 ps=1.38", []),
    ("XN0 y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15\n+ ad=0.29 pd=2.73 as=0.15 ps=1.38", []),
    ("XN0 y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15", ["XN0"]),
    ("XN0 y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.29 pd=2.73 as=0.15", ["XN0"]),
    ("XP0 y a v v sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.06 ps=0.7", ["XP0"]),
    ("Xs1 a b c d e v 0 v 0 muxfa", []),
])
def test_device_without_junctions_named(line, missing):
    print(f"junctions: {line.splitlines()[0][:40]}... lacks {missing or 'nothing'}")
    assert run.devices_without_junctions(f"title\n{line}\n.end\n") == missing


def test_junction_rule_matches_extraction():
    print("junctions: the rule gives Magic's figures for an end and a shared diffusion of a 1.2 um finger")
    text = (MUXFA / "muxfa.spice").read_text()
    lengths = {name: float(value) for name, value in re.findall(r"\b(l_end|l_shared)=([0-9.]+)", text)}
    width = 1.2
    assert width * lengths["l_end"] == pytest.approx(0.318)
    assert 2 * (width + lengths["l_end"]) == pytest.approx(2.93)
    assert width * lengths["l_shared"] == pytest.approx(0.168)
    assert width + 2 * lengths["l_shared"] == pytest.approx(1.48)


def test_launch_copies_match_cells():
    print("launch: the chain's copies of the launch and load cells match cells/")
    copies = (MUXFA / "launch.spice").read_text()
    for cell in ("ul12_nand2_1", "ul12_inv_1", "ul12_buf_2"):
        def devices(text):
            body = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, flags=re.M | re.S)
            found = {}
            for line in body.group(2).splitlines():
                words = line.split()
                if words and words[0][0] == "X":
                    found[words[0]] = (tuple(words[1:6]), re.search(r"\bw=(\S+)", line).group(1))
            return body.group(1).split(), found
        assert devices(copies) == devices((ROOT / "cells" / f"{cell}.spice").read_text()), cell


def test_schematic_without_width_fails(tmp_path):
    print("runner: a schematic device line without w is refused")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt c A Y\nXN6 y a b 0 sky130_fd_pr__nfet_01v8_lvt l=0.15\n.ends\n")
    with pytest.raises(run.sizing.BenchError, match="without w"):
        run.schematic_differences({"w_xn6": "3.6", "m_xn6": "1"}, schematic)
