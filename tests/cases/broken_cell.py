# Inverter with its input pad too close to the output strap

from dataclasses import replace

from ulring import cells


def build(template):
    cell = cells.inv_1(template)
    cell.name = "ul12_inv_1_broken"
    pad = next(rect for rect in cell.of_net("A", "li1"))
    cell.rects[cell.rects.index(pad)] = replace(pad, x1=pad.x1 + 60)
    return cell
