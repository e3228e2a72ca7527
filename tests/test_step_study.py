# Step study of sign-off arcs decks

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("step_study", ROOT / "benches" / "arcs" / "step_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

DECK = """* arcs
vin a 0 pwl(0 0 1 0.5)
.control
set wr_singlescale
save v(a) v(x)
alter @vin[pwl] = [ 0 0 1 0.5 ]
alter c1 = 1e-15
tran 1e-3 2 0 1e-2
wrdata arcs.0.txt v(a) v(x)
destroy all
alter @vin[pwl] = [ 0 0.5 1 0 ]
tran 1e-3 2 0 2e-2
.endc
.end
"""


def test_cases_keep_their_own_alters():
    head, found = study.cases(DECK)
    print(f"  {len(found)} cases, head ends with {head[-1]!r}")
    assert head[-3:] == [".control", "set wr_singlescale", "save v(a) v(x)"]
    assert found[0] == (["alter @vin[pwl] = [ 0 0 1 0.5 ]", "alter c1 = 1e-15"], "tran 1e-3 2 0 1e-2")
    assert found[1] == (["alter @vin[pwl] = [ 0 0.5 1 0 ]"], "tran 1e-3 2 0 2e-2")


def test_deck_without_tran_fails():
    with pytest.raises(SystemExit, match="no tran line"):
        study.cases(DECK.replace("tran ", "op ; "))


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_in_either_sense(rising):
    time = np.linspace(0, 1, 11)
    values = 0.5 * time if rising else 0.5 - 0.5 * time
    found = study.crossing(time, values, 0.1, rising)
    print(f"  {'rising' if rising else 'falling'} ramp crosses 0.1 V at {found:.4f}")
    assert found == pytest.approx(0.2 if rising else 0.8, rel=1e-9, abs=0)


def test_missing_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(SystemExit, match="no rising crossing"):
        study.crossing(time, 0.1 * time, 0.25, True)
    with pytest.raises(SystemExit, match="no falling crossing"):
        study.crossing(time, 0.1 * time, 0.05, False)
