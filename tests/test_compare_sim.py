# Comparison bench against a second simulation and a hand calculation

import bisect
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "compare"
BUILD = ROOT / "build"
VDD = 0.5

sys.path.insert(0, str(BENCH))
spec = importlib.util.spec_from_file_location("compare", BENCH / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)
decks, measure = compare.decks, compare.measure
sys.path.insert(0, str(ROOT))
from ulring import liberty  # noqa: E402

ADDER = decks.variants(["ul12_muxfa_1"])[0]


def run(folder, text, files, kind):
    """One deck through the bench's own runner at tt."""
    job = (folder, text, files, kind, ("tt", ADDER, None))
    seconds = compare.run_one(job, compare.char.spice_settings())
    print(f"compare: {folder.name} ran in {seconds:.1f} s")
    return folder


def interpolate(axis, value):
    """Index and weight of value between two entries of a table axis."""
    index = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    return index, (value - axis[index - 1]) / (axis[index] - axis[index - 1])


def table_value(group, slew_ns, load_ff):
    """Bilinear value of a delay table at an input slew and a load, as OpenSTA reads it."""
    slews, loads = group.axes[0], group.axes[1]
    values = group.value("values")
    row, row_weight = interpolate(slews, slew_ns)
    column, column_weight = interpolate(loads, load_ff)
    low = values[row - 1][column - 1] + (values[row - 1][column] - values[row - 1][column - 1]) * column_weight
    high = values[row][column - 1] + (values[row][column] - values[row][column - 1]) * column_weight
    return low + (high - low) * row_weight


def sum_arc(when, related, table):
    """The SUM table of ul12_muxfa_1 for one input, condition and edge from the committed tt Liberty."""
    library = liberty.read(ROOT / compare.LIBERTY["tt"])
    cell = [group for group in library.find("cell") if group.arguments == ["ul12_muxfa_1"]][0]
    pin = [group for group in cell.find("pin") if group.arguments == ["SUM"]][0]
    for timing in pin.find("timing"):
        if timing.attributes.get("related_pin") == related and timing.attributes.get("when") == when:
            return timing.find(table)[0]
    raise AssertionError(f"no {table} for {related} when {when}")


def test_a_to_sum_against_liberty(tmp_path):
    """A rising to SUM with COUT open, behind the bench's driver, lands on the Liberty table at its pin slew and 5 fF."""
    writer = decks.Writer(ADDER)
    used = compare.drivers(ADDER, ("tt", "ss"))
    text = decks.arcs_deck([(writer, used)], "tt", [], pins=("A",))
    folder = run(tmp_path / "arcs", text, writer.files(["adder", "inv", "buf"]), "arcs")
    phase = decks.PHASE["tt"]["arcs"]
    waves = measure.read_waves(folder / "arcs.txt", 3 * phase)
    found = compare.arc_figures(waves, ADDER, used, VDD, phase, decks.RAMP["tt"], pins=("A",))
    case = found[("A", "rise", "SUM", False)]

    # Read the table of the slowest state's condition, SUM rising with A
    assert case["state"] in ("B=0 CIN=0", "B=1 CIN=1") and case["out_edge"] == "rise"
    table = sum_arc("(!B&!CIN)|(B&CIN)", "A", "cell_rise")
    expected = table_value(table, case["pin_transition"] / 1e-9, decks.LOAD / 1e-15) * 1e-9
    print(f"compare: A rise to SUM {case['delay'] * 1e6:.3f} us in the bench, {expected * 1e6:.3f} us "
          f"in the table at {case['pin_transition'] * 1e9:.1f} ns and 5 fF")
    assert abs(case["delay"] / expected - 1) < 0.3

    # Tell the edges apart by the output transition, because SUM rises through its keeper's creep
    # in microseconds and falls in about a tenth of one
    rise = table_value(sum_arc("(!B&!CIN)|(B&CIN)", "A", "rise_transition"), case["pin_transition"] / 1e-9, decks.LOAD / 1e-15) * 1e-9
    fall = table_value(sum_arc("(!B&!CIN)|(B&CIN)", "A", "fall_transition"), case["pin_transition"] / 1e-9, decks.LOAD / 1e-15) * 1e-9
    print(f"compare: SUM transition {case['transition'] * 1e6:.3f} us in the bench, {rise * 1e6:.3f} us rising "
          f"and {fall * 1e6:.3f} us falling in the table")
    assert abs(case["transition"] / rise - 1) < 0.15
    assert case["transition"] / fall > 3


def test_energy_of_a_known_load(tmp_path):
    """ul12_inv_1 charging 1 pF draws C V^2 from its supply on a rising output and almost nothing on a falling one."""
    load, phase = 1e-12, 100e-6
    writer = decks.Writer(ADDER)
    lines = decks.header_lines("ul12_inv_1 into 1 pF", [])
    lines += ["Vsupply vinv 0 {vdd}", decks.level_source("in", [1, 0, 1], phase, decks.RAMP["tt"]),
              writer.instance("inv", "inv", {"A": "in", "Y": "out"}, "vinv"), f"Cload out 0 {load:g}", ""]
    lines += decks.control(["v(in)", "v(out)", "i(Vsupply)"], "waves.txt", 3 * phase, phase / 2000, [phase, 2 * phase],
                           decks.RAMP["tt"]) + [".end", ""]
    folder = run(tmp_path / "energy", "\n".join(lines), writer.files(["inv"]), "energy")
    waves = measure.read_waves(folder / "waves.txt", 3 * phase)
    time, current = waves["time"], waves["vsupply#branch"]
    rise = measure.energy(time, current, VDD, phase, 2 * phase)
    fall = measure.energy(time, current, VDD, 2 * phase, 3 * phase)
    hand = load * VDD ** 2
    print(f"compare: rising output {rise * 1e15:.1f} fJ, falling {fall * 1e15:.2f} fJ, C V^2 {hand * 1e15:.1f} fJ")
    assert abs(rise / hand - 1) < 0.05
    assert abs(fall) < 0.05 * hand


def test_committed_decks_are_generated():
    """The sign-off decks are the writer's output for the present cells."""
    for path, text in compare.signoff_decks().items():
        assert path.read_text() == text, f"{path.name} differs from its writer"
        print(f"compare: {path.name} matches its writer")


def test_leakage_against_liberty(tmp_path):
    """The bench's leakage of one state is the tt Liberty's leakage_power for that state."""
    writer = decks.Writer(ADDER)
    state = (1, 1, 0)
    folder = run(tmp_path / "leak", decks.leak_deck(writer, "tt", [], state), writer.files(["adder"]), "leak")
    found = compare.leak_figure((folder / "run.log").read_text(), ADDER.tag, state, VDD)
    assert found is not None, "the operating point came from the transient search"

    # Read the state's leakage_power, in pW as the file's unit says
    library = liberty.read(ROOT / compare.LIBERTY["tt"])
    assert library.attributes["leakage_power_unit"] == "1pW"
    cell = [group for group in library.find("cell") if group.arguments == ["ul12_muxfa_1"]][0]
    table = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    expected = table["A&B&!CIN"] * 1000
    print(f"compare: leakage with A B CIN = 1 1 0 is {found:.1f} fW in the bench and {expected:.1f} fW in the Liberty file")
    assert abs(found / expected - 1) < 0.02
