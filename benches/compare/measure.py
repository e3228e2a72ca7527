# Comparison bench measurements

import math
import re
from pathlib import Path

SETTLED = 0.02
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class MeasureError(Exception):
    pass


def read_waves(path, stop=None):
    """{vector name: list} from an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    A missing file, a short or unparsed row, a non-finite value or a run that ends before stop fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line is cut short")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: no header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name is repeated in the header")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} holds {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: time runs backwards")
    if stop is not None and columns[0][-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: ends at {columns[0][-1]:.6g} s, before {stop:.6g} s")
    waves = {}
    for name, column in zip(names, columns):
        key = re.sub(r"^i\((\w+)\)$", r"\1#branch", name)
        waves[key] = column
    return waves


def vector(waves, name):
    key = name.lower()
    match = re.match(r"^i\((\w+)\)$", key)
    if match:
        key = f"{match.group(1)}#branch"
    if key not in waves:
        raise MeasureError(f"no vector {name} in the waves")
    return waves[key]


def crossings(time, values, level, rising, start, end):
    """Times in [start, end] where values cross level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 < start or t0 > end:
            continue
        v0, v1 = values[index - 1], values[index]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= at <= end:
                found.append(at)
    return found


def last_crossing(time, values, level, rising, start, end, what):
    found = crossings(time, values, level, rising, start, end)
    if not found:
        raise MeasureError(f"{what} never crosses {level:.4g} V {'rising' if rising else 'falling'} "
                           f"between {start:.6g} and {end:.6g} s")
    return found[-1]


def value_at(time, values, at):
    """Linear interpolation of values at a time within the run."""
    if at < time[0] or at > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:.6g} s is outside the run")
    if at >= time[-1]:
        return values[-1]
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
    return values[-1]


def settle_time(time, values, target, vdd, start, end, what, band=SETTLED):
    """First time after start from which values stay within band*vdd of target up to end.
    A waveform outside the band at end (it settles later, or never) fails."""
    limit = band * vdd
    inside = [index for index in range(len(time)) if start <= time[index] <= end]
    if not inside:
        raise MeasureError(f"{what}: no time point between {start:.6g} and {end:.6g} s")
    if abs(value_at(time, values, end) - target) > limit:
        raise MeasureError(f"{what}: {value_at(time, values, end):.4g} V at {end:.6g} s, "
                           f"not within {band:.0%} of {target:.4g} V")
    outside = [index for index in inside if abs(values[index] - target) > limit]
    if not outside:
        return start

    # Interpolate the entry into the band after the last point outside it
    index = outside[-1]
    edge = target + limit if values[index] > target else target - limit
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return min(max(entry, t0), end)


def delay(time, vin, vout, vdd, in_rising, out_rising, start, end, what):
    """50 % of the input to the output's last 50 % crossing in its final direction."""
    t_in = last_crossing(time, vin, vdd / 2, in_rising, start, end, f"{what} input")
    t_out = last_crossing(time, vout, vdd / 2, out_rising, t_in, end, f"{what} output")
    return t_out - t_in


def transition(time, values, vdd, rising, start, end, what):
    """20 % to 80 % of the last edge in the given direction."""
    low, high = 0.2 * vdd, 0.8 * vdd
    first, second = (low, high) if rising else (high, low)
    t_second = last_crossing(time, values, second, rising, start, end, what)
    t_first = last_crossing(time, values, first, rising, start, t_second, what)
    return t_second - t_first


def charge(time, current, start, end):
    """Charge that a source delivers from the first time point at or after start to the last at or
    before end, by the trapezoid rule on its branch current (negative while the source delivers).
    Between its own time points this is the charge of ngspice's trapezoidal integration, exactly,
    however the current flips sign from step to step; a value between points is never read."""
    inside = [index for index in range(len(time)) if start <= time[index] <= end]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two time points between {start:.6g} and {end:.6g} s")
    first, last = inside[0], inside[-1]
    total = sum((current[index - 1] + current[index]) / 2 * (time[index] - time[index - 1])
                for index in range(first + 1, last + 1))
    return -total, time[last] - time[first]


def energy(time, current, vdd, start, end, rest=0.2):
    """Energy that a supply of vdd delivers between start and end above its static draw, which is
    the mean current over the last share rest of the window, where every node has settled."""
    if end <= start:
        raise MeasureError(f"empty window {start:.6g} to {end:.6g} s")
    total, span = charge(time, current, start, end)
    tail, tail_span = charge(time, current, end - rest * (end - start), end)
    return vdd * (total - tail / tail_span * span)


def slowest(cases):
    """The case with the longest delay; an earlier case wins a tie."""
    if not cases:
        raise MeasureError("no case to pick the slowest from")
    best = cases[0]
    for case in cases[1:]:
        if case["delay"] > best["delay"]:
            best = case
    return best


def printed(log, names):
    """Values of 'name = number' lines of an ngspice log, each exactly once."""
    names = [name.lower() for name in names]
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*([\w()]+)\s*=\s*({NUMBER})\s*$", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def not_settled(log):
    """True where ngspice fell back to its transient search for the operating point."""
    return "Transient op started" in log


def run_failed(log):
    """True where an ngspice log reports an error or an aborted analysis."""
    return any(line.lstrip().lower().startswith("error") or "aborted" in line.lower() for line in log.splitlines())
