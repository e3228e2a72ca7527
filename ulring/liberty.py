# Liberty writer and reader

import re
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
    return f"{value:.6g}"


def _values(rows, scale):
    return ", \\\n".join('"' + ", ".join(_format(value / scale) for value in row) + '"' for row in rows)


def _template_names(name):
    return f"{name}_delay", f"{name}_energy", f"{name}_hidden"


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
        if not entry["inputs"] or not entry["arcs"] and not entry["hidden"]:
            continue
        delay, energy, hidden = _template_names(cell_name)
        index_1 = ", ".join(_format(value / TIME) for value in entry["slews"])
        index_2 = ", ".join(_format(value / CAP) for value in entry["loads"])
        out += [f"  lu_table_template ({delay}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{index_1}");', f'    index_2 ("{index_2}");', "  }",
                f"  power_lut_template ({energy}) {{", "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{index_1}");', f'    index_2 ("{index_2}");', "  }",
                f"  power_lut_template ({hidden}) {{", "    variable_1 : input_transition_time;",
                f'    index_1 ("{index_1}");', "  }"]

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
    delay, energy, hidden = _template_names(cell_name)
    for pin in entry["inputs"]:
        capacitance = entry["capacitance"][pin]
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {_format((capacitance['rise'] + capacitance['fall']) / 2 / CAP)};",
                f"      rise_capacitance : {_format(capacitance['rise'] / CAP)};",
                f"      fall_capacitance : {_format(capacitance['fall'] / CAP)};",
                "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        for item in entry["hidden"]:
            if item["pin"] != pin:
                continue
            others = [name for name in entry["inputs"] if name != pin]
            out += ["      internal_power () {", f'        when : "{condition(others, [item["side"]])}";']
            for edge in ("rise", "fall"):
                if edge in item:
                    values = ", ".join(_format(value / ENERGY) for value in item[edge])
                    out += [f"        {edge}_power ({hidden}) {{", f'          values ("{values}");', "        }"]
            out.append("      }")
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
