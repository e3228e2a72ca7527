# NLDM characteriser checks
import io
import math
import re
from pathlib import Path

import pytest

from ulring import char
from ulring.logic import Cell

ROOT = Path(__file__).resolve().parent.parent
SESSION = ROOT / "tests" / "cases" / "char_session.txt"
CONFIG = ROOT / "signoff" / "ul12.toml"

# Toy cell, a resistor into a capacitor
TOY = "toy_rc_1"
RESISTANCE = 1e6
CAPACITANCE = 1e-12
SLEWS = [1e-9, 4e-9]
LOADS = [1e-15, 2e-15]
SETTLE = 0.02
DOUBLINGS = 2
LEAD_WINDOWS = 2
MAX_STEP = 20e-9
TOY_NETLIST = f"""* {TOY}, RC buffer for the characteriser tests
.subckt {TOY} A X VPWR VGND VPB VNB
r1 A X {RESISTANCE:g}
c1 X VGND {CAPACITANCE:g}
.ends {TOY}
"""


def tiny_plan():
    """ul12_inv_1 with two slews and one load, as in char_session.txt."""
    corner = char.Corner("tt", "tt", 0.5, 25.0, "lib/ul12__tt_025C_0v50.lib")
    grid = char.Grid([2e-9, 10e-9], [2e-15])
    settings = char.Settings(0.02, 2, 4, 16e-6, 1e-6, {"ul12_inv_1": grid})
    return char.plan(corner, settings, ["ul12_inv_1"])


def leak_names(plan):
    return [f"k{index}s{number}" for index, cell in enumerate(plan.cells) for number in range(len(cell.states()))]


# Meas parser

def test_session_parses():
    print("char: the hand-made session gives every measure of the plan with its own value")
    plan = tiny_plan()
    result = char.parse(SESSION.read_text(), plan, leak_names(plan))
    for transient in (0, 1):
        assert set(result["meas"][transient]) == set(char.measures(plan, transient))
    assert all(value != 0 for table in result["meas"].values() for value in table.values())
    assert result["meas"][0]["d0_c0yl0_2"] == 2.402917e-07
    assert result["meas"][1]["q1_c0yl0_2_a"] == -1.44715e-15
    assert result["leak"] == {"k0s0": 7.01516e-17, "k0s1": 2.73540e-17}
    assert (result["transients"], result["points"]) == (3, 182)


def replace(old, new):
    def edit(lines):
        hits = [number for number, line in enumerate(lines) if line.startswith(old)]
        assert len(hits) == 1, f"{old!r} starts {len(hits)} lines"
        lines[hits[0]] = new + lines[hits[0]][len(old):]
        return lines
    return edit


def drop(start):
    def edit(lines):
        kept = [line for line in lines if not line.startswith(start)]
        assert len(kept) == len(lines) - 1, f"{start!r} starts {len(lines) - len(kept)} lines"
        return kept
    return edit


def repeat(start):
    def edit(lines):
        number = next(number for number, line in enumerate(lines) if line.startswith(start))
        return lines[:number + 1] + lines[number:]
    return edit


def join(end, start):
    """The session with the lines from END up to START left out, so that START follows the measures."""
    def edit(lines):
        first = next(number for number, line in enumerate(lines) if line.startswith(end))
        last = next(number for number, line in enumerate(lines) if line.startswith(start))
        return lines[:first] + lines[last:]
    return edit


def stop_after(start, *extra):
    """The session as ngspice leaves it after quit 1 following the given line."""
    def edit(lines):
        number = next(number for number, line in enumerate(lines) if line.startswith(start))
        return lines[:number + 1] + list(extra)
    return edit


BROKEN = {
    "meas_value_failed": (replace("d0_c0yl0_2          =  2.402917e-07", "d0_c0yl0_2          =  failed"), "cannot read measure"),
    "meas_value_nan": (replace("s1_c0yl0_1          =  3.141864e-07", "s1_c0yl0_1          =  nan"), "cannot read measure"),
    "meas_value_trailing": (replace("e0_c0yl0_1          =  -3.81240e-16", "e0_c0yl0_1          =  -3.81240e-16x"), "cannot read measure"),
    "meas_value_two_points": (replace("q1_c0yl0_1_a        =  1.45884e-15", "q1_c0yl0_1_a        =  1.458.84e-15"), "cannot read measure"),
    "meas_name_unknown": (replace("d1_c0yl0_2 ", "d1_c0yl0_3 "), "cannot read measure"),
    "meas_without_equals": (replace("d0_c0yl0_1          =  ", "d0_c0yl0_1             "), "cannot read measure"),
    "meas_missing": (drop("s1_c0yl0_2 "), "lacks 1 measures, such as s1_c0yl0_2"),
    "meas_missing_first": (drop("e0_c0yl0_1 "), "lacks 1 measures, such as e0_c0yl0_1"),
    "meas_twice": (repeat("d1_c0yl0_1 "), "d1_c0yl0_1 measured twice"),
    "end_missing_at_stop": (stop_after("s1_c0yl0_2 "), "transient 1 has no end line"),
    "end_missing_first": (drop("char end 0"), "cannot read measure line 'Reset re-loads"),
    "end_missing_last": (drop("char end 1"), "transient 1 has no end line"),
    "char_failed": (stop_after("char unsettled 0 step 2", "char failed 0"), r"did not settle.*node c0yl0_y"),
    "tran_aborted": (stop_after("char run 0 points 118", "char aborted 1 at 9.6E-05"), "transient 1 stopped at 9.6E-05 s"),
    "leak_missing": (drop("char leak k0s1"), "no leakage for k0s1"),
    "leak_garbled": (replace("char leak k0s0 7.01516e-17", "char leak k0s0 nan"), "cannot read leakage"),
    "count_missing": (drop("char transients"), "no count of transients"),
    "leak_twice": (repeat("char leak k0s0"), "leakage of k0s0 printed twice"),
    "count_twice": (repeat("char transients"), "count of transients printed twice"),
}

# Begin and end lines out of order
STRAY = {
    "end_missing_back_to_back": (lambda lines: drop("s0_c0yl0_2 ")(join("char end 0", "char begin 1")(lines)),
                                 "transient 0 has no end line"),
    "end_of_other": (replace("char end 0", "char end 1"), "char end 1"),
    "begin_missing": (drop("char begin 1"), "char end 1"),
    "begin_unreadable": (replace("char begin 1", "char begin one"), "char begin one"),
    "begin_unknown": (replace("char begin 1", "char begin 7"), "char begin 7"),
}


@pytest.mark.parametrize("case", sorted(BROKEN) + sorted(STRAY))
def test_broken_session_fails(case):
    edit, message = BROKEN.get(case) or STRAY[case]
    print(f"char: session with {case.replace('_', ' ')} must fail")
    plan = tiny_plan()
    text = "\n".join(edit(SESSION.read_text().splitlines())) + "\n"
    with pytest.raises(char.CharError, match=message):
        char.parse(text, plan, leak_names(plan))


# Side state with the longest delay

@pytest.mark.parametrize("delays", [(2e-9, 5e-9), (5e-9, 2e-9), (2e-9, 5e-9, 3e-9)])
def test_slowest_takes_longest_delay(delays):
    print(f"char: slowest of delays {delays}")
    candidates = [(delay, 1e-8 + index * 1e-9, 1e-15, {"B": index}) for index, delay in enumerate(delays)]
    assert char.slowest(candidates) is candidates[delays.index(max(delays))]


def test_slowest_of_nothing_fails():
    print("char: slowest of no side states must fail")
    with pytest.raises(char.CharError, match="no side state"):
        char.slowest([])


def muxfa_plan():
    corner = char.Corner("tt", "tt", 0.5, 25.0, "lib/ul12__tt_025C_0v50.lib")
    settings = char.Settings(0.02, 2, 4, 16e-6, 1e-6, {"ul12_muxfa_1": char.Grid([5e-9, 25e-9], [0.5e-15])})
    return char.plan(corner, settings, ["ul12_muxfa_1"])


@pytest.mark.parametrize("order", ["faster_first", "slower_first"])
def test_tables_pick_slower_side_state(order):
    print(f"char: A to COUT rise of ul12_muxfa_1 takes the slower side state, {order.replace('_', ' ')}")
    plan = muxfa_plan()
    defaults = {"d": 1e-9, "s": 2e-9, "e": -1e-15, "q": 1e-16}
    meas = {transient: {name: defaults[name[0]] for name in char.measures(plan, transient)} for transient in (0, 1)}
    result = {"meas": meas, "leak": {name: 1e-12 for name in leak_names(plan)}}
    step_windows = {transient: [16e-6] * (plan.steps + 1) for transient in (0, 1)}

    # Give the two side states of the arc unequal delays and slews
    events = [event for event in plan.events
              if event.pin == "A" and event.edge == "rise" and event.changes.get("COUT") == "rise"]
    assert len(events) == 2
    delays = [3e-9, 7e-9] if order == "faster_first" else [7e-9, 3e-9]
    slews = [11e-9, 13e-9]
    for transient in (0, 1):
        for event, delay, slew in zip(events, delays, slews):
            meas[transient][f"d{transient}_c0coutl0_{event.step}"] = delay
            meas[transient][f"s{transient}_c0coutl0_{event.step}"] = slew

    # Read the table entry back
    cells = char.tables(plan, result, step_windows)
    arc = next(arc for arc in cells["ul12_muxfa_1"]["arcs"]
               if arc["pin"] == "A" and arc["output"] == "COUT" and arc["sense"] == "positive_unate")
    slow = delays.index(7e-9)
    side = {key: value for key, value in events[slow].before.items() if key != "A"}
    for transient in (0, 1):
        assert arc["rise"]["delay"][transient] == [7e-9]
        assert arc["rise"]["slew"][transient] == [slews[slow]]
        assert arc["rise"]["side"][transient] == [side]


# Window sizing on the RC cell

def settle_time(tau, slew):
    """Time from the start of the input ramp until the output is within SETTLE x vdd of its rail."""
    ramp = slew / (char.SLEW_HIGH - char.SLEW_LOW)
    lag = tau / ramp * math.expm1(ramp / tau)
    return tau * math.log(lag / SETTLE)


@pytest.fixture
def toy(tmp_path, monkeypatch):
    """Output folder with the RC cell's netlist, and a grids file writer."""
    monkeypatch.setitem(char.CELLS, TOY, Cell(TOY, ("A",), {"X": "A"}))
    out = tmp_path / "out"
    (out / "extracted").mkdir(parents=True)
    (out / "extracted" / f"{TOY}.spice").write_text(TOY_NETLIST)

    def grids(window):
        path = tmp_path / f"grids_{window:.6e}.toml"
        path.write_text(f"""[run]
doublings = {DOUBLINGS}
lead_windows = {LEAD_WINDOWS}

[corner.tt]
settle = {SETTLE}
window_ns = {window * 1e9!r}
max_step_ns = {MAX_STEP * 1e9!r}
slew = {[slew * 1e9 for slew in SLEWS]}
load = {[load * 1e15 for load in LOADS]}
""")
        return path
    return out, grids


@pytest.fixture
def no_models(monkeypatch):
    # Leave the kit's models out, as the RC cell has no devices and loading them costs seconds a run
    monkeypatch.setattr(char, "models_line", lambda corner: "* RC cell only, no models")


def test_window_just_within_last_doubling(toy, no_models):
    out, grids = toy
    tau = RESISTANCE * (CAPACITANCE + max(LOADS))
    need = max(settle_time(tau, slew) for slew in SLEWS)
    window = need / (0.97 * 2 ** DOUBLINGS)
    print(f"char: RC cell settles in {need * 1e6:.3f} us, last window {window * 2 ** DOUBLINGS * 1e6:.3f} us")
    result = char.run("tt", [TOY], out, CONFIG, grids(window), log=lambda line: print(f"  {line}"))

    # Check that both timed steps needed every doubling
    log = (out / "char" / "tt" / "char.log").read_text()
    final = char.windows(log)
    for transient in (0, 1):
        assert final[transient] == pytest.approx([LEAD_WINDOWS * window] + [window * 2 ** DOUBLINGS] * 2, rel=1e-5)

    # Compare the rising delay and slew of the heavier copy with the RC figures
    for transient, slew in enumerate(SLEWS):
        ramp = slew / (char.SLEW_HIGH - char.SLEW_LOW)
        lag = tau / ramp * math.expm1(ramp / tau)
        assert result["meas"][transient][f"d{transient}_c0xl1_1"] == pytest.approx(tau * math.log(2 * lag) - ramp / 2, rel=5e-3)
        assert result["meas"][transient][f"s{transient}_c0xl1_1"] == pytest.approx(tau * math.log(4), rel=5e-3)


def test_window_just_past_last_doubling(toy, no_models):
    out, grids = toy
    tau = RESISTANCE * (CAPACITANCE + max(LOADS))
    need = min(settle_time(tau, slew) for slew in SLEWS)
    window = need / (1.03 * 2 ** DOUBLINGS)
    print(f"char: RC cell settles in {need * 1e6:.3f} us, last window {window * 2 ** DOUBLINGS * 1e6:.3f} us")
    with pytest.raises(char.CharError, match=r"did not settle.*node c0xl1_x") as error:
        char.run("tt", [TOY], out, CONFIG, grids(window), log=lambda line: print(f"  {line}"))
    print(f"  {error.value}")


# Simulator options from the configuration

def config_with(tmp_path, old, new):
    text = CONFIG.read_text()
    changed = re.sub(old, new, text, flags=re.M)
    assert changed != text
    path = tmp_path / "ul12.toml"
    path.write_text(changed)
    return path


def test_decks_take_configured_gmin(tmp_path, toy):
    out, grids = toy
    config = config_with(tmp_path, r'^options = "gmin=\S+ ', 'options = "gmin=7e-17 ')
    print("char: gmin=7e-17 in [spice] options reaches the session and leakage decks")
    options, init_lines = char.spice_settings(config)
    before = next(word for word in char.spice_settings(CONFIG)[0].split() if word.startswith("gmin="))
    assert "gmin=7e-17" in options.split() and before not in options.split()

    # Write the decks as run() does
    session, folder, names = char.write_decks("tt", [TOY], out, config, grids(1e-6))
    for name in ("char.sp", "leak.sp"):
        lines = (folder / name).read_text().splitlines()
        assert [line for line in lines if line.startswith(".options")] == [f".options {options}"], name
        assert before not in "\n".join(lines), name
    assert all(line in (folder / "char.sp").read_text().splitlines() for line in init_lines)

    # Build the same session deck directly
    netlists = {TOY: (out / "extracted" / f"{TOY}.spice").resolve()}
    text = char.deck(session, netlists, options, init_lines, char.leak_control(names, session.corner.vdd))
    assert text == (folder / "char.sp").read_text()


@pytest.mark.parametrize("old", [r'^\[spice\]\noptions = .*\ninit = .*\n', r'^options = "gmin.*\n'],
                         ids=["without_section", "without_options"])
def test_config_without_spice_options_fails(tmp_path, toy, old):
    out, grids = toy
    config = config_with(tmp_path, old, "")
    print(f"char: a configuration without {'[spice]' if 'spice' in old else '[spice] options'} must fail")
    with pytest.raises(char.CharError, match=r"no \[spice\] options"):
        char.spice_settings(config)
    with pytest.raises(char.CharError, match=r"no \[spice\] options"):
        char.write_decks("tt", [TOY], out, config, grids(1e-6))
    assert not (out / "char" / "tt" / "char.sp").exists()


# Leakage operating point

class FakeNgspice:
    """Stands in for ngspice, printing a finished session and some notes on stderr."""

    def __init__(self, output, notes):
        self.output = output
        self.notes = notes
        self.returncode = 0

    def __call__(self, command, cwd, stdout, stderr, text):
        stderr.write(self.notes)
        self.stdout = io.StringIO(self.output)
        return self

    def wait(self):
        return self.returncode


@pytest.fixture
def inverter(tmp_path, monkeypatch):
    """Output folder and grids that give run() the plan of char_session.txt."""
    out = tmp_path / "out"
    (out / "extracted").mkdir(parents=True)
    (out / "extracted" / "ul12_inv_1.spice").write_text(
        ".subckt ul12_inv_1 A Y VPWR VGND VPB VNB\nr1 A Y 1meg\n.ends ul12_inv_1\n")
    grids = tmp_path / "grids.toml"
    grids.write_text("[run]\ndoublings = 2\nlead_windows = 4\n\n"
                     "[corner.tt]\nsettle = 0.02\nwindow_ns = 16000\nmax_step_ns = 1000\nslew = [2, 10]\nload = [2]\n")
    monkeypatch.setattr(char, "models_line", lambda corner: "* no models")
    return out, grids


def test_run_reads_a_clean_session(inverter, monkeypatch):
    out, grids = inverter
    print("char: run() takes a finished session with nothing on stderr")
    monkeypatch.setattr(char.subprocess, "Popen", FakeNgspice(SESSION.read_text(), ""))
    result = char.run("tt", ["ul12_inv_1"], out, CONFIG, grids, log=lambda line: None)
    assert result["leak"]["k0s1"] == 2.73540e-17


def test_run_refuses_transient_operating_point(inverter, monkeypatch):
    out, grids = inverter
    print("char: run() must refuse a session whose operating point fell back to a transient")
    notes = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
             "Note: Transient op started\nNote: Transient op finished successfully\n")
    monkeypatch.setattr(char.subprocess, "Popen", FakeNgspice(SESSION.read_text(), notes))
    with pytest.raises(char.CharError, match="operating point"):
        char.run("tt", ["ul12_inv_1"], out, CONFIG, grids, log=lambda line: None)


def test_ports_read_a_continued_subckt_line(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt ul12_inv_1 A Y\n+ VPWR VGND VPB VNB\nX0 Y A VGND VNB n\n.ends ul12_inv_1\n")
    assert char.ports(netlist, "ul12_inv_1") == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    with pytest.raises(char.CharError, match="no .subckt ul12_buf_2"):
        char.ports(netlist, "ul12_buf_2")


# Internal energy takes the leakage over the window off

def test_energy_takes_leakage_off_by_hand():
    print("char: ul12_inv_1 energy is the supplied energy less the leakage over the window, and the load's share on a rise")
    plan = tiny_plan()
    vdd = plan.corner.vdd
    load = plan.copies[0].load
    defaults = {"d": 1e-9, "s": 2e-9, "q": 1e-16}
    meas = {transient: {name: defaults[name[0]] for name in char.measures(plan, transient) if name[0] != "e"}
            for transient in (0, 1)}

    # Charge drawn from the supply in C, by transient and step: A rises at step 1 (Y falls), falls at step 2 (Y rises)
    drawn = {(0, 1): 3e-15, (0, 2): 5e-15, (1, 1): 3.4e-15, (1, 2): 5.4e-15}
    for (transient, step), charge in drawn.items():
        meas[transient][f"e{transient}_c0yl0_{step}"] = -charge

    # Leakage in W of A low (k0s0) and A high (k0s1), and the windows in s of each step
    leak = {"k0s0": 2e-11, "k0s1": 3e-11}
    step_windows = {0: [64e-6, 16e-6, 32e-6], 1: [64e-6, 24e-6, 40e-6]}
    result = {"meas": meas, "leak": leak}

    # By hand, in J: 0.5 V x charge, less leakage x window (A high after a fall of Y, A low after a rise),
    # less load x vdd^2 = 2 fF x 0.25 V^2 on a rise
    #   fall 0: 1.5 fJ - 30 pW x 16 us = 1.02 fJ     fall 1: 1.7 fJ - 30 pW x 24 us = 0.98 fJ
    #   rise 0: 2.5 fJ - 20 pW x 32 us - 0.5 fJ = 1.36 fJ     rise 1: 2.7 fJ - 20 pW x 40 us - 0.5 fJ = 1.4 fJ
    assert (vdd, load) == (0.5, 2e-15)
    fall, rise = [1.02e-15, 0.98e-15], [1.36e-15, 1.4e-15]

    # pytest.approx keeps its absolute tolerance of 1e-12 unless abs is given, so give it
    cells = char.tables(plan, result, step_windows)
    arc = cells["ul12_inv_1"]["arcs"][0]
    assert (arc["pin"], arc["output"], arc["sense"]) == ("A", "Y", "negative_unate")
    for transient in (0, 1):
        print(f"  transient {transient}: fall {arc['fall']['energy'][transient][0]:.6e} J, hand {fall[transient]:.6e} J; "
              f"rise {arc['rise']['energy'][transient][0]:.6e} J, hand {rise[transient]:.6e} J")
        assert arc["fall"]["energy"][transient] == [pytest.approx(fall[transient], rel=1e-6, abs=0)]
        assert arc["rise"]["energy"][transient] == [pytest.approx(rise[transient], rel=1e-6, abs=0)]


# Sessions of one transient each

def test_sessions_match_one_session(toy, no_models):
    out, grids = toy
    tau = RESISTANCE * (CAPACITANCE + max(LOADS))
    window = max(settle_time(tau, slew) for slew in SLEWS) * 2
    print("char: two one-transient sessions in parallel give the figures of one session")
    whole = char.run("tt", [TOY], out, CONFIG, grids(window), log=lambda line: None)
    split = char.run_sessions(["tt"], [TOY], out, CONFIG, grids(window), log=lambda line: print(f"  {line}"), jobs=2)["tt"]
    assert split["meas"] == whole["meas"] and split["leak"] == whole["leak"]
    assert split["windows"] == whole["windows"]
    assert sorted(path.name for path in (out / "char" / "tt").glob("t*")) == ["t0", "t1"]
    assert split["transients"] == whole["transients"] and split["points"] == whole["points"]


def test_merge_refuses_a_transient_run_twice():
    part = {"meas": {0: {"d": 1.0}}, "windows": {0: [1.0]}, "leak": {"k0s0": 1e-12}, "transients": 1, "points": 10, "wall": 1.0}
    with pytest.raises(char.CharError, match="transient 0 was run by two sessions"):
        char.merge([part, part])


def test_merge_refuses_unequal_leakage():
    first = {"meas": {0: {}}, "windows": {0: [1.0]}, "leak": {"k0s0": 1e-12}, "transients": 1, "points": 10, "wall": 1.0}
    second = dict(first, meas={1: {}}, windows={1: [1.0]}, leak={"k0s0": 2e-12})
    with pytest.raises(char.CharError, match="different leakage"):
        char.merge([first, second])


def test_windows_for_each_slew(tmp_path):
    path = tmp_path / "grids.toml"
    base = "[run]\ndoublings = 2\nlead_windows = 4\n\n[corner.tt]\nsettle = 0.02\nmax_step_ns = 1000\nslew = [2, 10]\nload = [2]\n"
    path.write_text(base + "window_ns = [16000, 64000]\n")
    found = char.settings("tt", path, ["ul12_inv_1"])
    print(f"char: windows {[found.start_window(transient) for transient in (0, 1)]} s")
    assert [found.start_window(transient) for transient in (0, 1)] == pytest.approx([16e-6, 64e-6], rel=1e-12, abs=0)
    for bad in ("[16000]", "[16000, 64000, 128000]", "[64000, 16000]"):
        path.write_text(base + f"window_ns = {bad}\n")
        with pytest.raises(char.CharError, match="one window for each slew"):
            char.settings("tt", path, ["ul12_inv_1"])


def test_session_starts_each_slew_from_its_own_window(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text("[run]\ndoublings = 2\nlead_windows = 4\n\n[corner.tt]\nsettle = 0.02\nmax_step_ns = 1000\n"
                    "slew = [2, 10]\nload = [2]\nwindow_ns = [16000, 64000]\n")
    corner = char.Corner("tt", "tt", 0.5, 25.0, "lib/ul12__tt_025C_0v50.lib")
    session = char.plan(corner, char.settings("tt", path, ["ul12_inv_1"]), ["ul12_inv_1"], [1])
    lines = char.control(session, [])
    print(f"char: the second slew alone starts at {lines[lines.index('if w1 < 6.4e-05') + 1]}")
    assert "if w1 < 6.4e-05" in lines and "if w0 < 0.000256" in lines
    assert "* transient 0" not in lines and "* transient 1" in lines
    with pytest.raises(char.CharError, match="not among the 2 slews"):
        char.plan(corner, session.settings, ["ul12_inv_1"], [2])


def test_corner_options_follow_the_run_options(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text('[run]\ndoublings = 2\nlead_windows = 4\noptions = "method=gear"\n\n'
                    '[corner.tt]\nsettle = 0.02\nwindow_ns = 16000\nmax_step_ns = 1000\nslew = [2, 10]\nload = [2]\n\n'
                    '[corner.ss]\noptions = "abstol=1e-16"\nsettle = 0.02\nwindow_ns = 16000\nmax_step_ns = 1000\n'
                    'slew = [2, 10]\nload = [2]\n')
    found = {corner: char.settings(corner, path, ["ul12_inv_1"]).options for corner in ("tt", "ss")}
    print(f"char: options {found}")
    assert found == {"tt": "method=gear", "ss": "method=gear abstol=1e-16"}
