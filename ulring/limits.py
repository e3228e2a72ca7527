# Design-rule limits of the Liberty files against the library's own pins

import argparse
import sys

from . import liberty

CAP = 1e-15
TIME = 1e-9

# Wire allowed on top of the largest input capacitance
WIRE = 10e-15


def _number(group, name):
    try:
        return float(group.attributes[name])
    except KeyError:
        return None
    except ValueError:
        raise liberty.LibertyError(f"line {group.line}: {name} of {group.arguments} is not a number") from None


def _tables(pin):
    for timing in pin.find("timing"):
        for table in timing.groups:
            if "values" in table.complex:
                yield table


def figures(library):
    """Every pin, and the library's largest input capacitance and slowest
    output transition at max_capacitance."""
    pins, largest_cap, slowest = [], 0.0, 0.0
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            direction = pin.attributes.get("direction")
            pins.append((f"{cell.arguments[0]}/{pin.arguments[0]}", direction, cell, pin))
            if direction == "input":
                for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    value = _number(pin, name)
                    if value is not None:
                        largest_cap = max(largest_cap, value * CAP)
            limit = _number(pin, "max_capacitance")
            for table in _tables(pin):
                if table.name.endswith("_transition") and limit in table.axes[1]:
                    column = table.axes[1].index(limit)
                    slowest = max(slowest, max(row[column] for row in table.value("values")) * TIME)
    return pins, largest_cap, slowest


def _timed_inputs(cell):
    """Inputs that some output's timing names, with the top slew of each of their tables."""
    found = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            for table in timing.groups:
                if "values" in table.complex:
                    found.setdefault(related, set()).add(table.axes[0][-1])
    return found


def _listed(values):
    return ", ".join(f"{value:g}" for value in sorted(values))


def check(source):
    """Problems with max_transition and max_capacitance in one Liberty file."""
    pins, largest_cap, slowest = figures(liberty.read(source))
    if slowest == 0:
        raise liberty.LibertyError("no output transition table reaches its max_capacitance")
    problems = []
    for label, direction, cell, pin in pins:
        name = pin.arguments[0]
        if direction == "input":
            tops = _timed_inputs(cell).get(name)
            if not tops:
                continue
            limit = _number(pin, "max_transition")
            if limit is None:
                problems.append(f"{label} has no max_transition")
                continue
            if limit not in tops or len(tops) != 1:
                problems.append(f"{label} max_transition {limit:g} ns is not the top of its slew grid ({_listed(tops)} ns)")
            if limit * TIME < slowest:
                problems.append(f"{label} max_transition {limit:g} ns is below the slowest output transition "
                                f"{slowest / TIME:g} ns at max_capacitance")
        elif direction == "output":
            tables = list(_tables(pin))
            if not tables:
                continue
            limit = _number(pin, "max_capacitance")
            if limit is None:
                problems.append(f"{label} has no max_capacitance")
                continue
            tops = {table.axes[1][-1] for table in tables}
            if tops != {limit}:
                problems.append(f"{label} max_capacitance {limit:g} fF is not the top of its load grid ({_listed(tops)} fF)")
            if limit * CAP < largest_cap + WIRE:
                problems.append(f"{label} max_capacitance {limit:g} fF is below the largest input capacitance "
                                f"{largest_cap / CAP:g} fF plus {WIRE / CAP:g} fF")
    return problems, largest_cap, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulring.limits")
    parser.add_argument("liberty", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.liberty:
            problems, largest_cap, slowest = check(path)
            print(f"limits: {path}: largest input {largest_cap / CAP:.4g} fF, "
                  f"slowest transition at max_capacitance {slowest / TIME:.4g} ns")
            for line in problems:
                print(f"limits: {line}")
            if problems:
                print(f"limits: FAILED: {len(problems)} pins miss", file=sys.stderr)
                return 1
    except liberty.LibertyError as error:
        print(f"limits: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
