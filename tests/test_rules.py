# Rule checker

import pytest

from ulring import rules
from ulring.geometry import Cell

KNOWN = {"poly", "diff", "licon1", "li1", "met1", "mcon", "nwell"}


def one(kind, value, **sets):
    return rules.Rule(f"test.{kind}", kind, value, **{key: tuple(names) for key, names in sets.items()}, )


def found(rule, *rects):
    cell = Cell("case", 2000, 2000)
    for layer, *box in rects:
        cell.add(layer, *box)
    result = rules.check(cell, [rule])
    print(f"  {rule.name} {rule.value} nm on {len(rects)} rects: {len(result)} violations")
    return result


def test_width():
    rule = one("width", 170, layers=["li1"])
    assert not found(rule, ("li1", 0, 0, 170, 1000))
    assert found(rule, ("li1", 0, 0, 165, 1000))
    assert not found(rule, ("li1", 0, 0, 170, 1000), ("li1", 0, 830, 800, 1000))
    assert found(rule, ("li1", 0, 0, 170, 1000), ("li1", 0, 835, 800, 1000))


def test_spacing_facing_edges():
    rule = one("spacing", 170, layers=["li1"])
    assert not found(rule, ("li1", 0, 0, 170, 500), ("li1", 340, 0, 510, 500))
    assert found(rule, ("li1", 0, 0, 170, 500), ("li1", 335, 0, 505, 500))


def test_spacing_notch_in_one_shape():
    rule = one("spacing", 170, layers=["li1"])
    u_shape = [("li1", 0, 0, 500, 170), ("li1", 0, 0, 170, 600)]
    assert not found(rule, *u_shape, ("li1", 340, 0, 510, 600))
    assert found(rule, *u_shape, ("li1", 335, 0, 505, 600))


def test_spacing_corner_to_corner():
    rule = one("spacing", 170, layers=["li1"])
    # 120 and 125 nm apart on each axis: 169.7 and 176.8 nm apart
    assert found(rule, ("li1", 0, 0, 200, 200), ("li1", 320, 320, 520, 520))
    assert not found(rule, ("li1", 0, 0, 200, 200), ("li1", 325, 325, 525, 525))


def test_spacing_at_a_corner_point():
    rule = one("spacing", 170, layers=["li1"])
    assert found(rule, ("li1", 0, 0, 200, 200), ("li1", 200, 200, 400, 400))
    assert found(rule, ("li1", 200, 200, 400, 400), ("li1", 0, 0, 200, 200))
    assert found(rule, ("li1", 200, 0, 400, 200), ("li1", 0, 200, 200, 400))
    assert not found(rule, ("li1", 0, 0, 200, 200), ("li1", 200, 195, 400, 400))


def test_spacing_between_layers():
    rule = one("spacing", 75, layers=["poly"], to=["diff"])
    assert not found(rule, ("poly", 0, 0, 150, 500), ("diff", 225, 0, 600, 500))
    assert found(rule, ("poly", 0, 0, 150, 500), ("diff", 220, 0, 600, 500))
    assert found(rule, ("diff", 220, 0, 600, 500), ("poly", 0, 0, 150, 500))


def test_enclosure():
    rule = one("enclosure", 30, inner=["mcon"], outer=["met1"])
    assert not found(rule, ("mcon", 100, 100, 270, 270), ("met1", 70, 70, 300, 300))
    assert found(rule, ("mcon", 100, 100, 270, 270), ("met1", 75, 70, 300, 300))


def test_enclosure_on_one_axis():
    rule = rules.Rule("test.end", "enclosure", 30, inner=("mcon",), outer=("met1",), end=60)
    assert not found(rule, ("mcon", 100, 100, 270, 270), ("met1", 40, 70, 330, 300))
    assert not found(rule, ("mcon", 100, 100, 270, 270), ("met1", 70, 40, 300, 330))
    assert found(rule, ("mcon", 100, 100, 270, 270), ("met1", 45, 70, 330, 300))
    assert found(rule, ("mcon", 100, 100, 270, 270), ("met1", 70, 40, 300, 325))


def test_enclosure_of_selected_shapes():
    rule = one("enclosure", 40, inner=["licon1&diff"], outer=["diff"])
    assert not found(rule, ("licon1", 100, 100, 270, 270), ("poly", 0, 0, 400, 400))
    assert found(rule, ("licon1", 100, 100, 270, 270), ("diff", 65, 60, 400, 400))


def test_extension():
    rule = one("extension", 130, layers=["poly"], beyond=["diff"])
    assert not found(rule, ("diff", 0, 200, 800, 620), ("poly", 300, 70, 450, 750))
    assert found(rule, ("diff", 0, 200, 800, 620), ("poly", 300, 70, 450, 745))
    assert found(rule, ("diff", 0, 200, 800, 620), ("poly", 300, 75, 450, 750))


def test_extension_of_the_other_layer():
    rule = one("extension", 250, layers=["diff"], beyond=["poly"])
    assert not found(rule, ("diff", 50, 200, 700, 620), ("poly", 300, 70, 450, 750))
    assert found(rule, ("diff", 55, 200, 700, 620), ("poly", 300, 70, 450, 750))


def test_extension_of_a_gate_that_ends_inside():
    rule = one("extension", 130, layers=["poly"], beyond=["diff"])
    assert found(rule, ("diff", 0, 200, 800, 620), ("poly", 300, 70, 450, 500))


def test_exact_contact():
    rule = one("exact", 170, layers=["licon1"])
    assert not found(rule, ("licon1", 0, 0, 170, 170))
    assert found(rule, ("licon1", 0, 0, 175, 170))
    assert found(rule, ("licon1", 0, 0, 165, 170))
    assert found(rule, ("licon1", 0, 0, 170, 170), ("licon1", 170, 0, 340, 170))


def test_exact_cuts_meeting_at_a_corner_point():
    rule = one("exact", 170, layers=["licon1"])
    assert not found(rule, ("licon1", 0, 0, 170, 170), ("licon1", 170, 170, 340, 340))
    assert not found(rule, ("licon1", 170, 170, 340, 340), ("licon1", 0, 0, 170, 170))
    assert not found(rule, ("licon1", 170, 0, 340, 170), ("licon1", 0, 170, 170, 340))
    assert found(rule, ("licon1", 0, 0, 170, 170), ("licon1", 165, 165, 335, 335))


@pytest.mark.parametrize("rects, text, box", [
    ([(0, 0, 170, 170), (170, 0, 340, 170)], "cut is 0.34 x 0.17 um", (0, 0, 340, 170)),
    ([(170, 0, 340, 170), (0, 0, 170, 170)], "cut is 0.34 x 0.17 um", (0, 0, 340, 170)),
    ([(0, 0, 170, 170), (0, 170, 170, 340)], "cut is 0.17 x 0.34 um", (0, 0, 170, 340)),
    ([(0, 170, 170, 340), (0, 0, 170, 170)], "cut is 0.17 x 0.34 um", (0, 0, 170, 340)),
])
def test_exact_reports_the_whole_group(rects, text, box):
    rule = one("exact", 170, layers=["licon1"])
    result = found(rule, *[("licon1", *rect) for rect in rects])
    print(f"  {result}")
    assert [(violation.text, violation.box) for violation in result] == [(f"{text}, not 0.17 um square", box)]


def test_area():
    rule = rules.Rule("test.area", "area", 56100, layers=("li1",))
    assert not found(rule, ("li1", 0, 0, 170, 330))
    assert found(rule, ("li1", 0, 0, 170, 325))
    assert not found(rule, ("li1", 0, 0, 170, 200), ("li1", 0, 200, 170, 330))


def test_gate_width():
    rule = one("gate_width", 360, layers=["poly"])
    assert not found(rule, ("diff", 0, 200, 800, 560), ("poly", 300, 70, 450, 690))
    assert found(rule, ("diff", 0, 200, 800, 555), ("poly", 300, 70, 450, 690))


def test_kit_table_loads():
    table = rules.load()
    names = {rule.name for rule in table}
    print(f"  {len(table)} rules")
    assert {"difftap.2", "licon.1", "li.6", "m1.4", "poly.8"} <= names
    assert next(rule for rule in table if rule.name == "difftap.2").value == 360


def write_table(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def test_garbled_table_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not valid TOML"):
        rules.load(write_table(tmp_path, "[[rule]\nname = 'x'\n"), KNOWN)


def test_unknown_layer_fails(tmp_path):
    text = "[[rule]]\nname = 'x.1'\nkind = 'width'\nlayers = ['metal9']\nvalue = 0.1\n"
    with pytest.raises(rules.RuleError, match="unknown layer 'metal9'"):
        rules.load(write_table(tmp_path, text), KNOWN)


def test_missing_value_fails(tmp_path):
    text = "[[rule]]\nname = 'x.1'\nkind = 'width'\nlayers = ['li1']\n"
    with pytest.raises(rules.RuleError, match="x.1 lacks \\['value'\\]"):
        rules.load(write_table(tmp_path, text), KNOWN)


def test_unknown_kind_fails(tmp_path):
    text = "[[rule]]\nname = 'x.1'\nkind = 'density'\nlayers = ['li1']\nvalue = 0.1\n"
    with pytest.raises(rules.RuleError, match="unknown kind"):
        rules.load(write_table(tmp_path, text), KNOWN)


def test_off_grid_value_fails(tmp_path):
    text = "[[rule]]\nname = 'x.1'\nkind = 'width'\nlayers = ['li1']\nvalue = 0.172\n"
    with pytest.raises(rules.RuleError, match="off the 5 nm grid"):
        rules.load(write_table(tmp_path, text), KNOWN)
