# Committed chain decks against their generator
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_chain", ROOT / "benches" / "chain" / "make_chain.py")
make_chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_chain)


@pytest.mark.parametrize("name", sorted(make_chain.DECKS))
def test_committed_deck_is_generated(name):
    print(f"chain: benches/chain/chain16_{name}.sp equals make_chain.py's output")
    a, b = make_chain.DECKS[name]
    assert (ROOT / "benches" / "chain" / f"chain16_{name}.sp").read_text() == make_chain.deck(a, b)


@pytest.mark.parametrize("name, a, b", [("a0", "vgnd", "vpwr"), ("a1", "vpwr", "vgnd")])
def test_every_adder_has_a_not_b(name, a, b):
    print(f"chain: every adder of chain16_{name}.sp has A = {a} and B = {b}")
    lines = [line for line in make_chain.deck(*make_chain.DECKS[name]).splitlines() if line.endswith("ul12_muxfa_1")]
    assert len(lines) == 2 * make_chain.STAGES
    assert all(line.split()[1:3] == [a, b] for line in lines)
