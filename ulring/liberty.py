# Liberty writer and reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from .logic import condition
from .tech import ROOT

TIME = 1e-9
CAP = 1e-15
ENERGY = 1e-15
LEAKAGE = 1e-12
PG_PINS = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))


class LibertyError(ValueError):
    pass


def areas(lef_path=ROOT / "lef" / "ul12.lef"):
    """Cell areas in um2 from the SIZE of each LEF macro."""
    text = Path(lef_path).read_text()
    found = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.M | re.S):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(2))
        if not size:
            raise LibertyError(f"{lef_path}: macro {match.group(1)} has no SIZE")
        found[match.group(1)] = round(float(size.group(1)) * float(size.group(2)), 6)
    return found


def _format(value):
    return f"{value + 0.0:.6g}"


def _values(rows, scale):
    return ", \\\n".join('"' + ", ".join(_format(value / scale) for value in row) + '"' for row in rows)


def _template_names(name):
    return f"{name}_delay", f"{name}_energy"


def _when(arc, inputs):
    if arc["whole"]:
        return ""
    others = [name for name in inputs if name != arc["pin"]]
    return condition(others, arc["sides"])


def library_text(corner, cells, areas_um2, physical=()):
    vdd = corner.vdd
    name = Path(corner.lib).stem
    conditions = name.split("__", 1)[-1]
    out = [f"library ({name}) {{",
           "  technology (cmos);",
           "  delay_model : table_lookup;",
           '  time_unit : "1ns";',
           '  voltage_unit : "1V";',
           '  current_unit : "1uA";',
           '  pulling_resistance_unit : "1kohm";',
           '  leakage_power_unit : "1pW";',
           "  capacitive_load_unit (1, ff);"]
    for edge in ("rise", "fall"):
        out += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    out += ["  slew_derate_from_library : 1;",
            "  nom_process : 1;", f"  nom_voltage : {_format(vdd)};", f"  nom_temperature : {_format(corner.temp)};",
            f"  operating_conditions ({conditions}) {{",
            "    process : 1;", f"    voltage : {_format(vdd)};", f"    temperature : {_format(corner.temp)};", "  }",
            f"  default_operating_conditions : {conditions};",
            "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
            "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
            "  default_leakage_power_density : 0;"]
    for pin, kind in PG_PINS:
        out.append(f"  voltage_map ({pin}, {_format(vdd if kind in ('primary_power', 'nwell') else 0)});")

    # Templates of each cell's grid
    for cell_name, entry in cells.items():
        if not entry["inputs"] or not entry["arcs"]:
            continue
        delay, energy = _template_names(cell_name)
        index_1 = ", ".join(_format(value / TIME) for value in entry["slews"])
        index_2 = ", ".join(_format(value / CAP) for value in entry["loads"])
        out += [f"  lu_table_template ({delay}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{index_1}");', f'    index_2 ("{index_2}");', "  }",
                f"  power_lut_template ({energy}) {{", "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{index_1}");', f'    index_2 ("{index_2}");', "  }"]

    for cell_name in sorted(set(cells) | set(physical)):
        entry = cells.get(cell_name)
        out += _cell(cell_name, entry, areas_um2)
    out.append("}")
    return "\n".join(out) + "\n"


def _cell(cell_name, entry, areas_um2):
    if cell_name not in areas_um2:
        raise LibertyError(f"no LEF macro for {cell_name}")
    out = [f"  cell ({cell_name}) {{", f"    area : {_format(areas_um2[cell_name])};"]
    if entry is None:
        out.append("    cell_leakage_power : 0;")
    else:
        powers = [item["power"] for item in entry["leakage"]]
        out.append(f"    cell_leakage_power : {_format(sum(powers) / len(powers) / LEAKAGE)};")
        if entry["inputs"]:
            for item in entry["leakage"]:
                out += ["    leakage_power () {", f'      when : "{condition(entry["inputs"], [item["state"]])}";',
                        f"      value : {_format(item['power'] / LEAKAGE)};", "    }"]
    for pin, kind in PG_PINS:
        out += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin};", f"      pg_type : {kind};", "    }"]
    if entry is None:
        out.append("  }")
        return out
    delay, energy = _template_names(cell_name)
    for pin in entry["inputs"]:
        capacitance = entry["capacitance"][pin]
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {_format((capacitance['rise'] + capacitance['fall']) / 2 / CAP)};",
                f"      rise_capacitance : {_format(capacitance['rise'] / CAP)};",
                f"      fall_capacitance : {_format(capacitance['fall'] / CAP)};",
                "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        if entry["arcs"]:
            out.append(f"      max_transition : {_format(entry['slews'][-1] / TIME)};")
        out.append("    }")
    for pin, function in entry["outputs"].items():
        out += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        if entry["inputs"]:
            out.append(f"      max_capacitance : {_format(entry['loads'][-1] / CAP)};")
        for arc in entry["arcs"]:
            if arc["output"] != pin:
                continue
            when = _when(arc, entry["inputs"])
            out += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                    f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            if when:
                out += [f'        when : "{when}";', f'        sdf_cond : "{when}";']
            for edge in ("rise", "fall"):
                out += [f"        cell_{edge} ({delay}) {{", f"          values ({_values(arc[edge]['delay'], TIME)});", "        }",
                        f"        {edge}_transition ({delay}) {{", f"          values ({_values(arc[edge]['slew'], TIME)});", "        }"]
            out.append("      }")
        for arc in entry["arcs"]:
            if arc["output"] != pin:
                continue
            when = _when(arc, entry["inputs"])
            out += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            if when:
                out.append(f'        when : "{when}";')
            for edge in ("rise", "fall"):
                out += [f"        {edge}_power ({energy}) {{", f"          values ({_values(arc[edge]['energy'], ENERGY)});", "        }"]
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


# Reader

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"[^"\n]*"|[{}():;,]|(?!/\*)[^\s{}():;,"\\]+', re.S)
PUNCTUATION = set("{}():;,")


@dataclass
class Group:
    name: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    axes: list = field(default_factory=list)
    variables: list = field(default_factory=list)

    def find(self, name):
        return [group for group in self.groups if group.name == name]

    def value(self, name):
        """The arguments of a complex attribute that appears exactly once."""
        found = self.complex.get(name, [])
        if len(found) != 1:
            raise LibertyError(f"line {self.line}: {self.name} has {len(found)} {name} attributes, not one")
        return found[0]


def _tokens(text):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        token = match.group()
        if not token.isspace() and not token.startswith("/*") and token != "\\\n":
            found.append((token, line))
        line += token.count("\n")
        position = match.end()
    return found


def _numbers(text, line):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"line {line}: {text!r} is not a list of numbers") from None


def _complex(name, arguments, line):
    if name == "values":
        return [_numbers(argument, line) for argument in arguments]
    if re.fullmatch(r"index_\d", name):
        if len(arguments) != 1:
            raise LibertyError(f"line {line}: {name} needs one quoted list")
        return _numbers(arguments[0], line)
    return arguments


def _parse(tokens):
    top = Group("", [], 0)
    stack = [top]
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            where = f"{stack[-1].name} opened at line {stack[-1].line}" if len(stack) > 1 else "a statement"
            raise LibertyError(f"the file ends inside {where}")
        token, line = tokens[position]
        if expected and token not in expected:
            raise LibertyError(f"line {line}: expected {' or '.join(expected)}, found {token!r}")
        position += 1
        return token, line

    while position < len(tokens):
        token, line = take()
        group = stack[-1]
        if token == "}":
            if len(stack) == 1:
                raise LibertyError(f"line {line}: closing brace without a group")
            stack.pop()
            continue
        if token in PUNCTUATION or token.startswith('"'):
            raise LibertyError(f"line {line}: cannot read {token!r} as a name")
        mark, _ = take((":", "("))

        # Read a simple attribute
        if mark == ":":
            value, value_line = take()
            if value in PUNCTUATION:
                raise LibertyError(f"line {value_line}: {token} has no value")
            take((";",))
            if token in group.attributes:
                raise LibertyError(f"line {line}: {token} is given twice in {group.name}")
            group.attributes[token] = value.strip('"')
            continue

        # Read the arguments of a group or complex attribute
        arguments = []
        while True:
            word, word_line = take()
            if word == ")" and not arguments:
                break
            if word in PUNCTUATION:
                raise LibertyError(f"line {word_line}: cannot read {word!r} among the arguments of {token}")
            arguments.append(word.strip('"'))
            if take((",", ")"))[0] == ")":
                break
        end, _ = take((";", "{"))
        if end == ";":
            group.complex.setdefault(token, []).append(_complex(token, arguments, line))
        else:
            child = Group(token, arguments, line)
            group.groups.append(child)
            stack.append(child)
    if len(stack) > 1:
        raise LibertyError(f"the file ends inside {stack[-1].name} opened at line {stack[-1].line}")
    if len(top.groups) != 1 or top.attributes or top.complex:
        raise LibertyError("a Liberty file must hold exactly one library group")
    return top.groups[0]


def _check_tables(library):
    templates = {group.arguments[0]: group for group in library.groups
                 if group.name.endswith("_template") and len(group.arguments) == 1}
    pending = list(library.groups)
    while pending:
        group = pending.pop()
        pending += group.groups
        if "values" not in group.complex:
            continue
        name = group.arguments[0] if len(group.arguments) == 1 else None
        template = templates.get(name)
        if name != "scalar" and template is None:
            raise LibertyError(f"line {group.line}: {group.name} names no known template ({name})")
        for number in range(1, 4):
            key = f"index_{number}"
            if key in group.complex or (template and key in template.complex):
                group.axes.append((group if key in group.complex else template).value(key))
                group.variables.append(template.attributes.get(f"variable_{number}") if template else None)
        values = group.value("values")
        shape = [len(row) for row in values]
        if len(group.axes) < 2:
            expected = [len(group.axes[0]) if group.axes else 1]
        else:
            expected = [len(group.axes[-1])] * (len(group.axes[0]) * (len(group.axes[1]) if len(group.axes) == 3 else 1))
        if shape != expected:
            raise LibertyError(f"line {group.line}: {group.name} ({name}) holds rows of {shape} values, "
                               f"and its indices ask for {expected}")


def read(source):
    """The library group of a Liberty file, from its path or its text."""
    if isinstance(source, str) and "{" in source:
        text = source
    else:
        try:
            text = Path(source).read_text()
        except FileNotFoundError:
            raise LibertyError(f"{source}: no such Liberty file") from None
        except OSError as error:
            raise LibertyError(f"{source}: cannot read ({error.strerror})") from None
    library = _parse(_tokens(text))
    if library.name != "library":
        raise LibertyError(f"line {library.line}: the file holds a {library.name} group, not a library")
    _check_tables(library)
    return library
