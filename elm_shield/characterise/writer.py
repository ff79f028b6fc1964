import numpy as np

from elm_shield.characterise import cells

UNITS = [
    'time_unit : "1ns" ;',
    'voltage_unit : "1V" ;',
    'current_unit : "1uA" ;',
    'pulling_resistance_unit : "1kohm" ;',
    'leakage_power_unit : "1pW" ;',
    "capacitive_load_unit (1, pf) ;",
]
THRESHOLDS = [
    ("input_threshold_pct_rise", "input_rise"), ("input_threshold_pct_fall", "input_fall"),
    ("output_threshold_pct_rise", "output_rise"), ("output_threshold_pct_fall", "output_fall"),
    ("slew_lower_threshold_pct_rise", "lower_rise"), ("slew_lower_threshold_pct_fall", "lower_fall"),
    ("slew_upper_threshold_pct_rise", "upper_rise"), ("slew_upper_threshold_pct_fall", "upper_fall"),
]


def figure(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def row_text(values):
    return ", ".join(figure(value) for value in values)


def table_lines(kind, template, slews, loads, values, scale, indent):
    rows = np.asarray(values, float) * scale
    lines = [f"{indent}{kind} ({template}) {{",
             f'{indent}  index_1 ("{row_text(slews)}") ;',
             f'{indent}  index_2 ("{row_text(loads)}") ;',
             f"{indent}  values ( \\"]
    lines += [f'{indent}    "{row_text(row)}"' + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{indent}  ) ;", f"{indent}}}"]
    return lines


def template_name(kind, slews, loads):
    return f"{kind}_{len(slews)}x{len(loads)}"


def supply_lines(indent):
    return [f"{indent}pg_pin (VDD) {{", f"{indent}  pg_type : primary_power ;", f"{indent}  voltage_name : VDD ;", f"{indent}}}",
            f"{indent}pg_pin (VSS) {{", f"{indent}  pg_type : primary_ground ;", f"{indent}  voltage_name : VSS ;", f"{indent}}}"]


def tie_lines(cell, figures):
    """A tie cell's leakage, supplies and constant output."""
    output = cell.outputs[0]
    lines = [f"    cell_leakage_power : {figure(figures.leakage * 1e12)} ;",
             "    leakage_power () {", f"      value : {figure(figures.leakage * 1e12)} ;", "      related_pg_pin : VDD ;", "    }"]
    lines += supply_lines("    ")
    lines += [f"    pin ({output}) {{", "      direction : output ;", f'      function : "{cell.function(output)}" ;',
              "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }"]
    return lines


FLOP_ORDER = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


def constraint_lines(cell, pin, constraints):
    """Timing groups of the setup, hold, recovery, removal and pulse-width tables that constrain an input pin."""
    lines = []
    if cell.flop:
        groups = [(kind, [table for table in constraints if table.kind == kind and table.pin == pin],
                   pin if kind == "min_pulse_width" else cell.flop.clock) for kind in FLOP_ORDER]
    else:
        data, enable = cell.latch or (None, None)
        groups = [(kind, [table for table in constraints if table.kind == kind] if pin == (enable if kind == "min_pulse_width" else data) else [],
                   enable) for kind in ("setup_falling", "hold_falling", "min_pulse_width")]
    for kind, tables, related in groups:
        if not tables:
            continue
        lines += ["      timing () {", f'        related_pin : "{related}" ;', f"        timing_type : {kind} ;"]
        for table in tables:
            if kind == "min_pulse_width":
                slews = [point.enable_slew for point in table.points]
                lines += [f"        {table.edge}_constraint (width_{len(slews)}) {{", f'          index_1 ("{row_text(slews)}") ;',
                          f'          values ("{row_text(point.value * 1e9 for point in table.points)}") ;', "        }"]
                continue
            data_slews = sorted({point.data_slew for point in table.points})
            enable_slews = sorted({point.enable_slew for point in table.points})
            values = {(point.data_slew, point.enable_slew): point.value for point in table.points}
            rows = [[values[(d, e)] for e in enable_slews] for d in data_slews]
            lines += table_lines(f"{table.edge}_constraint", f"constraint_{len(data_slews)}x{len(enable_slews)}",
                                 data_slews, enable_slews, rows, 1e9, "        ")
        lines.append("      }")
    return lines


def pin_capacitance(results, pin):
    """(rise, fall) of an input, each (mean, least, greatest) in F, from the arc of greatest mean; (None, None) with no arc.

    An arc's runs may measure other inputs too, on edges of their own.
    """
    measured = [tables.capacitance for arc, tables in results.items() if arc.related == pin]
    measured += [tables.pins[pin] for arc, tables in results.items() if arc.related != pin and pin in (tables.pins or {})]
    if not measured:
        return None, None
    return tuple(max((found[edge] for found in measured), key=lambda value: value[0]) for edge in ("rise", "fall"))


def cell_lines(cell, area, results):
    """A cell group. results maps each arc to its ArcTables, holds a tie's TieFigures, and is empty for a cell with no logic."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {figure(area)} ;"]
    if cell.footprint:
        lines.append(f'    cell_footprint : "{cell.footprint}" ;')
    if cell.role == "tie":
        return lines + tie_lines(cell, results) + ["  }"]
    if cell.role not in ("logic", "latch", "flop"):
        lines += ["    dont_touch : true ;", "    dont_use : true ;"]
        if cell.role == "filler":
            lines.append("    is_filler_cell : true ;")
        return lines + supply_lines("    ") + ["  }"]

    constraints = []
    if cell.role in ("latch", "flop"):
        leakage, constraints, results = results["leakage"], results["constraints"], results["arcs"]
    else:
        leakage = next(iter(results.values())).leakage
    mean = sum(watts for _, watts in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {figure(mean * 1e12)} ;")
    for state, watts in leakage:
        lines += ["    leakage_power () {", f"      value : {figure(watts * 1e12)} ;",
                  f'      when : "{cells.when(state)}" ;', "      related_pg_pin : VDD ;", "    }"]
    lines += supply_lines("    ")
    if cell.latch:
        data, enable = cell.latch
        lines += ["    latch (IQ, IQN) {", f'      enable : "{enable}" ;', f'      data_in : "{data}" ;', "    }"]
    if cell.flop:
        lines += ["    ff (IQ, IQN) {", f'      next_state : "{cell.flop.data}" ;', f'      clocked_on : "{cell.flop.clock}" ;']
        if cell.flop.clear:
            lines.append(f'      clear : "!{cell.flop.clear}" ;')
        lines.append("    }")

    for pin in cell.inputs:
        rise, fall = pin_capacitance(results, pin)
        if rise is None:
            raise ValueError(f"{cell.name}: input {pin} has no arc, so no capacitance was measured")
        # An input with no arc of its own, such as a flip-flop's data, takes the widest slew of the cell's arcs.
        slews = next((tables.slews for arc, tables in results.items() if arc.related == pin),
                     max((tables.slews for tables in results.values()), key=lambda index: index[-1]))
        lines += [f"    pin ({pin}) {{", "      direction : input ;", "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        if (cell.latch and pin == cell.latch[1]) or (cell.flop and pin == cell.flop.clock):
            lines.append("      clock : true ;")
        if cell.flop and pin == cell.flop.data:
            lines.append("      nextstate_type : data ;")
        lines += [f"      capacitance : {figure((rise[0] + fall[0]) / 2 * 1e12)} ;",
                  f"      rise_capacitance : {figure(rise[0] * 1e12)} ;",
                  f"      rise_capacitance_range ({figure(rise[1] * 1e12)}, {figure(rise[2] * 1e12)}) ;",
                  f"      fall_capacitance : {figure(fall[0] * 1e12)} ;",
                  f"      fall_capacitance_range ({figure(fall[1] * 1e12)}, {figure(fall[2] * 1e12)}) ;",
                  f"      max_transition : {figure(slews[-1])} ;"]
        lines += constraint_lines(cell, pin, constraints)
        lines.append("    }")

    for output in cell.outputs:
        arcs = [(arc, tables) for arc, tables in results.items() if arc.pin == output]
        heaviest = min(tables.loads[-1] for _, tables in arcs)
        lines += [f"    pin ({output}) {{", "      direction : output ;", f'      function : "{cell.function(output)}" ;',
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", f"      max_capacitance : {figure(heaviest)} ;"]
        for arc, tables in arcs:
            template = template_name("delay", tables.slews, tables.loads)
            lines += ["      timing () {", f'        related_pin : "{arc.related}" ;', f"        timing_sense : {arc.sense} ;",
                      f"        timing_type : {arc.kind} ;"]
            for kind, source, edge in (("cell_rise", tables.delay, "rise"), ("rise_transition", tables.transition, "rise"),
                                       ("cell_fall", tables.delay, "fall"), ("fall_transition", tables.transition, "fall")):
                if edge in arc.edges:
                    lines += table_lines(kind, template, tables.slews, tables.loads, source[edge], 1e9, "        ")
            lines.append("      }")
        for arc, tables in arcs:
            template = template_name("energy", tables.slews, tables.loads)
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}" ;']
            for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                if edge in arc.edges:
                    lines += table_lines(kind, template, tables.slews, tables.loads, tables.energy[edge], 1e12, "        ")
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def library_text(name, corner, thresholds, cells_and_results, source):
    """Liberty for one corner. cells_and_results is [(CellModel, area in um2, {Arc: ArcTables})]."""
    lines = [f"/* Generated by {source} at {corner.name}; do not edit. */", f"library ({name}) {{",
             "  technology (cmos) ;", "  delay_model : table_lookup ;"]
    lines += [f"  {line}" for line in UNITS]
    lines += [f"  nom_process : 1 ;", f"  nom_temperature : {figure(corner.temp)} ;", f"  nom_voltage : {figure(corner.vdd)} ;"]
    lines += [f"  {key} : {figure(getattr(thresholds, field) * 100)} ;" for key, field in THRESHOLDS]
    lines += [f"  slew_derate_from_library : {figure(thresholds.derate)} ;",
              "  default_cell_leakage_power : 0 ;", "  default_fanout_load : 1 ;", "  default_inout_pin_cap : 0 ;",
              "  default_input_pin_cap : 0 ;", "  default_output_pin_cap : 0 ;", "  default_leakage_power_density : 0 ;",
              f"  voltage_map (VDD, {figure(corner.vdd)}) ;", "  voltage_map (VSS, 0) ;",
              f"  operating_conditions ({corner.name}) {{", "    process : 1 ;", f"    temperature : {figure(corner.temp)} ;",
              f"    voltage : {figure(corner.vdd)} ;", "  }", f"  default_operating_conditions : {corner.name} ;"]

    shapes = {}
    for cell, _, results in cells_and_results:
        arcs = results.values() if cell.role == "logic" else results["arcs"].values() if cell.role in ("latch", "flop") else ()
        for tables in arcs:
            shapes[(len(tables.slews), len(tables.loads))] = tables
    for (slews, loads), tables in sorted(shapes.items()):
        for kind, group, first, second in (("delay", "lu_table_template", "input_net_transition", "total_output_net_capacitance"),
                                           ("energy", "power_lut_template", "input_transition_time", "total_output_net_capacitance")):
            lines += [f"  {group} ({template_name(kind, tables.slews, tables.loads)}) {{", f"    variable_1 : {first} ;",
                      f"    variable_2 : {second} ;", f'    index_1 ("{row_text(tables.slews)}") ;',
                      f'    index_2 ("{row_text(tables.loads)}") ;', "  }"]

    templates = {}
    for cell, _, results in cells_and_results:
        for table in (results["constraints"] if cell.role in ("latch", "flop") else ()):
            if table.kind == "min_pulse_width":
                slews = [point.enable_slew for point in table.points]
                templates[f"width_{len(slews)}"] = ["    variable_1 : related_pin_transition ;", f'    index_1 ("{row_text(slews)}") ;']
            else:
                data_slews = sorted({point.data_slew for point in table.points})
                enable_slews = sorted({point.enable_slew for point in table.points})
                templates[f"constraint_{len(data_slews)}x{len(enable_slews)}"] = [
                    "    variable_1 : constrained_pin_transition ;", "    variable_2 : related_pin_transition ;",
                    f'    index_1 ("{row_text(data_slews)}") ;', f'    index_2 ("{row_text(enable_slews)}") ;']
    for name, body in sorted(templates.items()):
        lines += [f"  lu_table_template ({name}) {{", *body, "  }"]

    for cell, area, results in cells_and_results:
        lines += cell_lines(cell, area, results)
    lines.append("}")
    return "\n".join(lines) + "\n"
