# Generators and their guard

import importlib.util
import re
from pathlib import Path

import pytest

from ulring import access, build, cells, rules
from ulring.tech import Template

from cases import broken_cell

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches" / "sizing" / "run.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)
device_lines = sizing.device_lines


def test_broken_cell_is_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ul12_inv_1_broken", broken_cell.build)
    with pytest.raises(rules.RuleViolations, match="li.3"):
        build.views(tmp_path, ["ul12_inv_1_broken"])
    print(f"  refused, and wrote {sorted(path.name for path in tmp_path.rglob('*') if path.is_file())}")
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.mag"))


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_cell_keeps_the_rule_table(name):
    cell = cells.build(name)
    print(f"  {name}: {len(cell.rects)} rects, {len(cell.devices)} devices")
    assert rules.check(cell, rules.load()) == []


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_cell_fits_the_template(name):
    template = Template()
    cell = cells.build(name, template)
    assert cell.height == template.height and cell.width % template.site_width == 0
    for label in cell.labels:
        if label.layer == "li1":
            column = (label.x - template.x_offset) / template.x_pitch
            row = (label.y - template.y_offset) / template.y_pitch
            print(f"  {name}: pin {label.text} on track ({column:g}, {row:g})")
            assert column == int(column) and row == int(row)
    for device in cell.devices:
        assert device.width >= template.min_width and device.length == template.gate_length


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_schematic_agrees_with_the_generator(name):
    cell = cells.build(name)
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert ports, f"cells/{name}.spice has no .subckt {name}"
    print(f"  {name}: {ports[1]}")
    assert ports[1].split() == cell.ports()
    assert merged(drawn_devices(cell)) == merged(schematic_devices(text))


def drawn_devices(cell):
    return [(device.model, device.gate, frozenset((device.drain, device.source)), device.width) for device in cell.devices]


def schematic_devices(text):
    """Model, gate, drain and source, and width in nm of every finger, m of them for a line with m."""
    found = []
    for name, drain, gate, source, model, width, fingers in device_lines(text):
        found += [(model, gate, frozenset((drain, source)), width)] * fingers
    return found


@pytest.mark.parametrize("line, fingers", [
    ("XN5 COUT h_n A VNB nfet w=1.20 l=0.15 m=3", [1200] * 3),
    ("XN4 h_n h VGND VNB nfet w=1.20 l=0.15", [1200]),
    ("XN6 COUT h CIN VNB nfet m=4 l=0.15 w=1.2", [1200] * 4),
])
def test_schematic_fingers_follow_m(line, fingers):
    found = schematic_devices(line)
    print(f"  {line}: {[device[3] for device in found]}")
    assert [device[3] for device in found] == fingers


@pytest.mark.parametrize("line", [
    "XN5 COUT h_n A VNB nfet w=1.20 l=0.15 m=three",
    "XN5 COUT h_n A VNB nfet w=1.20 l=0.15 m=0",
    "XN5 COUT h_n A VNB nfet w=1.20 l=0.15 m=2.5",
    "XN5 COUT h_n A VNB nfet l=0.15 m=3",
])
def test_garbled_device_line_is_refused(line):
    print(f"  {line}")
    with pytest.raises(sizing.BenchError, match="device line"):
        schematic_devices(line)


def merged(devices):
    """Widths of parallel devices added up, as netgen merges them."""
    total = {}
    for model, gate, ends, width in devices:
        total[(model, gate, ends)] = total.get((model, gate, ends), 0) + width
    return total


def test_diode_abstract():
    from ulring import lef
    from ulring.tech import layers
    cell = cells.build("ul12_diode_1")
    text = lef.macro_text(cell, Template(), layers())
    print("  " + "\n  ".join(line for line in text.splitlines() if "CLASS" in line or "ANTENNA" in line))
    assert "CLASS CORE ANTENNACELL ;" in text

    # 0.63 um x 0.64 um of n+ diffusion
    assert "ANTENNADIFFAREA 0.403200 ;" in text


def test_longer_gate_builds_clean_or_names_the_cell(tmp_path):
    text = (ROOT / "tech" / "ul12_template.toml").read_text()
    assert "\nlength = 0.15\n" in text
    path = tmp_path / "template.toml"
    path.write_text(text.replace("\nlength = 0.15\n", "\nlength = 0.18\n"))
    template, table = Template(path), rules.load()
    built = []
    for name in cells.CELLS:
        try:
            cell = cells.build(name, template)
            rules.ensure_clean(cell, table)
            access.check(cell, template, table)
        except (cells.CellError, rules.RuleViolations, access.AccessError) as error:
            print(f"  L = 0.18 um, {name} refused: {error}")
            assert name in str(error) and re.search(r"\d\.\d+ um", str(error))
            assert "does not cover its pin box" not in str(error)
            continue
        print(f"  L = 0.18 um, {name} builds clean")
        assert all(device.length == 180 for device in cell.devices)
        built.append(name)
    assert "ul12_inv_1" in built


@pytest.mark.parametrize("gap, refused", [(135, False), (130, True)])
def test_diffusion_keeps_half_its_spacing_from_the_sides(gap, refused):
    cell = cells.frame(Template(), "edge_case", 2)
    cell.add("diff", gap, 400, 600, 800, "Y")
    print(f"  diffusion {gap} nm from the left side")
    if refused:
        with pytest.raises(cells.CellError, match=r"edge_case: diff of Y at x = 0.13 to 0.6 um lies 0.13 um from a side of the 0.92 um cell, less than 0.135 um"):
            cells.check_edges(cell)
    else:
        assert cells.check_edges(cell) is cell


@pytest.mark.parametrize("first, second", [("A", "Y"), ("Y", "A")])
@pytest.mark.parametrize("gap, refused", [(0, True), (5, False)])
def test_two_nets_touching_are_refused(first, second, gap, refused):
    cell = cells.frame(Template(), "short_case", 2)
    cell.add("li1", 200, 600, 370, 1000, first)
    cell.add("li1", 370 + gap, 600, 540 + gap, 1000, second)
    print(f"  li1 of {first} and {second} {gap} nm apart")
    if refused:
        with pytest.raises(cells.CellError, match=f"short_case: li1 of {first} touches li1 of {second} at x = 0.37 um, y = 0.6 um"):
            cells.finish(cell)
    else:
        assert cells.finish(cell) is cell


@pytest.mark.parametrize("short, wide_first", [(0, True), (5, True), (0, False), (5, False)])
def test_diffusion_step_needs_its_gap(short, wide_first):
    template = Template()
    cell = cells.frame(template, "step_case", 5)
    gap = cells.jog_gap() - short
    gaps = {2: gap} if wide_first else {1: gap}
    spans = cells.slots(cells.sizes().first_contact, 5, template.gate_length, gaps)
    row = cells.Row(cell, template, "p", spans, 420)
    print(f"  {'wide then narrow' if wide_first else 'narrow then wide'} gate, {gap} nm of extra room")
    widths = {1: 1100} if wide_first else {3: 1100}
    if short:
        with pytest.raises(cells.CellError, match=r"step_case: the diffusion of slot 2 steps from 1.1 um to 0.42 um wide"):
            row.draw(0, 4, ["VPWR", None, "Y", None, "VPWR"], {1: "A", 3: "B"}, widths=widths)
    else:
        row.draw(0, 4, ["VPWR", None, "Y", None, "VPWR"], {1: "A", 3: "B"}, widths=widths)
        for index, net in ((1, "A"), (3, "B")):
            cells.gate(cell, spans[index], row.y0, row.y1, net)
        assert rules.check(cell, rules.load()) == []
        assert sorted(device.width for device in cell.devices) == [420, 1100]


# ul12_muxfa_1 fingers

MUXFA = "ul12_muxfa_1"


def test_muxfa_fingers_add_up_to_the_schematic():
    text = (ROOT / "cells" / f"{MUXFA}.spice").read_text()
    written = {name: (model, gate, frozenset((drain, source)), width, fingers)
               for name, drain, gate, source, model, width, fingers in device_lines(text)}
    assert len(written) == 19 and set(written) == set(cells.WIDTHS[MUXFA])
    drawn = drawn_devices(cells.build(MUXFA))
    for name, (model, gate, ends, width, fingers) in sorted(written.items()):
        found = [one[3] for one in drawn if one[:3] == (model, gate, ends)]
        print(f"  {name}: {' + '.join(str(one) for one in found)} nm, schematic {fingers} x {width} nm")
        assert found == [width] * fingers
        assert cells.WIDTHS[MUXFA][name] == (width * fingers, fingers)
    assert len(drawn) == sum(count for _, count in cells.WIDTHS[MUXFA].values()) == 26


@pytest.mark.parametrize("device, entry, refused", [
    ("XN4", (1220, 1), None),
    ("XN4", (1225, 1), r"ul12_muxfa_1: a 1225 nm nfet does not fit below 1560 nm"),
    ("XN5", (3660, 3), None),
    ("XN5", (3675, 3), r"ul12_muxfa_1: a 1225 nm nfet does not fit below 1560 nm"),
    ("XP3", (1555, 1), r"ul12_muxfa_1: a 1555 nm pfet does not fit above 2190 nm"),
    ("XN6", (4800, 0), r"ul12_muxfa_1: XN6 of 4.8 um does not split into 0 fingers"),
    ("XN7", (3610, 3), r"ul12_muxfa_1: XN7 of 3.61 um does not split into 3 fingers"),
    ("XN7", (2406, 2), r"ul12_muxfa_1: XN7 of 2.406 um does not split into 2 fingers on the 5 nm grid"),
    ("XN6", (3600, 3), r"ul12_muxfa_1: the slot map needs .* not 3, 3 and 3"),
    ("XN5", (4800, 4), r"ul12_muxfa_1: the slot map needs .* not 4, 4 and 3"),
    ("XN10", (2400, 2), r"ul12_muxfa_1: XN4 and XN10 carry XP3 and XP7 on one finger each, not 1 and 2"),
    ("XN8", (1025, 1), None),
    ("XN8", (1030, 1), r"ul12_muxfa_1: XN8 of 1.03 um ends its poly at 1.5 um, within 0.21 um of XP4's poly contact"),
])
def test_muxfa_finger_over_its_room_is_refused(monkeypatch, device, entry, refused):
    monkeypatch.setitem(cells.WIDTHS, MUXFA, {**cells.WIDTHS[MUXFA], device: entry})
    print(f"  {device} = {entry}")
    if refused:
        with pytest.raises(cells.CellError, match=refused) as error:
            cells.build(MUXFA)
        print(f"  refused: {error.value}")
    else:
        cell = cells.build(MUXFA)
        assert rules.check(cell, rules.load()) == []


@pytest.mark.parametrize("fingers", [5, 7])
def test_muxfa_takes_more_carry_fingers(monkeypatch, fingers):
    monkeypatch.setitem(cells.WIDTHS, MUXFA, {**cells.WIDTHS[MUXFA], "XN5": (1200 * fingers, fingers), "XN7": (1200 * fingers, fingers)})
    cell = cells.build(MUXFA)
    print(f"  XN5 and XN7 of {fingers} fingers: {cell.width / 1000:g} um, {len(cell.devices)} devices")
    assert rules.check(cell, rules.load()) == []
    access.check(cell, Template(), rules.load())
    assert len(cell.devices) == 26 + 2 * (fingers - 3)


@pytest.mark.parametrize("first, second", [(840, 1200), (1200, 840)])
def test_muxfa_steps_toward_the_narrower_gate(monkeypatch, first, second):
    monkeypatch.setitem(cells.WIDTHS, MUXFA, {**cells.WIDTHS[MUXFA], "XN9": (first, 1), "XN7": (3 * second, 3)})
    cell = cells.build(MUXFA)
    print(f"  XN9 {first} nm, XN7 3 x {second} nm: {len(cell.rects)} rects")
    assert rules.check(cell, rules.load()) == []
    template = Template()
    access.check(cell, template, rules.load())


def test_lifted_contacts_keep_clear_of_a_floor():
    template = Template()
    cell = cells.frame(template, "lift_case", 3)
    spans = cells.slots(cells.sizes().first_contact, 3, template.gate_length)
    row = cells.Row(cell, template, "n", spans, 1200)
    row.draw(0, 2, ["VGND", None, "Y"], {1: "A"}, bare=(2,))
    row.contacts(2, "Y", low=595)
    print(f"  strap {row.strap_of(2)}, licons at {row.cuts[2]}")
    assert row.strap_of(2)[0] >= 595 and len(row.cuts[2]) == 2
    with pytest.raises(cells.CellError, match=r"lift_case: slot 2 has no room for a licon above 1.4 um"):
        row.contacts(2, "Y", low=1400)


@pytest.mark.parametrize("low, high", [(200, 1500), (900, 1000)])
def test_reach_only_stretches_a_strap(low, high):
    template = Template()
    cell = cells.frame(template, "reach_case", 3)
    spans = cells.slots(cells.sizes().first_contact, 3, template.gate_length)
    row = cells.Row(cell, template, "n", spans, 1200)
    row.draw(0, 2, ["VGND", None, "Y"], {1: "A"})
    strap = row.strap_of(2)
    row.reach(2, "Y", low, high)
    added = cell.on("li1")[-1]
    print(f"  strap {strap}, asked {low}..{high}, drawn {added.y0}..{added.y1}")
    assert (added.y0, added.y1) == (min(low, strap[0]), max(high, strap[1]))


def test_gate_bar_needs_room_below_the_row():
    from types import SimpleNamespace
    cell = cells.frame(Template(), "bar_case", 2)
    cells.gate_bar(cell, Template(), (100, 250), (500, 650), "A")
    bar = cell.on("poly")[-1]
    print(f"  bar at y {bar.y0}..{bar.y1}")
    assert (bar.y0, bar.y1) == (105, 265)
    with pytest.raises(cells.CellError, match=r"bar_case: a poly bar below the nfet row has 0.12 um, less than poly.1a"):
        cells.gate_bar(cell, SimpleNamespace(nfet_bottom=300), (100, 250), (500, 650), "A")


@pytest.mark.parametrize("x, column", [(500, 1), (1380, 2), (1400, 3)])
def test_pin_goes_to_the_nearest_covered_crossing(x, column):
    template = Template()
    cell = cells.frame(template, "pin_case", 5)
    cell.add("li1", 600, 400, 1700, 1300, "A")
    cells.pin_near(cell, template, "A", x, 2, "INPUT")
    label = cell.labels[-1]
    print(f"  asked x = {x} nm, pin at ({label.x}, {label.y})")
    assert (label.x, label.y) == (template.track_x(column), template.track_y(2))
    with pytest.raises(cells.CellError, match=r"pin_case: the li1 of A covers no crossing of track 5 at y = 1.87 um"):
        cells.pin_near(cell, template, "A", x, 5, "INPUT")


@pytest.mark.parametrize("side, short, refused", [("left", 0, False), ("left", 5, True), ("right", 0, False), ("right", 5, True)])
def test_strap_that_touches_its_track_column_is_widened(side, short, refused):
    template = Template()
    cell = cells.frame(template, "strap_case", 3)
    contact = cells.sizes().contact
    box = cells.track_box(template, 1, 0)
    if side == "left":
        span = (box[0] - short - contact, box[0] - short)
    else:
        span = (box[2] + short, box[2] + short + contact)
    print(f"  strap at x = {span[0]}..{span[1]} nm, track column 1 at {box[0]}..{box[2]} nm")
    if refused:
        with pytest.raises(cells.CellError, match=rf"strap_case: the Y strap at x = {span[0] / 1000:g} um misses track column 1 at {template.track_x(1) / 1000:g} um"):
            cells.track_strap(cell, template, "Y", span, 400, 1300, 1)
    else:
        cells.track_strap(cell, template, "Y", span, 400, 1300, 1)
        added = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.of_net("Y", "li1")]
        assert added == [(span[0], 400, span[1], 1300), (box[0], 400, box[2], 1300)]
