# Synthesised add_const bench

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "synth"
VDD = 0.5

spec = importlib.util.spec_from_file_location("add_const", BENCH / "add_const.py")
add_const = importlib.util.module_from_spec(spec)
spec.loader.exec_module(add_const)

# Sums worked out by hand: (a, a + 77, a + 1 modulo 256)
HAND = [
    (0x00, 0b001001101, 0b00000001),
    (0xFF, 0b101001100, 0b00000000),
    (0x55, 0b010100010, 0b01010110),
    (0xAA, 0b011110111, 0b10101011),
    (0x4D, 0b010011010, 0b01001110),
]


def settled(vdd=VDD):
    """Every output at its rail, as a run that adds correctly would measure it."""
    return {f"level_{index}_{port}": level * vdd
            for index, operand in enumerate(add_const.OPERANDS) for port, level in add_const.expected(operand).items()}


def log(values):
    """An ngspice log that prints each value as .meas does."""
    lines = ["Circuit: add_const through synth/ul12_synth.ys", ""]
    for name, value in values.items():
        printed = value if isinstance(value, str) else f"{value:.6e}"
        lines.append(f"{name:<24}=  {printed}")
    return "\n".join(lines + ["", "Total analysis time (seconds) = 1.2"]) + "\n"


# Logic of the phases

@pytest.mark.parametrize("operand, total, increment", HAND, ids=[f"{row[0]:#04x}" for row in HAND])
def test_expected_levels_by_hand(operand, total, increment):
    levels = add_const.expected(operand)
    print(f"add_const: a = {operand:#04x} gives y = {total:#011b}, z = {increment:#010b}")
    assert [levels[f"y{bit}"] for bit in range(9)] == [(total >> bit) & 1 for bit in range(9)]
    assert [levels[f"z{bit}"] for bit in range(8)] == [(increment >> bit) & 1 for bit in range(8)]
    assert len(levels) == 17


def test_operands_are_the_planned_steps():
    assert add_const.OPERANDS == [0x00, 0xFF, 0x55, 0xAA, 0x4D, 0x00]


# Settling limit

@pytest.mark.parametrize("index, port", [(0, "y0"), (1, "y0"), (2, "z0")])
def test_output_just_inside_the_limit_passes(index, port):
    values = settled()
    level = add_const.expected(add_const.OPERANDS[index])[port]
    inside = (add_const.SETTLED - 0.005) * VDD
    values[f"level_{index}_{port}"] = VDD - inside if level else inside
    print(f"add_const: phase {index} {port} at {values[f'level_{index}_{port}']:.4g} V")
    assert add_const.misses(values, VDD) == []


@pytest.mark.parametrize("index, port", [(0, "y0"), (1, "y0"), (2, "z0")])
def test_output_just_past_the_limit_is_a_miss(index, port):
    values = settled()
    operand = add_const.OPERANDS[index]
    level = add_const.expected(operand)[port]
    past = (add_const.SETTLED + 0.005) * VDD
    name = f"level_{index}_{port}"
    values[name] = VDD - past if level else past
    found = add_const.misses(values, VDD)
    print(f"add_const: {found}")
    assert found == [f"phase {index} (a = {operand:#04x}): {port} = {values[name]:.4g} V, expected {level}"]


def test_output_exactly_at_the_limit_passes():
    values = settled()
    values["level_1_y0"] = add_const.SETTLED * VDD
    assert add_const.expected(0xFF)["y0"] == 0
    assert add_const.misses(values, VDD) == []


# Judging a log

def test_judge_counts_a_correct_run():
    figures, found = add_const.judge(log(settled()), VDD)
    print(f"add_const: {figures}")
    assert found == []
    assert figures == {"wrong_outputs": 0, "adds": 1}


@pytest.mark.parametrize("count", [1, 3])
def test_judge_counts_every_wrong_output(count):
    values = settled()
    for index in range(count):
        name = f"level_{index + 2}_z7"
        values[name] = VDD - values[name]
    figures, found = add_const.judge(log(values), VDD)
    print(f"add_const: {figures}")
    assert figures == {"wrong_outputs": count, "adds": 0}
    assert len(found) == count


def test_missing_level_fails():
    values = settled()
    del values["level_5_y8"]
    with pytest.raises(add_const.BenchError) as caught:
        add_const.judge(log(values), VDD)
    print(f"add_const: {caught.value}")
    assert str(caught.value) == "no value for level_5_y8"


def test_garbled_level_fails():
    with pytest.raises(add_const.BenchError) as caught:
        add_const.judge(log({**settled(), "level_3_z2": "failed"}), VDD)
    print(f"add_const: {caught.value}")
    assert str(caught.value) == "level_3_z2: 'failed' is not a number"


def test_level_printed_twice_fails():
    with pytest.raises(add_const.BenchError) as caught:
        add_const.judge(log(settled()) + "level_0_y0 = 0.5\n", VDD)
    assert str(caught.value) == "level_0_y0 is printed twice"


def test_post_script_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert add_const.main(["add_const.py"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_post_script_fails_without_a_log(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.5")
    assert add_const.main(["add_const.py"]) == 1
    assert "run.log" in capsys.readouterr().err


def test_post_script_prints_the_figures(monkeypatch, tmp_path, capsys):
    values = settled()
    values["level_3_y4"] = 0.2
    (tmp_path / "run.log").write_text(log(values))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.5")
    assert add_const.main(["add_const.py"]) == 0
    printed = capsys.readouterr()
    print(printed.out)
    assert printed.out.splitlines() == ["wrong_outputs = 1", "adds = 0"]
    assert "add_const: phase 3 (a = 0xaa): y4 = 0.2 V, expected 1" in printed.err


def test_post_script_fails_on_a_garbled_supply(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(log(settled()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "half")
    assert add_const.main(["add_const.py"]) == 1
    assert "could not convert string to float" in capsys.readouterr().err


def test_unknown_argument_fails(capsys):
    assert add_const.main(["add_const.py", "--writ"]) == 1
    assert "unknown arguments --writ" in capsys.readouterr().err


# Timeline

def test_operands_start_after_the_slow_ramp():
    assert [add_const.lead(corner, ramp) for ramp in ("fast", "slow") for corner in ("tt", "ss")] == [0, 0, 5, 1]
    assert add_const.ends("tt", "fast")[0] == pytest.approx(200e-6)
    assert add_const.ends("tt", "slow")[0] == pytest.approx(6 * 200e-6)
    assert add_const.ends("ss", "slow")[-1] == pytest.approx(7 * 100e-3)


@pytest.mark.parametrize("time", [1.1e-3, 2e-6], ids=["between_phases", "a_hundredth_of_a_phase"])
def test_ramp_that_is_not_whole_phases_fails(monkeypatch, time):
    monkeypatch.setitem(add_const.RAMPS, "slow", {"tt": time, "ss": 100e-3})
    with pytest.raises(add_const.BenchError) as caught:
        add_const.lead("tt", "slow")
    print(f"add_const: {caught.value}")
    assert "not a whole number" in str(caught.value)


def test_ramp_under_a_hundredth_of_a_phase_needs_no_lead(monkeypatch):
    monkeypatch.setitem(add_const.RAMPS, "slow", {"tt": 1.99e-6, "ss": 100e-3})
    assert add_const.lead("tt", "slow") == 0


DECKS = [(ramp, corner) for ramp in ("fast", "slow") for corner in ("tt", "ss")]


@pytest.mark.parametrize("ramp, corner", DECKS, ids=[f"{ramp}_{corner}" for ramp, corner in DECKS])
def test_committed_deck_is_generated(ramp, corner):
    path = BENCH / f"add_const_{ramp}_{corner}.sp"
    print(f"add_const: comparing {path.relative_to(ROOT)} with deck({corner!r}, {ramp!r})")
    assert path.read_text() == add_const.deck(corner, ramp)


@pytest.mark.parametrize("ramp, corner", DECKS, ids=[f"{ramp}_{corner}" for ramp, corner in DECKS])
def test_deck_reads_every_output_at_each_phase_end(ramp, corner):
    text = add_const.deck(corner, ramp)
    reads = [line for line in text.splitlines() if line.startswith("meas tran level_")]
    assert len(reads) == 6 * 17
    period = add_const.TIMING[corner][0]
    last = f"meas tran level_5_z7 find v(z7) at={(add_const.lead(corner, ramp) + 6) * period:.6g}"
    assert last in reads
    assert f"VPWR vpwr 0 pwl(0 0 {add_const.RAMPS[ramp][corner]:.6g} {{vdd}})" in text.splitlines()


# Netlist from Yosys's JSON

def port(direction, bits):
    return {"direction": direction, "bits": bits}


def design(cells, y=None, z=None):
    """A netlist of add_const's ports around the given cells: a on bits 2-9, y on 10-18, z on 19-26."""
    ports = {"a": port("input", list(range(2, 10))), "y": port("output", y or list(range(10, 19))),
             "z": port("output", z or list(range(19, 27)))}
    conb = {"ports": {"HI": port("output", [1]), "LO": port("output", [1])}}
    return {"modules": {"add_const": {"ports": ports, "cells": cells}, "ul12_conb_1": conb}}


def inverter(a, y):
    return {"type": "ul12_inv_1", "connections": {"A": [a], "Y": [y]}}


def test_spice_orders_pins_as_the_schematic():
    cells = {"$tie": {"type": "ul12_conb_1", "connections": {"LO": [40]}},
             "$add": {"type": "ul12_muxfa_1", "connections": {"SUM": [11], "COUT": [12], "CIN": [3], "B": [2], "A": [40]}}}
    text = add_const.spice(design(cells))
    print(text)
    lines = text.splitlines()
    assert lines[0] == f".subckt add_const {' '.join(add_const.PORTS)}"
    assert "X0 n40 a0 a1 y2 y1 vpwr vgnd vpwr vgnd ul12_muxfa_1" in lines
    assert "X1 open1 n40 vpwr vgnd vpwr vgnd ul12_conb_1" in lines
    assert lines[-1] == ".ends"


def test_spice_joins_ports_on_one_net():
    text = add_const.spice(design({"$inv": inverter(2, 10)}, z=[10] + list(range(20, 27))))
    assert "Vz0 z0 y0 0" in text.splitlines()


def test_spice_refuses_a_constant_pin():
    cells = {"$inv": {"type": "ul12_inv_1", "connections": {"A": ["0"], "Y": [10]}}}
    with pytest.raises(add_const.BenchError) as caught:
        add_const.spice(design(cells))
    print(f"add_const: {caught.value}")
    assert "pin A of ul12_inv_1 is on ['0']" in str(caught.value)


def test_spice_refuses_a_constant_port():
    with pytest.raises(add_const.BenchError) as caught:
        add_const.spice(design({}, z=["1"] + list(range(20, 27))))
    assert str(caught.value) == "z[0] is the constant 1, which no cell drives"


def test_spice_refuses_an_open_input():
    with pytest.raises(add_const.BenchError) as caught:
        add_const.spice(design({"$inv": {"type": "ul12_inv_1", "connections": {"Y": [10]}}}))
    assert str(caught.value) == "$inv: input A of ul12_inv_1 is not connected"


def test_spice_refuses_an_unknown_pin():
    cells = {"$inv": {"type": "ul12_inv_1", "connections": {"A": [2], "Y": [10], "Z": [11]}}}
    with pytest.raises(add_const.BenchError) as caught:
        add_const.spice(design(cells))
    assert str(caught.value) == "$inv: ul12_inv_1 has no pin Z"


def test_spice_refuses_an_unknown_cell():
    cells = {"$cell": {"type": "nokit_inv_1", "connections": {"A": [2], "Y": [10]}}}
    with pytest.raises(add_const.BenchError) as caught:
        add_const.spice(design(cells))
    assert "nokit_inv_1" in str(caught.value)


def test_spice_refuses_other_ports():
    netlist = design({})
    netlist["modules"]["add_const"]["ports"]["y"] = port("output", list(range(10, 18)))
    with pytest.raises(add_const.BenchError) as caught:
        add_const.spice(netlist)
    assert "differ from the bench's" in str(caught.value)


def test_spice_refuses_a_missing_module():
    with pytest.raises(add_const.BenchError) as caught:
        add_const.spice(json.loads('{"modules": {}}'))
    assert str(caught.value) == "no module add_const in the netlist"

