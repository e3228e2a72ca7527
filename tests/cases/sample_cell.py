# Sample inverter with taps

from ulring.geometry import Cell, Device
from ulring.tech import Template


def build(template=None):
    """A three-site inverter with one tap pair, drawn by hand on the ul12 row."""
    template = template or Template()
    width, height = 3 * template.site_width, template.height
    cell = Cell("sample_inv_tap", width, height, "CORE")

    # Draw rails with one mcon per track
    for net, y in ((template.ground, 0), (template.power, height)):
        cell.add("met1", 0, y - 240, width, y + 240, net)
        cell.add("li1", 0, y - 85, width, y + 85, net)
        for x in (230, 690, 1150):
            cell.add("mcon", x - 85, y - 85, x + 85, y + 85, net)

    # Draw well, implants and threshold mask
    cell.add("nwell", -190, 1900, width + 190, height + 190, "VPB")
    cell.add("nsdm", 0, 0, 920, 2040)
    cell.add("psdm", 0, 2040, 920, height)
    cell.add("psdm", 920, 0, width, 2040)
    cell.add("nsdm", 920, 2040, width, height)
    cell.add("lvtn", 0, 0, 920, 1740)

    # Draw the two diffusions, split at the gate, and the gate
    for y0, y1, rail in ((340, 1560, template.ground), (2190, 3740, template.power)):
        cell.add("diff", 100, y0, 385, y1, rail)
        cell.add("diff", 385, y0, 535, y1)
        cell.add("diff", 535, y0, 820, y1, "Y")
    cell.add("poly", 385, 210, 535, 3870, "A")
    cell.add("poly", 325, 1735, 595, 2005, "A")
    cell.add("npc", 0, template.npc_bottom, 920, template.npc_top)

    # Contact source, drain and gate
    for y0, y1 in ((500, 670), (840, 1010), (2400, 2570), (2800, 2970)):
        cell.add("licon1", 160, y0, 330, y1)
        cell.add("licon1", 590, y0, 760, y1)
    cell.add("licon1", 375, 1785, 545, 1955, "A")

    # Draw taps under the rails
    cell.add("tap", 1035, 200, 1265, 600, "VNB")
    cell.add("licon1", 1065, 315, 1235, 485, "VNB")
    cell.add("tap", 1035, 3480, 1265, 3880, "VPB")
    cell.add("licon1", 1065, 3595, 1235, 3765, "VPB")

    # Draw li1 wiring
    cell.add("li1", 160, 0, 330, 1050, "VGND")
    cell.add("li1", 160, 2360, 330, height, "VPWR")
    cell.add("li1", 590, 460, 760, 3010, "Y")
    cell.add("li1", 355, 1705, 545, 2035, "A")
    cell.add("li1", 1065, 0, 1235, 485, "VGND")
    cell.add("li1", 1065, 3595, 1235, height, "VPWR")

    # Strap the output on met1
    cell.add("mcon", 590, 1400, 760, 1570, "Y")
    cell.add("met1", 560, 1300, 790, 1700, "Y")

    # Leave a piece of li1 and of met1 on no net, which the abstract must block
    cell.add("li1", 1065, 1700, 1235, 2040)
    cell.add("met1", 1035, 1670, 1265, 2070)

    # Mark the outline
    cell.add("areaid.standardc", 0, 0, width, height)
    cell.add("prBoundary", 0, 0, width, height)

    # Label and list pins
    cell.label("li1", "A", 460, 1870)
    cell.label("li1", "Y", 675, 2380)
    cell.label("met1", "Y", 675, 1485)
    cell.label("met1", template.ground, 230, 0)
    cell.label("met1", template.power, 230, height)
    cell.label("nwell", "VPB", 230, height)
    cell.label("pwell", "VNB", 230, 0)
    cell.pin("A", "INPUT")
    cell.pin("Y", "OUTPUT")
    cell.pin(template.power, "INOUT", "POWER", "met1")
    cell.pin(template.ground, "INOUT", "GROUND", "met1")
    cell.pin("VPB", "INOUT", "POWER", "nwell")
    cell.pin("VNB", "INOUT", "GROUND", "pwell")
    cell.devices += [
        Device("MN", template.nfet, "Y", "A", template.ground, "VNB", 1220, template.gate_length),
        Device("MP", template.pfet, "Y", "A", template.power, "VPB", 1550, template.gate_length),
    ]
    return cell
