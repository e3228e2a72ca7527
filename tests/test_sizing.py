# Sizing runner's parser and exit check
import importlib.util
import stat
import sys
from pathlib import Path

import pytest

RUN_PY = Path(__file__).resolve().parent.parent / "benches" / "sizing" / "run.py"
spec = importlib.util.spec_from_file_location("sizing_run", RUN_PY)
run = importlib.util.module_from_spec(spec)
sys.modules["sizing_run"] = run
spec.loader.exec_module(run)


def test_good_line():
    print("parser: good 'name = value' line")
    out = "Note: something\nvsw = 0.25\nNote: Simulation executed from .control section\n"
    assert run.parse_results(out, ["vsw"]) == {"vsw": 0.25}


def test_exponent_form():
    print("parser: ngspice exponent form, several names")
    out = ("m_vsw               =  2.653591e-01\n"
           "vsw = 2.653591e-01\n"
           "tplh = 9.941059e-08\n"
           "lo = -2.971100E-11\n")
    res = run.parse_results(out, ["vsw", "tplh", "lo"])
    assert res["vsw"] == pytest.approx(0.2653591, rel=1e-9, abs=0)
    assert res["tplh"] == pytest.approx(9.941059e-08, rel=1e-9, abs=0)
    assert res["lo"] == pytest.approx(-2.9711e-11, rel=1e-9, abs=0)


@pytest.mark.parametrize("line", [
    "vsw = 2.65e-01 targ= 3.1e-08 trig= 1.0e-08",  # extra text after the value
    "vsw = abc",                                   # non-numeric
    "vsw = ",                                      # no value
    "vsw = 2.65e-0x",                              # broken exponent
    "vsw 2.65e-01",                                # no '='
    "vsw = nan",                                   # not a number
])
def test_garbled_line_fails(line):
    print(f"parser: garbled line must fail: {line!r}")
    with pytest.raises(run.BenchError, match="garbled|non-numeric"):
        run.parse_results(f"header\n{line}\n", ["vsw"])


def test_missing_name_fails():
    print("parser: missing name must fail, not read as zero")
    out = "vsw_a = 2.6e-01\nWarning from checkvalid: vector vsw_b is not available\n"
    with pytest.raises(run.BenchError, match="vsw_b: missing"):
        run.parse_results(out, ["vsw_a", "vsw_b"])
    # a longer name does not stand in for a shorter one
    with pytest.raises(run.BenchError, match="vsw: missing"):
        run.parse_results("vsw_a = 0.26\n", ["vsw"])


def test_repeated_name_fails():
    print("parser: a name printed twice must fail")
    with pytest.raises(run.BenchError, match="printed 2 times"):
        run.parse_results("vsw = 0.26\nvsw = 0.27\n", ["vsw"])


def test_nonzero_ngspice_exit_fails(tmp_path, monkeypatch):
    print("runner: a non-zero ngspice exit must fail even with good lines")
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'vsw = 2.5e-01'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    deck = tmp_path / "t.cir"
    deck.write_text("t\n* expect: vsw\n.end\n")
    monkeypatch.setattr(run, "model_library", lambda: tmp_path / "no_models.spice")
    with pytest.raises(run.BenchError, match="exited with 1"):
        run.run_one(deck, "tt", tmp_path / "build", ngspice=str(fake))


def test_options_from_config(tmp_path, monkeypatch):
    print("options: corner.spice carries the [spice] options of the configuration")
    config = tmp_path / "c.toml"
    config.write_text('[spice]\noptions = "gmin=2e-18 reltol=1e-4"\n')
    assert run.spice_options(config) == "gmin=2e-18 reltol=1e-4"
    monkeypatch.setattr(run, "model_library", lambda: tmp_path / "models.spice")
    deck = tmp_path / "t.cir"
    deck.write_text("t\n* expect: vsw\n.end\n")
    folder = run.prepare(deck, "ss", tmp_path / "build", run.spice_options(config))
    assert ".option gmin=2e-18 reltol=1e-4\n" in (folder / "corner.spice").read_text()


@pytest.mark.parametrize("text, reason", [
    ('[spice]\noptions = "reltol=1e-4"\n', "state no gmin"),
    ('[spice]\noptions = "mingmin=1e-15"\n', "state no gmin"),
    ('[spice]\noptions = ["gmin=1e-15"]\n', "state no gmin"),
    ('[spice]\ninit = ["set num_threads=1"]\n', "cannot read"),
    ('[spice]\noptions = "gmin=1e-15\n', "cannot read"),
    ("", "cannot read"),
])
def test_options_without_gmin_fail(tmp_path, text, reason):
    print(f"options: {text!r} must fail")
    config = tmp_path / "c.toml"
    config.write_text(text)
    with pytest.raises(run.BenchError, match=reason):
        run.spice_options(config)


def test_options_missing_config_fails(tmp_path):
    print("options: a missing configuration must fail")
    with pytest.raises(run.BenchError, match="cannot read"):
        run.spice_options(tmp_path / "none.toml")


def test_options_are_printed(capsys):
    print("runner: --options prints the configuration's [spice] options")
    assert run.main(["--options"]) == 0
    printed = capsys.readouterr().out.strip().splitlines()[-1]
    assert printed == run.spice_options() and "gmin=" in printed


def test_printing_options_without_gmin_fails(tmp_path, monkeypatch, capsys):
    print("runner: --options fails on a configuration that states no gmin")
    config = tmp_path / "c.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4"\n')
    monkeypatch.setattr(run, "CONFIG", config)
    assert run.main(["--options"]) == 1
    assert "state no gmin" in capsys.readouterr().err
