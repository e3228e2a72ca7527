# Half-step proof of the sign-off benches
import os
import re
import sys
import time
from pathlib import Path

import pytest

from ulring import bench_proof
from ulring.tech import read_toml

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMIT = 0.01
RESTORE = ("restore_carry", "restore_xor", "restore_sum")


def sample(name):
    return (CASES / f"bench_proof_{name}.txt").read_text()


def entry(bench="restore", corners=("tt", "ss"), names=RESTORE, equal=()):
    return bench_proof.Entry(bench, tuple(corners), tuple(names), tuple(equal), "test")


def judged(text, item=None, limit=LIMIT):
    item = item or entry()
    return bench_proof.judge(item, bench_proof.read_output(text, item.bench), limit)


def with_value(text, corner, scale, name, value):
    """TEXT with NAME set to VALUE in the run line of CORNER at SCALE."""
    prefix = f"restore {corner} step_scale={scale}: "
    lines = []
    for line in text.splitlines():
        if line.startswith(prefix):
            line = re.sub(rf"\b{name}=[^,]+", f"{name}={value}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Parser on the outputs of signoff sim

def test_command_bench_output():
    output = bench_proof.read_output(sample("restore"), "restore")
    print(f"bench proof: restore runs {sorted(output.runs)}, rows {output.rows}")
    assert sorted(output.runs) == [("ss", 0.5), ("ss", 1.0), ("tt", 0.5), ("tt", 1.0)]
    assert output.runs[("tt", 1.0)]["restore_carry"] == 176.8
    assert output.runs[("ss", 0.5)]["level_sum_h0"] == 0.41234
    assert output.failed == {} and output.unreadable == []
    assert set(output.rows.values()) == {"met"}


def test_post_script_figures_follow_the_deck():
    output = bench_proof.read_output(sample("post"), "floor_post")
    figures = output.runs[("ss", 0.5)]
    print(f"bench proof: floor_post at ss, half step: {figures}")
    assert list(figures)[-2:] == ["dev_sum", "scale_env"]
    assert figures["dev_sum"] == 1.2697 and figures["scale_env"] == 0.5
    assert output.runs[("tt", 1.0)]["seen_scale"] == 1.0


def test_failed_post_script_run():
    output = bench_proof.read_output(sample("failed_post"), "floor_odd")
    print(f"bench proof: failed runs {output.failed}")
    assert list(output.failed) == [("ss", 0.5)]
    assert "exited with 1" in output.failed[("ss", 0.5)]
    assert output.runs[("tt", 1.0)]["odd_nan"] is None
    assert output.rows["floor_odd_low"] == "not measured"


def test_identical_runs_pass():
    moves, failures = judged(sample("restore"))
    for move in moves:
        print(f"bench proof: {move.line}")
    assert failures == []
    assert len(moves) == 6 and not any(move.missed for move in moves)


def test_post_script_bench_passes():
    moves, failures = judged(sample("post"), entry("floor_post", names=("dev_a_low", "dev_sum")))
    print(f"bench proof: floor_post moves {[round(move.share, 6) for move in moves]}")
    assert failures == [] and len(moves) == 4


# Moves around the limit

@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("share, missed", [(LIMIT + 1e-4, True), (LIMIT - 1e-4, False)], ids=["past", "within"])
def test_move_at_the_limit(share, missed, direction):
    half = 173.3
    text = with_value(sample("restore"), "ss", "1.0", "restore_xor", f"{half * (1 + direction * share):.6g}")
    moves, failures = judged(text)
    move = next(move for move in moves if move.corner == "ss" and move.name == "restore_xor")
    print(f"bench proof: {move.line}")
    assert failures == []
    assert move.missed is missed
    assert [item.name for item in moves if item.missed] == (["restore_xor"] if missed else [])


# Runs that fail the proof

def test_missing_figure_fails():
    text = with_value(sample("restore"), "tt", "0.5", "restore_sum", "0").replace(", restore_sum=0", "")
    _, failures = judged(text)
    print(f"bench proof: {failures}")
    assert failures == ["tt: no restore_sum at step_scale=0.5"]


def test_missing_corner_fails():
    text = "".join(line + "\n" for line in sample("restore").splitlines() if not line.startswith("restore ss "))
    moves, failures = judged(text)
    print(f"bench proof: {failures}")
    assert failures == ["no run at ss step_scale=1", "no run at ss step_scale=0.5"]
    assert {move.corner for move in moves} == {"tt"}


@pytest.mark.parametrize("cut", ["level_xor_a", "restore_sum="], ids=["in_a_name", "before_a_value"])
def test_garbled_line_fails(cut):
    lines = sample("restore").splitlines()
    lines[2] = lines[2][:lines[2].index(cut) + len(cut)]
    _, failures = judged("\n".join(lines) + "\n")
    print(f"bench proof: {failures}")
    assert any(failure.startswith("unreadable run line: restore ss step_scale=1.0") for failure in failures)
    assert "no run at ss step_scale=1" in failures


def test_run_line_without_step_scale_fails():
    _, failures = judged(sample("without_at"), entry("gmin_floor", names=("dev_a_low",)))
    print(f"bench proof: {failures}")
    assert sum(failure.startswith("unreadable run line: gmin_floor") for failure in failures) == 2


def test_repeated_run_line_fails():
    line = sample("restore").splitlines()[0]
    _, failures = judged(sample("restore") + line + "\n")
    print(f"bench proof: {failures}")
    assert failures == [f"unreadable run line: {line}"]


@pytest.mark.parametrize("value", ["nan", "inf", "none"])
def test_non_finite_figure_fails(value):
    _, failures = judged(with_value(sample("restore"), "tt", "1.0", "restore_xor", value))
    print(f"bench proof: {failures}")
    assert len(failures) == 1 and failures[0].startswith("tt: restore_xor is not a finite number")


def test_value_that_signoff_cannot_read_fails():
    item = entry("floor_odd", names=("odd_nan",))
    _, failures = judged(sample("failed_post"), item)
    print(f"bench proof: {failures}")
    assert "tt: odd_nan is not a finite number in both runs (none, none)" in failures
    assert any(failure.startswith("ss step_scale=0.5 failed: the post of bench floor_odd") for failure in failures)


def test_zero_at_half_the_step_fails():
    _, failures = judged(with_value(sample("restore"), "ss", "0.5", "restore_carry", "0"))
    print(f"bench proof: {failures}")
    assert failures == ["ss: restore_carry is zero at half the step"]


def test_equal_figure_that_changes_misses():
    item = entry(names=("restore_carry",), equal=("restore_sum",))
    moves, failures = judged(with_value(sample("restore"), "tt", "1.0", "restore_sum", "231.5"), item)
    missed = [move for move in moves if move.missed]
    print(f"bench proof: {[move.line for move in missed]}")
    assert failures == []
    assert [(move.corner, move.name) for move in missed] == [("tt", "restore_sum")]


def test_equal_figure_may_be_zero():
    item = entry(names=(), equal=("restore_sum",))
    text = with_value(with_value(sample("restore"), "tt", "1.0", "restore_sum", "0"), "tt", "0.5", "restore_sum", "0")
    moves, failures = judged(text, item)
    print(f"bench proof: {[move.line for move in moves]}")
    assert failures == [] and not any(move.missed for move in moves)


# Exit status of signoff sim

def test_non_zero_exit_fails():
    text = sample("no_step_scale")
    output = bench_proof.read_output(text, "gmin_floor")
    failure = bench_proof.exit_failure(2, output, text)
    print(f"bench proof: {failure}")
    assert failure.startswith("signoff sim exited with 2 (SIGNOFF ERROR: the deck of bench gmin_floor")
    assert output.runs == {}


def test_exit_after_a_failed_run_fails():
    text = sample("failed_post")
    failure = bench_proof.exit_failure(1, bench_proof.read_output(text, "floor_odd"), text)
    print(f"bench proof: {failure}")
    assert failure.startswith("signoff sim exited with 1")


def test_exit_after_a_missed_row_passes():
    text = sample("missed_row")
    output = bench_proof.read_output(text, "floor_tt")
    print(f"bench proof: rows {output.rows}")
    assert bench_proof.exit_failure(1, output, text) is None
    assert bench_proof.exit_failure(2, output, text) is not None


def test_exit_with_every_row_met_fails():
    text = sample("restore")
    print("bench proof: exit 1 with every row met, and a time-out, fail")
    assert bench_proof.exit_failure(0, bench_proof.read_output(text, "restore"), text) is None
    assert bench_proof.exit_failure(1, bench_proof.read_output(text, "restore"), text) is not None
    assert bench_proof.exit_failure(None, bench_proof.read_output(text, "restore"), text) == "signoff sim timed out"


# The list of figures

def no_pending(tmp_path, text=""):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def write_list(tmp_path, text):
    path = tmp_path / "proof.toml"
    path.write_text(text)
    return path


TABLE = '[[figure]]\nwhy = "test"\nbench = "restore"\ncorners = ["tt", "ss"]\nnames = ["restore_carry"]\n'


@pytest.mark.parametrize("text, message", [
    (TABLE, "no limit"),
    ('limit = "1 %"\n' + TABLE, "no limit"),
    ("limit = 0.5\n" + TABLE, "out of range"),
    ("limit = 0\n" + TABLE, "out of range"),
    ("limit = -0.01\n" + TABLE, "out of range"),
    ("limit = 0.01\n", "no \\[\\[figure\\]\\] tables"),
    ("limit = 0.01\n" + TABLE.replace('names = ["restore_carry"]', "names = []"), "no names"),
    ("limit = 0.01\n" + TABLE.replace('names = ["restore_carry"]\n', ""), "no names"),
    ("limit = 0.01\n" + TABLE.replace('names = ["restore_carry"]', 'names = "restore_carry"'), "list of names"),
    ("limit = 0.01\n" + TABLE.replace('corners = ["tt", "ss"]', "corners = []"), "no corners"),
    ("limit = 0.01\n" + TABLE.replace('why = "test"\n', ""), "no why"),
    ("limit = 0.01\n" + TABLE.replace('bench = "restore"\n', ""), "no bench"),
    ("limit = 0.01\n" + TABLE.replace("names", "name"), "unknown key name"),
    ("limit = 0.01\n" + TABLE + 'equal = ["restore_carry"]\n', "listed twice"),
    ("limit = 0.01\n" + TABLE + TABLE, "restore: listed twice"),
    ("limit = 0.01\n[[figure\n", "not valid TOML"),
], ids=["no_limit", "text_limit", "limit_high", "limit_zero", "limit_negative", "no_tables", "empty_names",
        "no_names", "names_not_a_list", "no_corners", "no_why", "no_bench", "unknown_key", "figure_twice",
        "bench_twice", "not_toml"])
def test_malformed_list_fails(tmp_path, text, message):
    with pytest.raises(bench_proof.ProofError, match=message) as error:
        bench_proof.settings(write_list(tmp_path, text))
    print(f"bench proof: refused: {error.value}")


def test_malformed_list_fails_before_any_run(tmp_path, capsys):
    assert bench_proof.main(["--list", str(write_list(tmp_path, TABLE)), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "no limit" in error and not (tmp_path / "out").exists()


def test_committed_list():
    limit, entries = bench_proof.settings()
    found = {item.bench: item for item in entries}
    print(f"bench proof: {len(entries)} benches, limit {limit * 100:g} %")
    assert limit == 0.01
    assert found["block_add4_tt"].corners == ("tt",) and found["block_add4_ss"].corners == ("ss",)
    assert found["block_add4_ss"].equal == ("adds",)
    assert found["chain_a1"].names == ("nand_fall", "nand_rise", "buf_fall", "buf_rise")


def test_committed_list_holds_every_row_of_its_benches():
    config = read_toml(ROOT / "signoff" / "ul12.toml")
    benches = {bench["name"] for bench in config["bench"]}
    _, entries = bench_proof.settings()
    listed = {(item.bench, name) for item in entries for name in item.names + item.equal}
    rows = {tuple(row["figure"].split(".")) for row in config["spec"]}
    missing = sorted(row for row in rows if row[0] in {item.bench for item in entries} and row not in listed)
    print(f"bench proof: {len(rows)} rows, {len(listed)} listed figures, missing {missing}")
    assert {item.bench for item in entries} <= benches
    assert missing == []


# The runner against a stored output

@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A signoff on PATH that replays the returned case folder."""
    folder, bin_folder = tmp_path / "cases", tmp_path / "bin"
    folder.mkdir()
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "bench_proof_signoff.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("BENCH_PROOF_CASES", str(folder))
    return folder


def store(folder, bench, name, status=0, sleep=None):
    (folder / f"{bench}.txt").write_text(sample(name))
    (folder / f"{bench}.exit").write_text(str(status))
    if sleep is not None:
        (folder / f"{bench}.sleep").write_text(str(sleep))


RESTORE_LIST = "limit = 0.01\n" + TABLE.replace('["restore_carry"]', '["restore_carry", "restore_xor", "restore_sum"]')
POST_TABLE = '[[figure]]\nwhy = "test"\nbench = "floor_post"\ncorners = ["ss"]\nnames = ["dev_sum"]\n'


def test_runner_passes_on_a_stored_output(fake, tmp_path):
    store(fake, "restore", "restore")
    store(fake, "floor_post", "post")
    lines = []
    entries, moves, failures, _ = bench_proof.prove(write_list(tmp_path, RESTORE_LIST + POST_TABLE),
                                                    pending=no_pending(tmp_path), jobs=8, out=tmp_path / "out",
                                                    log=lines.append)
    print("\n".join(lines))
    calls = sorted(line.split(" ", 2)[2] for line in (fake / "calls.log").read_text().splitlines()
                   if line.startswith("start"))
    runs = tmp_path / "out" / "runs"
    assert failures == [] and len(moves) == 7
    call = "sim signoff/ul12.toml {} --corner {} --at step_scale=1,0.5 -j 2 --out {}"
    assert calls == [call.format("floor_post", "ss", runs / "floor_post.ss"),
                     call.format("restore", "ss", runs / "restore.ss"),
                     call.format("restore", "tt", runs / "restore.tt")]
    assert (tmp_path / "out" / "restore.tt.txt").read_text() == sample("restore")
    rows = (tmp_path / "out" / "moves.csv").read_text().splitlines()
    assert rows[0] == "bench,corner,figure,full,half,move_pct"
    assert rows[1] == "restore,tt,restore_carry,176.8,176.8,0" and len(rows) == 8


def test_runner_fails_on_a_non_zero_exit(fake, tmp_path):
    store(fake, "restore", "restore", status=2)
    lines = []
    _, moves, failures, _ = bench_proof.prove(write_list(tmp_path, RESTORE_LIST), pending=no_pending(tmp_path), jobs=2,
                                              out=tmp_path / "out",
                                              log=lines.append)
    print("\n".join(lines))
    assert sorted(failure.split(" (")[0] for failure in failures) == ["restore ss: signoff sim exited with 2",
                                                                     "restore tt: signoff sim exited with 2"]
    assert any("FAILED" in line for line in lines)


def missed_run(fake, tmp_path, capsys, pending=""):
    """The proof's exit status and output where restore_carry moves 1.8 % at tt."""
    (fake / "restore.txt").write_text(with_value(sample("restore"), "tt", "1.0", "restore_carry", "180"))
    arguments = ["--list", str(write_list(tmp_path, RESTORE_LIST)), "--jobs", "2", "--out", str(tmp_path / "out"),
                 "--pending", str(no_pending(tmp_path, pending))]
    code = bench_proof.main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured


def test_runner_fails_on_a_missed_figure(fake, tmp_path, capsys):
    code, captured = missed_run(fake, tmp_path, capsys)
    assert code == 1
    assert "restore tt restore_carry: 180 / 176.8 (1.810 %)  MISS" in captured.out
    assert "FAILED: 1 of 6 figures" in captured.err



def test_runner_times_out(fake, tmp_path):
    store(fake, "restore", "restore", sleep=60)
    lines = []
    start = time.monotonic()
    _, _, failures, _ = bench_proof.prove(write_list(tmp_path, RESTORE_LIST), pending=no_pending(tmp_path), jobs=2,
                                          out=tmp_path / "out", timeout=1, log=lines.append)
    seconds = time.monotonic() - start
    print("\n".join(lines) + f"\nbench proof: returned after {seconds:.1f} s")
    assert {"restore ss: signoff sim timed out", "restore tt: signoff sim timed out"} <= set(failures)
    assert seconds < 60
    assert "end" not in (fake / "calls.log").read_text()


@pytest.mark.parametrize("jobs, most", [(2, 1), (4, 2), (8, 4)])
def test_runner_keeps_within_the_cores(fake, tmp_path, jobs, most):
    store(fake, "restore", "restore", sleep=1)
    store(fake, "floor_post", "post", sleep=1)
    post = POST_TABLE.replace('["ss"]', '["tt", "ss"]')
    _, _, failures, _ = bench_proof.prove(write_list(tmp_path, RESTORE_LIST + post), pending=no_pending(tmp_path),
                                          jobs=jobs,
                                          out=tmp_path / "out", log=lambda text: None)

    # Count the calls that run at once, two cores each
    events = []
    for line in (fake / "calls.log").read_text().splitlines():
        words = line.split()
        events.append((float(words[1]), 1 if words[0] == "start" else -1))
    running, largest = 0, 0
    for _, change in sorted(events, key=lambda event: (event[0], event[1])):
        running += change
        largest = max(largest, running)
    print(f"bench proof: {jobs} cores, at most {largest} of 4 calls at once")
    assert failures == []
    assert largest == most


# Figures from each run's logs

def run_logs(tmp_path, **logs):
    folder = bench_proof.run_folder(tmp_path, "block_add4_ss", "ss", 0.5)
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / f"{name}.log").write_text(text)
    return folder


def test_post_figures_come_before_the_decks(tmp_path):
    folder = run_logs(tmp_path, run="cout_rise_cin       =  4.810000e-03 targ=  6.5e-02 trig=  6.0e-02\nadds = 7\n",
                      post="cout_rise_cin = 4810\nadds = 1\n")
    found = bench_proof.log_figures(folder, ("cout_rise_cin", "adds", "level_0_lo"))
    print(f"bench proof: read {found} from {folder}")
    assert found == {"cout_rise_cin": 4810.0, "adds": 1.0}


def test_deck_figures_fill_what_the_post_leaves(tmp_path):
    folder = run_logs(tmp_path, run="nand_fall = 9.535173e+02\n", post="adds = 1\n")
    assert bench_proof.log_figures(folder, ("nand_fall", "adds")) == {"nand_fall": 953.5173, "adds": 1.0}


def test_figure_printed_twice_fails(tmp_path):
    folder = run_logs(tmp_path, run="nand_fall = 9.5e+02\nnand_fall = 9.6e+02\n")
    with pytest.raises(bench_proof.ProofError) as error:
        bench_proof.log_figures(folder, ("nand_fall",))
    print(f"bench proof: refused: {error.value}")
    assert "printed twice" in str(error.value)


def test_run_without_logs_fails(tmp_path):
    folder = run_logs(tmp_path)
    with pytest.raises(bench_proof.ProofError) as error:
        bench_proof.log_figures(folder, ("nand_fall",))
    print(f"bench proof: refused: {error.value}")


def test_shortened_run_line_is_read():
    text = ("block_add4_ss ss step_scale=1.0: level_0_sum0=0.5, level_0_cout=3.7542e-07 and 9 more\n"
            "block_add4_ss ss step_scale=0.5: level_0_sum0=0.5, level_0_cout=3.7537e-07 and 9 more\n")
    output = bench_proof.read_output(text, "block_add4_ss")
    print(f"bench proof: runs {sorted(output.runs)}, unreadable {output.unreadable}")
    assert sorted(output.runs) == [("ss", 0.5), ("ss", 1.0)] and output.unreadable == []


def test_runner_starts_in_list_order_ss_first(fake, tmp_path):
    store(fake, "restore", "restore")
    store(fake, "floor_post", "post")
    post = POST_TABLE.replace('["ss"]', '["tt", "ss"]')
    bench_proof.prove(write_list(tmp_path, RESTORE_LIST + post), pending=no_pending(tmp_path), jobs=2,
                      out=tmp_path / "out", log=lambda text: None)
    starts = [line.split()[4] + " " + line.split()[6] for line in (fake / "calls.log").read_text().splitlines()
              if line.startswith("start")]
    print(f"bench proof: calls in the order {starts}")
    assert starts == ["restore ss", "restore tt", "floor_post ss", "floor_post tt"]


# Misses that signoff/pending lists

LISTED = "proof:restore:tt:restore_carry  moves 1.8 % at half the step in this case\n"


def test_listed_miss_does_not_fail(fake, tmp_path, capsys):
    code, captured = missed_run(fake, tmp_path, capsys, "plan:other  not built\n" + LISTED)
    assert code == 0
    assert "restore tt restore_carry: 180 / 176.8 (1.810 %)  LISTED MISS" in captured.out
    assert "listed miss proof:restore:tt:restore_carry: 1.810 %" in captured.out
    assert "5 of 6 figures of 1 benches move by 1 % or less at half the step; the others stand" in captured.out


def test_listed_figure_that_holds_fails(fake, tmp_path):
    store(fake, "restore", "restore")
    _, _, failures, _ = bench_proof.prove(write_list(tmp_path, RESTORE_LIST), pending=no_pending(tmp_path, LISTED),
                                          jobs=2, out=tmp_path / "out", log=lambda text: None)
    print(f"bench proof: {failures}")
    assert len(failures) == 1 and "remove the row" in failures[0]


def test_listed_miss_of_no_listed_figure_fails(fake, tmp_path):
    store(fake, "restore", "restore")
    pending = no_pending(tmp_path, "proof:restore:tt:level_carry  not in the list\n")
    _, _, failures, _ = bench_proof.prove(write_list(tmp_path, RESTORE_LIST), pending=pending,
                                          jobs=2, out=tmp_path / "out", log=lambda text: None)
    print(f"bench proof: {failures}")
    assert failures == [f"proof:restore:tt:level_carry stands in {pending} but names no figure of the list"]


@pytest.mark.parametrize("text", ["proof:restore:tt  no figure\n", "proof:restore:tt:restore_carry\n",
                                  "proof:restore::restore_carry  no corner\n", LISTED + LISTED],
                         ids=["three parts", "no reason", "empty corner", "twice"])
def test_garbled_listed_miss_fails(tmp_path, text):
    with pytest.raises(bench_proof.ProofError) as error:
        bench_proof.listed_misses(no_pending(tmp_path, text))
    print(f"bench proof: refused: {error.value}")


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(bench_proof.ProofError):
        bench_proof.listed_misses(tmp_path / "nothing")
