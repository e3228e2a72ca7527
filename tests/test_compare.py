# Adder comparison bench

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "compare"
CASES = ROOT / "tests" / "cases"
LIBERTY_TT = ROOT / "lib" / "ul12__tt_025C_0v50.lib"
VDD = 0.5
STEP = 1e-9

# compare.py puts its own folder on sys.path for decks, measure and sta
spec = importlib.util.spec_from_file_location("compare", BENCH / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)
decks, measure, sta = compare.decks, compare.measure, compare.sta
MeasureError, DeckError, StaError = measure.MeasureError, decks.DeckError, sta.StaError


def grid(count):
    return [index * STEP for index in range(count)]


def pwl(corners, count):
    """Samples at each whole nanosecond of a waveform given by its (ns, V) corners."""
    values = []
    for index in range(count):
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= index <= t1:
                values.append(v0 + (v1 - v0) * (index - t0) / (t1 - t0))
                break
    return values


# Waves files

GOOD = "time v(x) i(Vdd)\n0 0 0\n1e-9 0.25 -1e-6\n2e-9 0.5 -2e-6\n"


def test_read_good_waves(tmp_path):
    """A header and rows read, with i(Vdd) under its branch name."""
    path = tmp_path / "waves.txt"
    path.write_text(GOOD)
    waves = measure.read_waves(path, stop=2e-9)
    print(f"compare: vectors {sorted(waves)}")
    assert sorted(waves) == ["time", "v(x)", "vdd#branch"]
    assert waves["vdd#branch"] == [0, -1e-6, -2e-6]
    assert measure.vector(waves, "i(Vdd)") is waves["vdd#branch"]


@pytest.mark.parametrize("text, stop", [
    (None, None),
    ("", None),
    ("0 0 0\n1e-9 0.25 -1e-6\n", None),
    (GOOD[:-7], None),
    (GOOD.replace("0.25", "0.2x5"), None),
    (GOOD.replace("0.25", "nan"), None),
    (GOOD.replace("-1e-6", "inf"), None),
    (GOOD, 3e-9),
    ("time v(x) i(Vdd)\n0 0 0\n", None),
], ids=["missing", "empty", "no header", "truncated", "not a number", "nan", "inf", "short run", "one point"])
def test_bad_waves_fail(tmp_path, text, stop):
    """Each broken waves file fails."""
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError) as error:
        measure.read_waves(path, stop)
    print(f"compare: {error.value}")


def test_waves_cut_in_a_number_fail(tmp_path):
    """A last line cut inside its last number fails."""
    path = tmp_path / "waves.txt"
    path.write_text(GOOD[:-4])
    with pytest.raises(MeasureError):
        measure.read_waves(path)


# Settling

def settling(entry, glitch=(), count=101):
    """Samples 3 % of vdd off the target before entry and 1 % off from entry on, except at glitch."""
    return [VDD + (0.01 if index >= entry and index not in glitch else 0.03) * VDD for index in range(count)]


def test_settle_one_step_late_fails():
    """A node that enters the band one step after the limit fails."""
    time = grid(101)
    with pytest.raises(MeasureError) as error:
        measure.settle_time(time, settling(81), VDD, VDD, 0, time[80], "late")
    print(f"compare: {error.value}")


def test_settle_one_step_early_passes():
    """A node that enters the band one step before the limit settles where it crosses the band's edge."""
    time = grid(101)
    entry = measure.settle_time(time, settling(79), VDD, VDD, 0, time[80], "early")
    assert entry == pytest.approx((time[78] + time[79]) / 2)


def test_settle_after_glitch():
    """A node that leaves the band again settles at its last entry."""
    time = grid(101)
    values = settling(30, glitch=range(50, 53))
    entry = measure.settle_time(time, values, VDD, VDD, 0, time[80], "glitch")
    assert entry == pytest.approx((time[52] + time[53]) / 2)


# Slowest case

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_picks_larger(order):
    """The longer delay wins in either order and keeps its state."""
    cases = [{"delay": 1e-9, "state": "B=0 CIN=0"}, {"delay": 2e-9, "state": "B=1 CIN=0"}][::order]
    assert measure.slowest(cases) == {"delay": 2e-9, "state": "B=1 CIN=0"}


def test_slowest_tie_keeps_first():
    """An equal delay does not displace the earlier case."""
    cases = [{"delay": 2e-9, "state": "B=0 CIN=1"}, {"delay": 2e-9, "state": "B=1 CIN=1"}]
    assert measure.slowest(cases)["state"] == "B=0 CIN=1"


def test_slowest_of_none_fails():
    """An empty list of cases fails."""
    with pytest.raises(MeasureError):
        measure.slowest([])


# Delay and transition

INPUT_RISE = [(0, 0), (10, 0), (20, VDD), (100, VDD)]


@pytest.mark.parametrize("output, expected_ns", [
    ([(0, VDD), (20, VDD), (40, 0), (100, 0)], 15),
    ([(0, VDD), (16, VDD), (18, 0), (20, VDD), (24, VDD), (44, 0), (100, 0)], 19),
], ids=["clean", "glitch"])
def test_delay(output, expected_ns):
    """Input 50 % at 15 ns to the output's last falling 50 % crossing."""
    found = measure.delay(grid(101), pwl(INPUT_RISE, 101), pwl(output, 101), VDD, True, False, 0, 100e-9, "inv")
    print(f"compare: delay {found / 1e-9:.6g} ns")
    assert found == pytest.approx(expected_ns * 1e-9, rel=1e-9)


@pytest.mark.parametrize("corners, rising, expected_ns", [
    ([(0, 0), (20, 0), (30, VDD), (100, VDD)], True, 6),
    ([(0, VDD), (50, VDD), (70, 0), (100, 0)], False, 12),
    ([(0, 0), (10, 0), (14, 0.45), (18, 0), (40, 0), (50, VDD), (100, VDD)], True, 6),
], ids=["rise", "fall", "runt first"])
def test_transition(corners, rising, expected_ns):
    """20 % to 80 % of the last edge in its direction."""
    found = measure.transition(grid(101), pwl(corners, 101), VDD, rising, 0, 100e-9, "out")
    assert found == pytest.approx(expected_ns * 1e-9, rel=1e-9)


def test_no_crossing_fails():
    """An output that never moves has neither delay nor transition."""
    time, flat = grid(101), [VDD] * 101
    with pytest.raises(MeasureError):
        measure.delay(time, pwl(INPUT_RISE, 101), flat, VDD, True, False, 0, 100e-9, "stuck")
    with pytest.raises(MeasureError):
        measure.transition(time, flat, VDD, False, 0, 100e-9, "stuck")


# Charge and energy

PULSE = 2e-6
STATIC = 1e-7


def supply(ring=0.0, pulse=PULSE, count=201):
    """Static draw everywhere, a pulse on samples 50 to 70 and a ringing that flips sign every step."""
    return [-STATIC - (pulse if 50 <= index <= 70 else 0) + (-1) ** index * ring for index in range(count)]


def test_charge_by_hand():
    """Twenty steps of pulse plus half a step at each edge, over the static draw."""
    time = grid(201)
    charge, span = measure.charge(time, supply(), time[40], time[140])
    assert charge == pytest.approx(PULSE * 21 * STEP + STATIC * 100 * STEP, rel=1e-9)
    assert span == pytest.approx(100 * STEP, rel=1e-12)


def test_energy_by_hand():
    """The pulse alone counts, the static draw is subtracted."""
    time = grid(201)
    found = measure.energy(time, supply(), VDD, time[40], time[140])
    print(f"compare: pulse energy {found / 1e-15:.6g} fJ")
    assert found == pytest.approx(VDD * PULSE * 21 * STEP, rel=1e-9)


@pytest.mark.parametrize("first", [40, 41])
def test_energy_ignores_ringing(first):
    """A step-by-step ringing ten times the pulse leaves the energy as it was."""
    time = grid(201)
    clean = measure.energy(time, supply(), VDD, time[first], time[first + 100])
    ringing = measure.energy(time, supply(ring=10 * PULSE), VDD, time[first], time[first + 100])
    assert ringing == pytest.approx(clean, rel=1e-9)


def test_static_draw_is_no_energy():
    """A constant current over the whole window gives no energy."""
    time = grid(201)
    found = measure.energy(time, supply(pulse=0), VDD, time[40], time[140])
    assert found == pytest.approx(0, abs=1e-9 * VDD * STATIC * 100 * STEP)


def test_short_windows_fail():
    """An empty window and one holding a single time point fail."""
    time, current = grid(201), supply()
    for start, end in [(time[50], time[50]), (time[60], time[50]), (time[50] + 0.2 * STEP, time[51] + 0.2 * STEP)]:
        with pytest.raises(MeasureError):
            measure.energy(time, current, VDD, start, end)
    with pytest.raises(MeasureError):
        measure.charge(time, current, time[50] + 0.2 * STEP, time[51] + 0.2 * STEP)


# Drivers

@pytest.fixture(scope="module")
def limits():
    return {driver: decks.load_limit(LIBERTY_TT, driver) for driver in decks.DRIVERS["ul12"]}


def test_driver_choice(limits):
    """The inverter up to its own limit, then the buffer."""
    inv, buf = decks.DRIVERS["ul12"]
    caps = {"A": limits[inv] * (1 - 1e-6), "B": limits[inv] * (1 + 1e-6), "CIN": limits[buf]}
    chosen = decks.choose_drivers(caps, limits, decks.DRIVERS["ul12"])
    print(f"compare: limits {limits}, chosen {chosen}")
    assert chosen == {"A": inv, "B": buf, "CIN": buf}


def test_no_driver_fails(limits):
    """A pin past every driver's limit fails."""
    caps = {"A": limits["ul12_buf_2"] * (1 + 1e-6)}
    with pytest.raises(DeckError):
        decks.choose_drivers(caps, limits, decks.DRIVERS["ul12"])


def test_pin_caps_ff():
    """The largest of the three capacitances of each input, in fF."""
    caps = decks.pin_caps(CASES / "compare_ff.lib", "ul12_muxfa_1")
    assert caps == {"A": pytest.approx(32.1052), "B": pytest.approx(12.5763), "CIN": pytest.approx(3.5)}


def test_pin_caps_pf():
    """Values in pF come back in fF."""
    caps = decks.pin_caps(CASES / "compare_pf.lib", "sky130_fd_sc_hd__fa_1")
    assert caps == {"A": pytest.approx(3.301)}


@pytest.mark.parametrize("path, cell, expected", [
    ("compare_ff.lib", "ul12_inv_1", 45),
    ("compare_ff.lib", "ul12_muxfa_1", 30),
    ("compare_pf.lib", "sky130_fd_sc_hd__inv_1", 74.515),
])
def test_load_limit(path, cell, expected):
    """The smallest max_capacitance of the cell's outputs, in fF."""
    assert decks.load_limit(CASES / path, cell) == pytest.approx(expected)


def test_cell_group_keeps_templates():
    """A cell read alone still finds the template its table names."""
    group, scale = decks.cell_group(CASES / "compare_ff.lib", "ul12_inv_1")
    table = group.find("pin")[1].find("timing")[0].find("cell_rise")[0]
    assert (scale, table.axes) == (1.0, [[2, 15], [0.5, 2]])


@pytest.mark.parametrize("reader, path, cell", [
    (decks.pin_caps, "compare_ff.lib", "ul12_nand2_1"),
    (decks.load_limit, "compare_pf.lib", "sky130_fd_sc_hd__buf_2"),
    (decks.pin_caps, "compare_ff.lib", "ul12_nocap_1"),
    (decks.load_limit, "compare_ff.lib", "ul12_nolimit_1"),
    (decks.pin_caps, "compare_open.lib", "ul12_inv_1"),
    (decks.load_limit, "no_such.lib", "ul12_inv_1"),
], ids=["missing cell", "missing kit cell", "no capacitance", "no max_capacitance", "truncated", "no file"])
def test_bad_liberty_fails(reader, path, cell):
    """Each broken cell or file fails."""
    with pytest.raises(DeckError) as error:
        reader(CASES / path, cell)
    print(f"compare: {error.value}")


def test_cell_without_brace_fails():
    """A cell that is never closed before the next cell fails."""
    with pytest.raises(DeckError):
        decks.cell_group(CASES / "compare_brace.lib", "ul12_inv_1")


@pytest.mark.parametrize("tt_cap, ss_cap", [(50.0, 40.0), (40.0, 50.0)])
def test_drivers_take_larger_over_corners(monkeypatch, tt_cap, ss_cap):
    """A pin that needs the buffer at one corner gets it at both."""
    caps = {"tt": tt_cap, "ss": ss_cap}
    monkeypatch.setattr(compare, "LIBERTY", {"tt": "tt.lib", "ss": "ss.lib"})
    monkeypatch.setattr(decks, "pin_caps", lambda path, cell: {"A": caps[Path(path).stem], "B": 2.0, "CIN": 2.0})
    monkeypatch.setattr(decks, "load_limit", lambda path, cell: {"ul12_inv_1": 45.0, "ul12_buf_2": 60.0}[cell])
    variant = decks.Variant("muxfa_1", "ul12_muxfa_1", "ul12", "extracted")
    chosen = compare.drivers(variant, ("tt", "ss"))
    print(f"compare: tt {tt_cap} fF, ss {ss_cap} fF gives {chosen}")
    assert chosen == {"A": "ul12_buf_2", "B": "ul12_inv_1", "CIN": "ul12_inv_1"}


# Logs

LEAK_LOG = "Circuit: leakage\n\nv(muxfa_1_sum) = 5.000000e-01\nv(muxfa_1_cout) = 0.000000e+00\nleak_fw = 12.5\n"


def test_leak_figure():
    """The printed leakage in fW."""
    assert compare.leak_figure(LEAK_LOG) == 12.5
    assert compare.leak_figure(LEAK_LOG, "muxfa_1", (0, 1, 0), VDD) == 12.5


@pytest.mark.parametrize("state", [(0, 0, 0), (1, 1, 0)])
def test_leak_wrong_level_fails(state):
    """An operating point whose outputs are not the state's sum and carry fails."""
    with pytest.raises(MeasureError):
        compare.leak_figure(LEAK_LOG, "muxfa_1", state, VDD)


def test_leak_not_settled():
    """An operating point from the transient search gives no figure."""
    log = "Note: Transient op started\n" + LEAK_LOG
    assert compare.leak_figure(log, "muxfa_1", (0, 1, 0), VDD) is None


@pytest.mark.parametrize("log", [LEAK_LOG.replace("leak_fw = 12.5\n", ""), LEAK_LOG + "leak_fw = 12.5\n"],
                         ids=["missing", "twice"])
def test_leak_bad_log_fails(log):
    """A leakage printed never or twice fails."""
    with pytest.raises(MeasureError):
        compare.leak_figure(log, "muxfa_1", (0, 1, 0), VDD)


@pytest.mark.parametrize("line, failed", [
    ("Error: no such vector v(x)", True),
    ("  error on line 12", True),
    ("doAnalyses: run simulation(s) aborted", True),
    ("Total analysis time (seconds) = 1.2", False),
])
def test_run_failed(line, failed):
    """An error line or an aborted analysis marks the run as failed."""
    log = f"Circuit: adder arcs\n\n{line}\n\nNo. of Data Rows : 4000\n"
    assert measure.run_failed(log) is failed


# OpenSTA report

def tap_block(stage, edge, arrivals=1):
    arrival = 100.0 * stage + (0.5 if edge == "fall" else 0.25)
    lines = [f"tap c{stage} {edge}", "Startpoint: launch (input port clocked by launch_clock)",
             f"Endpoint: c{stage} (output port)", "Path Group: (none)", "Path Type: max", "",
             "     Delay      Time   Description", "-" * 60,
             "   0.000000    0.000000   clock launch_clock (rise edge)",
             f"{arrival:11.6f} {arrival:11.6f} ^ c{stage} (out)"]
    lines += [f"             {arrival:.6f}   data arrival time"] * arrivals
    return "\n".join(lines + ["-" * 60, "(Path is unconstrained)", ""]) + "\n"


def sta_report(skip=None, doubled=None):
    blocks = [tap_block(stage, edge, 2 if (stage, edge) == doubled else 1)
              for stage in decks.TAPS for edge in ("rise", "fall") if (stage, edge) != skip]
    return "Startup\n" + "".join(blocks)


def test_arrivals():
    """Every tap and edge gives its one arrival in ns."""
    found = sta.arrivals(sta_report())
    print(f"compare: {len(found)} arrivals")
    assert found == {(stage, edge): 100.0 * stage + (0.5 if edge == "fall" else 0.25)
                     for stage in decks.TAPS for edge in ("rise", "fall")}


@pytest.mark.parametrize("report", [
    sta_report(skip=(8, "fall")),
    sta_report(doubled=(4, "rise")),
    sta_report().replace("tap c12 rise", "tap c12rise"),
], ids=["missing tap", "two arrivals", "garbled tap"])
def test_bad_arrivals_fail(report):
    """A missing tap, a doubled arrival or an unreadable tap line fails."""
    with pytest.raises(StaError) as error:
        sta.arrivals(report)
    print(f"compare: {error.value}")


def test_repeated_tap_fails():
    """A tap reported twice has two arrivals and fails."""
    with pytest.raises(StaError):
        sta.arrivals(sta_report() + tap_block(1, "rise"))


# Sign-off figures

LOADED_RISE = ("A", "rise", "SUM", True)
LOADED_FALL = ("CIN", "fall", "COUT", True)
OPEN_RISE = ("B", "rise", "SUM", False)


@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst last"])
def test_arc_ratios(order):
    """Each loaded arc against the kit, and the worst of them."""
    adder = [(LOADED_RISE, 3e-6), (OPEN_RISE, 9e-6), (LOADED_FALL, 2e-6)][::order]
    kit = {LOADED_RISE: {"delay": 2e-6}, LOADED_FALL: {"delay": 2.5e-6}, OPEN_RISE: {"delay": 1e-6}}
    figures = {"muxfa_1": {key: {"delay": delay} for key, delay in adder}, "kitx": kit}
    lines = dict(compare.ratio_figures("arcs", figures))
    print(f"compare: {lines}")
    assert lines["muxfa_1_a_rise_sum_us"] == pytest.approx(3.0)
    assert lines["muxfa_1_a_rise_sum_ratio"] == pytest.approx(1.5)
    assert lines["muxfa_1_cin_fall_cout_ratio"] == pytest.approx(0.8)
    assert "muxfa_1_b_rise_sum_ratio" not in lines
    assert lines["muxfa_1_arc_ratio_worst"] == pytest.approx(1.5)


def test_energy_ratio():
    """The adder's energy over the kit's."""
    figures = {"muxfa_1": {"energy_fj": 3.0, "driver_energy_fj": 1.0, "settle_us": 2.0},
               "kitx": {"energy_fj": 4.0, "driver_energy_fj": 1.5, "settle_us": 3.0}}
    lines = dict(compare.ratio_figures("add", figures))
    assert lines["muxfa_1_energy_ratio"] == pytest.approx(0.75)
    assert (lines["muxfa_1_energy_fj"], lines["kitx_energy_fj"]) == (3.0, 4.0)


@pytest.mark.parametrize("files", [(), ("arcs.txt", "add.txt")], ids=["neither", "both"])
def test_post_needs_one_deck(monkeypatch, tmp_path, files):
    """A sign-off folder must hold the waves of exactly one deck."""
    for name in files:
        (tmp_path / name).write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.5")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(compare, "signoff_writers", lambda: [])
    with pytest.raises(MeasureError) as error:
        compare.post()
    print(f"compare: {error.value}")
