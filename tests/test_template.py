# Row template

import pytest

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
