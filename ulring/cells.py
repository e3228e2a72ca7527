# ul12 cell generators

from dataclasses import dataclass
from functools import cache

from . import rules
from .geometry import GRID, Cell, Device
from .tech import Template

TAP_LOW = 580
TAP_LENGTH = 420
DIODE_LVTN = 180


class CellError(ValueError):
    pass


def up(value):
    return value + (-value) % GRID


@dataclass(frozen=True)
class Sizes:
    """Drawn sizes in nm, each taken from the rule table."""

    contact: int
    via: int
    licon_diff: int
    licon_diff_end: int
    licon_gate: int
    li_width: int
    li_space: int
    li_end: int
    poly_licon: int
    poly_licon_end: int
    poly_endcap: int
    poly_width: int
    poly_space: int
    poly_diff: int
    diff_beyond_gate: int
    diff_space: int
    m1_mcon: int
    m1_mcon_end: int

    @property
    def diff_edge(self):
        # Half the diffusion spacing on each side of a cell edge keeps abutted cells apart
        return up((self.diff_space + 1) // 2)

    @property
    def poly_edge(self):
        return up((self.poly_space + 1) // 2)

    @property
    def li_edge(self):
        return up((self.li_space + 1) // 2)

    @property
    def first_contact(self):
        return self.diff_edge + self.licon_diff


@cache
def sizes(path=rules.TABLE):
    table = rules.load(path)

    def value(name):
        return rules.find(table, name).value

    def end(name):
        rule = rules.find(table, name)
        if rule.end is None:
            raise rules.RuleError(f"rule {name} has no end value")
        return rule.end

    return Sizes(contact=value("licon.1"), via=value("ct.1"), licon_diff=value("licon.5a"), licon_diff_end=end("licon.5a"),
                 licon_gate=value("licon.11"), li_width=value("li.1"), li_space=value("li.3"), li_end=end("li.5"),
                 poly_licon=value("licon.8"), poly_licon_end=end("licon.8"), poly_endcap=value("poly.8"),
                 poly_width=value("poly.1a"), poly_space=value("poly.2"), poly_diff=value("poly.4"), diff_beyond_gate=value("poly.7"),
                 diff_space=value("difftap.3"), m1_mcon=value("m1.4"), m1_mcon_end=end("m1.4"))


def frame(template, name, sites, kind="CORE", logic=True, lvtn="stripe"):
    """Outline, rails, well, implants and markers shared by every row cell. lvtn is "stripe" over the
    nfet region, or "edge" for the bottom band alone, which cells without nfets keep for their neighbours."""
    size = sizes()
    width, height = sites * template.site_width, template.height
    cell = Cell(name, width, height, kind)
    half_rail, half_li, half_via = template.rail_width // 2, template.rail_li_width // 2, size.via // 2

    # Draw rails
    for net, y in ((template.ground, 0), (template.power, height)):
        cell.add("met1", 0, y - half_rail, width, y + half_rail, net)
        cell.add("li1", 0, y - half_li, width, y + half_li, net)
        for index in range(sites):
            x = template.track_x(index)
            cell.add("mcon", x - half_via, y - half_via, x + half_via, y + half_via, net)
        cell.label("met1", net, template.track_x(0), y)

    # Draw well and implants
    overhang = template.nwell_overhang
    cell.add("nwell", -overhang, template.nwell_bottom, width + overhang, height + overhang, "VPB")
    if logic:
        cell.add("nsdm", 0, 0, width, template.implant_edge)
        cell.add("psdm", 0, template.implant_edge, width, height)
        cell.add("npc", 0, template.npc_bottom, width, template.npc_top)
    if lvtn == "stripe":
        cell.add("lvtn", 0, template.lvtn_bottom, width, template.lvtn_top)
    else:
        cell.add("lvtn", 0, 0, width, template.edge_band)

    # Mark the outline
    cell.add("areaid.standardc", 0, 0, width, height)
    cell.add("prBoundary", 0, 0, width, height)

    # Label the bodies
    cell.label("nwell", "VPB", template.track_x(0), height)
    cell.label("pwell", "VNB", template.track_x(0), 0)
    return cell


def power_pins(cell, template):
    cell.pin(template.power, "INOUT", "POWER", "met1")
    cell.pin(template.ground, "INOUT", "GROUND", "met1")
    cell.pin("VPB", "INOUT", "POWER", "nwell")
    cell.pin("VNB", "INOUT", "GROUND", "pwell")


def check_edges(cell):
    """Keep every shape that does not span the cell half a spacing rule inside its sides."""
    size = sizes()
    keep = {"diff": size.diff_edge, "tap": size.diff_edge, "poly": size.poly_edge, "li1": size.li_edge}
    for rect in cell.rects:
        if rect.layer not in keep or (rect.x0 <= 0 and rect.x1 >= cell.width):
            continue
        gap = min(rect.x0, cell.width - rect.x1)
        if gap < keep[rect.layer]:
            raise CellError(f"{cell.name}: {rect.layer} of {rect.net or 'no net'} at x = {rect.x0 / 1000:g} to {rect.x1 / 1000:g} um "
                            f"lies {gap / 1000:g} um from a side of the {cell.width / 1000:g} um cell, less than {keep[rect.layer] / 1000:g} um")
    return cell


def check_shorts(cell):
    """Refuse two nets that touch on one conducting layer, which the rule table cannot see."""
    for layer in ("diff", "poly", "li1", "met1"):
        shapes = [rect for rect in cell.on(layer) if rect.net is not None]
        for number, first in enumerate(shapes):
            for second in shapes[number + 1:]:
                if first.net != second.net and first.touches(second):
                    raise CellError(f"{cell.name}: {layer} of {first.net} touches {layer} of {second.net} "
                                    f"at x = {max(first.x0, second.x0) / 1000:g} um, y = {max(first.y0, second.y0) / 1000:g} um")
    return cell


def finish(cell):
    return check_shorts(check_edges(cell))


def fill(template, sites):
    cell = frame(template, f"ul12_fill_{sites}", sites, "CORE SPACER")
    power_pins(cell, template)
    return cell


def tap_1(template):
    """Substrate tap to VGND in the lower band, n-well tap to VPWR in the upper band."""
    size = sizes()
    cell = frame(template, "ul12_tap_1", 1, "CORE WELLTAP", logic=False, lvtn="edge")

    # Reverse the implant bands between edge bands that match the logic cells
    band, height = template.edge_band, template.height
    cell.add("nsdm", 0, 0, cell.width, band)
    cell.add("psdm", 0, band, cell.width, template.implant_edge - template.tap_clearance)
    cell.add("nsdm", 0, template.implant_edge + template.tap_clearance, cell.width, height - band)
    cell.add("psdm", 0, height - band, cell.width, height)

    # Draw one contacted tap in each band
    x0 = template.track_x(0) - size.contact // 2
    for net, bottom, top in ((template.ground, TAP_LOW, TAP_LOW + TAP_LENGTH), (template.power, height - TAP_LOW - TAP_LENGTH, height - TAP_LOW)):
        cell.add("tap", x0, bottom, x0 + size.contact, top, net)
        middle = (bottom + top) // 2 - size.contact // 2
        middle -= middle % GRID
        cell.add("licon1", x0, middle, x0 + size.contact, middle + size.contact, net)
        if net == template.ground:
            cell.add("li1", x0, 0, x0 + size.contact, middle + size.contact + size.li_end, net)
        else:
            cell.add("li1", x0, middle - size.li_end, x0 + size.contact, height, net)
    power_pins(cell, template)
    return cell


# Device rows

def slots(start, count, length, gaps=None):
    """x spans of alternating contact and gate columns, the first a contact at start. gaps adds room
    after the slots that it names."""
    size, gaps = sizes(), gaps or {}
    spans, x = [], start
    for index in range(count):
        width = size.contact if index % 2 == 0 else length
        spans.append((x, x + width))
        x += width + size.licon_gate + gaps.get(index, 0)
    return spans


def jog_gap():
    """Room to add after a contact slot whose two gates differ in width, so that the wider piece
    encloses the licons and still keeps poly.4 from the narrower gate."""
    size = sizes()
    return size.licon_diff + size.poly_diff - size.licon_gate


class Row:
    """One diffusion strip of nfets or pfets over a run of slots. Gates may be wider than the row's
    own width, and a contact slot then takes the width of its wider neighbour."""

    def __init__(self, cell, template, polarity, spans, width):
        self.cell, self.template, self.polarity, self.spans, self.width = cell, template, polarity, spans, width
        self.cuts, self.straps, self.widths = {}, {}, {}
        self.fits(width)

    def fits(self, width):
        template, name = self.template, self.cell.name
        if width < template.min_width:
            raise CellError(f"{name}: a {width} nm {self.polarity}fet is below the template's least width of {template.min_width} nm")
        if self.polarity == "n" and template.nfet_bottom + width > template.nfet_top:
            raise CellError(f"{name}: a {width} nm nfet does not fit below {template.nfet_top} nm")
        if self.polarity == "p" and template.pfet_top - width < template.pfet_bottom:
            raise CellError(f"{name}: a {width} nm pfet does not fit above {template.pfet_bottom} nm")

    def span_y(self, width):
        if self.polarity == "n":
            return self.template.nfet_bottom, self.template.nfet_bottom + width
        return self.template.pfet_top - width, self.template.pfet_top

    @property
    def y0(self):
        return self.span_y(max([self.width, *self.widths.values()]))[0]

    @property
    def y1(self):
        return self.span_y(max([self.width, *self.widths.values()]))[1]

    def draw(self, first, last, nets, gates, bare=(), widths=None):
        """Diffusion from contact slot first to contact slot last, with nets[slot] on each contact slot and
        gates[slot] on each gate slot. Slots in bare are series nodes and get no contact. widths gives
        gate slots a width of their own."""
        size, cell, spans = sizes(), self.cell, self.spans
        widths = widths or {}
        for index, width in widths.items():
            self.fits(width)
        gate_width = {index: widths.get(index, self.width) for index in range(first + 1, last, 2)}
        for index in range(first, last + 1, 2):
            beside = [gate_width[side] for side in (index - 1, index + 1) if side in gate_width]
            self.widths[index] = max(beside)
        self.widths.update(gate_width)

        # Draw the contact pieces and the channels between them
        for index in range(first, last + 1):
            x0, x1 = spans[index]
            if index == first:
                x0 -= size.licon_diff
            if index == last:
                x1 += size.licon_diff
            if index % 2 == first % 2:
                x0 = x0 if index == first else spans[index - 1][1]
                x1 = x1 if index == last else spans[index + 1][0]
            net = nets[index] if index % 2 == first % 2 else None
            beside = [gate_width[side] for side in (index - 1, index + 1) if side in gate_width]
            if len(set(beside)) > 1:
                self.jog(index, x0, x1, net)
                continue
            y0, y1 = self.span_y(self.widths[index])
            cell.add("diff", x0, y0, x1, y1, net)

        model = self.template.nfet if self.polarity == "n" else self.template.pfet
        body = "VNB" if self.polarity == "n" else "VPB"
        for index in range(first + 1, last, 2):
            name = f"{self.polarity.upper()}{len([device for device in cell.devices if device.name[0] == self.polarity.upper()])}"
            cell.devices.append(Device(name, model, nets[index + 1], gates[index], nets[index - 1], body, gate_width[index], self.template.gate_length))
        for index in range(first, last + 1, 2):
            if index not in bare:
                self.contacts(index, nets[index])

    def jog(self, index, x0, x1, net):
        """A contact piece between a wide and a narrow gate: the narrow width across the slot, and the wide
        width up to poly.4 short of the narrow gate."""
        size, spans = sizes(), self.spans
        left, right = self.widths[index - 1], self.widths[index + 1]
        narrow = self.span_y(min(left, right))
        wide = self.span_y(max(left, right))
        self.cell.add("diff", x0, narrow[0], x1, narrow[1], net)
        if left > right:
            end = x1 - size.poly_diff
            reach, cover = end - spans[index - 1][1], end - spans[index][1]
            self.cell.add("diff", x0, wide[0], end, wide[1], net)
        else:
            end = x0 + size.poly_diff
            reach, cover = spans[index + 1][0] - end, spans[index][0] - end
            self.cell.add("diff", end, wide[0], x1, wide[1], net)
        if reach < size.diff_beyond_gate or cover < size.licon_diff:
            raise CellError(f"{self.cell.name}: the diffusion of slot {index} steps from {max(left, right) / 1000:g} um to "
                            f"{min(left, right) / 1000:g} um wide in {(x1 - x0) / 1000:g} um, which leaves {reach / 1000:g} um beyond "
                            f"the wide gate (poly.7, {size.diff_beyond_gate / 1000:g} um) and {cover / 1000:g} um around the licons "
                            f"(licon.5a, {size.licon_diff / 1000:g} um)")

    def contacts(self, index, net, low=None):
        """A column of licons with its li1 strap. low keeps the strap at or above that height, with fewer
        licons where it must."""
        size = sizes()
        x0, x1 = self.spans[index]
        width = self.widths[index]
        y0, _ = self.span_y(width)
        if low is not None:
            floor = up(max(low + size.li_end, y0 + size.licon_diff_end))
            width -= floor - y0
            y0 = floor
            if width < size.contact + size.licon_diff_end:
                raise CellError(f"{self.cell.name}: slot {index} has no room for a licon above {low / 1000:g} um")
        count = max(1, (width - 2 * size.licon_diff_end + size.contact) // (2 * size.contact))
        span = count * size.contact + (count - 1) * size.contact
        bottom = y0 + (width - span) // 2
        bottom -= bottom % GRID
        self.cuts[index] = [bottom + number * 2 * size.contact for number in range(count)]
        for y in self.cuts[index]:
            self.cell.add("licon1", x0, y, x1, y + size.contact, net)
        self.straps[index] = (bottom - size.li_end, bottom + span + size.li_end)
        low, high = self.straps[index]
        self.cell.add("li1", x0, low, x1, high, net)

    def rail(self, index, net):
        """Strap a contact column to its rail."""
        x0, x1 = self.spans[index]
        low, high = self.strap_of(index)
        if self.polarity == "n":
            self.cell.add("li1", x0, 0, x1, high, net)
        else:
            self.cell.add("li1", x0, low, x1, self.template.height, net)

    def strap_of(self, index):
        return self.straps[index]

    def reach(self, index, net, low, high):
        """Stretch a contact column's strap over low to high."""
        x0, x1 = self.spans[index]
        strap = self.straps[index]
        self.cell.add("li1", x0, min(low, strap[0]), x1, max(high, strap[1]), net)


def device_rows(cell, template, start, count, width):
    """Contact and gate slots from x = start, with an nfet row and a pfet row over them."""
    spans = slots(start, count, template.gate_length)
    return spans, Row(cell, template, "n", spans, width["n"]), Row(cell, template, "p", spans, width["p"])


def gate(cell, span, low, high, net=None):
    """A poly gate from below low to above high, the diffusion edges it crosses."""
    endcap = sizes().poly_endcap
    cell.add("poly", span[0], low - endcap, span[1], high + endcap, net)


# Pads on the track grid

def track_box(template, column, track):
    half = sizes().via // 2
    x, y = template.track_x(column), template.track_y(track)
    return x - half, y - half, x + half, y + half


def contact_row(template):
    """y span of the poly licons and of the li1 over them."""
    size = sizes()
    y0 = template.contact_y - size.contact // 2
    return y0, y0 + size.contact, y0 - size.li_end, y0 + size.contact + size.li_end


def licon_x(cell, template, column):
    """x of a poly licon as near the track as the poly pad's keep-out from the cell sides allows."""
    size = sizes()
    low = size.poly_edge + size.poly_licon
    high = cell.width - size.poly_edge - size.poly_licon - size.contact
    x0 = template.track_x(column) - size.contact // 2
    return min(max(x0, low), high)


def poly_contact(cell, template, x0, gate_span, net, reach=None):
    """A poly licon on the contact row with its poly pad joined to the gate, and its li1 pad, which
    runs on to reach when given."""
    size = sizes()
    y0, y1, li_y0, li_y1 = contact_row(template)
    cell.add("licon1", x0, y0, x0 + size.contact, y1, net)
    pad_x0 = min(x0 - size.poly_licon, gate_span[0])
    pad_x1 = max(x0 + size.contact + size.poly_licon, gate_span[1])
    cell.add("poly", pad_x0, y0 - size.poly_licon_end, pad_x1, y1 + size.poly_licon_end, net)
    li_x0, li_x1 = (x0, x0 + size.contact) if reach is None else (min(x0, reach[0]), max(x0 + size.contact, reach[1]))
    cell.add("li1", li_x0, li_y0, li_x1, li_y1, net)


def input_pad(cell, template, net, gate_span, column, tracks):
    """A gate's poly contact under the track column, with li1 over the crossings of tracks."""
    box = track_box(template, column, template.contact_track)
    poly_contact(cell, template, licon_x(cell, template, column), gate_span, net, reach=(box[0], box[2]))
    column_strap(cell, template, net, column, tracks)


def column_strap(cell, template, net, column, tracks):
    """li1 along a track column over the crossings of tracks, and over the contact row where it is crossed."""
    _, _, li_y0, li_y1 = contact_row(template)
    boxes = [track_box(template, column, track) for track in tracks]
    low, high = min(box[1] for box in boxes), max(box[3] for box in boxes)
    if low <= li_y1 and high >= li_y0:
        low, high = min(low, li_y0), max(high, li_y1)
    cell.add("li1", boxes[0][0], low, boxes[0][2], high, net)


def track_strap(cell, template, net, span, low, high, column):
    """li1 over a contact column from low to high, widened onto the track column when the two differ."""
    x0, x1 = span
    cell.add("li1", x0, low, x1, high, net)
    box = track_box(template, column, 0)
    if (box[0], box[2]) != (x0, x1):
        if box[2] < x0 or box[0] > x1:
            raise CellError(f"{cell.name}: the {net} strap at x = {x0 / 1000:g} um misses track column {column} "
                            f"at {template.track_x(column) / 1000:g} um")
        cell.add("li1", box[0], low, box[2], high, net)


def output_strap(cell, template, net, lower, upper, index, column):
    """Join the nfet and pfet drains of a contact column on li1 over its track column."""
    track_strap(cell, template, net, lower.spans[index], lower.strap_of(index)[0], upper.strap_of(index)[1], column)


def pin(cell, template, name, column, track, direction):
    """Label a signal pin at a track crossing; the li1 there must belong to its net."""
    box = track_box(template, column, track)
    if not any(rect.x0 <= box[0] and rect.y0 <= box[1] and rect.x1 >= box[2] and rect.y1 >= box[3] for rect in cell.of_net(name, "li1")):
        raise CellError(f"{cell.name}: the li1 of {name} does not cover its pin box at ({template.track_x(column)}, {template.track_y(track)})")
    cell.label("li1", name, template.track_x(column), template.track_y(track))
    cell.pin(name, direction)


def pin_near(cell, template, name, x, track, direction):
    """Label a signal pin on the track at the column nearest x whose crossing the pin's li1 covers."""
    column = 0
    found = []
    while template.track_x(column) < cell.width:
        box = track_box(template, column, track)
        if any(rect.x0 <= box[0] and rect.y0 <= box[1] and rect.x1 >= box[2] and rect.y1 >= box[3] for rect in cell.of_net(name, "li1")):
            found.append(column)
        column += 1
    if not found:
        raise CellError(f"{cell.name}: the li1 of {name} covers no crossing of track {track} at y = {template.track_y(track) / 1000:g} um")
    pin(cell, template, name, min(found, key=lambda column: (abs(template.track_x(column) - x), column)), track, direction)


def via(cell, x0, y0, net):
    size = sizes()
    cell.add("mcon", x0, y0, x0 + size.via, y0 + size.via, net)


def via_pad(cell, x, y, net, along="x"):
    """An mcon centred on (x, y) with its met1 pad, the longer enclosure along x or y."""
    size = sizes()
    half = size.via // 2
    via(cell, x - half, y - half, net)
    wide, narrow = half + size.m1_mcon_end, half + size.m1_mcon
    if along == "x":
        cell.add("met1", x - wide, y - narrow, x + wide, y + narrow, net)
    else:
        cell.add("met1", x - narrow, y - wide, x + narrow, y + wide, net)


def gate_bar(cell, template, first, last, net):
    """Poly below the nfet row joining the gates from span first to span last, as low as the flipped
    row below allows."""
    size = sizes()
    top = template.nfet_bottom - size.poly_diff
    bottom = up((size.poly_space + 1) // 2)
    if top - bottom < size.poly_width:
        raise CellError(f"{cell.name}: a poly bar below the nfet row has {(top - bottom) / 1000:g} um, less than poly.1a")
    cell.add("poly", first[0], bottom, last[1], top, net)


# Cells

WIDTHS = {
    "ul12_inv_1": {"n": 1100, "p": 420},
    "ul12_nand2_1": {"n": 1100, "p": 420},
    "ul12_buf_2": {"n": 420, "p": 1200, "first": {"n": 420, "p": 1550}},
    "ul12_conb_1": {"n": 420, "p": 420},
    "ul12_diode_1": 640,
    # total width in nm and finger count of every schematic device
    "ul12_muxfa_1": {
        "XN0": (1100, 1), "XP0": (420, 1), "XN1": (1100, 1), "XP1": (420, 1),
        "XN2": (840, 1), "XN3": (840, 1), "XP2": (420, 1), "XN4": (1200, 1), "XP3": (420, 1),
        "XN5": (3600, 3), "XN6": (4800, 4), "XP4": (420, 1), "XN7": (3600, 3), "XP5": (420, 1),
        "XN8": (840, 1), "XN9": (840, 1), "XP6": (420, 1), "XN10": (1200, 1), "XP7": (420, 1),
    },
}


def finger_widths(name):
    """Width of one finger of every device in a WIDTHS entry of totals and finger counts."""
    found = {}
    for device, (total, count) in WIDTHS[name].items():
        width = total // count if count > 0 else 0
        if count < 1 or width * count != total or width % GRID:
            raise CellError(f"{name}: {device} of {total / 1000:g} um does not split into {count} fingers on the {GRID} nm grid")
        found[device] = width
    return found


def inv_1(template):
    width = WIDTHS["ul12_inv_1"]
    cell = frame(template, "ul12_inv_1", 3)
    spans, lower, upper = device_rows(cell, template, sizes().first_contact, 3, width)
    lower.draw(0, 2, ["VGND", None, "Y"], {1: "A"})
    upper.draw(0, 2, ["VPWR", None, "Y"], {1: "A"})
    lower.rail(0, "VGND")
    upper.rail(0, "VPWR")
    gate(cell, spans[1], lower.y0, upper.y1, "A")
    input_pad(cell, template, "A", spans[1], 0, (5, 6, 7))
    output_strap(cell, template, "Y", lower, upper, 2, 1)

    pin(cell, template, "A", 0, 5, "INPUT")
    pin(cell, template, "Y", 1, 3, "OUTPUT")
    power_pins(cell, template)
    return finish(cell)


def nand2_1(template):
    size = sizes()
    width = WIDTHS["ul12_nand2_1"]
    cell = frame(template, "ul12_nand2_1", 3)
    spans, lower, upper = device_rows(cell, template, size.first_contact, 5, width)
    lower.draw(0, 4, ["VGND", None, "n0", None, "Y"], {1: "B", 3: "A"}, bare=(2,))
    upper.draw(0, 4, ["VPWR", None, "Y", None, "VPWR"], {1: "B", 3: "A"})
    lower.rail(0, "VGND")
    upper.rail(0, "VPWR")
    upper.rail(4, "VPWR")
    for index, net in ((1, "B"), (3, "A")):
        gate(cell, spans[index], lower.y0, upper.y1, net)
    input_pad(cell, template, "B", spans[1], 0, (5, 6, 7))
    input_pad(cell, template, "A", spans[3], 2, (5, 6, 7))

    # Join the nfet drain to the pfet drain below the contact row
    jog = contact_row(template)[2] - size.li_space - size.li_width
    cell.add("li1", spans[4][0], lower.strap_of(4)[0], spans[4][1], jog + size.li_width, "Y")
    cell.add("li1", spans[2][0], jog, spans[4][1], jog + size.li_width, "Y")
    track_strap(cell, template, "Y", spans[2], jog, upper.strap_of(2)[1], 1)

    pin(cell, template, "A", 2, 5, "INPUT")
    pin(cell, template, "B", 0, 5, "INPUT")
    pin(cell, template, "Y", 1, 8, "OUTPUT")
    power_pins(cell, template)
    return finish(cell)


def buf_2(template):
    size = sizes()
    width = WIDTHS["ul12_buf_2"]
    cell = frame(template, "ul12_buf_2", 5)

    # Leave room where the first stage's devices differ in width from the output's, and put X on its track
    gaps = {}
    for polarity in ("n", "p"):
        if width["first"][polarity] > width[polarity]:
            gaps[2] = jog_gap()
        elif width["first"][polarity] < width[polarity]:
            gaps[1] = jog_gap()
    start = size.first_contact
    spans = slots(start, 7, template.gate_length, gaps)
    start += track_box(template, 3, 0)[0] - spans[4][0]
    spans = slots(start, 7, template.gate_length, gaps)
    lower, upper = Row(cell, template, "n", spans, width["n"]), Row(cell, template, "p", spans, width["p"])
    lower.draw(0, 6, ["a_n", None, "VGND", None, "X", None, "VGND"], {1: "A", 3: "a_n", 5: "a_n"}, widths={1: width["first"]["n"]})
    upper.draw(0, 6, ["a_n", None, "VPWR", None, "X", None, "VPWR"], {1: "A", 3: "a_n", 5: "a_n"}, widths={1: width["first"]["p"]})
    for index in (2, 6):
        lower.rail(index, "VGND")
        upper.rail(index, "VPWR")
    for index, net in ((1, "A"), (3, "a_n"), (5, "a_n")):
        gate(cell, spans[index], lower.y0, upper.y1, net)

    # Contact A on the first track, clear of the first stage
    y0, y1, li_y0, li_y1 = contact_row(template)
    input_pad(cell, template, "A", spans[1], 0, (3, 4, 5, 6, 7, 8))

    # Bridge the output fingers' gates under the X strap and contact them beyond it
    cell.add("poly", spans[3][0], y0 - size.poly_licon_end, spans[5][1], y1 + size.poly_licon_end, "a_n")
    poly_contact(cell, template, spans[5][1], spans[5], "a_n")
    output_strap(cell, template, "X", lower, upper, 4, 3)

    # Carry a_n on met1: up the first stage's drains, across below the contact row and up to the bridge
    x0 = spans[0][0]
    bottom, top = max(lower.cuts[0]), min(upper.cuts[0])
    right = spans[5][1]
    for x, y in ((x0, bottom), (x0, top), (right, y0)):
        via(cell, x, y, "a_n")
    enclose, end = size.m1_mcon, size.m1_mcon_end
    cell.add("met1", x0 - enclose, bottom - end, x0 + size.via + enclose, top + size.via + end, "a_n")
    cell.add("met1", x0 - enclose, bottom - enclose, right + size.via + enclose, bottom + size.via + enclose, "a_n")
    cell.add("met1", right - enclose, bottom - enclose, right + size.via + enclose, y1 + end, "a_n")

    pin(cell, template, "A", 0, 5, "INPUT")
    pin(cell, template, "X", 3, 6, "OUTPUT")
    power_pins(cell, template)
    return finish(cell)


def conb_1(template):
    """Tie cell: the pfet's gate is LO and the nfet's gate is HI."""
    size = sizes()
    width = WIDTHS["ul12_conb_1"]
    cell = frame(template, "ul12_conb_1", 3)
    spans, lower, upper = device_rows(cell, template, size.first_contact, 5, width)
    lower.draw(0, 2, ["VGND", None, "LO"], {1: "HI"})
    upper.draw(2, 4, [None, None, "HI", None, "VPWR"], {3: "LO"})
    lower.rail(0, "VGND")
    upper.rail(4, "VPWR")
    y0, y1, li_y0, li_y1 = contact_row(template)
    cell.add("poly", spans[1][0], lower.y0 - size.poly_endcap, spans[1][1], y1 + size.poly_licon_end, "HI")
    cell.add("poly", spans[3][0], y0 - size.poly_licon_end, spans[3][1], upper.y1 + size.poly_endcap, "LO")
    poly_contact(cell, template, licon_x(cell, template, 0), spans[1], "HI", reach=(spans[2][0], spans[2][1]))
    input_pad(cell, template, "LO", spans[3], 2, (4, 5, 6, 7))

    # Tie HI down from the pfet drain, and LO up from the nfet drain past HI
    track_strap(cell, template, "HI", spans[2], li_y0, upper.strap_of(2)[1], 1)
    jog = li_y0 - size.li_space - size.li_width
    lo_x1 = track_box(template, 2, 0)[2]
    cell.add("li1", spans[2][0], lower.strap_of(2)[0], spans[2][1], jog + size.li_width, "LO")
    cell.add("li1", spans[2][0], jog, lo_x1, jog + size.li_width, "LO")

    pin(cell, template, "HI", 1, 8, "OUTPUT")
    pin(cell, template, "LO", 2, 5, "OUTPUT")
    power_pins(cell, template)
    return finish(cell)


def diode_1(template):
    """Antenna diode: n+ diffusion in the substrate, its cathode on pin DIODE."""
    size = sizes()
    width = WIDTHS["ul12_diode_1"]
    # Keep lvtn off the diode, which would make it an lvt diode
    cell = frame(template, "ul12_diode_1", 2, "CORE ANTENNACELL", lvtn="edge")
    x0, x1 = size.diff_edge + 2 * GRID, cell.width - size.diff_edge - 2 * GRID
    y0 = template.edge_band + DIODE_LVTN
    cell.add("diff", x0, y0, x1, y0 + width, "DIODE")
    cell.add("areaid.diode", x0, y0, x1, y0 + width)
    inset = size.licon_diff_end
    spans = [(x0 + inset, x0 + inset + size.contact), (x1 - inset - size.contact, x1 - inset)]
    for span in spans:
        for number in range(2):
            y = y0 + inset + number * 2 * size.contact
            cell.add("licon1", span[0], y, span[1], y + size.contact, "DIODE")
    top = y0 + inset + 3 * size.contact + size.li_end
    cell.add("li1", spans[0][0], y0 + inset - size.li_end, spans[1][1], top, "DIODE")
    cell.add("li1", track_box(template, 0, 0)[0], y0, track_box(template, 1, 0)[2], track_box(template, 0, 6)[3], "DIODE")

    pin(cell, template, "DIODE", 0, 6, "INPUT")
    power_pins(cell, template)
    return finish(cell)


def muxfa_1(template):
    """Full adder of three energy-restored multiplexers. The nfet row holds five strips: the input
    inverters, the xor pass pair, XN4, the carry pass devices, then the sum pass pair with XN7 and XN10."""
    size = sizes()
    name = "ul12_muxfa_1"
    width = finger_widths(name)
    count = {device: entry[1] for device, entry in WIDTHS[name].items()}
    pass_a, pass_cin, restore = count["XN5"], count["XN6"], count["XN7"]
    y0, y1, li_y0, li_y1 = contact_row(template)

    # Check the finger counts that the slot map can take
    if count["XN4"] != 1 or count["XN10"] != 1:
        raise CellError(f"{name}: XN4 and XN10 carry XP3 and XP7 on one finger each, not {count['XN4']} and {count['XN10']}")
    if pass_a < 3 or pass_a % 2 == 0 or pass_cin < 2 or pass_cin % 2 or restore < 3 or restore % 2 == 0:
        raise CellError(f"{name}: the slot map needs an odd XN5 of 3 or more fingers, an even XN6 and an odd XN7 of "
                        f"3 or more, not {pass_a}, {pass_cin} and {restore}")

    # Slot indices: carry strip from c, its end e, the sum strip from s, its last VGND v
    c = 16
    e = c + 2 * (pass_cin + pass_a)
    s = e + 2
    v = s + 4 + 2 * restore
    last = v + 4

    # Slot nets: contacts on even slots, gates on odd ones
    lower_nets = {0: "b_n", 2: "VGND", 4: "a_n", 6: "b_n", 8: "h", 10: "B", 12: "h_n", 14: "VGND"}
    lower_gates = {1: ("B", "XN1"), 3: ("A", "XN0"), 7: ("A", "XN3"), 9: ("a_n", "XN2"), 13: ("h", "XN4")}
    for finger in range(pass_cin):
        lower_nets[c + 2 * finger] = "CIN" if finger % 2 else "COUT"
        lower_gates[c + 2 * finger + 1] = ("h", "XN6")
    for finger in range(pass_a):
        lower_nets[c + 2 * (pass_cin + finger)] = "A" if finger % 2 else "COUT"
        lower_gates[c + 2 * (pass_cin + finger) + 1] = ("h_n", "XN5")
    lower_nets[e] = "A"
    lower_nets.update({s: "CIN", s + 2: "SUM", s + 4: "cout_n"})
    lower_gates.update({s + 1: ("h_n", "XN8"), s + 3: ("h", "XN9")})
    for finger in range(restore):
        lower_nets[s + 6 + 2 * finger] = "cout_n" if finger % 2 else "VGND"
        lower_gates[s + 5 + 2 * finger] = ("COUT", "XN7")
    lower_nets.update({v + 2: "sum_n"})
    lower_gates[v + 1] = ("SUM", "XN10")
    strips = ((0, 4), (6, 10), (12, 14), (c, e), (s, v + 2))
    upper_nets = {0: "b_n", 2: "VPWR", 4: "a_n", 12: "h_n", 14: "VPWR", 16: "h",
                  e: "cout_n", e + 2: "VPWR", e + 4: "COUT", v: "sum_n", v + 2: "VPWR", v + 4: "SUM"}
    upper_gates = {1: ("B", "XP1"), 3: ("A", "XP0"), 13: ("h", "XP3"), 15: ("h_n", "XP2"),
                   e + 1: ("COUT", "XP5"), e + 3: ("cout_n", "XP4"), v + 1: ("SUM", "XP7"), v + 3: ("sum_n", "XP6")}
    upper_strips = ((0, 4), (12, 16), (e, e + 4), (v, v + 4))
    keepers = (15, e + 1, e + 3, v + 3)
    lower_width = {index: width[device] for index, (_, device) in lower_gates.items()}
    upper_width = {index: width[device] for index, (_, device) in upper_gates.items()}

    # Space the slots: strip breaks, jogs, contact pitch and li1 that crosses the contact row beside a contact
    half_li = size.li_width // 2
    pitch = template.gate_length + 2 * size.licon_gate + size.contact
    wall = size.li_space + size.li_width - pitch // 2
    pad = size.poly_space + size.contact + 2 * size.poly_licon - pitch
    room = size.diff_space + 2 * size.licon_diff - 2 * size.licon_gate - template.gate_length
    gaps = {5: room, 10: room, 12: wall, 14: room, e: room, e + 1: pad, s + 1: pad, v + 1: pad, v + 3: wall}
    for first, final in strips:
        for index in range(first + 2, final, 2):
            left, right = lower_width[index - 1], lower_width[index + 1]
            if left != right:
                side = index - 1 if left < right else index
                gaps[side] = gaps.get(side, 0) + jog_gap()
    spans = slots(size.first_contact, last + 1, template.gate_length, gaps)
    x = [(span[0] + span[1]) // 2 for span in spans]

    # Take the fewest sites that hold the slots and the SUM strap on its track column
    sites = -(-(spans[last][1] + size.licon_diff + size.diff_edge) // template.site_width)
    while True:
        column = (x[last] - template.x_offset + template.x_pitch - 1) // template.x_pitch
        if track_box(template, column, 0)[2] > sites * template.site_width - size.li_edge:
            column -= 1
        box = track_box(template, column, 0)
        if max(spans[last][1], box[2]) <= sites * template.site_width - size.li_edge and box[2] >= spans[last][0]:
            break
        sites += 1
    cell = frame(template, name, sites)

    # Keep XN8 low enough for XP4's poly above it
    xn8_top = template.nfet_bottom + lower_width[s + 1] + size.poly_endcap
    if xn8_top + size.poly_space > y0 - size.poly_licon_end:
        raise CellError(f"{name}: XN8 of {lower_width[s + 1] / 1000:g} um ends its poly at {xn8_top / 1000:g} um, within "
                        f"{size.poly_space / 1000:g} um of XP4's poly contact at {(y0 - size.poly_licon_end) / 1000:g} um")

    # Draw the device rows
    lower = Row(cell, template, "n", spans, template.min_width)
    upper = Row(cell, template, "p", spans, template.min_width)
    cin_band, a_band = (c, c + 2 * pass_cin - 2), (c + 2 * pass_cin + 2, e)
    lifted = [index for band, net in ((cin_band, "CIN"), (a_band, "A")) for index in range(band[0], band[1] + 1, 2) if lower_nets[index] != net]
    gate_nets = {index: net for index, (net, _) in lower_gates.items()}
    for first, final in strips:
        lower.draw(first, final, lower_nets, gate_nets, bare=lifted, widths={index: lower_width[index] for index in range(first + 1, final, 2)})
    gate_nets = {index: net for index, (net, _) in upper_gates.items()}
    for first, final in upper_strips:
        upper.draw(first, final, upper_nets, gate_nets, widths={index: upper_width[index] for index in range(first + 1, final, 2)})
    for index in [index for index, net in lower_nets.items() if net == "VGND"]:
        lower.rail(index, "VGND")
    for index in (2, 14, e + 2, v + 2):
        upper.rail(index, "VPWR")

    # Draw the gates, nfet-only ones up to the contact row where they are contacted
    top = {index: lower.span_y(lower_width[index])[1] for index in lower_gates}
    g6, g5, g7 = c + 3, e - 1, s + 5
    contacted = (1, 7, 13, g6, g5, s + 3, g7, v + 1)
    for index, (net, _) in lower_gates.items():
        through = index in upper_gates and index not in keepers
        high = upper.y1 if through else top[index]
        gate(cell, spans[index], lower.y0, high, net)
        if index in contacted and not through:
            cell.add("poly", spans[index][0], high + size.poly_endcap, spans[index][1], y0 - size.poly_licon_end, net)
    for index in keepers:
        net = upper_gates[index][0]
        gate(cell, spans[index], upper.y0, upper.y1, net)
        cell.add("poly", spans[index][0], y1, spans[index][1], upper.y0 - size.poly_endcap, net)
    for index in contacted + keepers:
        net = upper_gates[index][0] if index in keepers else lower_gates[index][0]
        poly_contact(cell, template, x[index] - size.contact // 2, spans[index], net)

    # Join finger groups below the nfet row, XN8 with XN5 under the break
    for first, final, net in ((3, 7, "A"), (c + 1, c + 2 * pass_cin - 1, "h"), (c + 2 * pass_cin + 1, s + 1, "h_n"), (s + 5, v - 1, "COUT")):
        gate_bar(cell, template, spans[first], spans[final], net)

    # Routing levels: met1 over the nfets, met1 lanes and li1 in the channel, met1 over the pfets
    n3 = template.contact_y - 520
    n2, n1 = n3 - 400, n3 - 800
    h1 = template.contact_y + 430
    c2 = h1 + 370
    _, r7, _, r7_top = track_box(template, 0, 7)
    _, r8, _, r8_top = track_box(template, 0, 8)
    _, r9, _, r9_top = track_box(template, 0, 9)
    p = upper.cuts[0][0] + size.contact // 2
    under = track_box(template, 0, 1)[3]
    floor = template.rail_li_width // 2 + size.li_space

    def riser(index, net, high):
        cell.add("li1", x[index] - half_li, li_y0, x[index] + half_li, high, net)

    def stub(index, net, low):
        via_pad(cell, x[index], template.contact_y, net, "y")
        cell.add("met1", x[index] - half_li - size.m1_mcon, low, x[index] + half_li + size.m1_mcon, template.contact_y, net)

    def run(net, first, final, y):
        cell.add("met1", x[first] - half_li - size.m1_mcon_end, y - half_li - size.m1_mcon,
                 x[final] + half_li + size.m1_mcon_end, y + half_li + size.m1_mcon, net)

    def post(index, net, low, high):
        cell.add("met1", x[index] - 70, low, x[index] + 70, high, net)

    def lane(net, first, final, y, vias):
        run(net, first, final, y)
        for index in vias:
            via_pad(cell, x[index], y, net)

    # Lift the licons of other nets over the CIN and A bands below the carry strip
    for index in lifted:
        lower.contacts(index, lower_nets[index], low=under + size.li_space)
    for band, net in ((cin_band, "CIN"), (a_band, "A")):
        for index in range(band[0], band[1] + 1, 2):
            if lower_nets[index] == net:
                lower.reach(index, net, floor, lower.strap_of(index)[1])
        cell.add("li1", spans[band[0]][0], floor, spans[band[1]][1], under, net)

    # A: XN0 and XN3 share a bar, then the top channel lane over to the A band
    column = track_box(template, 4, 0)
    cell.add("li1", x[7] - half_li, li_y0, max(column[2], x[7] + half_li), r9_top, "A")
    cell.add("li1", column[0], r9, x[12] - half_li - size.li_space, r9_top, "A")
    a_in = c + 2 * pass_cin + 2
    lower.reach(a_in, "A", lower.strap_of(a_in)[0], r9_top)
    run("A", 7, a_in, r9 + half_li)
    via_pad(cell, template.track_x(4), r9 + half_li, "A")
    via_pad(cell, x[a_in], r9 + half_li, "A")

    # a_n: nfet to pfet on li1, contacted in the break, bridged over to XN2 in poly
    lower.reach(4, "a_n", lower.strap_of(4)[0], upper.strap_of(4)[1])
    poly_contact(cell, template, x[5] - size.contact // 2, spans[5], "a_n", reach=spans[4])
    bridge = li_y1 + size.poly_space
    cell.add("poly", spans[5][0], y1, spans[5][1], bridge + size.poly_width, "a_n")
    cell.add("poly", spans[5][0], bridge, spans[9][1], bridge + size.poly_width, "a_n")
    cell.add("poly", spans[9][0], top[9] + size.poly_endcap, spans[9][1], bridge + size.poly_width, "a_n")

    # B: over the input strip on met1 and down to XN2's source
    b_x = spans[4][0] - size.li_space - half_li
    cell.add("li1", x[1] - half_li, template.contact_y - half_li, b_x + half_li, h1 + half_li, "B")
    via_pad(cell, b_x, h1, "B")
    cell.add("met1", b_x, h1 - half_li - size.m1_mcon, x[10], h1 + half_li + size.m1_mcon, "B")
    via_pad(cell, x[10], h1, "B")
    column = track_box(template, 5, 0)
    cell.add("li1", min(spans[10][0], column[0]), lower.strap_of(10)[0], max(spans[10][1], column[2]), h1 + half_li, "B")

    # b_n: up the left side and along the nfet bottoms on met1
    via_pad(cell, x[0], n1, "b_n", "y")
    via_pad(cell, x[0], p, "b_n", "y")
    cell.add("met1", x[0] - half_li - size.m1_mcon, n1, x[0] + half_li + size.m1_mcon, p, "b_n")
    via_pad(cell, x[6], n1, "b_n")
    cell.add("met1", x[0], n1 - half_li - size.m1_mcon, x[6], n1 + half_li + size.m1_mcon, "b_n")

    # h: along the nfet tops to XN4, XN6 and XN9, and on li1 from XN6's contact to XP2's drain
    lower.reach(8, "h", lower.strap_of(8)[0], n3 + half_li)
    via_pad(cell, x[8], n3, "h")
    run("h", 8, s + 3, n3)
    for index in (13, g6, s + 3):
        stub(index, "h", n3)
    riser(g6, "h", r8_top)
    cell.add("li1", spans[16][0], r8, x[g6] + half_li, r8_top, "h")
    cell.add("li1", spans[16][0], r8, spans[16][1], upper.strap_of(16)[1], "h")

    # h_n: XN4 and XP3 drains on li1, then a channel lane to XP2's gate and the XN5 and XN8 bar
    lower.reach(12, "h_n", lower.strap_of(12)[0], upper.strap_of(12)[1])
    lane("h_n", 12, g5, h1, (12, 15, g5))
    for index in (15, g5):
        riser(index, "h_n", h1 + half_li)

    # CIN: the band below XN6, and met1 from a crossing on the band over to XN8's source
    cin_y = template.track_y(1)
    cin_x = max(template.track_x(column) for column in range(sites) if track_box(template, column, 1)[2] <= spans[cin_band[1]][1])
    via_pad(cell, cin_x, cin_y, "CIN")
    via_pad(cell, x[s], cin_y, "CIN")
    cell.add("met1", cin_x - half_li - size.m1_mcon_end, cin_y - half_li - size.m1_mcon,
             x[s] + half_li + size.m1_mcon_end, cin_y + half_li + size.m1_mcon, "CIN")

    # COUT: pass drains on met1, up between the two bars, along the middle lane and onto li1 by the pfets
    cout_up = c + 2 * pass_cin
    couts = [index for index in range(c, e + 1, 2) if lower_nets[index] == "COUT"]
    lane("COUT", couts[0], couts[-1], n2, couts)
    lower.reach(cout_up, "COUT", lower.strap_of(cout_up)[0], c2 + half_li)
    riser(e + 1, "COUT", r8_top)
    lane("COUT", cout_up, e + 1, c2, (cout_up, e + 1))
    cell.add("li1", spans[e + 1][0], r8, spans[g7][1], r8_top, "COUT")
    cell.add("li1", spans[e + 4][0], r8, spans[e + 4][1], upper.strap_of(e + 4)[1], "COUT")
    riser(g7, "COUT", r8_top)

    # cout_n: nfet drains on met1, up a post to XP5's drain, and a lane to XP4's gate
    outs = [index for index in range(s + 4, v, 2) if lower_nets[index] == "cout_n"]
    lane("cout_n", outs[0], max(outs[-1], s + 7), n2, outs)
    post(s + 7, "cout_n", n2, p)
    riser(e + 3, "cout_n", h1 + half_li)
    lane("cout_n", e + 3, s + 7, h1, (e + 3,))
    lane("cout_n", e, s + 7, p, (e,))

    # SUM: along the nfet bottoms to the far right, up to XP6, and over from XN10's contact
    lane("SUM", s + 2, last, n1, (s + 2, last))
    cell.add("li1", min(spans[last][0], box[0]), n1 - half_li, max(spans[last][1], box[2]), upper.strap_of(last)[1], "SUM")
    riser(v + 1, "SUM", r7_top)
    cell.add("li1", x[v + 1] - half_li, r7, spans[last][1], r7_top, "SUM")

    # sum_n: nfet drain on met1, up a post past its keeper's contact to XP7's drain
    via_pad(cell, x[v + 2], n3, "sum_n")
    via_pad(cell, x[v + 3], template.contact_y, "sum_n", "y")
    via_pad(cell, x[v], p, "sum_n")
    run("sum_n", v + 2, v + 3, n3)
    run("sum_n", v, v + 3, p)
    post(v + 3, "sum_n", n3, p)

    # Name the inner nets on met1 for probes, a_n on a pad of its own
    via_pad(cell, x[4], r8 + half_li, "a_n")
    cell.add("met1", x[4] - half_li - size.m1_mcon_end, r8 + half_li - half_li - size.m1_mcon_end,
             x[4] + half_li + size.m1_mcon_end, r8 + half_li + half_li + size.m1_mcon_end, "a_n")
    for net, index, y in (("a_n", 4, r8 + half_li), ("b_n", 0, template.contact_y), ("h", 11, n3), ("h_n", 21, h1),
                          ("cout_n", s + 5, h1), ("sum_n", v + 3, r8 + half_li)):
        cell.label("met1", net, x[index], y)

    pin_near(cell, template, "A", x[7], 9, "INPUT")
    pin_near(cell, template, "B", x[1], 5, "INPUT")
    pin_near(cell, template, "CIN", x[c + 4], 1, "INPUT")
    pin_near(cell, template, "COUT", x[e + 4], 8, "OUTPUT")
    pin_near(cell, template, "SUM", x[v + 1], 7, "OUTPUT")
    power_pins(cell, template)
    return finish(cell)


CELLS = {
    "ul12_tap_1": tap_1,
    "ul12_fill_1": lambda template: fill(template, 1),
    "ul12_fill_2": lambda template: fill(template, 2),
    "ul12_inv_1": inv_1,
    "ul12_nand2_1": nand2_1,
    "ul12_buf_2": buf_2,
    "ul12_conb_1": conb_1,
    "ul12_diode_1": diode_1,
    "ul12_muxfa_1": muxfa_1,
}


def build(name, template=None):
    return CELLS[name](template or Template())
