# SPEF reader and routed netlist

import re
from pathlib import Path

import pytest

from ulring import block, spef

CASES = Path(__file__).resolve().parent / "cases"
PF_OHM = (CASES / "inv_nand.spef").read_text()
FF_KOHM = (CASES / "inv_nand_ff.spef").read_text()


def edited(old, new, text=PF_OHM):
    """The case file with one exact piece replaced."""
    assert text.count(old) == 1, f"{old!r} is not in the case file exactly once"
    return text.replace(old, new)


def elements(netlist, letter):
    """(node, node, value) of every R or C line."""
    return [(words[1], words[2], float(words[3])) for words in map(str.split, netlist.splitlines())
            if words and re.fullmatch(rf"{letter}\d+", words[0])]


# Reading

@pytest.mark.parametrize("text", [PF_OHM, FF_KOHM], ids=["pf_ohm", "ff_kohm"])
def test_parse_reads_nets_ports_and_instances(text):
    """Both unit sets give the same nets, ports, instances and values in farads and ohms."""
    parsed = spef.parse(text)
    print(f"spef: {parsed.design}, ports {parsed.ports}, instances {parsed.instances}, nets {list(parsed.nets)}")
    assert parsed.design == "pair"
    assert parsed.ports == ["a[0]", "y"]
    assert parsed.instances == {"uinv": "ul12_inv_1", "unand": "ul12_nand2_1"}
    assert list(parsed.nets) == ["a[0]", "n1", "y"]

    net = parsed.nets["a[0]"]
    assert net.total == pytest.approx(1.7e-15, rel=1e-9, abs=0)
    assert [(kind, text) for kind, text, _, _ in net.pins] == [("*P", "a[0]"), ("*I", "*4:A"), ("*I", "*5:B")]
    assert net.caps[0] == ("a[0]", None, pytest.approx(0.4e-15, rel=1e-9, abs=0))
    assert net.caps[3] == ("*4:A", "*3:1", pytest.approx(0.5e-15, rel=1e-9, abs=0))
    assert net.resistors[0] == ("a[0]", "*4:A", pytest.approx(25.5, rel=1e-9, abs=0))
    assert parsed.nets["y"].resistors == [("*5:Y", "y", pytest.approx(15.25, rel=1e-9, abs=0))]
    print(f"spef: a[0] ground cap {net.caps[0][2]:.4g} F, first resistor {net.resistors[0][2]:.4g} ohm")


def test_parse_maps_nodes():
    """Mapped names resolve to ports, instance pins and a net's inner nodes."""
    parsed = spef.parse(PF_OHM)
    assert parsed.node("a[0]") == ("port", "a[0]", None)
    assert parsed.node("*4:A") == ("pin", "uinv", "A")
    assert parsed.node("*3:1") == ("inner", "n1", "1")
    with pytest.raises(spef.SpefError, match=r"^node uzz:A: uzz names no net or instance$"):
        parsed.node("uzz:A")


# Routed netlist

def test_routed_netlist_writes_each_element_once():
    """One R per resistor, one C per ground cap and the coupling cap once although both nets list it."""
    netlist = block.routed_netlist(spef.parse(PF_OHM))
    print(netlist)
    capacitors = elements(netlist, "C")
    couplings = [item for item in capacitors if item[1] != "0"]
    grounds = [item for item in capacitors if item[1] == "0"]
    assert couplings == [("uinv_A", "n1_1", pytest.approx(0.5e-15, rel=1e-9, abs=0))]
    assert len(grounds) == 8 and len({node for node, _, _ in grounds}) == 8
    assert ("a_0", "0", pytest.approx(0.4e-15, rel=1e-9, abs=0)) in grounds
    assert elements(netlist, "R") == [("a_0", "uinv_A", 25.5), ("uinv_A", "unand_B", 12.0),
                                      ("uinv_Y", "n1_1", 40.0), ("n1_1", "unand_A", 60.0),
                                      ("unand_Y", "y", 15.25)]
    names = [line.split()[0] for line in netlist.splitlines() if re.match(r"[RC]\d+ ", line)]
    assert len(names) == len(set(names))


def test_routed_netlist_follows_the_schematic_port_order():
    """Instance pins follow cells/CELL.spice, with supply and well pins on VPWR and VGND."""
    netlist = block.routed_netlist(spef.parse(PF_OHM))
    lines = netlist.splitlines()
    assert ".subckt pair a_0 y VPWR VGND" in lines
    assert "Xuinv uinv_A uinv_Y VPWR VGND VPWR VGND ul12_inv_1" in lines
    # The SPEF lists B of the NAND before A, so only the schematic gives A B Y
    assert "Xunand unand_A unand_B unand_Y VPWR VGND VPWR VGND ul12_nand2_1" in lines
    assert lines[-1] == ".ends"


# Files that must be refused

def refused(text, pattern, error=spef.SpefError, netlist=False):
    with pytest.raises(error) as caught:
        parsed = spef.parse(text)
        if netlist:
            block.routed_netlist(parsed)
    print(f"spef: refused with {caught.value}")
    assert re.fullmatch(pattern, str(caught.value)), str(caught.value)


def test_garbled_line_fails():
    """A cap line without its value is refused."""
    refused(edited("3 *5:B 0.0002\n", "3 *5:B\n"), r"line 35: cannot read '3 \*5:B'")


def test_garbled_net_line_fails():
    """A *D_NET line without its total is refused."""
    refused(edited("*D_NET *2 0.0011", "*D_NET *2"), r"line 56: garbled \*D_NET line")


def test_net_without_end_fails():
    """A net that runs into the next *D_NET or the end of the file is refused."""
    refused(edited("*RES\n1 *4:Y *3:1 40\n2 *3:1 *5:A 60\n*END\n", "*RES\n1 *4:Y *3:1 40\n2 *3:1 *5:A 60\n"),
            r"line 55: \*D_NET \['\*2'\] starts before \*END of n1")
    refused(PF_OHM.rstrip().removesuffix("*END"), r"net y has no \*END")


def test_negative_capacitance_fails():
    """A negative cap is refused."""
    refused(edited("2 *4:A 0.0006", "2 *4:A -0.0006"), r"line 34: negative value -0.0006")


def test_negative_resistance_fails():
    """A negative resistor is refused."""
    refused(edited("1 *5:Y y 15.25", "1 *5:Y y -15.25"), r"line 64: negative value -15.25")


def test_value_that_is_no_number_fails():
    """A resistor value spelt with a letter O is refused."""
    refused(edited("2 *3:1 *5:A 60", "2 *3:1 *5:A 6O"), r"line 53: '6O' is not a number")


def test_unknown_unit_fails():
    """Units outside the reader's table are refused."""
    refused(edited("*C_UNIT 1 PF", "*C_UNIT 1 XF"), r"\*C_UNIT 1 XF is not a unit that this reader knows")
    refused(edited("*R_UNIT 1 OHM", "*R_UNIT 1 OHMS"), r"\*R_UNIT 1 OHMS is not a unit that this reader knows")


def test_missing_cap_unit_fails():
    """A file without *C_UNIT is refused."""
    refused(edited("*C_UNIT 1 PF\n", ""), r"no \*C_UNIT line")


def test_repeated_net_fails():
    """A second *D_NET of net y is refused."""
    last = PF_OHM[PF_OHM.index("*D_NET *2"):]
    refused(PF_OHM + "\n" + last, r"line 67: net y appears twice")


def test_pin_off_the_resistors_fails():
    """A pin that no resistor of its net reaches is refused by the netlist writer."""
    refused(edited("2 *4:A *5:B 12\n", ""), r"net a\[0\]: \*5:B is not joined to the rest of the net",
            error=block.BlockError, netlist=True)


def test_instance_pin_on_no_net_fails():
    """An instance pin that no net connects is refused by the netlist writer."""
    refused(edited("*I *5:A I *D ul12_nand2_1\n", ""), r"pin A of unand \(ul12_nand2_1\) is on no net of the SPEF",
            error=block.BlockError, netlist=True)


def test_resistors_in_two_islands_fail():
    """Net n1 split into uinv:Y to n1:1 and n1:2 to unand:A must be refused."""
    refused(edited("2 *3:1 *5:A 60", "2 *3:2 *5:A 60"), r"net n1: .* is not joined to the rest of the net",
            error=block.BlockError, netlist=True)


def test_caps_of_a_net_without_resistors_stay_on_the_net():
    """Net y without its resistor keeps the 0.3 fF on unand:Y connected to the NAND output."""
    netlist = block.routed_netlist(spef.parse(edited("*RES\n1 *5:Y y 15.25\n", "")))
    print(netlist)
    nand = next(line.split() for line in netlist.splitlines() if line.startswith("Xunand "))
    grounds = {}
    for node, other, value in elements(netlist, "C"):
        if other == "0":
            grounds[node] = grounds.get(node, 0) + value
    assert grounds.get(nand[3]) == pytest.approx(0.8e-15 + 0.3e-15, rel=1e-9, abs=0)


def test_nan_value_fails():
    """A cap of nan must be refused as no number."""
    refused(edited("2 *4:A 0.0006", "2 *4:A nan"), r"line 34: 'nan' is not a number")


def test_mapped_name_of_no_instance_fails():
    """A node on a mapped name that is neither a net nor an instance of *CONN is refused."""
    parsed = spef.parse(PF_OHM)
    with pytest.raises(spef.SpefError, match=r"^node \*9:A: \*9 names no net or instance$"):
        parsed.node("*9:A")


def test_instance_without_cell_fails():
    """An instance whose *CONN lines give no *D cell is refused by the netlist writer."""
    text = PF_OHM.replace(" *D ul12_inv_1", "")
    assert text != PF_OHM
    with pytest.raises(block.BlockError, match=r"^the SPEF names no cell \(\*D\) for instance uinv$"):
        block.routed_netlist(spef.parse(text))
