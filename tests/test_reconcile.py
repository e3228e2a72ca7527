# Chain reconciliation decks against their two writers
import difflib
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reconcile", ROOT / "benches" / "compare" / "reconcile.py")
reconcile = importlib.util.module_from_spec(spec)
sys.modules["reconcile"] = reconcile
spec.loader.exec_module(reconcile)

FOUND = reconcile.variants()


def changed(base, name):
    """Lines removed from and added to the base deck by one variant."""
    old, new = FOUND[base][1].splitlines(), FOUND[name][1].splitlines()
    removed = [line[1:] for line in difflib.ndiff(old, new) if line.startswith("- ")]
    added = [line[1:] for line in difflib.ndiff(old, new) if line.startswith("+ ")]
    return removed, added


def test_sum_load_adds_an_inverter_to_every_stage():
    removed, added = changed("a0_base", "a0_sum_inv")
    print(f"reconcile: a0_sum_inv adds {len(added)} lines and removes {len(removed)}")
    assert removed == [] and len(added) == 2 * reconcile.STAGES
    assert all(line.strip().endswith("ul12_inv_1") for line in added)


def test_open_sum_removes_every_load():
    removed, added = changed("cmp_base", "cmp_sum_open")
    print(f"reconcile: cmp_sum_open removes {len(removed)} lines")
    assert added == [] and len(removed) == reconcile.STAGES
    assert all("_load" in line and line.strip().endswith("ul12_inv_1") for line in removed)


def test_former_settings_drop_the_grid_and_the_option_line():
    text = FOUND["a0_former"][1]
    print("reconcile: a0_former integrates as the decks did before")
    assert f".option {reconcile.FORMER_OPTIONS}" in text.splitlines()
    assert f".option {reconcile.BENCH_OPTIONS}" not in text.splitlines()
    assert "Vgrid" not in text and "@vgrid" not in text


def test_half_step_changes_the_scale_alone():
    removed, added = changed("cmp_base", "cmp_half_step")
    print(f"reconcile: cmp_half_step changes {removed} to {added}")
    assert len(removed) == len(added) == 1
    assert added[0] == removed[0].replace("step_scale=1", "step_scale=0.5")


def test_base_decks_are_the_benches():
    print("reconcile: the base decks hold the committed writers' chains and options")
    assert f".option {reconcile.BENCH_OPTIONS}" in FOUND["a0_base"][1].splitlines()
    assert f".option {reconcile.BENCH_OPTIONS}" in FOUND["cmp_base"][1].splitlines()
    assert sum(line.endswith("ul12_muxfa_1") for line in FOUND["a0_base"][1].splitlines()) == 2 * reconcile.STAGES
    assert sum(line.endswith("ul12_muxfa_1") for line in FOUND["cmp_base"][1].splitlines()) == reconcile.STAGES
