# Restoring-margin bench: netlist reading, keeper opening and margins
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MARGIN_PY = ROOT / "benches" / "restore" / "margin.py"
spec = importlib.util.spec_from_file_location("restore_margin", MARGIN_PY)
margin = importlib.util.module_from_spec(spec)
sys.modules["restore_margin"] = margin
spec.loader.exec_module(margin)

SCHEMATIC = (ROOT / "cells" / "ul12_muxfa_1.spice").read_text()


def schematic():
    return margin.read_subckt(SCHEMATIC, "ul12_muxfa_1")


def test_schematic_restorers():
    print("restore: the schematic's three keepers and their inverters")
    ports, body = schematic()
    found = margin.restorers(margin.read_devices(body))
    assert found == {"COUT": "cout_n", "SUM": "sum_n", "h": "h_n"}
    assert margin.roles(found, ports) == {"carry": "COUT", "sum": "SUM", "xor": "h"}


def test_extracted_style():
    print("restore: drain and source swapped, fingers, continuation lines")
    text = "\n".join([
        "* extracted",
        ".subckt ul12_muxfa_1 A B CIN COUT SUM VPWR VGND VPB VNB",
        "X0 VGND COUT a_7 VNB sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15",
        "X1 a_7 COUT VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15",
        "X2 VPWR COUT a_7 VPB sky130_fd_pr__pfet_01v8",
        "+ w=0.42 l=0.15",
        "X3 VPWR a_7 COUT VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X4 sum_n SUM VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15",
        "X5 VPWR SUM sum_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X6 SUM sum_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X7 h_n h VGND VNB sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15",
        "X8 h_n h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X9 VPWR h_n h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "C0 COUT VGND 1e-16",
        ".ends ul12_muxfa_1",
    ])
    ports, body = margin.read_subckt(text, "ul12_muxfa_1")
    found = margin.restorers(margin.read_devices(body))
    assert found == {"COUT": "a_7", "SUM": "sum_n", "h": "h_n"}
    opened = margin.opened(ports, body, "COUT", "a_7", ["a_7"], "open_carry")
    assert "X3 VPWR VPWR COUT VPB" in opened
    assert "X2 VPWR COUT a_7 VPB" in opened
    assert opened.splitlines()[0].endswith("VNB a_7")


def test_missing_keeper_fails():
    print("restore: a cell with the sum keeper gone is refused")
    ports, body = schematic()
    body = [line for line in body if not line.startswith("XP6 ")]
    with pytest.raises(margin.MarginError, match="expected keepers"):
        margin.roles(margin.restorers(margin.read_devices(body)), ports)


def test_missing_subckt_and_ends_fail():
    print("restore: no subcircuit, and one without .ends")
    with pytest.raises(margin.MarginError, match="found 0"):
        margin.read_subckt("* nothing\n", "ul12_muxfa_1")
    truncated = SCHEMATIC.replace(".ends", "")
    with pytest.raises(margin.MarginError, match="no .ends"):
        margin.read_subckt(truncated, "ul12_muxfa_1")


def test_garbled_device_fails():
    print("restore: a device line cut short is refused")
    ports, body = schematic()
    body = body + ["XN11 SUM h_n"]
    with pytest.raises(margin.MarginError, match="garbled"):
        margin.read_devices(body)


def results(**levels):
    base = {"level_carry": 0.30, "level_xor_a0": 0.30, "level_xor_a1": 0.30, "level_sum_a0": 0.30,
            "level_sum_a1": 0.30, "level_sum_h0": 0.30, "switch_carry": 0.25, "switch_xor": 0.25, "switch_sum": 0.25}
    base.update(levels)
    return base


@pytest.mark.parametrize("first, second", [(0.29, 0.31), (0.31, 0.29)])
def test_least_level_taken(first, second):
    print(f"restore: xor levels {first} and {second}, the lesser sets the margin")
    assert margin.margins(results(level_xor_a0=first, level_xor_a1=second))["xor"] == pytest.approx(40)


@pytest.mark.parametrize("order", [(0.28, 0.30, 0.32), (0.32, 0.30, 0.28), (0.30, 0.28, 0.32)])
def test_least_sum_level_taken(order):
    print(f"restore: sum levels {order}")
    values = dict(zip(("level_sum_a0", "level_sum_a1", "level_sum_h0"), order))
    assert margin.margins(results(**values))["sum"] == pytest.approx(30)


def test_margin_below_switch_is_negative():
    print("restore: a level under the switching point gives a negative margin")
    assert margin.margins(results(level_carry=0.24))["carry"] == pytest.approx(-10)


def run_main(tmp_path, netlist_text, ngspice):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text(ngspice)
    fake.chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.5\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(MARGIN_PY)], env=env, capture_output=True, text=True)


def test_missing_figure_fails(tmp_path):
    print("restore: ngspice output without the switching points fails the bench")
    run = run_main(tmp_path, SCHEMATIC, "#!/bin/sh\necho 'level_carry = 0.3'\n")
    assert run.returncode == 1
    assert "missing" in run.stderr


def test_ngspice_failure_fails(tmp_path):
    print("restore: an ngspice error fails the bench")
    run = run_main(tmp_path, SCHEMATIC, "#!/bin/sh\nexit 1\n")
    assert run.returncode == 1
    assert "ngspice failed" in run.stderr


def test_outside_signoff_fails(tmp_path):
    print("restore: without the sign-off environment the bench fails")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(MARGIN_PY)], env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "not set" in run.stderr


@pytest.mark.parametrize("a, b, carry_in", [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)])
def test_logic_is_a_full_adder(a, b, carry_in):
    print(f"restore: held levels for A={a} B={b} CIN={carry_in}")
    levels = margin.logic(a, b, carry_in)
    assert levels["cout"] == (a + b + carry_in) // 2
    assert levels["sum"] == (a + b + carry_in) % 2
    assert levels["h"] == a ^ b
    assert all(levels[f"{node}_n"] == 1 - levels[node] for node in ("h", "cout", "sum"))


def test_instance_holds_all_but_the_free_nodes():
    print("restore: a carry copy holds H and H_N and leaves COUT and SUM free")
    line = margin.instance("stage", "carry", 0, 1, 1, margin.FREE["carry"])
    assert line == "Xstage VGND VPWR VPWR stage_cout stage_sum VPWR VGND VPWR VGND VPWR VGND stage_cout_n stage_sum_n open_carry"


def test_switch_circuit_sweeps_the_node():
    print("restore: the sweep drives the xor node and reads its inverse")
    text = margin.switch_circuit("xor")
    assert "Xsweep VGND VPWR VGND VGND VPWR VPWR VGND VPWR VGND input output VPWR VGND open_xor" in text


def test_wrong_port_order_fails(tmp_path):
    print("restore: a cell whose ports are in another order is refused")
    swapped = SCHEMATIC.replace("A B CIN COUT SUM", "A B CIN SUM COUT", 1)
    run = run_main(tmp_path, swapped, "#!/bin/sh\nexit 0\n")
    assert run.returncode == 1
    assert "expected A B CIN COUT SUM" in run.stderr


def test_transient_operating_point_fails(tmp_path):
    print("restore: figures from a pseudo-transient operating point are refused")
    script = "#!/bin/sh\necho 'level_carry = 0.3'\necho 'Note: Transient op started' >&2\n"
    run = run_main(tmp_path, SCHEMATIC, script)
    assert run.returncode == 1
    assert "transient one" in run.stderr


# Sweep step under the bench proof

def test_step_scale_defaults_to_one():
    print("restore: no SIGNOFF_STEP_SCALE gives the full sweep step")
    assert margin.step_scale({}) == 1.0
    assert "dc Vinput 0 $&vdd 0.0001" in margin.switch_circuit("xor")


def test_half_scale_halves_the_sweep_step():
    print("restore: step_scale 0.5 sweeps at 50 uV")
    assert margin.step_scale({"SIGNOFF_STEP_SCALE": "0.5"}) == 0.5
    assert "dc Vinput 0 $&vdd 5e-05" in margin.switch_circuit("xor", 0.5)


@pytest.mark.parametrize("text", ["half", "", "0", "-0.5", "1.5", "nan", "inf"])
def test_bad_step_scale_fails(text):
    with pytest.raises(margin.MarginError) as error:
        margin.step_scale({"SIGNOFF_STEP_SCALE": text})
    print(f"restore: refused: {error.value}")


def test_decks_integrate_with_the_bench_options():
    print("restore: every deck carries the bench option line")
    text = margin.deck("header.spice", "", "", "delivered levels")
    assert f".option {margin.BENCH_OPTIONS}" in text.splitlines()
