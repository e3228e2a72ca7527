# Half-step proof and the integration cases

from dataclasses import replace

import pytest

from ulring import arc, char, proof

LIMIT = 0.01


def figures(delay, slew):
    return {"delay": delay, "slew": slew}


# Comparison of the two runs

@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("name", proof.FIGURES)
def test_move_just_past_limit_fails(name, direction):
    half = figures(10e-6, 4e-6)
    base = dict(half, **{name: half[name] * (1 + direction * (LIMIT + 1e-4))})
    moves, missed = proof.compare(base, half, LIMIT)
    print(f"proof: {name} moved by {moves[proof.FIGURES.index(name)][3] * 100:.3f} %, missed {[m[0] for m in missed]}")
    assert [move[0] for move in missed] == [name]


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("name", proof.FIGURES)
def test_move_just_within_limit_passes(name, direction):
    half = figures(10e-6, 4e-6)
    base = dict(half, **{name: half[name] * (1 + direction * (LIMIT - 1e-4))})
    moves, missed = proof.compare(base, half, LIMIT)
    print(f"proof: {name} moved by {moves[proof.FIGURES.index(name)][3] * 100:.3f} %, passes")
    assert missed == []


@pytest.mark.parametrize("half", [{"delay": 1e-6}, {"delay": 1e-6, "slew": "nan-ish"}, {"delay": 1e-6, "slew": None},
                                  {"delay": 0.0, "slew": 1e-6}],
                         ids=["missing", "garbled", "empty", "zero"])
def test_unreadable_rerun_fails(half):
    with pytest.raises(proof.ProofError) as error:
        proof.compare(figures(1e-6, 1e-6), half, LIMIT)
    print(f"proof: refused: {error.value}")


# Choice of the shortest arcs

def tables(delays, windows):
    """One cell with one arc, one slew and two loads."""
    table = {"delay": [delays], "slew": [[1e-9, 1e-9]], "energy": [[0, 0]],
             "side": [[{}, {}]], "window": [windows]}
    return {"ul12_inv_1": {"slews": [2e-9], "loads": [1e-15, 5e-15],
                           "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate",
                                     "rise": table, "fall": table}]}}


@pytest.mark.parametrize("order", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_shortest_takes_the_smallest_ratio(order):
    picked = proof.shortest("tt", tables(list(order), [1e-6, 1e-6]), 1)
    expected = 1e-15 if order[0] < order[1] else 5e-15
    print(f"proof: delays {order} pick the entry at {picked[0].load * 1e15:g} fF, then {picked[1].why}")
    assert picked[0].load == expected
    assert picked[0].edge == "fall" and picked[0].output == "Y"

    # The same transition over the longer delay is the smaller ratio
    assert picked[1].load != expected and picked[1].why.startswith("transition")
    assert len(picked) == 2


def test_shortest_weighs_the_window():
    picked = proof.shortest("tt", tables([10e-9, 30e-9], [1e-6, 100e-6]), 1)
    print(f"proof: the longer delay in a longer window is picked ({picked[0].why})")
    assert picked[0].load == 5e-15


def test_tables_without_windows_fail():
    cells = tables([10e-9, 30e-9], [1e-6, 1e-6])
    del cells["ul12_inv_1"]["arcs"][0]["rise"]["window"]
    with pytest.raises(proof.ProofError, match="no windows"):
        proof.shortest("tt", cells, 1)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(proof.ProofError, match="no tables"):
        proof.prove(["tt"], tmp_path)


def test_settings_need_a_proof_table(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text("[run]\ndoublings = 1\n")
    with pytest.raises(proof.ProofError, match="no \\[proof\\] table"):
        proof.settings(path)
    path.write_text("[proof]\nlimit = 0.5\nsmallest = 2\n")
    with pytest.raises(proof.ProofError, match="out of range"):
        proof.settings(path)


def test_halved_settings():
    base = char.settings("ss")
    half = char.halved(base)
    print(f"proof: step share {base.step_share:g} -> {half.step_share:g}, largest step {base.max_step:g} -> {half.max_step:g} s")
    assert half.step_share == base.step_share / 2 and half.max_step == base.max_step / 2
    assert half.options == base.options and half.grids == base.grids


# Cases that set the earlier tolerances, now against a converged run

CONVERGED = {"options": "method=gear reltol=1e-5 trtol=0.15", "step_share": 0.005}


@pytest.mark.parametrize("case", ["plateau", "cout_fall"])
def test_integration_case_converges(case):
    _, _, fixed = proof.settings()
    sample = next(sample for sample in fixed if sample.corner == "tt" and
                  (sample.output == "SUM" if case == "plateau" else sample.output == "COUT"))
    base = char.settings("tt", cells=[sample.cell])
    reference = replace(base, **CONVERGED)
    found = [proof.simulate(sample, settings, char.ROOT / "build") for settings in (base, reference)]
    print(f"proof: {sample.label}: delay {found[0]['delay'] * 1e9:.4g} / {found[1]['delay'] * 1e9:.4g} ns, "
          f"transition {found[0]['slew'] * 1e9:.4g} / {found[1]['slew'] * 1e9:.4g} ns (characteriser / converged)")
    for name in proof.FIGURES:
        assert found[0][name] == pytest.approx(found[1][name], rel=LIMIT)
