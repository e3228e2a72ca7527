# Ring and chain deck figures
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RING = ROOT / "benches" / "ring" / "ul12_buf_2_ring.sp"
CHAIN = ROOT / "benches" / "ring" / "ul12_buf_2_chain.sp"
RUN_PY = ROOT / "benches" / "sizing" / "run.py"
spec = importlib.util.spec_from_file_location("sizing_run", RUN_PY)
run = importlib.util.module_from_spec(spec)
sys.modules["sizing_run"] = run
spec.loader.exec_module(run)

RING_FIGURES = ["tr_rise_ns", "tr_fall_ns", "tr_mismatch_pct", "td_rise_ns", "td_fall_ns", "td_mismatch_pct", "period_ns"]
CHAIN_FIGURES = ["chain_td_rise_ns", "chain_td_fall_ns"]


def control_block(deck):
    text = deck.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, flags=re.M | re.S)
    assert match, f"{deck.name}: no .control block"
    return match.group(0)


def ramp_wave(period, edges, top=0.5):
    """PWL points of one period: each edge is (50 % time, 0-100 % ramp, rising)."""
    points = [(0.0, 0.0)]
    for centre, ramp, rising in edges:
        start, end = (0.0, top) if rising else (top, 0.0)
        points += [(centre - ramp / 2, start), (centre + ramp / 2, end)]
    points.append((period, 0.0))
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def simulate(tmp_path, deck, sources, params=""):
    netlist = f"figure test\n.csparam vdd=0.5\n.param step_scale=1\n.csparam step_scale={{step_scale}}\n{params}{sources}\nR4 n4 0 1meg\n{control_block(deck)}\n.end\n"
    (tmp_path / "test.sp").write_text(netlist)
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def ring_sources(rise_delay, fall_delay, rise_ramp, fall_ramp, top=0.5):
    period = 1000e-9
    input_wave = ramp_wave(period, [(100e-9, 20e-9, True), (600e-9, 20e-9, False)])
    output_wave = ramp_wave(period, [(100e-9 + rise_delay, rise_ramp, True), (600e-9 + fall_delay, fall_ramp, False)], top)
    return f"V4 n4 0 PWL({input_wave}) r=0\nV5 n5 0 PWL({output_wave}) r=0"


def test_ring_fall_slower_just_past_limit(tmp_path):
    print("ring: fall delay 25.5 % over rise, fall ramp faster")
    code, out = simulate(tmp_path, RING, ring_sources(100e-9, 125.5e-9, 50e-9, 40e-9))
    assert code == 0, out
    found = run.parse_results(out, RING_FIGURES)
    assert found["td_rise_ns"] == pytest.approx(100.0, rel=1e-3)
    assert found["td_fall_ns"] == pytest.approx(125.5, rel=1e-3)
    assert found["td_mismatch_pct"] == pytest.approx(25.5, abs=0.05)
    assert found["td_mismatch_pct"] > 25
    assert found["tr_rise_ns"] == pytest.approx(30.0, rel=1e-3)
    assert found["tr_fall_ns"] == pytest.approx(24.0, rel=1e-3)
    assert found["tr_mismatch_pct"] == pytest.approx(25.0, abs=0.05)
    assert found["period_ns"] == pytest.approx(1000.0, rel=1e-4)


def test_ring_rise_slower(tmp_path):
    print("ring: the same figures with rise and fall exchanged")
    code, out = simulate(tmp_path, RING, ring_sources(125.5e-9, 100e-9, 40e-9, 50e-9))
    assert code == 0, out
    found = run.parse_results(out, RING_FIGURES)
    assert found["td_rise_ns"] == pytest.approx(125.5, rel=1e-3)
    assert found["td_fall_ns"] == pytest.approx(100.0, rel=1e-3)
    assert found["td_mismatch_pct"] == pytest.approx(25.5, abs=0.05)
    assert found["tr_rise_ns"] == pytest.approx(24.0, rel=1e-3)
    assert found["tr_fall_ns"] == pytest.approx(30.0, rel=1e-3)
    assert found["tr_mismatch_pct"] == pytest.approx(25.0, abs=0.05)


def test_ring_just_inside_limit(tmp_path):
    print("ring: fall delay 24.5 % over rise")
    code, out = simulate(tmp_path, RING, ring_sources(100e-9, 124.5e-9, 50e-9, 50e-9))
    assert code == 0, out
    found = run.parse_results(out, RING_FIGURES)
    assert found["td_mismatch_pct"] == pytest.approx(24.5, abs=0.05)
    assert found["tr_mismatch_pct"] == pytest.approx(0.0, abs=0.05)


def test_ring_that_never_starts_fails(tmp_path):
    print("ring: a flat output must fail after the last window, printing no figure")
    code, out = simulate(tmp_path, RING, "V4 n4 0 0\nV5 n5 0 0")
    assert code == 1, out
    assert "ring error: n5 rose 0 times" in out
    with pytest.raises(run.BenchError, match="missing"):
        run.parse_results(out, RING_FIGURES)


def test_ring_short_swing_fails(tmp_path):
    print("ring: an output that never reaches 80 % must fail")
    code, out = simulate(tmp_path, RING, ring_sources(100e-9, 125e-9, 50e-9, 40e-9, top=0.35))
    assert code == 1, out
    assert "ring error: m_tr_rise not measured" in out
    with pytest.raises(run.BenchError, match="missing"):
        run.parse_results(out, RING_FIGURES)


def test_ring_without_input_fails(tmp_path):
    print("ring: a missing input node must fail")
    sources = ring_sources(100e-9, 125e-9, 50e-9, 40e-9).splitlines()[1]
    code, out = simulate(tmp_path, RING, sources.replace("n4", "n9"))
    assert code == 1, out
    with pytest.raises(run.BenchError, match="missing"):
        run.parse_results(out, RING_FIGURES)


def chain_sources(rise_delay, fall_delay, fall=True):
    input_wave = "0 0 2u 0 2.001u 0.5 4u 0.5 4.001u 0"
    output_wave = f"0 0 {2e-6 + rise_delay:.6g} 0 {2.001e-6 + rise_delay:.6g} 0.5"
    if fall:
        output_wave += f" {4e-6 + fall_delay:.6g} 0.5 {4.001e-6 + fall_delay:.6g} 0"
    return f"V2 n2 0 PWL({input_wave})\nV3 n3 0 PWL({output_wave})\nVN4 n4 0 0"


@pytest.mark.parametrize("rise_delay, fall_delay", [(100e-9, 177e-9), (177e-9, 100e-9)])
def test_chain_edges(tmp_path, rise_delay, fall_delay):
    print(f"chain: rise {rise_delay * 1e9:.0f} ns, fall {fall_delay * 1e9:.0f} ns")
    code, out = simulate(tmp_path, CHAIN, chain_sources(rise_delay, fall_delay), ".param hold=1m\n")
    assert code == 0, out
    found = run.parse_results(out, CHAIN_FIGURES)
    assert found["chain_td_rise_ns"] == pytest.approx(rise_delay * 1e9, rel=1e-3)
    assert found["chain_td_fall_ns"] == pytest.approx(fall_delay * 1e9, rel=1e-3)


def test_chain_without_fall_fails(tmp_path):
    print("chain: an output that never falls must fail")
    code, out = simulate(tmp_path, CHAIN, chain_sources(100e-9, 0, fall=False), ".param hold=1m\n")
    assert code == 1, out
    assert "chain error" in out
    with pytest.raises(run.BenchError, match="missing"):
        run.parse_results(out, CHAIN_FIGURES)
