# SPEF reader for routed-block parasitics

import math
import re
from dataclasses import dataclass, field

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
         "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


SECTIONS = ("*NAME_MAP", "*PORTS", "*D_NET")


class SpefError(ValueError):
    pass


@dataclass
class Net:
    name: str
    total: float
    pins: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


@dataclass
class Spef:
    design: str
    ports: list
    nets: dict
    instances: dict
    mapping: dict = field(default_factory=dict)

    def node(self, text):
        """A node as (kind, owner, pin): port, instance pin or a net's inner node."""
        if ":" not in text:
            name = self.name(text)
            if name not in self.ports:
                raise SpefError(f"node {text} is neither a port nor an instance pin")
            return "port", name, None
        owner, pin = text.rsplit(":", 1)
        name = self.name(owner)
        if name in self.nets:
            return "inner", name, pin
        if name in self.instances:
            return "pin", name, pin
        raise SpefError(f"node {text}: {owner} names no net or instance")

    def name(self, text):
        return self.mapping.get(text, text) if text.startswith("*") else text


def _number(text, scale, where):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"{where}: {text!r} is not a number")
    if value < 0:
        raise SpefError(f"{where}: negative value {text}")
    return value * scale


def _unit(header, key):
    if key not in header:
        raise SpefError(f"no *{key} line")
    words = header[key].split()
    if len(words) != 2 or words[1].upper() not in UNITS:
        raise SpefError(f"*{key} {header[key]} is not a unit that this reader knows")
    return _number(words[0], UNITS[words[1].upper()], f"*{key}")


def parse(text):
    header, mapping, ports, nets, instances = {}, {}, [], {}, {}
    section, net, units = None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        where = f"line {number}"
        words = line.split()
        keyword = words[0] if words[0].startswith("*") and not re.fullmatch(r"\*\d+", words[0]) else None

        # Header lines until the first section
        if keyword and section is None and net is None and keyword not in SECTIONS:
            header[keyword[1:]] = " ".join(words[1:])
            continue
        if keyword in SECTIONS and units is None:
            units = _unit(header, "C_UNIT"), _unit(header, "R_UNIT")
        cap_unit, res_unit = units if units else (None, None)

        if keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET {words[1:2]} starts before *END of {net.name}")
            if len(words) != 3:
                raise SpefError(f"{where}: garbled *D_NET line")
            name = mapping.get(words[1], words[1])
            if name in nets:
                raise SpefError(f"{where}: net {name} appears twice")
            net = nets[name] = Net(name, _number(words[2], cap_unit, where))
            section = keyword
        elif keyword == "*END":
            if net is None:
                raise SpefError(f"{where}: *END outside a net")
            net, section = None, "*END"
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise SpefError(f"{where}: {keyword} outside a net")
            section = keyword
        elif keyword in ("*NAME_MAP", "*PORTS"):
            if net is not None:
                raise SpefError(f"{where}: {keyword} inside net {net.name}")
            section = keyword
        elif section == "*NAME_MAP" and len(words) == 2 and keyword is None:
            mapping[words[0]] = words[1]
        elif section == "*PORTS" and len(words) >= 2 and keyword is None:
            ports.append(mapping.get(words[0], words[0]))
        elif section == "*CONN" and keyword in ("*P", "*I") and len(words) >= 3:
            master = words[words.index("*D") + 1] if "*D" in words[:-1] else None
            net.pins.append((keyword, words[1], words[2], master))
            owner = mapping.get(words[1].rsplit(":", 1)[0], words[1].rsplit(":", 1)[0])
            if keyword == "*I" and (master or owner not in instances):
                instances[owner] = master
        elif section == "*CAP" and len(words) in (3, 4) and keyword is None:
            nodes = words[1:-1]
            net.caps.append((nodes[0], nodes[1] if len(nodes) == 2 else None, _number(words[-1], cap_unit, where)))
        elif section == "*RES" and len(words) == 4 and keyword is None:
            net.resistors.append((words[1], words[2], _number(words[3], res_unit, where)))
        else:
            raise SpefError(f"{where}: cannot read {line!r}")

    if net is not None:
        raise SpefError(f"net {net.name} has no *END")
    if "DESIGN" not in header:
        raise SpefError("no *DESIGN line")
    if not nets:
        raise SpefError("no *D_NET")
    return Spef(header["DESIGN"].strip('"'), ports, nets, instances, mapping)
