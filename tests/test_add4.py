# Addition bench of the routed block

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "block"
NETLIST = ROOT / "build" / "block" / "ul12_demo_routed.spice"
VDD = 0.5

spec = importlib.util.spec_from_file_location("add4", BENCH / "add4.py")
add4 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(add4)

# Outputs of each phase worked out by hand: sum3..sum0, cout, dout
HAND = [
    (0b1111, 0, 1),
    (0b0000, 1, 0),
    (0b1111, 0, 1),
    (0b0000, 1, 0),
]
DELAYS_S = {"cout_rise_cin": 1.5e-6, "sum3_fall_cin": 2.25e-6, "cout_fall_cin": 3e-6,
            "sum3_rise_cin": 4e-6, "cout_rise_b0": 0.5e-6}


def settled(vdd=VDD):
    """Every level at its rail, as a run that adds correctly would measure it."""
    return {f"level_{index}_{name}": level * vdd
            for index, phase in enumerate(add4.PHASES) for name, level in add4.expected(phase).items()}


def log(values):
    """An ngspice log that prints each value as .meas does."""
    lines = ["Circuit: ul12_demo addition after routing", ""]
    for name, value in values.items():
        printed = value if isinstance(value, str) else f"{value:.6e}"
        if name in DELAYS_S:
            lines.append(f"{name:<20}=  {printed} targ=  2.0e-04 trig=  1.0e-04")
        else:
            lines.append(f"{name:<20}=  {printed}")
    return "\n".join(lines + ["", "Total analysis time (seconds) = 1.2"]) + "\n"


# Logic of the phases

@pytest.mark.parametrize("index", range(4))
def test_expected_levels_by_hand(index):
    """Each phase's sum, carry, NAND output and tie levels."""
    phase = add4.PHASES[index]
    total, cout, dout = HAND[index]
    levels = add4.expected(phase)
    print(f"add4: phase {index} {phase['a']:04b} + {phase['b']:04b} + {phase['cin']} gives {levels}")
    assert {name: levels[f"sum{bit}"] for bit, name in enumerate("0123")} == \
        {name: (total >> bit) & 1 for bit, name in enumerate("0123")}
    assert (levels["cout"], levels["dout"], levels["hi"], levels["lo"]) == (cout, dout, 1, 0)
    assert set(levels) == set(add4.OUTPUTS)


def test_phases_are_the_planned_sums():
    """1111 + 0000 with carry 0, 1, 0, then 1111 + 0001, with en held high."""
    assert [(phase["a"], phase["b"], phase["cin"], phase["en"]) for phase in add4.PHASES] == \
        [(0b1111, 0, 0, 1), (0b1111, 0, 1, 1), (0b1111, 0, 0, 1), (0b1111, 0b0001, 0, 1)]
    assert [phase["din"] for phase in add4.PHASES] == [0, 1, 0, 1]


# Settling limit

@pytest.mark.parametrize("index, name, level", [(0, "sum0", 1), (1, "sum0", 0)])
def test_output_just_inside_the_limit_passes(index, name, level):
    """An output 0.5 % of vdd inside the settling limit is no miss."""
    values = settled()
    inside = (add4.SETTLED - 0.005) * VDD
    values[f"level_{index}_{name}"] = VDD - inside if level else inside
    print(f"add4: phase {index} {name} at {values[f'level_{index}_{name}']:.4g} V")
    assert add4.misses(values, VDD) == []


@pytest.mark.parametrize("index, name, level", [(0, "sum0", 1), (1, "sum0", 0)])
def test_output_just_past_the_limit_is_a_miss(index, name, level):
    """An output 0.5 % of vdd past the settling limit is a miss that names its phase and output."""
    values = settled()
    past = (add4.SETTLED + 0.005) * VDD
    values[f"level_{index}_{name}"] = VDD - past if level else past
    found = add4.misses(values, VDD)
    print(f"add4: {found}")
    assert found == [f"phase {index}: {name} = {values[f'level_{index}_{name}']:.4g} V, expected {level}"]


def test_output_exactly_at_the_limit_passes():
    """A low output exactly 10 % of vdd above ground is no miss; only more than that is."""
    values = settled()
    values["level_1_sum0"] = add4.SETTLED * VDD
    assert add4.misses(values, VDD) == []


# Reading the log

def names():
    return [*settled(), *DELAYS_S]


def test_measures_reads_every_value():
    """Every named value is read once from the log."""
    values = {**settled(), **DELAYS_S}
    found = add4.measures(log(values), names())
    assert found == pytest.approx(values, rel=1e-6, abs=0)


def test_missing_measure_fails():
    """A log without one of the named values is refused."""
    values = {**settled(), **DELAYS_S}
    del values["cout_fall_cin"]
    with pytest.raises(add4.BenchError) as caught:
        add4.measures(log(values), names())
    print(f"add4: {caught.value}")
    assert str(caught.value) == "no value for cout_fall_cin"


def test_garbled_measure_fails():
    """A value that is no number is refused."""
    text = log({**settled(), **DELAYS_S, "level_2_cout": "failed"})
    with pytest.raises(add4.BenchError) as caught:
        add4.measures(text, names())
    print(f"add4: {caught.value}")
    assert str(caught.value) == "level_2_cout: 'failed' is not a number"


def test_measure_printed_twice_fails():
    """A value printed twice is refused."""
    text = log({**settled(), **DELAYS_S}) + "level_3_hi = 0.5\n"
    with pytest.raises(add4.BenchError) as caught:
        add4.measures(text, names())
    print(f"add4: {caught.value}")
    assert str(caught.value) == "level_3_hi is printed twice"


def test_judge_counts_a_correct_run():
    """Every level right gives one addition and the delays in us."""
    figures, found = add4.judge(log({**settled(), **DELAYS_S}), VDD)
    print(f"add4: {figures}")
    assert found == []
    assert (figures["adds"], figures["wrong_outputs"]) == (1, 0)
    for name, seconds in DELAYS_S.items():
        assert figures[name] == pytest.approx(seconds * 1e6, rel=1e-6, abs=0)


def test_judge_counts_a_wrong_output():
    """A carry left high in phase 2 gives no addition and one wrong output."""
    values = {**settled(), **DELAYS_S, "level_2_cout": VDD}
    figures, found = add4.judge(log(values), VDD)
    print(f"add4: {figures}, {found}")
    assert (figures["adds"], figures["wrong_outputs"]) == (0, 1)
    assert found == ["phase 2: cout = 0.5 V, expected 0"]


# Ports of the routed netlist

def test_built_netlist_ports_match_the_decks():
    """build/block/ul12_demo_routed.spice has the deck's ports in the deck's order."""
    add4.check_ports(NETLIST)


def test_swapped_ports_fail(tmp_path):
    """A netlist with a_0 and a_1 swapped is refused."""
    text = NETLIST.read_text()
    head = ".subckt ul12_demo a_0 a_1 "
    assert text.count(head) == 1
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(head, ".subckt ul12_demo a_1 a_0 "))
    with pytest.raises(add4.BenchError) as caught:
        add4.check_ports(swapped)
    print(f"add4: {caught.value}")
    assert str(caught.value).startswith(f"{swapped}: ports a_1 a_0 a_2 ")
    assert f" differ from the deck's {' '.join(add4.PORTS)}" in str(caught.value)


# Generated decks

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_deck_is_generated(corner):
    """benches/block/add4_CORNER.sp is what add4.py --write produces."""
    path = BENCH / f"add4_{corner}.sp"
    print(f"add4: comparing {path.relative_to(ROOT)} with deck({corner!r})")
    assert path.read_text() == add4.deck(corner)
