# Bench stimulus: level sources and the breakpoint grid
import re
import subprocess

import pytest

from ulring.stimulus import BENCH_OPTIONS, grid_source, rail_misses, step_grid


def grid_deck(edges, first, share, scale, stop):
    """A deck that loads a grid onto a source and prints the grid's times."""
    lines = ["grid", f".param step_scale={scale}", ".csparam step_scale={step_scale}",
             *grid_source(), ".control", "set numdgt=15", f"let tstop = {stop}"]
    lines += step_grid("vgrid", edges, first, share)
    lines += ["let count = length(grid)/2", "print count", "let times = vector(count)", "let index = 0",
              "while index < count", "let times[index] = grid[2*index]", "let index = index + 1", "end",
              "print times", "op", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid_times(tmp_path, edges, first, share, scale, stop):
    """The breakpoint times that ngspice loads for a grid."""
    (tmp_path / "grid.sp").write_text(grid_deck(edges, first, share, scale, stop))
    run = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return [float(value) for value in re.findall(r"^\d+\s+(\S+)\s*$", run.stdout, re.M)]


def test_grid_follows_each_edge_by_its_share(tmp_path):
    print("stimulus: breakpoints after edges at 1 and 2 us, 10 ns first, share 0.5")
    times = grid_times(tmp_path, ["1u", "2u"], 10e-9, 0.5, 1, "3u")
    expected = []
    for edge, end in ((1e-6, 2e-6), (2e-6, 3e-6)):
        offset = 10e-9
        while edge + offset < end:
            expected.append(edge + offset)
            offset *= 1.5
    assert times == pytest.approx(expected, rel=1e-6, abs=0)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_half_scale_halves_the_share(tmp_path):
    print("stimulus: step_scale 0.5 spaces the points at half the share")
    full = grid_times(tmp_path, ["1u"], 10e-9, 0.2, 1, "2u")
    half = grid_times(tmp_path, ["1u"], 10e-9, 0.2, 0.5, "2u")
    assert len(half) > 1.8 * len(full)
    assert half[1] - 1e-6 == pytest.approx(10e-9 * 1.1, rel=1e-6, abs=0)
    assert full[1] - 1e-6 == pytest.approx(10e-9 * 1.2, rel=1e-6, abs=0)


def test_each_step_is_a_share_of_its_distance(tmp_path):
    print("stimulus: no interval exceeds the share of its distance from the edge")
    times = grid_times(tmp_path, ["0.5m"], 1e-9, 0.08, 1, "1m")
    offsets = [time - 0.5e-3 for time in times]
    assert offsets[0] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert max((later - earlier) / earlier for earlier, later in zip(offsets, offsets[1:])) <= 0.08 * (1 + 1e-6)
    assert offsets[-1] < 0.5e-3 <= offsets[-1] * 1.08 * (1 + 1e-6)


@pytest.mark.parametrize("edges, first, share", [([], 1e-9, 0.08), (["1u"], 0, 0.08), (["1u"], 1e-9, 0),
                                                 (["1u"], 1e-9, 1.0)],
                         ids=["no edge", "no first point", "no share", "share of one"])
def test_grid_out_of_range_fails(edges, first, share):
    with pytest.raises(ValueError) as error:
        step_grid("vgrid", edges, first, share)
    print(f"stimulus: refused: {error.value}")


def test_bench_options_integrate_with_gear():
    print(f"stimulus: bench options {BENCH_OPTIONS}")
    words = dict(word.split("=") for word in BENCH_OPTIONS.split())
    assert words["method"] == "gear"
    assert float(words["abstol"]) == 1e-16


@pytest.mark.parametrize("high, low, count", [(0.45, 0.05, 0), (0.4499, 0.05, 1), (0.45, 0.0501, 1),
                                              (0.4499, 0.0501, 2)],
                         ids=["at both limits", "high just past", "low just past", "both past"])
def test_rail_misses_at_and_past_the_share(high, low, count):
    phases = [("phase 0", {"y": 1}), ("phase 1", {"y": 0})]
    found = rail_misses(phases, {"level_0_y": high, "level_1_y": low}, 0.5, 0.10)
    print(f"stimulus: y = {high} V then {low} V against a 10 % band: {found}")
    assert len(found) == count
    assert ("phase 0: y = 0.4499 V, expected 1" in found) == (high < 0.45)
    assert ("phase 1: y = 0.0501 V, expected 0" in found) == (low > 0.05)


def test_rail_misses_needs_every_level():
    with pytest.raises(KeyError):
        rail_misses([("phase 0", {"y": 1, "z": 0})], {"level_0_y": 0.5}, 0.5, 0.10)
    print("stimulus: a missing level is refused")
