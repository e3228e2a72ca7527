# Specify blocks from Liberty

import shutil
import subprocess
from pathlib import Path

import pytest

from ulring import specify

from cases import synthetic

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def files(tmp_path):
    typical, slow, verilog = tmp_path / "tt.lib", tmp_path / "ss.lib", tmp_path / "ul12.v"
    typical.write_text(synthetic.library("tt"))
    slow.write_text(synthetic.library("ss"))
    shutil.copy(ROOT / "verilog" / "ul12.v", verilog)
    return typical, slow, verilog


def module(text, name):
    start = text.index(f"module {name} ")
    return text[start:text.index("endmodule", start)]


def test_middle_entry_of_each_table(files):
    typical, slow, verilog = files
    text = module(specify.generate(typical, slow, verilog, log=lambda line: None), "ul12_nand2_1")
    print(text)

    # Rise starts at 1100 and fall at 1500, rows step by 10 a slew and columns by 1 a load
    assert "    (A => Y) = (1121:1121:112100, 1521:1521:152100);" in text
    assert "    (B => Y) = (2121:2121:212100, 2521:2521:252100);" in text
    assert "    (A => Y) = (1121:1121:112100, 1521:1521:152100);" in text
    assert "4 ns and 3 fF at tt, 40 ns and 3 fF at ss" in text
    assert text.count(" Y) = (") == 2


def test_when_becomes_a_verilog_condition(files):
    conditions = {"!B&CIN": "(~B & CIN)", "(!B&!CIN)|(B&CIN)": "(~B & ~CIN | B & CIN)",
                  "A": "(A)", "!(A&B)": "(~(A & B))", "(A|B)&C": "((A | B) & C)", "A&B^C": "(A & B ^ C)"}
    for when, expected in conditions.items():
        print(f"  {when} -> {specify.verilog_condition(when)}")
        assert specify.verilog_condition(when) == expected

    typical, slow, verilog = files
    text = module(specify.generate(typical, slow, verilog, log=lambda line: None), "ul12_muxfa_1")
    assert "    if (~B & CIN | B & ~CIN) (A => SUM) = (5121:5121:512100, 5521:5521:552100);" in text
    assert "    if (~B & ~CIN | B & CIN) (A => SUM) = (4121:4121:412100, 4521:4521:452100);" in text
    assert "    (CIN => COUT) = (3121:3121:312100, 3521:3521:352100);" in text


def test_second_run_keeps_the_file(files):
    typical, slow, verilog = files
    original = verilog.read_text()
    first = specify.generate(typical, slow, verilog)
    second = specify.generate(typical, slow, verilog)
    print(f"  {len(original)} characters before, {len(first)} after each run")
    assert first == second == verilog.read_text()
    assert specify.GENERATED.sub("", first) == specify.GENERATED.sub("", original)
    assert first.count(specify.MARK) == 4


def test_missing_liberty_file_fails(files, capsys):
    typical, slow, verilog = files
    original = verilog.read_text()
    absent = typical.parent / "absent.lib"
    assert specify.main(["--typical", str(absent), "--slow", str(slow), "--verilog", str(verilog)]) == 1
    message = capsys.readouterr().err
    with capsys.disabled():
        print(f"  {message.strip()}")
    assert f"{absent}: no such Liberty file" in message
    assert verilog.read_text() == original


def test_hand_written_block_is_refused(files):
    typical, slow, verilog = files
    line = "  assign Y = good ? ~A : 1'bx;\n"
    text = verilog.read_text()
    assert line in text, f"ul12_inv_1 no longer holds {line.strip()!r}"
    verilog.write_text(text.replace(line, line + "  specify\n    (A => Y) = 1;\n  endspecify\n", 1))
    with pytest.raises(specify.SpecifyError, match="ul12_inv_1 holds a specify block") as error:
        specify.generate(typical, slow, verilog)
    print(f"  {error.value}")


def test_tools_read_the_blocks(files, tmp_path):
    # A missing tool fails the test, never skips it
    for tool in ("iverilog", "yosys"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH, so the specify blocks cannot be read")
    typical, slow, verilog = files
    specify.generate(typical, slow, verilog, log=lambda line: None)
    commands = {"iverilog -gspecify": ["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "ul12.vvp"), str(verilog)],
                "yosys read_verilog -specify": ["yosys", "-q", "-p", f"read_verilog -specify {verilog}"],
                "yosys read_verilog": ["yosys", "-q", "-p", f"read_verilog {verilog}"],
                "iverilog -gspecify -DUSE_POWER_PINS": ["iverilog", "-g2012", "-gspecify", "-DUSE_POWER_PINS",
                                                        "-o", str(tmp_path / "ul12_pp.vvp"), str(verilog)],
                "yosys read_verilog -specify -DUSE_POWER_PINS": ["yosys", "-q", "-p",
                                                                 f"read_verilog -specify -DUSE_POWER_PINS {verilog}"]}
    for label, command in commands.items():
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        print(f"  {label}: exit {result.returncode}")
        assert result.returncode == 0, result.stderr
