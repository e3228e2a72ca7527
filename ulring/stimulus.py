# Stepped PWL sources


def level_source(name, levels, phase, ramp):
    """A PWL source on node name that holds each phase's level (0 or 1, of vdd) and ramps at the phase's start."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * phase
            points.append(f"{start:.12g} {{{levels[index - 1]}*vdd}}")
            points.append(f"{start + ramp:.12g} {{{levels[index]}*vdd}}")
    if len(points) == 1:
        return f"V{name} {name} 0 {{{levels[0]}*vdd}}"
    return f"V{name} {name} 0 pwl({' '.join(points)})"
