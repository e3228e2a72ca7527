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
                 poly_space=value("poly.2"), poly_diff=value("poly.4"), diff_beyond_gate=value("poly.7"),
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

    def contacts(self, index, net):
        """A column of licons with its li1 strap."""
        size = sizes()
        x0, x1 = self.spans[index]
        width = self.widths[index]
        y0, _ = self.span_y(width)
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


def via(cell, x0, y0, net):
    size = sizes()
    cell.add("mcon", x0, y0, x0 + size.via, y0 + size.via, net)


# Cells

WIDTHS = {
    "ul12_inv_1": {"n": 1100, "p": 420},
    "ul12_nand2_1": {"n": 1100, "p": 420},
    "ul12_buf_2": {"n": 1100, "p": 420, "first": {"n": 1100, "p": 1100}},
    "ul12_conb_1": {"n": 420, "p": 420},
    "ul12_diode_1": 640,
}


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


CELLS = {
    "ul12_tap_1": tap_1,
    "ul12_fill_1": lambda template: fill(template, 1),
    "ul12_fill_2": lambda template: fill(template, 2),
    "ul12_inv_1": inv_1,
    "ul12_nand2_1": nand2_1,
    "ul12_buf_2": buf_2,
    "ul12_conb_1": conb_1,
    "ul12_diode_1": diode_1,
}


def build(name, template=None):
    return CELLS[name](template or Template())
