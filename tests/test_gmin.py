# gmin sweep parser and choice
import importlib.util
import stat
import sys
from pathlib import Path

import pytest

SWEEP_PY = Path(__file__).resolve().parent.parent / "benches" / "gmin" / "sweep.py"
spec = importlib.util.spec_from_file_location("gmin_sweep", SWEEP_PY)
sweep = importlib.util.module_from_spec(spec)
sys.modules["gmin_sweep"] = sweep
spec.loader.exec_module(sweep)

FLOOR = {"a_low": 140e-18, "a_high": 55e-18}


def runs(deviations):
    """{gmin: leakage} with each state off the floor by the given percent."""
    result = {}
    for gmin, percent in deviations.items():
        low, high = percent if isinstance(percent, tuple) else (percent, percent)
        result[gmin] = {"a_low": FLOOR["a_low"] * (1 + low / 100), "a_high": FLOOR["a_high"] * (1 + high / 100)}
    return result


def test_parse_good_output():
    print("parser: both leakage lines in ngspice's exponent form")
    out = "Note: no compatibility mode\nleak_a_low = 1.4030321029e-16\nleak_a_high = 5.4708044998e-17\n"
    assert sweep.parse_leakage(out) == {"a_low": pytest.approx(1.4030321029e-16, rel=1e-9, abs=0),
                                        "a_high": pytest.approx(5.4708044998e-17, rel=1e-9, abs=0)}


@pytest.mark.parametrize("line, reason", [
    ("leak_a_high = abc", "garbled"),
    ("leak_a_high = ", "garbled"),
    ("leak_a_high 5.47e-17", "garbled"),
    ("leak_a_high = 5.47e-17 W", "garbled"),
    ("leak_a_high = nan", "garbled"),
    ("leak_a_high = -5.47e-17", "not a positive"),
    ("leak_a_high = 0.000000e+00", "not a positive"),
])
def test_parse_garbled_fails(line, reason):
    print(f"parser: {line!r} must fail")
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.parse_leakage(f"leak_a_low = 1.4e-16\n{line}\n")


def test_parse_missing_fails():
    print("parser: a missing state or an empty output must fail")
    with pytest.raises(sweep.SweepError, match="leak_a_high: missing"):
        sweep.parse_leakage("leak_a_low = 1.4e-16\nleak_a_high_floor = 5.4e-17\n")
    with pytest.raises(sweep.SweepError, match="leak_a_low: missing"):
        sweep.parse_leakage("")


def test_parse_repeated_fails():
    print("parser: a state printed twice must fail")
    with pytest.raises(sweep.SweepError, match="printed 2 times"):
        sweep.parse_leakage("leak_a_low = 1.4e-16\nleak_a_low = 1.5e-16\nleak_a_high = 5.4e-17\n")


def test_choice_just_past_limit():
    print("choice: 1.0001 % fails, so the value below it is chosen")
    data = {"ss": runs({1e-17: 1.0001, 2e-18: 0.9999, 1e-18: 0.5, 1e-21: 0.0})}
    assert sweep.choose_gmin(data) == 2e-18
    data = {"ss": runs({1e-17: (0.3, 1.0001), 2e-18: (0.1, 0.9999), 1e-21: 0.0})}
    assert sweep.choose_gmin(data) == 2e-18
    data = {"ss": runs({1e-17: 0.999, 2e-18: 0.5, 1e-21: 0.0})}
    assert sweep.choose_gmin(data) == 1e-17


def test_choice_either_order():
    print("choice: the same value whichever order the runs come in")
    deviations = {1e-15: 175.0, 1e-16: 17.5, 1e-17: 1.8, 2e-18: 0.9, 1e-18: 0.45, 1e-21: 0.0}
    ascending = {"tt": runs(dict(sorted(deviations.items()))), "ss": runs(dict(sorted(deviations.items())))}
    descending = {"ss": runs(dict(sorted(deviations.items(), reverse=True))),
                  "tt": runs(dict(sorted(deviations.items(), reverse=True)))}
    assert sweep.choose_gmin(ascending) == 2e-18
    assert sweep.choose_gmin(descending) == 2e-18


def test_choice_worst_corner_and_state():
    print("choice: the worse corner and the worse state decide, in both orders")
    tt = runs({1e-16: 0.01, 1e-17: 0.001, 1e-18: 0.0001, 1e-21: 0.0})
    ss = runs({1e-16: (0.5, 17.0), 1e-17: (0.2, 1.8), 1e-18: (0.1, 0.5), 1e-21: 0.0})
    assert sweep.choose_gmin({"tt": tt, "ss": ss}) == 1e-18
    assert sweep.choose_gmin({"ss": ss, "tt": tt}) == 1e-18
    swapped = runs({1e-16: (17.0, 0.5), 1e-17: (1.8, 0.2), 1e-18: (0.5, 0.1), 1e-21: 0.0})
    assert sweep.choose_gmin({"tt": tt, "ss": swapped}) == 1e-18


def test_choice_stops_at_first_miss():
    print("choice: a pass above a miss is not chosen")
    data = {"ss": runs({1e-16: 0.9, 1e-17: 1.5, 1e-18: 0.5, 1e-21: 0.0})}
    assert sweep.choose_gmin(data) == 1e-18


def test_choice_deviation_both_signs():
    print("choice: leakage below the floor counts as much as above it")
    data = {"ss": runs({1e-17: -1.5, 1e-18: -0.5, 1e-21: 0.0})}
    assert sweep.choose_gmin(data) == 1e-18


def test_choice_without_floor_fails():
    print("choice: no run at 1e-21 S must fail")
    with pytest.raises(sweep.SweepError, match="no run at the floor"):
        sweep.choose_gmin({"ss": runs({1e-17: 0.5, 1e-18: 0.1})})


def test_choice_uneven_sweep_fails():
    print("choice: corners swept over different values must fail")
    with pytest.raises(sweep.SweepError, match="different gmin values"):
        sweep.choose_gmin({"tt": runs({1e-17: 0.5, 1e-21: 0.0}), "ss": runs({1e-18: 0.5, 1e-21: 0.0})})


def test_choice_missing_state_fails():
    print("choice: a run without both states must fail")
    data = {"ss": runs({1e-17: 0.5, 1e-21: 0.0})}
    del data["ss"][1e-17]["a_high"]
    with pytest.raises(sweep.SweepError, match="states"):
        sweep.choose_gmin(data)


def test_choice_empty_fails():
    print("choice: no corners must fail")
    with pytest.raises(sweep.SweepError, match="no corners"):
        sweep.choose_gmin({})


@pytest.mark.parametrize("options, expected", [
    ('options = "gmin=2e-18"', 2e-18),
    ('options = "reltol=1e-4 gmin=1e-15"', 1e-15),
])
def test_configured_gmin(tmp_path, options, expected):
    print(f"config: {options}")
    config = tmp_path / "c.toml"
    config.write_text(f"[spice]\n{options}\n")
    assert sweep.configured_gmin(config) == expected


@pytest.mark.parametrize("text", [
    '[spice]\noptions = "reltol=1e-4"\n',
    '[spice]\noptions = "gmin=1e-15 gmin=2e-18"\n',
    '[spice]\noptions = "gmin=2e-18x"\n',
    '[spice]\noptions = "gmin=2e-18\n',
    '[spice]\noptions = ["gmin=2e-18"]\n',
    '[spice]\noptions = "mingmin=2e-18"\n',
    "",
])
def test_configured_gmin_bad_fails(tmp_path, text):
    print(f"config: {text!r} must fail")
    config = tmp_path / "c.toml"
    config.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.configured_gmin(config)


def test_configured_gmin_missing_file_fails(tmp_path):
    print("config: a missing file must fail")
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.configured_gmin(tmp_path / "none.toml")


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


@pytest.mark.parametrize("body, reason", [
    ("echo 'leak_a_low = 1.4e-16'\necho 'leak_a_high = 5.5e-17'\nexit 1\n", "exited with 1"),
    ("echo 'Error: no such vector'\necho 'leak_a_low = 1.4e-16'\necho 'leak_a_high = 5.5e-17'\n", "reported an error"),
    ("echo 'leak_a_low = 1.4e-16'\n", "leak_a_high: missing"),
    ("exit 0\n", "missing"),
])
def test_run_one_bad_ngspice_fails(tmp_path, monkeypatch, body, reason):
    print(f"runner: must fail with {reason!r}")
    monkeypatch.setattr(sweep, "model_library", lambda: tmp_path / "models.spice")
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.run_one("ss", 1e-18, tmp_path / "build", ngspice=fake_ngspice(tmp_path, body))


def test_run_one_missing_ngspice_fails(tmp_path, monkeypatch):
    print("runner: a missing ngspice must fail")
    monkeypatch.setattr(sweep, "model_library", lambda: tmp_path / "models.spice")
    with pytest.raises(sweep.SweepError, match="cannot start"):
        sweep.run_one("ss", 1e-18, tmp_path / "build", ngspice=str(tmp_path / "no_ngspice"))


# Leakage that rises by gmin x 0.25 V^2 over a floor of 55 aW, read from the deck
LINEAR_NGSPICE = """\
gmin=$(sed -n 's/^.option gmin=//p' deck.cir)
awk -v g="$gmin" 'BEGIN { printf "leak_a_low = %e\\nleak_a_high = %e\\n", 140e-18 + g * 0.25, 55e-18 + g * 0.25 }'
"""


@pytest.mark.parametrize("configured, status", [("2e-18", 0), ("1e-15", 1), ("1e-18", 1)])
def test_main_compares_with_config(tmp_path, monkeypatch, configured, status):
    print(f"main: sweep picks 2e-18, configuration states {configured}")
    monkeypatch.setattr(sweep, "model_library", lambda: tmp_path / "models.spice")
    monkeypatch.setattr(sweep, "NETLIST", tmp_path / "ul12_inv_1.spice")
    (tmp_path / "ul12_inv_1.spice").write_text("* stand-in\n")
    config = tmp_path / "c.toml"
    config.write_text(f'[spice]\noptions = "gmin={configured}"\n')
    argv = ["--build", str(tmp_path / "build"), "--config", str(config), "-j", "4",
            "--ngspice", fake_ngspice(tmp_path, LINEAR_NGSPICE)]
    assert sweep.main(argv) == status
    assert (tmp_path / "build" / "sweep.csv").is_file()


def test_main_missing_netlist_fails(tmp_path, monkeypatch):
    print("main: no extracted netlist must fail")
    monkeypatch.setattr(sweep, "NETLIST", tmp_path / "none.spice")
    assert sweep.main(["--build", str(tmp_path / "build")]) == 1
