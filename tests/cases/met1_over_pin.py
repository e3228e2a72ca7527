# Buffer with a_n met1 laid over its input pin

from ulring import cells


def build(template):
    """ul12_buf_2 with a met1 sheet of a_n over every li1 shape of A, as the first row drew it."""
    cell = cells.buf_2(template)
    cell.name = "ul12_buf_2_met1_over_pin"
    pin = cell.of_net("A", "li1")
    margin = cells.sizes().m1_mcon
    cell.add("met1", min(rect.x0 for rect in pin) - margin, min(rect.y0 for rect in pin) - margin,
             max(rect.x1 for rect in pin) + margin, max(rect.y1 for rect in pin) + margin, "a_n")
    return cell
