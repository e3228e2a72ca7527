# Verilog models with and without power pins

import json
import re
from pathlib import Path

import pytest

from ulring import liberty
from ulring.logic import Expression, bits

from cases.commands import need, run

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "verilog" / "ul12.v"
LIBERTY = ROOT / "lib" / "ul12__tt_025C_0v50.lib"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
LEVELS = {"VPWR": "1'b1", "VGND": "1'b0", "VPB": "1'b1", "VNB": "1'b0"}
FORMS = {"plain": [], "power pins": ["-DUSE_POWER_PINS"]}


@pytest.fixture(scope="module")
def cells():
    """{cell: (inputs, {output: function})} in the pin order of the typical Liberty file."""
    found = {}
    for cell in liberty.read(LIBERTY).find("cell"):
        pins = cell.find("pin")
        inputs = tuple(pin.arguments[0] for pin in pins if pin.attributes["direction"] == "input")
        outputs = {pin.arguments[0]: pin.attributes["function"] for pin in pins if pin.attributes["direction"] == "output"}
        found[cell.arguments[0]] = (inputs, outputs)
    return found


def schematic_ports(cell):
    line = next(line for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
                if line.lower().startswith(".subckt"))
    return line.split()[2:]


@pytest.mark.parametrize("form", FORMS)
def test_yosys_reads_the_ports(form, cells, tmp_path):
    need("yosys")
    out = tmp_path / "ul12.json"
    run(["yosys", "-q", "-p", f"read_verilog {' '.join(FORMS[form])} {VERILOG}; write_json {out}"])
    modules = json.loads(out.read_text())["modules"]
    print(f"  {form}: yosys reads {len(modules)} modules")
    assert sorted(modules) == sorted(cells)

    # The schematic's order is the signal pins, then VPWR, VGND, VPB and VNB
    for cell, (inputs, outputs) in cells.items():
        ports = {name: port["direction"] for name, port in modules[cell]["ports"].items()}
        expected = schematic_ports(cell)
        if form == "plain":
            expected = [port for port in expected if port not in SUPPLIES]
        print(f"  {cell}: {' '.join(ports)}")
        assert list(ports) == expected
        assert all(ports[pin] == "input" for pin in inputs)
        assert all(ports[pin] == "output" for pin in outputs)
        assert all(ports[pin] == "input" for pin in SUPPLIES if pin in ports)


def bench(cells, powered):
    """A testbench that walks every cell through its truth table, one $display a state."""
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    if powered:
        lines.append("  reg VPWR = 1'b1, VGND = 1'b0, VPB = 1'b1, VNB = 1'b0;")
    steps = []
    for cell, (inputs, outputs) in cells.items():
        # Every cell is placed, so that each port list is checked, even with no signal pin
        links = [f".{pin}({cell}_{pin})" for pin in (*inputs, *outputs)]
        if powered:
            links += [f".{pin}({pin})" for pin in SUPPLIES]
        if inputs:
            lines.append(f"  reg {', '.join(f'{cell}_{pin}' for pin in inputs)};")
        if outputs:
            lines.append(f"  wire {', '.join(f'{cell}_{pin}' for pin in outputs)};")
        lines.append(f"  {cell} {cell}_dut ({', '.join(links)});")
        if not outputs:
            continue
        shown = ", ".join(f"{cell}_{pin}" for pin in outputs)
        for state in range(2 ** len(inputs)):
            levels = bits(state, inputs)
            drive = " ".join(f"{cell}_{pin} = 1'b{level};" for pin, level in levels.items())
            steps.append(f"    {drive} #1 $display(\"{cell} {state} %b\", {{{shown}}});")
    lines += ["  initial begin", *steps]
    if powered:
        # As the kit's pwrgood primitive, an output is x without VPWR at 1 and VGND at 0
        for cell, (_, outputs) in cells.items():
            if outputs:
                shown = ", ".join(f"{cell}_{pin}" for pin in outputs)
                lines += [f"    VPWR = 1'b0; #1 $display(\"{cell} unpowered %b\", {{{shown}}});",
                          f"    VPWR = 1'b1; VGND = 1'b1; #1 $display(\"{cell} ungrounded %b\", {{{shown}}});",
                          "    VGND = 1'b0;"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("form", FORMS)
def test_truth_tables(form, cells, tmp_path):
    need("iverilog", "vvp")
    powered = form == "power pins"
    source = tmp_path / "bench.v"
    source.write_text(bench(cells, powered))
    run(["iverilog", "-g2012", *FORMS[form], "-s", "bench", "-o", str(tmp_path / "bench.vvp"), str(VERILOG), str(source)])
    printed = run(["vvp", "-n", str(tmp_path / "bench.vvp")])
    seen = dict(re.findall(r"^(\S+ \S+) ([01xz]+)$", printed, re.M))

    checked = 0
    for cell, (inputs, outputs) in cells.items():
        if not outputs:
            print(f"  {form}: {cell} has no output, placed only")
            continue
        functions = [Expression(text) for text in outputs.values()]
        for state in range(2 ** len(inputs)):
            levels = bits(state, inputs)
            expected = "".join(str(function(levels)) for function in functions)
            assert seen.get(f"{cell} {state}") == expected, f"{cell} at {levels}: Verilog gives {seen.get(f'{cell} {state}')}, Liberty {expected}"
            checked += 1
        count = 2 ** len(inputs)
        print(f"  {form}: {cell} {' '.join(outputs)} right in {count} state{'s' if count > 1 else ''}")
        if powered:
            # conb holds LO with VGND alone and HI with VPWR alone, as the kit's conb
            unpowered = {"ul12_conb_1": "x0"}.get(cell, "x" * len(outputs))
            ungrounded = {"ul12_conb_1": "1x"}.get(cell, "x" * len(outputs))
            assert seen.get(f"{cell} unpowered") == unpowered, f"{cell} with VPWR at 0"
            assert seen.get(f"{cell} ungrounded") == ungrounded, f"{cell} with VGND at 1"
    print(f"  {form}: {checked} states")
    assert checked == sum(2 ** len(inputs) for inputs, outputs in cells.values() if outputs)
