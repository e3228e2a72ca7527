# OpenSTA timing of the comparison bench's carry chain

import re
import subprocess
from pathlib import Path

import decks

ROOT = Path(__file__).resolve().parent.parent.parent


class StaError(Exception):
    pass


def chain_verilog(adder, inverter):
    """The bench's chain as a netlist: an inverter launch, adders COUT to CIN, each SUM into an inverter.
    Every carry is a port, so that a report can end at it; a port adds no load."""
    carries = [f"c{stage}" for stage in range(1, decks.STAGES + 1)]
    lines = [f"// {decks.STAGES}-stage carry chain of {adder}, as in benches/compare/decks.py chain_deck",
             f"module chain (launch, a, b, {', '.join(carries)});",
             "  input launch, a, b;", f"  output {', '.join(carries)};",
             "  wire c0;", f"  wire {', '.join(f's{stage}, l{stage}' for stage in range(1, decks.STAGES + 1))};",
             f"  {inverter} launch_inv (.A(launch), .Y(c0));"]
    for stage in range(1, decks.STAGES + 1):
        lines.append(f"  {adder} fa{stage} (.A(a), .B(b), .CIN(c{stage - 1}), .COUT(c{stage}), .SUM(s{stage}));")
        lines.append(f"  {inverter} load{stage} (.A(s{stage}), .Y(l{stage}));")
    return "\n".join(lines + ["endmodule", ""])


def script(liberty, verilog, ramp_ns, assignment):
    """OpenSTA commands that report the arrival of a rising and a falling carry at each tap."""
    a, b = decks.ASSIGNMENTS[assignment]
    lines = [f"read_liberty {liberty}", f"read_verilog {verilog}", "link_design chain",
             "create_clock -name launch_clock -period 1e12",
             "set_input_delay 0 -clock launch_clock [get_ports launch]",
             f"set_input_transition {ramp_ns:.6g} [get_ports launch]",
             f"set_case_analysis {a} [get_ports a]", f"set_case_analysis {b} [get_ports b]"]
    for stage in decks.TAPS:
        for edge in ("rise", "fall"):
            lines.append(f'puts "tap c{stage} {edge}"')
            lines.append(f"report_checks -unconstrained -{edge}_to [get_ports c{stage}] -format full -digits 6")
    return "\n".join(lines + ["exit", ""])


def arrivals(report):
    """{(stage, edge): arrival in ns} from the report; a tap without exactly one arrival fails."""
    found = {}
    for block in re.split(r"^tap ", report, flags=re.M)[1:]:
        head = re.match(r"c(\d+) (rise|fall)\n", block)
        if not head:
            raise StaError(f"cannot read the tap line {block.splitlines()[0]!r}")
        key = (int(head.group(1)), head.group(2))
        values = re.findall(r"^\s*(\S+)\s+data arrival time\s*$", block, flags=re.M)
        if len(values) != 1:
            raise StaError(f"tap c{key[0]} {key[1]}: {len(values)} arrival times in the report")
        if key[0] not in decks.TAPS or key in found:
            raise StaError(f"tap c{key[0]} {key[1]} is not a tap or is reported twice")
        try:
            found[key] = float(values[0])
        except ValueError:
            raise StaError(f"tap c{key[0]} {key[1]}: arrival {values[0]!r} is not a number") from None
    missing = [(stage, edge) for stage in decks.TAPS for edge in ("rise", "fall") if (stage, edge) not in found]
    if missing:
        raise StaError(f"no arrival for {missing}")
    return found


def time_chain(adder, inverter, liberty, ramp_ns, assignment, folder):
    """Arrivals in seconds at each tap from OpenSTA on the Liberty file."""
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "chain.v"
    verilog.write_text(chain_verilog(adder, inverter))
    tcl = folder / f"chain_{assignment}.tcl"
    tcl.write_text(script(Path(liberty).resolve(), verilog, ramp_ns, assignment))
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                             timeout=300)
    except FileNotFoundError:
        raise StaError("sta (OpenSTA) is not on PATH") from None
    (folder / f"chain_{assignment}.log").write_text(run.stdout + run.stderr)
    if run.returncode or "Error" in run.stdout + run.stderr:
        raise StaError(f"sta failed; see {folder / f'chain_{assignment}.log'}")
    return {key: value * 1e-9 for key, value in arrivals(run.stdout).items()}
