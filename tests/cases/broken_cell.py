# Inverter with its input pad too close to the output strap

from dataclasses import replace

from ulring import cells


def build(template):
    """ul12_inv_1 with the A pad 5 nm short of li.3 (0.17 um) from the Y strap."""
    cell = cells.inv_1(template)
    cell.name = "ul12_inv_1_broken"
    pad = next(rect for rect in cell.of_net("A", "li1"))
    strap = min(rect.x0 for rect in cell.of_net("Y", "li1"))
    cell.rects[cell.rects.index(pad)] = replace(pad, x1=strap - 165)
    return cell
