# Routed block netlist against Magic's flat extraction

import importlib.util
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cases.commands import need

from ulring import char

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
FLAT = BLOCK / "ul12_demo.spice"
TOLERANCE = 0.10

spec = importlib.util.spec_from_file_location("add4", ROOT / "benches" / "block" / "add4.py")
add4 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(add4)


def header():
    options = tomllib.loads((ROOT / "signoff" / "ul12.toml").read_text())["spice"]["options"]
    models = char.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return [f'.lib "{models}" tt', f".option {options}", ".temp 25", ".param vdd=0.5"]


def flat_ports():
    nets = [re.sub(r"\[(\d+)\]", r"\1", port).lower() for port in char.ports(FLAT, "ul12_demo")]
    return [{"vgnd": "0"}.get(name, name) for name in nets]


def simulate(folder, netlists, instance):
    folder.mkdir()
    text = add4.deck("tt")
    include = next(line for line in text.splitlines() if line.startswith(".include $ROOT"))
    block = next(line for line in text.splitlines() if line.startswith("Xblock "))
    body = "\n".join(header() + [f".include {path}" for path in netlists])
    text = text.replace(include, body).replace(block, instance)
    (folder / "add4.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "add4.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures, found = add4.judge(result.stdout, 0.5)
    assert not found, f"{folder.name}: {found}"
    return figures


def test_routed_netlist_against_flat_extraction(tmp_path):
    """The bench's netlist (cells by name plus the SPEF's wiring) times the carry as Magic's flat extraction does."""
    need("ngspice")
    masters = sorted(set(re.findall(r"^X\S+ .* (ul12_\w+)$", (BLOCK / "ul12_demo_routed.spice").read_text(), re.M)))
    routed = [ROOT / "build" / "extracted" / f"{master}.spice" for master in masters] + [BLOCK / "ul12_demo_routed.spice"]
    for path in routed + [FLAT]:
        assert path.is_file(), f"{path} is missing: run make extract and make block"
    jobs = {
        "routed": (routed, f"Xblock {' '.join(add4.PORTS)} ul12_demo"),
        "flat": ([FLAT], f"Xblock {' '.join(flat_ports())} ul12_demo"),
    }
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(simulate, tmp_path / name, *job) for name, job in jobs.items()}
        figures = {name: future.result() for name, future in futures.items()}
    for name, *_ in add4.DELAYS:
        routed_us, flat_us = figures["routed"][name], figures["flat"][name]
        print(f"{name}: routed {routed_us:.4g} us, flat {flat_us:.4g} us")
        assert abs(routed_us - flat_us) <= TOLERANCE * flat_us, f"{name}: {routed_us:.4g} us against {flat_us:.4g} us"
