# Layer table and row template

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .geometry import GRID

ROOT = Path(__file__).resolve().parent.parent
TECH = ROOT / "tech"
PDK_ROOT = "/opt/pdk"


class TechError(ValueError):
    pass


def pdk_root():
    """The folder that holds the sky130A kit, from PDK_ROOT or the project's default."""
    root = Path(os.environ.get("PDK_ROOT", PDK_ROOT))
    if not (root / "sky130A").is_dir():
        raise TechError(f"no sky130A kit in {root}: set PDK_ROOT to the folder that holds it")
    return root


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    label: tuple | None = None
    pin: tuple | None = None
    magic: str | None = None
    lef: str | None = None


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TechError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"{path}: not valid TOML ({error})") from None


def _pair(value, where):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(item, int) and item >= 0 for item in value)):
        raise TechError(f"{where} must be [layer, datatype], not {value!r}")
    return tuple(value)


def layers(path=TECH / "sky130_layers.toml"):
    table = read_toml(path).get("layer")
    if not isinstance(table, dict) or not table:
        raise TechError(f"{path}: no [layer.NAME] tables")
    found = {}
    for name, entry in table.items():
        if "gds" not in entry:
            raise TechError(f"{path}: layer {name} has no gds key")
        unknown = set(entry) - {"gds", "label", "pin", "magic", "lef"}
        if unknown:
            raise TechError(f"{path}: layer {name} has unknown keys {sorted(unknown)}")
        found[name] = Layer(name, _pair(entry["gds"], f"layer {name} gds"),
                            _pair(entry["label"], f"layer {name} label") if "label" in entry else None,
                            _pair(entry["pin"], f"layer {name} pin") if "pin" in entry else None,
                            entry.get("magic"), entry.get("lef"))
    return found


def nm(value, where):
    """um from a table to whole nanometres on the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TechError(f"{where} must be a number of um, not {value!r}")
    result = round(value * 1000)
    if abs(result - value * 1000) > 1e-6 or result % GRID:
        raise TechError(f"{where} = {value} um is off the {GRID} nm grid")
    return result


class Template:
    """The row template, in nm."""

    def __init__(self, path=TECH / "ul12_template.toml"):
        self.path = Path(path)
        self.table = read_toml(self.path)
        length = self.length

        self.height = length("cell", "height")
        self.tracks = self.integer("cell", "tracks")
        self.track_pitch = length("cell", "track_pitch")
        if self.tracks * self.track_pitch != self.height:
            raise TechError(f"{self.path}: {self.tracks} tracks of {self.track_pitch} nm do not make the cell height {self.height} nm")

        self.site_name = self.text("site", "name")
        self.site_width = length("site", "width")
        self.site_height = length("site", "height")
        self.site_symmetry = self.text("site", "symmetry")
        self.site_class = self.text("site", "class")
        if self.site_height != self.height:
            raise TechError(f"{self.path}: site height {self.site_height} nm differs from the cell height {self.height} nm")

        self.rail_width = length("rails", "width")
        self.rail_li_width = length("rails", "li_width")
        self.power = self.text("rails", "power")
        self.ground = self.text("rails", "ground")

        self.x_offset = length("grid", "x_offset")
        self.x_pitch = length("grid", "x_pitch")
        self.y_offset = length("grid", "y_offset")
        self.y_pitch = length("grid", "y_pitch")

        self.nwell_bottom = length("nwell", "bottom")
        self.nwell_overhang = length("nwell", "overhang")
        self.implant_edge = length("implant", "edge")
        self.tap_clearance = length("implant", "tap_clearance")
        self.edge_band = length("implant", "edge_band")
        self.lvtn_bottom = length("lvtn", "bottom")
        self.lvtn_top = length("lvtn", "top")
        self.npc_bottom = length("npc", "bottom")
        self.npc_top = length("npc", "top")
        self.contact_y = length("npc", "contact_y")

        self.nfet = self.text("devices", "nfet")
        self.pfet = self.text("devices", "pfet")
        self.gate_length = length("devices", "length")
        self.min_width = length("devices", "min_width")
        self.min_width_reason = self.text("devices", "min_width_reason")
        self.nfet_bottom = length("devices", "nfet_bottom")
        self.nfet_top = length("devices", "nfet_top")
        self.pfet_bottom = length("devices", "pfet_bottom")
        self.pfet_top = length("devices", "pfet_top")

        self.latchup_rules = self.value("latchup", "rules")
        self.latchup_distance = length("latchup", "distance")
        reach = self.latchup_distance - self.site_width
        self.tapcell_distance = math.floor(reach / 1000) * 1000

        self.check()

    def fail(self, text):
        raise TechError(f"{self.path}: {text}")

    def check(self):
        """The template against itself and against the rule table."""
        from . import rules
        table = rules.load()

        def rule(name):
            return rules.find(table, name).value

        def um(value):
            return f"{value / 1000:g} um"

        # Check the pin grid against the site and the tracks
        if self.x_pitch != self.site_width or 2 * self.x_offset != self.site_width:
            self.fail(f"the pin grid (x_offset {um(self.x_offset)}, x_pitch {um(self.x_pitch)}) does not put one track at the middle of each {um(self.site_width)} site")
        if self.y_pitch != self.track_pitch or 2 * self.y_offset != self.track_pitch:
            self.fail(f"the pin grid (y_offset {um(self.y_offset)}, y_pitch {um(self.y_pitch)}) does not put one track at the middle of each {um(self.track_pitch)} track")
        if (self.contact_y - self.y_offset) % self.y_pitch:
            self.fail(f"npc.contact_y = {um(self.contact_y)} is not on a track of the pin grid")
        self.contact_track = (self.contact_y - self.y_offset) // self.y_pitch

        # Check the poly contact row inside its npc band
        half = rules.find(table, "licon.1").value // 2
        margin = rule("licon.15")
        inside = min(self.contact_y - half - self.npc_bottom, self.npc_top - self.contact_y - half)
        if inside < margin:
            self.fail(f"npc.contact_y = {um(self.contact_y)} leaves the poly licons {um(inside)} inside the npc band "
                      f"({um(self.npc_bottom)} to {um(self.npc_top)}), less than licon.15 ({um(margin)})")

        # Check the device rows inside their implants, well and lvtn
        if self.nfet_top - self.nfet_bottom < self.min_width or self.pfet_top - self.pfet_bottom < self.min_width:
            self.fail(f"a device row is narrower than devices.min_width = {um(self.min_width)}")
        limits = [
            ("devices.nfet_bottom", self.nfet_bottom, "nsd.5a", rule("nsd.5a"), "above the cell's bottom edge", self.nfet_bottom),
            ("devices.nfet_top", self.nfet_top, "nsd.5a", rule("nsd.5a"), f"below implant.edge ({um(self.implant_edge)})", self.implant_edge - self.nfet_top),
            ("devices.pfet_bottom", self.pfet_bottom, "psd.5a", rule("psd.5a"), f"above implant.edge ({um(self.implant_edge)})", self.pfet_bottom - self.implant_edge),
            ("devices.pfet_top", self.pfet_top, "psd.5a", rule("psd.5a"), "below the cell's top edge", self.height - self.pfet_top),
            ("devices.nfet_top", self.nfet_top, "difftap.9", rule("difftap.9"), f"below nwell.bottom ({um(self.nwell_bottom)})", self.nwell_bottom - self.nfet_top),
            ("devices.pfet_bottom", self.pfet_bottom, "difftap.8", rule("difftap.8"), f"above nwell.bottom ({um(self.nwell_bottom)})", self.pfet_bottom - self.nwell_bottom),
            ("devices.nfet_top", self.nfet_top, "lvtn.4b", rule("lvtn.4b"), f"below lvtn.top ({um(self.lvtn_top)})", self.lvtn_top - self.nfet_top),
            ("devices.pfet_bottom", self.pfet_bottom, "lvtn.3a", rule("lvtn.3a"), f"above lvtn.top ({um(self.lvtn_top)})", self.pfet_bottom - self.lvtn_top),
        ]
        for key, value, name, least, where, gap in limits:
            if gap < least:
                self.fail(f"{key} = {um(value)} lies {um(gap)} {where}, less than {name} ({um(least)})")

    def value(self, section, key):
        try:
            return self.table[section][key]
        except (KeyError, TypeError):
            raise TechError(f"{self.path}: missing key {section}.{key}") from None

    def length(self, section, key):
        return nm(self.value(section, key), f"{self.path}: {section}.{key}")

    def integer(self, section, key):
        value = self.value(section, key)
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise TechError(f"{self.path}: {section}.{key} must be a positive whole number, not {value!r}")
        return value

    def text(self, section, key):
        value = self.value(section, key)
        if not isinstance(value, str) or not value:
            raise TechError(f"{self.path}: {section}.{key} must be text, not {value!r}")
        return value

    def track_x(self, index):
        return self.x_offset + index * self.x_pitch

    def track_y(self, index):
        return self.y_offset + index * self.y_pitch
