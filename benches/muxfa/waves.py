# ul12_muxfa_1 waveform verdicts

import math
from pathlib import Path

import numpy as np

VDD = 0.5
RESTORE_MARGIN = 0.030
FIGHT_MARGIN = 0.0
SETTLE_BAND = 0.10


class WaveError(Exception):
    pass


def read_wrdata(path, columns, scale_end=None):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise WaveError(f"{path}: empty")

    # Check the header
    header = lines[0].split()
    missing = [name for name in columns if name.lower() not in [word.lower() for word in header]]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")

    # Read every row whole
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}: line {number} has {len(words)} values, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveError(f"{path}: line {number} is not numeric ({line.strip()!r})") from error
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")

    # A run that stopped early ends short of its scale
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveError(f"{path}: scale does not rise")
    if scale_end is not None and not math.isclose(scale[-1], scale_end, rel_tol=1e-6, abs_tol=1e-12):
        raise WaveError(f"{path}: scale ends at {scale[-1]:g}, not {scale_end:g} (truncated)")

    index = {word.lower(): column for column, word in enumerate(header)}
    return {"scale": scale} | {name: table[:, index[name.lower()]] for name in columns}


def crossings(x, y, level=0.0):
    """Every x where y passes level, by linear interpolation, with +1 rising and -1 falling."""
    found = []
    d = np.asarray(y) - level
    for i in range(len(d) - 1):
        if d[i] == 0.0:
            if i > 0 and d[i - 1] * d[i + 1] < 0:
                found.append((float(x[i]), 1 if d[i + 1] > 0 else -1))
            continue
        if d[i] * d[i + 1] < 0 or (d[i + 1] == 0.0 and i + 1 == len(d) - 1):
            fraction = d[i] / (d[i] - d[i + 1])
            found.append((float(x[i] + fraction * (x[i + 1] - x[i])), 1 if d[i + 1] > d[i] else -1))
    return found


def interpolate(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise WaveError(f"{at:g} lies outside the sweep")
    return float(np.interp(at, x, y))


def switching_point(vin, vout):
    """The input at which an inverter's output equals its input."""
    found = crossings(vin, np.asarray(vout) - np.asarray(vin))
    if len(found) != 1 or found[0][1] != -1:
        raise WaveError(f"inverter output meets its input {len(found)} times")
    return found[0][0]


def free_level(v, force, from_above):
    """The stable level that a free node reaches from the rail above or from 0 V below.

    The forcing current rises through zero at every stable level. A load that
    changes state during the sweep can add more crossings, so take the first
    stable level that the node meets on its way.
    """
    stable = [x for x, direction in crossings(v, force) if direction == 1]
    if not stable:
        raise WaveError("forcing current never rises through zero, so the node has no stable level")
    return max(stable) if from_above else min(stable)


def fight(v, vout, pass_current, keeper_current, force):
    """Falling fight: level, margin below the switching point and pass to keeper current there."""
    switch = switching_point(v, vout)
    level = free_level(v, force, from_above=True)
    keeper = interpolate(v, keeper_current, switch)
    if keeper <= 0:
        raise WaveError(f"keeper current {keeper:g} A at the switching point")
    ratio = interpolate(v, pass_current, switch) / keeper
    margin = switch - level
    return {"switch": switch, "level": level, "margin": margin, "ratio": ratio, "holds": margin > FIGHT_MARGIN}


def restore(v, vout, force):
    """Rising restore: delivered level and its margin above the switching point."""
    switch = switching_point(v, vout)
    level = free_level(v, force, from_above=False)
    margin = level - switch
    return {"switch": switch, "level": level, "margin": margin, "holds": margin >= RESTORE_MARGIN - 1e-12}


def edge_time(time, wave, rising, start, end, level=VDD / 2):
    """The last crossing of level in the given direction within (start, end]."""
    want = 1 if rising else -1
    hits = [t for t, direction in crossings(time, wave, level) if direction == want and start < t <= end]
    if not hits:
        raise WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V between {start:g} s and {end:g} s")
    return hits[-1]


def settle_time(time, wave, rising, start, end):
    """When the wave enters the band next to its rail for good, within (start, end]."""
    band = VDD * (1 - SETTLE_BAND) if rising else VDD * SETTLE_BAND
    inside = (wave >= band) if rising else (wave <= band)
    window = (time > start) & (time <= end)
    if not np.any(window):
        raise WaveError(f"no samples between {start:g} s and {end:g} s")
    last = np.nonzero(window)[0][-1]
    if not inside[last]:
        raise WaveError(f"{wave[last]:.4f} V at {time[last]:g} s, outside the {SETTLE_BAND:.0%} band (window too short or chain stalled)")
    outside = np.nonzero(window & ~inside)[0]
    if len(outside) == 0:
        raise WaveError(f"already inside the {SETTLE_BAND:.0%} band at {start:g} s, so no edge was seen")
    i = outside[-1]
    fraction = (band - wave[i]) / (wave[i + 1] - wave[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def chain_edge(time, launch_input, input_rises, first_cin, stages, rising, start, end):
    """Settle time of the last stage from the launch edge and the 50 % delay of every stage."""
    launch_time = edge_time(time, launch_input, input_rises, start, end)
    crossing = [edge_time(time, first_cin, rising, start, end)]
    for wave in stages:
        crossing.append(edge_time(time, wave, rising, start, end))
    delays = [later - earlier for earlier, later in zip(crossing, crossing[1:])]
    settle = settle_time(time, stages[-1], rising, start, end) - launch_time
    return {"settle": settle, "delays": delays, "slowest": slowest_stage(delays), "driver_delay": crossing[0] - launch_time}


def slowest_stage(delays):
    """Stage number (from 1) of the longest delay; the first of equals."""
    if not delays:
        raise WaveError("no stage delays")
    return max(range(len(delays)), key=lambda k: (delays[k], -k)) + 1


# Cases of the single-multiplexer benches: on device, off device
MUX_CASES = {
    "xor_b": ("XN2", "XN3"), "xor_bn": ("XN3", "XN2"),
    "carry_cin": ("XN6", "XN5"), "carry_a": ("XN5", "XN6"),
    "sum_cin": ("XN8", "XN9"), "sum_coutn": ("XN9", "XN8"),
}
STAGES = 16


def _columns(case):
    return [f"v(yn_{case})", f"i(vpass_{case})", f"i(vkeep_{case})", f"i(vforce_{case})"]


def mux_table(path):
    """The sweep and every multiplexer case's columns of a fight or restore run."""
    return read_wrdata(path, ["v(sweep)"] + [name for case in MUX_CASES for name in _columns(case)], scale_end=VDD)


def fight_cases(path):
    table = mux_table(path)
    found = []
    for case, (on, _) in MUX_CASES.items():
        vout, pass_current, keeper_current, force = (table[name] for name in _columns(case))
        result = fight(table["v(sweep)"], vout, pass_current, keeper_current, force)
        result |= {"rule": "fight", "case": case,
                   "text": f"{on} pulls to {result['level'] * 1e3:6.1f} mV, switch {result['switch'] * 1e3:6.1f} mV, "
                           f"margin {result['margin'] * 1e3:6.1f} mV, pass/keeper {result['ratio']:.3g}"}
        found.append(result)
    return found


def restore_cases(path):
    table = mux_table(path)
    found = []
    for case, (on, off) in MUX_CASES.items():
        vout, _, _, force = (table[name] for name in _columns(case))
        result = restore(table["v(sweep)"], vout, force)
        result |= {"rule": "restore", "case": case,
                   "text": f"{on} against {off} gives {result['level'] * 1e3:6.1f} mV, switch {result['switch'] * 1e3:6.1f} mV, "
                           f"margin {result['margin'] * 1e3:6.1f} mV"}
        found.append(result)
    return found


def cascade_cases(path):
    table = read_wrdata(path, ["v(sweep)", "v(inv_out)", "i(vforce_cin)", "i(vforce_a)", "i(vforce_chain)"], scale_end=VDD)
    found = []
    for case, device, loads in (("cin", "XN6", "three"), ("a", "XN5", "three"), ("chain", "XN6", "fifteen")):
        result = restore(table["v(sweep)"], table["v(inv_out)"], table[f"i(vforce_{case})"])
        result |= {"rule": "cascade", "case": f"carry_{case}",
                   "text": f"{device} loaded by {loads} adders gives {result['level'] * 1e3:6.1f} mV, "
                           f"switch {result['switch'] * 1e3:6.1f} mV, margin {result['margin'] * 1e3:6.1f} mV"}
        found.append(result)
    return found


def hand_ratio(path, pass_width, keeper_width):
    """XN5 against XP4 from the currents of 1 um devices, scaled by width, at the switching point of XN7 and XP5."""
    if pass_width <= 0 or keeper_width <= 0:
        raise WaveError(f"widths {pass_width:g} um and {keeper_width:g} um are not both positive")
    table = read_wrdata(path, ["v(sweep)", "v(inv_out)", "i(vpass)", "i(vkeep)"], scale_end=VDD)
    v = table["v(sweep)"]
    switch = switching_point(v, table["v(inv_out)"])
    pass_current = interpolate(v, table["i(vpass)"], switch) * pass_width
    keeper_current = interpolate(v, table["i(vkeep)"], switch) * keeper_width
    if pass_current <= 0 or keeper_current <= 0:
        raise WaveError(f"device currents {pass_current:g} A and {keeper_current:g} A are not both positive")
    ratio = pass_current / keeper_current
    return [{"rule": "hand", "case": "carry_a", "holds": True, "switch": switch, "pass_current": pass_current,
             "keeper_current": keeper_current, "ratio": ratio,
             "text": f"XN5 {pass_current * 1e9:.4g} nA, XP4 {keeper_current * 1e9:.4g} nA at {switch * 1e3:.1f} mV "
                     f"from 1 um devices, ratio {ratio:.4g}"}]


def chain_cases(path, phase, input_rises_with_cin):
    """The fall and rise of a chain run whose CIN rises at the start, falls at phase and rises at 2 phase."""
    names = ["v(in)", "v(cin1)"] + [f"v(cin{k})" for k in range(2, STAGES + 2)]
    table = read_wrdata(path, names, scale_end=3 * phase)
    time = table["scale"]
    stages = [table[f"v(cin{k})"] for k in range(2, STAGES + 2)]

    # The operating point may leave any stage high or low, so the first rise only sets the chain
    before_fall = np.nonzero(time <= phase)[0][-1]
    low = [k for k in range(1, STAGES + 2) if table[f"v(cin{k})"][before_fall] < VDD * (1 - SETTLE_BAND)]
    found = [{"rule": "chain", "case": "set high", "holds": not low,
              "text": "every CIN is high before the fall" if not low else f"CIN of stage {low[0]} is low before the fall"}]

    # Measured fall and rise
    for case, rising, start, end in (("fall", False, phase, 2 * phase), ("rise", True, 2 * phase, 3 * phase)):
        input_rises = rising == input_rises_with_cin
        try:
            result = chain_edge(time, table["v(in)"], input_rises, table["v(cin1)"], stages, rising, start, end)
        except WaveError as error:
            found.append({"rule": "chain", "case": case, "holds": False, "text": str(error)})
            continue
        result |= {"rule": "chain", "case": case, "holds": True,
                   "text": f"stage {STAGES} settles {result['settle'] * 1e6:.4g} us after the launch, "
                           f"slowest stage {result['slowest']} ({result['delays'][result['slowest'] - 1] * 1e6:.3g} us)"}
        found.append(result)
    return found
