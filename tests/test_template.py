# Row template

import pytest

from ulring import cells
from ulring.tech import TECH, TechError, Template


def test_template_reads():
    template = Template()
    print(f"  height {template.height} nm, site {template.site_width} nm, tapcell distance {template.tapcell_distance} nm")
    assert template.height == 12 * template.track_pitch == 4080
    assert template.min_width == 420
    assert template.tapcell_distance == 14000


def copy_without(tmp_path, line):
    text = (TECH / "ul12_template.toml").read_text()
    assert line in text
    path = tmp_path / "template.toml"
    path.write_text(text.replace(line, ""))
    return path


def test_missing_key_is_named(tmp_path):
    with pytest.raises(TechError, match="missing key nwell.bottom"):
        Template(copy_without(tmp_path, "bottom = 1.90\n"))


def test_garbled_value_is_named(tmp_path):
    path = copy_without(tmp_path, "edge = 2.04\n")
    path.write_text(path.read_text().replace("[implant]\n", "[implant]\nedge = \"high\"\n"))
    with pytest.raises(TechError, match="implant.edge must be a number"):
        Template(path)


def test_off_grid_value_is_named(tmp_path):
    path = copy_without(tmp_path, "edge = 2.04\n")
    path.write_text(path.read_text().replace("[implant]\n", "[implant]\nedge = 2.042\n"))
    with pytest.raises(TechError, match="implant.edge = 2.042 um is off the 5 nm grid"):
        Template(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("[cell\nheight = 4.08\n")
    with pytest.raises(TechError, match="not valid TOML"):
        Template(path)


# Self-check on reading

def changed(tmp_path, section, key, value):
    text = (TECH / "ul12_template.toml").read_text()
    lines, inside, done = [], False, False
    for line in text.splitlines():
        if line.startswith("["):
            inside = line.strip() == f"[{section}]"
        if inside and not done and line.split("=")[0].strip() == key:
            line, done = f"{key} = {value}", True
        lines.append(line)
    assert done, f"no {section}.{key} in the template"
    path = tmp_path / "template.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("section, key, value, message", [
    ("npc", "top", "2.050", r"leaves the poly licons 0.095 um inside the npc band \(1.685 um to 2.05 um\), less than licon.15 \(0.1 um\)"),
    ("npc", "bottom", "1.690", r"leaves the poly licons 0.095 um inside the npc band"),
    ("npc", "contact_y", "1.91", r"npc.contact_y = 1.91 um is not on a track"),
    ("lvtn", "top", "1.735", r"devices.nfet_top = 1.56 um lies 0.175 um below lvtn.top \(1.735 um\), less than lvtn.4b \(0.18 um\)"),
    ("nwell", "bottom", "1.895", r"devices.nfet_top = 1.56 um lies 0.335 um below nwell.bottom \(1.895 um\), less than difftap.9 \(0.34 um\)"),
    ("devices", "pfet_bottom", "2.160", r"devices.pfet_bottom = 2.16 um lies 0.12 um above implant.edge \(2.04 um\), less than psd.5a"),
    ("devices", "nfet_top", "1.920", r"devices.nfet_top = 1.92 um lies 0.12 um below implant.edge \(2.04 um\), less than nsd.5a"),
    ("devices", "nfet_top", "0.755", r"a device row is narrower than devices.min_width"),
    ("grid", "x_offset", "0.225", r"does not put one track at the middle of each 0.46 um site"),
    ("grid", "y_offset", "0.165", r"does not put one track at the middle of each 0.34 um track"),
])
def test_template_breaking_itself_is_named(tmp_path, section, key, value, message):
    print(f"  {section}.{key} = {value}")
    with pytest.raises(TechError, match=message):
        Template(changed(tmp_path, section, key, value))


@pytest.mark.parametrize("section, key, value", [
    ("npc", "top", "2.055"),
    ("lvtn", "top", "1.740"),
    ("nwell", "bottom", "1.900"),
    ("devices", "pfet_bottom", "2.190"),
])
def test_template_at_each_limit_reads(tmp_path, section, key, value):
    print(f"  {section}.{key} = {value} is at its limit")
    Template(changed(tmp_path, section, key, value))


# Well and implants of every generated cell against the template

IMPLANTS = ("nsdm", "psdm", "lvtn")


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_implants_stay_inside_and_nwell_follows_the_template(name):
    template = Template()
    cell = cells.build(name, template)
    box = (0, 0, cell.width, cell.height)
    shapes = [rect for rect in cell.rects if rect.layer in IMPLANTS]
    print(f"  {name}: {len(shapes)} implant and lvtn shapes against the cell's box {box}")
    assert shapes, f"{name} has no implant"
    outside = [rect for rect in shapes if rect.x0 < box[0] or rect.y0 < box[1] or rect.x1 > box[2] or rect.y1 > box[3]]
    assert outside == [], f"{name}: {outside} reach outside the cell's box {box}"

    # The one n-well rectangle of the template, overhanging the sides and the top
    overhang = template.nwell_overhang
    wells = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.on("nwell")]
    if wells:
        expected = (-overhang, template.nwell_bottom, cell.width + overhang, cell.height + overhang)
        print(f"  {name}: nwell {wells}, template {expected}")
        assert wells == [expected]
    else:
        print(f"  {name}: no nwell")
