# Synthesis to ul12 cells through synth/ul12_synth.ys and synth/ul12_fa_map.v

import json
import random
import re
from collections import Counter
from pathlib import Path

import pytest

from ulring import chains, liberty

from cases.commands import need, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "synth" / "ul12_synth.ys"
MAP_LINE = "techmap -map synth/ul12_fa_map.v"
NETLIST = Path("build") / "synth" / "ul12_netlist.v"
VERILOG = ROOT / "verilog" / "ul12.v"
LIBERTY = ROOT / "lib" / "ul12__tt_025C_0v50.lib"
SEED = 14
RANDOM_VECTORS = 200


def synthesise(tmp_path, source, top, script=SCRIPT):
    """The netlist that the script writes for top, run from a folder that holds lib and synth
    as the project's root does, so that the script's paths hold and build/ is left alone."""
    need("yosys")
    work = tmp_path / f"{top}_{script.stem}"
    work.mkdir()
    for folder in ("lib", "synth"):
        (work / folder).symlink_to(ROOT / folder)
    run(["yosys", "-q", "-l", "yosys.log", "-p", f"read_verilog {source}; hierarchy -top {top}; script {script}"], cwd=work)
    return (work / NETLIST).read_text()


def instances(netlist):
    """[(cell, {pin: net})] of a netlist from write_verilog, with each net followed through assigns."""
    aliases = {}
    for left, right in re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", netlist, re.M):
        aliases[left.strip()] = right.strip()

    def resolve(net):
        net = net.strip()
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    found = []
    for cell, body in re.findall(r"^\s*(\w+)\s+(?:\\\S+|\S+)\s*\((.*?)\);", netlist, re.M | re.S):
        if cell in ("module", "input", "output", "wire", "assign"):
            continue
        found.append((cell, {pin: resolve(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}))
    return found


def areas():
    return {cell.arguments[0]: float(cell.attributes["area"]) for cell in liberty.read(LIBERTY).find("cell")}


def counts(netlist):
    return Counter(cell for cell, _ in instances(netlist))


def shown(counted):
    area = areas()
    total = sum(area[cell] * count for cell, count in counted.items())
    return f"{sum(counted.values())} cells, {total:.2f} um2 ({', '.join(f'{count} {cell}' for cell, count in sorted(counted.items()))})"


def ports(tmp_path, source, top):
    """[(name, direction, width)] of top, read by Yosys from the source."""
    out = tmp_path / f"{top}_ports.json"
    run(["yosys", "-q", "-p", f"read_verilog {source}; hierarchy -top {top}; write_json {out}"])
    module = json.loads(out.read_text())["modules"][top]
    return [(name, port["direction"], len(port["bits"])) for name, port in module["ports"].items()]


def vectors(inputs):
    """Corner cases, then RANDOM_VECTORS random ones from a fixed seed: [{input: value}]."""
    full = {name: (1 << width) - 1 for name, width in inputs}
    first = inputs[0][0]
    found = [{name: 0 for name in full},                                                  # 0 + 0
             dict(full),                                                                  # all ones
             {name: full[name] if name == first else 1 for name in full},                 # all ones + 1 + 1
             {name: full[name] if name == first else int(at == 1) for at, name in enumerate(full)},      # all ones + 1
             {name: full[name] if name == first else int(at == len(full) - 1) for at, name in enumerate(full)}]
    draw = random.Random(SEED)
    found += [{name: draw.getrandbits(width) for name, width in inputs} for _ in range(RANDOM_VECTORS)]
    return found


def simulate(tmp_path, label, top, files, inputs, outputs, applied):
    """Output values of top after each vector, from iverilog and vvp: [{output: value}]."""
    need("iverilog", "vvp")
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"  reg [{width - 1}:0] {name};" for name, width in inputs]
    lines += [f"  wire [{width - 1}:0] {name};" for name, width in outputs]
    lines.append(f"  {top} dut ({', '.join(f'.{name}({name})' for name, _ in inputs + outputs)});")
    lines.append("  initial begin")
    shown_outputs = " ".join("%b" for _ in outputs)
    for vector in applied:
        drive = " ".join(f"{name} = {width}'d{vector[name]};" for name, width in inputs)
        lines.append(f"    {drive} #1 $display(\"OUT {shown_outputs}\", {', '.join(name for name, _ in outputs)});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    bench = tmp_path / f"{label}_bench.v"
    bench.write_text("\n".join(lines))
    binary = tmp_path / f"{label}.vvp"
    run(["iverilog", "-g2012", "-s", "bench", "-o", str(binary), *map(str, files), str(bench)])
    rows = re.findall(r"^OUT (.*)$", run(["vvp", "-n", str(binary)]), re.M)
    assert len(rows) == len(applied), f"{label}: {len(rows)} outputs printed for {len(applied)} vectors"
    found = []
    for row in rows:
        words = row.split()
        assert all(set(word) <= {"0", "1"} for word in words), f"{label}: an output is x or z: {row}"
        found.append({name: int(word, 2) for (name, _), word in zip(outputs, words)})
    return found


def equal_to_source(tmp_path, source, top):
    """Synthesise top, simulate the netlist with verilog/ul12.v against the source on the same vectors,
    and give the netlist with the vectors and the outputs."""
    need("yosys", "iverilog", "vvp")
    netlist = synthesise(tmp_path, source, top)
    mapped = tmp_path / f"{top}_netlist.v"
    mapped.write_text(netlist)
    found = ports(tmp_path, source, top)
    inputs = [(name, width) for name, direction, width in found if direction == "input"]
    outputs = [(name, width) for name, direction, width in found if direction == "output"]
    applied = vectors(inputs)
    expected = simulate(tmp_path, f"{top}_source", top, [source], inputs, outputs, applied)
    got = simulate(tmp_path, f"{top}_netlist", top, [VERILOG, mapped], inputs, outputs, applied)
    for vector, want, have in zip(applied, expected, got):
        assert have == want, f"{top} at {vector}: the netlist gives {have}, the source {want}"
    print(f"  {top}: netlist equals the source on {len(applied)} vectors (5 corners, {RANDOM_VECTORS} from seed {SEED})")
    return netlist, applied, got


def test_adder16_is_a_ripple_of_muxfa(tmp_path):
    netlist, applied, got = equal_to_source(tmp_path, CASES / "adder16.v", "adder16")
    counted = counts(netlist)
    print(f"  adder16 with the map: {shown(counted)}")
    assert counted == {"ul12_muxfa_1": 16}, f"adder16 maps to {dict(counted)}"

    # The arithmetic itself, besides the source's simulation
    for vector, outputs in zip(applied, got):
        total = vector["a"] + vector["b"] + vector["cin"]
        assert (outputs["sum"], outputs["cout"]) == (total & 0xFFFF, total >> 16), f"adder16 at {vector}"
    corner = next(at for at, vector in enumerate(applied) if vector == {"a": 0xFFFF, "b": 1, "cin": 0})
    print(f"  0xffff + 1 gives sum {got[corner]['sum']:#06x} and cout {got[corner]['cout']}")

    # Stage i takes a[i] and b[i] on A and B and gives sum[i], and its COUT is the CIN of stage i + 1
    stages = {pins["CIN"]: pins for _, pins in instances(netlist)}
    carry = "cin"
    for bit in range(16):
        assert carry in stages, f"no ul12_muxfa_1 takes {carry} on CIN (stage {bit})"
        pins = stages.pop(carry)
        assert {pins["A"], pins["B"]} == {f"a[{bit}]", f"b[{bit}]"}, f"stage {bit}: A {pins['A']}, B {pins['B']}"
        assert pins["SUM"] == f"sum[{bit}]", f"stage {bit}: SUM on {pins['SUM']}"
        carry = pins["COUT"]
    assert carry == "cout", f"the last COUT drives {carry}, not cout"
    assert not stages
    print("  adder16: cin -> CIN of stage 0, COUT of stage i -> CIN of stage i + 1, COUT of stage 15 -> cout")


def test_adder16_without_the_map(tmp_path):
    # The same script without the map line, to show what the map changes
    lines = SCRIPT.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.strip() != MAP_LINE]
    assert len(kept) == len(lines) - 1, f"{SCRIPT.name} holds {len(lines) - len(kept)} lines '{MAP_LINE}', not one"
    script = tmp_path / "without_map.ys"
    script.write_text("".join(kept))
    without = counts(synthesise(tmp_path, CASES / "adder16.v", "adder16", script))
    with_map = counts(synthesise(tmp_path, CASES / "adder16.v", "adder16"))
    print(f"  adder16 without the map: {shown(without)}")
    print(f"  adder16 with the map:    {shown(with_map)}")
    assert "ul12_muxfa_1" not in without
    assert sum(without.values()) > 3 * sum(with_map.values())


# ul12_muxfa_1 cells of each case: one a bit of each $alu that Yosys leaves, less the bits whose two
# operand bits are constant and bit 0 where the carry-in and one operand bit are. sub5 is 5 bits and
# its borrow bit (0 - 0 with BI) needs no adder; Yosys cuts add_signed to 7 bits; signed_const is
# three 5-bit cells, each with a constant bit 0; add_const is 8 + 8 bits less bit 8 and both bits 0.
# compare is left to whatever Yosys makes of it and only has to simulate right.
ADDERS = {"sub5": 5, "add_signed": 7, "signed_const": 12, "add_const": 14, "compare": None}


@pytest.mark.parametrize("top", ADDERS)
def test_arithmetic_equals_the_source(top, tmp_path):
    netlist, _, _ = equal_to_source(tmp_path, CASES / "arith.v", top)
    counted = counts(netlist)
    print(f"  {top}: {shown(counted)}")
    assert counted["ul12_muxfa_1"] > 0, f"{top} uses no ul12_muxfa_1"
    if ADDERS[top] is not None:
        assert counted["ul12_muxfa_1"] == ADDERS[top], f"{top}: {counted['ul12_muxfa_1']} ul12_muxfa_1, not {ADDERS[top]}"
    if top == "sub5":
        # Five stages with the carry-in tied high, and the borrow bit needs no sixth adder
        assert counted["ul12_muxfa_1"] == 5
        carries = [pins["CIN"] for cell, pins in instances(netlist) if cell == "ul12_muxfa_1"]
        ties = {pins["HI"] for cell, pins in instances(netlist) if cell == "ul12_conb_1" and "HI" in pins}
        assert sum(carry in ties for carry in carries) == 1, "the first stage's CIN is not on ul12_conb_1 HI"


def outputs():
    """(cell, pin) of every output in the Liberty file; every other pin is a load."""
    return {(cell.arguments[0], pin.arguments[0]) for cell in liberty.read(LIBERTY).find("cell")
            for pin in cell.find("pin") if pin.attributes.get("direction") == "output"}


@pytest.mark.parametrize("top", ADDERS)
def test_every_tied_pin_has_its_own_tie(top, tmp_path):
    netlist = synthesise(tmp_path, CASES / "arith.v", top)
    found = instances(netlist)
    ties = {net for cell, pins in found if cell == "ul12_conb_1" for net in pins.values()}
    driven = outputs()
    loads = Counter(net for cell, pins in found for pin, net in pins.items() if (cell, pin) not in driven and net in ties)

    # Output ports that take a tie through an assign
    for left, right in re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", netlist, re.M):
        if right.strip() in ties:
            loads[right.strip()] += 1
    print(f"  {top}: {len(ties)} tie outputs, loads {sorted(loads.values(), reverse=True)}")
    shared = {net: count for net, count in loads.items() if count > 1}
    assert not shared, f"{top}: tie outputs with more than one load {shared}"


def test_fa_of_any_width(tmp_path):
    # A bare 3-bit $fa, as other passes leave them, becomes three ul12_muxfa_1
    need("yosys", "iverilog", "vvp")
    work = tmp_path / "fa3"
    work.mkdir()
    out = work / "fa3_netlist.v"
    run(["yosys", "-q", "-p", f"read_liberty -lib {LIBERTY}; read_rtlil {CASES / 'fa3.il'}; "
         f"techmap -map {ROOT / 'synth' / 'ul12_fa_map.v'}; opt_clean; write_verilog -noattr -noexpr {out}"])
    netlist = out.read_text()
    found = instances(netlist)
    print(f"  fa3: {shown(counts(netlist))}")
    assert [cell for cell, _ in found] == ["ul12_muxfa_1"] * 3
    for bit in range(3):
        pins = next(pins for _, pins in found if pins["CIN"] == f"c[{bit}]")
        assert pins == {"A": f"a[{bit}]", "B": f"b[{bit}]", "CIN": f"c[{bit}]", "COUT": f"x[{bit}]", "SUM": f"y[{bit}]"}

    inputs, outputs = [("a", 3), ("b", 3), ("c", 3)], [("x", 3), ("y", 3)]
    applied = [{"a": value >> 6, "b": (value >> 3) & 7, "c": value & 7} for value in range(512)]
    got = simulate(tmp_path, "fa3", "fa3", [VERILOG, out], inputs, outputs, applied)
    for vector, have in zip(applied, got):
        for bit in range(3):
            total = sum(vector[name] >> bit & 1 for name in "abc")
            assert (have["x"] >> bit & 1, have["y"] >> bit & 1) == (total >> 1, total & 1), f"fa3 bit {bit} at {vector}"
    print(f"  fa3: carry and sum right in all {len(applied)} states")


@pytest.mark.parametrize("width, code", [(16, 0), (17, 1)])
def test_mapped_adder_against_the_chain_benches(tmp_path, width, code):
    source = tmp_path / f"adder{width}.v"
    source.write_text(f"module adder{width} (input [{width - 1}:0] a, b, input cin, output [{width - 1}:0] sum, output cout);\n"
                      "  assign {cout, sum} = a + b + cin;\nendmodule\n")
    netlist = tmp_path / f"adder{width}_mapped.v"
    netlist.write_text(synthesise(tmp_path, source, f"adder{width}"))
    found = chains.main([str(netlist)])
    print(f"  adder{width}: the chain check exits {found}")
    assert found == code


STA = """read_liberty {liberty}
read_verilog {netlist}
link_design adder16
create_clock -name v -period {period}
set_input_delay 0 -clock v [all_inputs]
set_output_delay 0 -clock v [all_outputs]
set_input_transition {slew} [all_inputs]
set_load {load} [all_outputs]
report_check_types -max_capacitance -max_slew -violators
puts "sta done"
"""


@pytest.mark.parametrize("corner, slew, load, flagged", [("tt", 100, 6, False), ("ss", 30000, 6, False),
                                                         ("tt", 100, 50, True), ("tt", 150, 6, True)],
                         ids=["tt", "ss", "tt_load_past_limit", "tt_slew_past_limit"])
def test_opensta_on_the_mapped_adder(tmp_path, corner, slew, load, flagged):
    need("sta")
    netlist = tmp_path / "adder16_mapped.v"
    netlist.write_text(synthesise(tmp_path, CASES / "adder16.v", "adder16"))
    liberty_file = ROOT / "lib" / ("ul12__tt_025C_0v50.lib" if corner == "tt" else "ul12__ss_n40C_0v50.lib")

    # Slews in the library's unit of 1 ns and loads in fF, a period far beyond any path
    script = tmp_path / "sta.tcl"
    script.write_text(STA.format(liberty=liberty_file, netlist=netlist, period=1e9, slew=slew * 1000, load=load))
    printed = run(["sta", "-no_init", "-exit", str(script)])
    violations = [line for line in printed.splitlines() if "VIOLATED" in line]
    print(f"  {corner}, {slew} us input slew, {load} fF on the outputs: {len(violations)} violations")
    for line in violations[:4]:
        print(f"    {line.strip()}")
    assert "sta done" in printed and "Warning" not in printed and "Error" not in printed
    assert bool(violations) == flagged
