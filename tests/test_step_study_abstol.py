# Abstol option of the step study

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("step_study", ROOT / "benches" / "arcs" / "step_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

CHECK_OPTION = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.74e-14"

DECK = f"""* arcs1-0 at ss, 0.5 V, -40 C
.option seed=1 gmin=2e-18 chgtol=1e-20
.temp -40
va a 0 pwl(0 0 1e-3 0.5)
r1 a x 1k
c1 x 0 1u
{CHECK_OPTION}
.control
set wr_singlescale
save v(a) v(x)
alter @va[pwl] = [ 0 0 1e-3 0.5 ]
tran 1e-5 0.01 0 1e-4
wrdata arcs1-0.0.txt v(a) v(x)
destroy all
.endc
.end
"""


def header(option_line):
    return study.cases(DECK.replace(CHECK_OPTION, option_line))[0]


def test_only_the_abstol_changes():
    head, _ = study.cases(DECK)
    changed, own = study.with_abstol(head, 1e-16)
    moved = [(before, after) for before, after in zip(head, changed) if before != after]
    print(f"  {own} -> {moved[0][1].split()[-1]}")
    assert own == "1.74e-14"
    assert len(changed) == len(head)
    assert moved == [(CHECK_OPTION, CHECK_OPTION.replace("abstol=1.74e-14", "abstol=1e-16"))]


def test_abstol_is_found_in_any_case_and_place():
    line = ".OPTIONS ABSTOL=1.19E-14 noinit method=gear"
    changed, own = study.with_abstol(header(line), 1e-16)
    print(f"  {own} read from {line!r}")
    assert own == "1.19E-14"
    assert ".OPTIONS ABSTOL=1e-16 noinit method=gear" in changed


def test_deck_without_option_line_fails():
    head = [line for line in study.cases(DECK)[0] if not line.startswith(".option")]
    with pytest.raises(SystemExit, match="no .option line"):
        study.with_abstol(head, 1e-16)


@pytest.mark.parametrize("line,message", [
    (".option noinit method=gear reltol=1e-3", "holds 0 abstol settings"),
    (".option abstol=1e-14 method=gear abstol=1e-15", "holds 2 abstol settings"),
    (".option method=gear abstol= reltol=1e-3", "holds 0 abstol settings"),
    (".option method=gear abstol=tight", "is no number"),
    (".option method=gear abstol=1e-14e-3", "is no number"),
])
def test_garbled_option_line_fails(line, message):
    with pytest.raises(SystemExit, match=re.escape(message)):
        study.with_abstol(header(line), 1e-16)


def test_continued_option_line_fails():
    head = header(".option method=gear\n+ abstol=1.74e-14")
    with pytest.raises(SystemExit, match="continued"):
        study.with_abstol(head, 1e-16)


def test_study_runs_both_abstols(tmp_path, capsys):
    deck = tmp_path / "arcs1-0.sp"
    deck.write_text(DECK)
    study.main([str(deck), "0", "a", "x", "--divisors", "1", "--abstol", "1e-16"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(f"  {line}" for line in lines))
    assert lines[1] == "step_study: abstol 1.74e-14 of the check's option line also run as 1e-16"
    assert lines[2].startswith("step_study: largest step 100 us, ")
    assert lines[3].startswith("step_study: largest step 100 us, abstol 1e-16, ")
