# Carry runs longer than the chain benches

import random
from pathlib import Path

import pytest

from ulring import chains

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def stage(name, cin, cout):
    return f"  ul12_muxfa_1 {name} (.A(a), .B(b), .CIN({cin}), .COUT({cout}), .SUM({name}_sum));"


def chain(prefix, count, launch=None):
    """Adders prefix1 to prefixN, each COUT on the next CIN, the first CIN on LAUNCH."""
    nets = [launch or f"{prefix}_in"] + [f"{prefix}_c{index}" for index in range(1, count + 1)]
    return [stage(f"{prefix}{index}", nets[index - 1], nets[index]) for index in range(1, count + 1)]


def names(prefix, count, first=1):
    return [f"{prefix}{index}" for index in range(first, count + 1)]


def write(tmp_path, lines, name="netlist.v"):
    path = tmp_path / name
    path.write_text("module top (a, b);\n  input a, b;\n" + "\n".join(lines) + "\nendmodule\n")
    return path


def check(tmp_path, lines):
    name, count, long, found, looped, limit = chains.check([write(tmp_path, lines)])
    print(f"  {count} adders, runs of {[len(run) for run in found]}, listed {[len(run) for run in long]}, loop {looped}")
    return long, found, looped


def test_covered_length_is_the_benches_stage_count(tmp_path):
    assert chains.covered() == 16
    bench = tmp_path / "make_chain.py"
    bench.write_text("STAGE = 16\n")
    with pytest.raises(chains.ChainError, match="no STAGES"):
        chains.covered(bench)
    with pytest.raises(chains.ChainError, match="no chain bench"):
        chains.covered(tmp_path / "absent.py")


@pytest.mark.parametrize("count, code", [(16, 0), (17, 1)])
def test_one_stage_past_the_benches_is_listed(tmp_path, capsys, count, code):
    assert chains.main([str(write(tmp_path, chain("u", count)))]) == code
    out = capsys.readouterr().out
    print(out)
    assert (f"run of {count} adders: {' -> '.join(names('u', count))}" in out) == (code == 1)


@pytest.mark.parametrize("first", ["long", "short"])
@pytest.mark.parametrize("lengths", [(10, 20), (17, 20)])
def test_unequal_runs_in_either_order(tmp_path, first, lengths):
    short, long = chain("s", lengths[0]), chain("l", lengths[1])
    listed_runs, found, _ = check(tmp_path, long + short if first == "long" else short + long)
    assert found[0] == names("l", lengths[1])
    assert [len(run) for run in listed_runs] == [length for length in sorted(lengths, reverse=True) if length > 16]


def test_instance_order_does_not_matter(tmp_path):
    lines = chain("u", 20)
    random.Random(3).shuffle(lines)
    listed_runs, _, _ = check(tmp_path, lines)
    assert listed_runs == [names("u", 20)]


def test_fan_out_lists_the_longest_path(tmp_path):
    lines = chain("t", 5) + chain("p", 15, "t_c5") + chain("q", 8, "t_c5")
    listed_runs, found, _ = check(tmp_path, lines)
    assert listed_runs == [names("t", 5) + names("p", 15)]
    assert sorted(len(run) for run in found) == [13, 20]


@pytest.mark.parametrize("count", [4, 1])
def test_loop_fails(tmp_path, capsys, count):
    lines = chain("r", count, launch=f"r_c{count}")
    assert chains.main([str(write(tmp_path, lines))]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"loop through {count} adders: {', '.join(sorted(names('r', count)))}" in out


def test_buffer_splits_a_run(tmp_path):
    lines = chain("x", 12) + ["  ul12_buf_2 buffer (.A(x_c12), .X(y_in));"] + chain("y", 12)
    listed_runs, found, _ = check(tmp_path, lines)
    assert listed_runs == [] and [len(run) for run in found] == [12, 12]


@pytest.mark.parametrize("power", [False, True])
def test_positional_connections(tmp_path, power):
    extra = ", vpwr, vgnd, vpwr, vgnd" if power else ""
    lines = [f"  ul12_muxfa_1 p{index} (a, b, c{index - 1}, c{index}, s{index}{extra});" for index in range(1, 18)]
    listed_runs, _, _ = check(tmp_path, lines)
    assert listed_runs == [names("p", 17)]


def test_constant_carry_starts_a_run(tmp_path):
    lines = chain("u", 17, launch="1'b0") + chain("v", 3, launch="1'b1")
    listed_runs, found, _ = check(tmp_path, lines)
    assert listed_runs == [names("u", 17)] and [len(run) for run in found] == [17, 3]


def test_aliases_join_a_run(tmp_path):
    lines = chain("u", 9) + ["  wire joined;", "  assign joined = u_c9;"] + chain("v", 8, "joined")
    listed_runs, _, _ = check(tmp_path, lines)
    assert listed_runs == [names("u", 9) + names("v", 8)]


def test_hand_netlist(capsys):
    assert chains.main([str(CASES / "chains_hand.v")]) == 1
    out = capsys.readouterr().out
    print(out)
    order = [f"u{index}" for index in range(17)]
    order[13] = "fa[13]"
    assert f"run of 17 adders: {' -> '.join(order)}" in out


@pytest.mark.parametrize("case", ["chains_yosys_hier.v", "chains_design.v"])
def test_run_across_modules(case):
    name, count, long, found, looped, limit = chains.check([CASES / case])
    print(f"  {case}: {count} adders, runs of {[len(run) for run in found]}")
    assert [len(run) for run in long] == [18]
    assert long[0][0] == "lo.bit[0].fa" and long[0][-1] == "hi.bit[5].fa"


@pytest.mark.parametrize("lines, message", [
    (["  ul12_muxfa_1 u1 (.A(a), .B(b), .COUT(c), .SUM(s));"], "CIN is not connected"),
    (["  ul12_muxfa_1 u1 (.A(a), .B(b), .CIN(), .COUT(c), .SUM(s));"], "CIN is not connected"),
    (["  ul12_muxfa_1 u1 (a, b, c);"], "3 positional connections"),
    (["  ul12_muxfa_1 u1 (.A(a), .B(b), .CIN(c) .COUT(d), .SUM(s));"], "cannot read the netlist"),
], ids=["no_cin", "open_cin", "positional_three", "garbled"])
def test_unreadable_netlists_fail(tmp_path, capsys, lines, message):
    assert chains.main([str(write(tmp_path, lines))]) == 2
    err = capsys.readouterr().err
    print(err)
    assert message in err


def test_missing_file_and_own_adder_fail(tmp_path, capsys):
    assert chains.main([str(tmp_path / "absent.v")]) == 2
    own = tmp_path / "own.v"
    own.write_text("module ul12_muxfa_1 (A, B, CIN, COUT, SUM);\n  input A, B, CIN;\n  output COUT, SUM;\n"
                   "endmodule\nmodule top (a);\n  input a;\n  ul12_muxfa_1 u (a, a, a, x, y);\nendmodule\n")
    assert chains.main([str(own), "--top", "top"]) == 2
    err = capsys.readouterr().err
    print(err)
    assert "no such netlist" in err and "defines ul12_muxfa_1 itself" in err
