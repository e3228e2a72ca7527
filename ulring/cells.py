# ul12 cell generators

from .geometry import Cell, Device
from .tech import Template

CONTACT = 170
LICON_DIFF = 40
LICON_DIFF_END = 60
LICON_GATE = 55
LI_END = 80
POLY_LICON = 50
POLY_LICON_END = 80
POLY_ENDCAP = 130
DIFF_EDGE = 135
FIRST_CONTACT = DIFF_EDGE + LICON_DIFF
M1_MCON = 30
M1_MCON_END = 60
TAP_LOW = 580
TAP_LENGTH = 420
DIODE_LVTN = 180


def frame(template, name, sites, kind="CORE", logic=True, lvtn="stripe"):
    """Outline, rails, well, implants and markers shared by every row cell. lvtn is "stripe" over the
    nfet region, or "edge" for the bottom band alone, which cells without nfets keep for their neighbours."""
    width, height = sites * template.site_width, template.height
    cell = Cell(name, width, height, kind)
    half_rail, half_li = template.rail_width // 2, template.rail_li_width // 2

    # Draw rails
    for net, y in ((template.ground, 0), (template.power, height)):
        cell.add("met1", 0, y - half_rail, width, y + half_rail, net)
        cell.add("li1", 0, y - half_li, width, y + half_li, net)
        for index in range(sites):
            x = template.track_x(index)
            cell.add("mcon", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2, net)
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


def fill(template, sites):
    cell = frame(template, f"ul12_fill_{sites}", sites, "CORE SPACER")
    power_pins(cell, template)
    return cell


def tap_1(template):
    """Substrate tap to VGND in the lower band, n-well tap to VPWR in the upper band."""
    cell = frame(template, "ul12_tap_1", 1, "CORE WELLTAP", logic=False, lvtn="edge")

    # Reverse the implant bands between edge bands that match the logic cells
    band, height = template.edge_band, template.height
    cell.add("nsdm", 0, 0, cell.width, band)
    cell.add("psdm", 0, band, cell.width, template.implant_edge - template.tap_clearance)
    cell.add("nsdm", 0, template.implant_edge + template.tap_clearance, cell.width, height - band)
    cell.add("psdm", 0, height - band, cell.width, height)

    # Draw one contacted tap in each band
    x0 = template.track_x(0) - CONTACT // 2
    for net, bottom, top in ((template.ground, TAP_LOW, TAP_LOW + TAP_LENGTH), (template.power, height - TAP_LOW - TAP_LENGTH, height - TAP_LOW)):
        cell.add("tap", x0, bottom, x0 + CONTACT, top, net)
        middle = (bottom + top) // 2 - CONTACT // 2
        middle -= middle % 5
        cell.add("licon1", x0, middle, x0 + CONTACT, middle + CONTACT, net)
        if net == template.ground:
            cell.add("li1", x0, 0, x0 + CONTACT, middle + CONTACT + LI_END, net)
        else:
            cell.add("li1", x0, middle - LI_END, x0 + CONTACT, height, net)
    power_pins(cell, template)
    return cell


# Device rows

def slots(start, count, length):
    """x spans of alternating contact and gate columns, the first a contact at start."""
    spans, x = [], start
    for index in range(count):
        if index % 2 == 0:
            spans.append((x, x + CONTACT))
            x += CONTACT + LICON_GATE
        else:
            spans.append((x, x + length))
            x += length + LICON_GATE
    return spans


class Row:
    """One diffusion strip of nfets or pfets over a run of slots."""

    def __init__(self, cell, template, polarity, spans, width):
        self.cell, self.template, self.polarity, self.spans, self.width = cell, template, polarity, spans, width
        self.cuts, self.straps = {}, {}
        if width < template.min_width:
            raise ValueError(f"{cell.name}: a {width} nm {polarity}fet is below the template's least width of {template.min_width} nm")
        if polarity == "n":
            self.y0 = template.nfet_bottom
            self.y1 = self.y0 + width
            if self.y1 > template.nfet_top:
                raise ValueError(f"{cell.name}: a {width} nm nfet does not fit below {template.nfet_top} nm")
        else:
            self.y1 = template.pfet_top
            self.y0 = self.y1 - width
            if self.y0 < template.pfet_bottom:
                raise ValueError(f"{cell.name}: a {width} nm pfet does not fit above {template.pfet_bottom} nm")

    def draw(self, first, last, nets, gates, bare=()):
        """Diffusion from contact slot first to contact slot last, with nets[slot] on each contact slot and
        gates[slot] on each gate slot. Slots in bare are series nodes and get no contact."""
        cell, spans = self.cell, self.spans
        edges = [spans[first][0] - LICON_DIFF]
        for index in range(first + 1, last, 2):
            edges += [spans[index][0], spans[index][1]]
        edges.append(spans[last][1] + LICON_DIFF)
        pieces = list(zip(edges[::2], edges[1::2]))
        for number, (x0, x1) in enumerate(pieces):
            cell.add("diff", x0, self.y0, x1, self.y1, nets[first + 2 * number])
            if number < len(pieces) - 1:
                gate = spans[first + 2 * number + 1]
                cell.add("diff", gate[0], self.y0, gate[1], self.y1)
        model = self.template.nfet if self.polarity == "n" else self.template.pfet
        body = "VNB" if self.polarity == "n" else "VPB"
        for index in range(first + 1, last, 2):
            name = f"{self.polarity.upper()}{len([device for device in cell.devices if device.name[0] == self.polarity.upper()])}"
            cell.devices.append(Device(name, model, nets[index + 1], gates[index], nets[index - 1], body, self.width, self.template.gate_length))
        for index in range(first, last + 1, 2):
            if index not in bare:
                self.contacts(index, nets[index])

    def contacts(self, index, net):
        """A column of licons with its li1 strap."""
        x0, x1 = self.spans[index]
        count = max(1, (self.width - 2 * LICON_DIFF_END + CONTACT) // (2 * CONTACT))
        span = count * CONTACT + (count - 1) * CONTACT
        bottom = self.y0 + (self.width - span) // 2
        bottom -= bottom % 5
        self.cuts[index] = [bottom + number * 2 * CONTACT for number in range(count)]
        for y in self.cuts[index]:
            self.cell.add("licon1", x0, y, x1, y + CONTACT, net)
        self.straps[index] = (bottom - LI_END, bottom + span + LI_END)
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


def gate(cell, template, span, low, high, net=None):
    """A poly gate from below low to above high, the diffusion edges it crosses."""
    cell.add("poly", span[0], low - POLY_ENDCAP, span[1], high + POLY_ENDCAP, net)


def poly_contact(cell, template, x0, gate_span, net, reach=None):
    """A poly licon on the npc row with its poly pad joined to the gate, and its li1 pad."""
    y0 = template.contact_y - CONTACT // 2
    cell.add("licon1", x0, y0, x0 + CONTACT, y0 + CONTACT, net)
    pad_x0 = min(x0 - POLY_LICON, gate_span[0])
    pad_x1 = max(x0 + CONTACT + POLY_LICON, gate_span[1])
    cell.add("poly", pad_x0, y0 - POLY_LICON_END, pad_x1, y0 + CONTACT + POLY_LICON_END, net)
    li_x0, li_x1 = (x0, x0 + CONTACT) if reach is None else (min(x0, reach[0]), max(x0 + CONTACT, reach[1]))
    cell.add("li1", li_x0, y0 - LI_END, li_x1, y0 + CONTACT + LI_END, net)


def pin(cell, template, name, column, track, direction):
    """Label a signal pin at a track crossing; the li1 there must belong to its net."""
    x, y = template.track_x(column), template.track_y(track)
    box = (x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    if not any(rect.x0 <= box[0] and rect.y0 <= box[1] and rect.x1 >= box[2] and rect.y1 >= box[3] for rect in cell.of_net(name, "li1")):
        raise ValueError(f"{cell.name}: the li1 of {name} does not cover its pin box at ({x}, {y})")
    cell.label("li1", name, x, y)
    cell.pin(name, direction)


def mcon(cell, x0, y0, net):
    cell.add("mcon", x0, y0, x0 + CONTACT, y0 + CONTACT, net)


# Cells

WIDTHS = {
    "ul12_inv_1": {"n": 1100, "p": 420},
    "ul12_nand2_1": {"n": 1100, "p": 420},
    "ul12_buf_2": {"n": 1100, "p": 420},
    "ul12_conb_1": {"n": 420, "p": 420},
    "ul12_diode_1": 640,
}


def inv_1(template):
    width = WIDTHS["ul12_inv_1"]
    cell = frame(template, "ul12_inv_1", 3)
    spans, lower, upper = device_rows(cell, template, FIRST_CONTACT, 3, width)
    lower.draw(0, 2, ["VGND", None, "Y"], {1: "A"})
    upper.draw(0, 2, ["VPWR", None, "Y"], {1: "A"})
    lower.rail(0, "VGND")
    upper.rail(0, "VPWR")
    gate(cell, template, spans[1], lower.y0, upper.y1, "A")
    poly_contact(cell, template, 255, spans[1], "A", reach=(145, 425))
    cell.add("li1", spans[2][0], lower.strap_of(2)[0], spans[2][1], upper.strap_of(2)[1], "Y")

    pin(cell, template, "A", 0, 5, "INPUT")
    pin(cell, template, "Y", 1, 3, "OUTPUT")
    power_pins(cell, template)
    return cell


def nand2_1(template):
    width = WIDTHS["ul12_nand2_1"]
    cell = frame(template, "ul12_nand2_1", 3)
    spans, lower, upper = device_rows(cell, template, FIRST_CONTACT, 5, width)
    lower.draw(0, 4, ["VGND", None, "n0", None, "Y"], {1: "B", 3: "A"}, bare=(2,))
    upper.draw(0, 4, ["VPWR", None, "Y", None, "VPWR"], {1: "B", 3: "A"})
    lower.rail(0, "VGND")
    upper.rail(0, "VPWR")
    upper.rail(4, "VPWR")
    for index, net in ((1, "B"), (3, "A")):
        gate(cell, template, spans[index], lower.y0, upper.y1, net)
    poly_contact(cell, template, 255, spans[1], "B", reach=(145, 425))
    poly_contact(cell, template, 945, spans[3], "A", reach=(945, 1235))

    # Join the nfet drain to the pfet drain below the contact row
    jog = template.npc_bottom - 150 - CONTACT
    cell.add("li1", spans[4][0], lower.strap_of(4)[0], spans[4][1], jog + CONTACT, "Y")
    cell.add("li1", spans[2][0], jog, spans[4][1], jog + CONTACT, "Y")
    cell.add("li1", spans[2][0], jog, spans[2][1], upper.strap_of(2)[1], "Y")

    pin(cell, template, "A", 2, 5, "INPUT")
    pin(cell, template, "B", 0, 5, "INPUT")
    pin(cell, template, "Y", 1, 8, "OUTPUT")
    power_pins(cell, template)
    return cell


def buf_2(template):
    width = WIDTHS["ul12_buf_2"]
    cell = frame(template, "ul12_buf_2", 4)
    # Start 30 nm further right than the other cells so that the X column lies on the 1.15 um track
    spans, lower, upper = device_rows(cell, template, FIRST_CONTACT + 30, 7, width)
    lower.draw(0, 6, ["a_n", None, "VGND", None, "X", None, "VGND"], {1: "A", 3: "a_n", 5: "a_n"})
    upper.draw(0, 6, ["a_n", None, "VPWR", None, "X", None, "VPWR"], {1: "A", 3: "a_n", 5: "a_n"})
    for index in (2, 6):
        lower.rail(index, "VGND")
        upper.rail(index, "VPWR")
    for index, net in ((1, "A"), (3, "a_n"), (5, "a_n")):
        gate(cell, template, spans[index], lower.y0, upper.y1, net)
    poly_contact(cell, template, 285, spans[1], "A", reach=(145, 455))

    # Bridge the output fingers' gates under the X strap and contact them beyond it
    pad = template.contact_y - CONTACT // 2 - POLY_LICON_END
    cell.add("poly", spans[3][0], pad, spans[5][1], pad + CONTACT + 2 * POLY_LICON_END, "a_n")
    poly_contact(cell, template, spans[5][1], spans[5], "a_n")
    cell.add("li1", spans[4][0], lower.strap_of(4)[0], spans[4][1], upper.strap_of(4)[1], "X")

    # Carry a_n from the first stage's drains to the bridge on met1, with each mcon stacked on a licon
    x0 = spans[0][0]
    bottom, top = max(lower.cuts[0]), min(upper.cuts[0])
    contact_y = template.contact_y - CONTACT // 2
    for y in (bottom, top):
        mcon(cell, x0, y, "a_n")
    mcon(cell, spans[5][1], contact_y, "a_n")
    cell.add("met1", x0 - M1_MCON, bottom - M1_MCON_END, x0 + CONTACT + M1_MCON, top + CONTACT + M1_MCON_END, "a_n")
    cell.add("met1", x0 - M1_MCON, contact_y - M1_MCON_END, spans[5][1] + CONTACT + M1_MCON, contact_y + CONTACT + M1_MCON_END, "a_n")

    pin(cell, template, "A", 0, 5, "INPUT")
    pin(cell, template, "X", 2, 3, "OUTPUT")
    power_pins(cell, template)
    return cell


def conb_1(template):
    """Tie cell: the pfet's gate is LO and the nfet's gate is HI."""
    width = WIDTHS["ul12_conb_1"]
    cell = frame(template, "ul12_conb_1", 3)
    spans, lower, upper = device_rows(cell, template, FIRST_CONTACT, 5, width)
    lower.draw(0, 2, ["VGND", None, "LO"], {1: "HI"})
    upper.draw(2, 4, [None, None, "HI", None, "VPWR"], {3: "LO"})
    lower.rail(0, "VGND")
    upper.rail(4, "VPWR")
    contact_bottom = template.contact_y - CONTACT // 2 - POLY_LICON_END
    contact_top = template.contact_y + CONTACT // 2 + POLY_LICON_END
    cell.add("poly", spans[1][0], lower.y0 - POLY_ENDCAP, spans[1][1], contact_top, "HI")
    cell.add("poly", spans[3][0], contact_bottom, spans[3][1], upper.y1 + POLY_ENDCAP, "LO")
    poly_contact(cell, template, 255, spans[1], "HI", reach=(255, spans[2][1]))
    poly_contact(cell, template, 945, spans[3], "LO", reach=(945, 1235))

    # Tie HI down from the pfet drain, and LO up from the nfet drain past HI
    cell.add("li1", spans[2][0], contact_bottom, spans[2][1], upper.strap_of(2)[1], "HI")
    jog = template.npc_bottom - 150 - CONTACT
    cell.add("li1", spans[2][0], lower.strap_of(2)[0], spans[2][1], jog + CONTACT, "LO")
    cell.add("li1", spans[2][0], jog, 1115, jog + CONTACT, "LO")
    cell.add("li1", 945, jog, 1115, contact_bottom, "LO")

    pin(cell, template, "HI", 1, 8, "OUTPUT")
    pin(cell, template, "LO", 2, 5, "OUTPUT")
    power_pins(cell, template)
    return cell


def diode_1(template):
    """Antenna diode: n+ diffusion in the substrate, its cathode on pin DIODE."""
    width = WIDTHS["ul12_diode_1"]
    # Keep lvtn off the diode, which would make it an lvt diode
    cell = frame(template, "ul12_diode_1", 2, "CORE ANTENNACELL", lvtn="edge")
    x0, x1 = DIFF_EDGE + 10, cell.width - DIFF_EDGE - 10
    y0 = template.edge_band + DIODE_LVTN
    cell.add("diff", x0, y0, x1, y0 + width, "DIODE")
    cell.add("areaid.diode", x0, y0, x1, y0 + width)
    spans = [(x0 + LICON_DIFF_END, x0 + LICON_DIFF_END + CONTACT), (x1 - LICON_DIFF_END - CONTACT, x1 - LICON_DIFF_END)]
    for span in spans:
        for number in range(2):
            y = y0 + LICON_DIFF_END + number * 2 * CONTACT
            cell.add("licon1", span[0], y, span[1], y + CONTACT, "DIODE")
    top = y0 + LICON_DIFF_END + 3 * CONTACT + LI_END
    cell.add("li1", spans[0][0], y0 + LICON_DIFF_END - LI_END, spans[1][1], top, "DIODE")
    cell.add("li1", template.track_x(0) - CONTACT // 2, y0, template.track_x(1) + CONTACT // 2, template.track_y(6) + CONTACT // 2, "DIODE")

    pin(cell, template, "DIODE", 0, 6, "INPUT")
    power_pins(cell, template)
    return cell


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
