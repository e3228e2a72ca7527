# Integration settings of every sign-off bench
import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from ulring.stimulus import BENCH_OPTIONS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "ul12.toml").read_text())
JUDGED = {row["figure"].split(".")[0] for row in CONFIG["spec"]}
DECKS = [bench for bench in CONFIG["bench"] if "deck" in bench]
TRANSIENT = [bench for bench in DECKS if re.search(r"^\s*\.?tran\b", (ROOT / bench["deck"]).read_text(), re.M)]
PROOF = tomllib.loads((ROOT / "benches" / "proof.toml").read_text())


@pytest.mark.parametrize("bench", DECKS, ids=[bench["name"] for bench in DECKS])
def test_deck_has_the_bench_options(bench):
    lines = (ROOT / bench["deck"]).read_text().splitlines()
    print(f"bench standard: {bench['deck']} carries .option {BENCH_OPTIONS}")
    assert f".option {BENCH_OPTIONS}" in lines


@pytest.mark.parametrize("bench", TRANSIENT, ids=[bench["name"] for bench in TRANSIENT])
def test_transient_deck_scales_its_step(bench):
    text = (ROOT / bench["deck"]).read_text()
    print(f"bench standard: {bench['deck']} declares step_scale=1 and uses it")
    assert re.search(r"^\.param\b.*\bstep_scale=1\b", text, re.M)
    assert len(re.findall(r"\bstep_scale\b", text)) >= 3


def test_only_operating_point_decks_have_no_step():
    others = sorted(bench["name"] for bench in DECKS if bench not in TRANSIENT)
    print(f"bench standard: decks without a transient {others}")
    assert others == ["gmin_floor"]
    assert not re.search(r"^\s*\.?(tran|dc|ac)\b", (ROOT / next(bench["deck"] for bench in DECKS if bench["name"] == "gmin_floor")).read_text(), re.M)


def test_every_judged_transient_bench_is_proved():
    listed = {table["bench"] for table in PROOF["figure"]}
    transient = {bench["name"] for bench in TRANSIENT}
    transient |= {bench["name"] for bench in CONFIG["bench"] if "command" in bench}
    print(f"bench standard: judged transient and command benches {sorted(JUDGED & transient)}, proved {sorted(listed)}")
    assert JUDGED & transient <= listed
