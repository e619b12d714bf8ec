# Liberty cell comparison

import argparse
import re
import sys

from weft import libread

SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXIS = "total_output_net_capacitance"
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
PASSIVE_AXIS = "input_transition_time"
TIME_TO_PS = {"ps": 1.0, "ns": 1e3}
CAPACITANCE_TO_FF = {"ff": 1.0, "pf": 1e3}
POWER_TO_PW = {"pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9}


class CompareError(Exception):
    pass


text = libread.text


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise CompareError(f"{where} gives {key} {len(values)} times, not once")
    return values[0]


def numbers(value, where):
    return libread.numbers(value, where, CompareError)


def figure(group, key, where):
    """One number an attribute gives once."""
    found = numbers(single(group, key, where), f"{where} {key}")
    if len(found) != 1:
        raise CompareError(f"{where} {key} holds {len(found)} numbers, not one")
    return found[0]


def read_liberty(path):
    return libread.read_liberty(path, CompareError)


# Units of the library

def scaled_unit(value, units, where):
    found = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text(value))
    if not found or found[2].lower() not in units:
        raise CompareError(f"{where} is {text(value)!r}, not one of {', '.join(units)}")
    return float(found[1]) * units[found[2].lower()]


def units(library):
    """Factors from the library's units to ps, fF, fJ and pW."""
    name = text(library.args[0]) if library.args else "library"
    time = scaled_unit(single(library, "time_unit", name), TIME_TO_PS, f"{name} time_unit")
    load = single(library, "capacitive_load_unit", name)
    if not isinstance(load, list) or len(load) != 2:
        raise CompareError(f"{name} capacitive_load_unit is {load}, not a scale and a unit")
    capacitance = scaled_unit(f"{text(load[0])}{text(load[1])}", CAPACITANCE_TO_FF, f"{name} capacitive_load_unit")
    leakage = scaled_unit(single(library, "leakage_power_unit", name), POWER_TO_PW, f"{name} leakage_power_unit")

    # Internal energy is in capacitance times voltage squared, so the tool takes volts only
    voltage = text(single(library, "voltage_unit", name))
    if voltage != "1V":
        raise CompareError(f"{name} voltage_unit is {voltage!r}; the energy figures need 1V")
    return {"time": time, "capacitance": capacitance, "energy": capacitance, "leakage": leakage}


# Tables

def lookup(library, group, where):
    """Axis names, indices and value rows of a table of one or two axes, the indices from the table or its template."""
    where = f"{where} {group.group_name}"
    if len(group.args) != 1:
        raise CompareError(f"{where} names no template")
    name = text(group.args[0])
    templates = [found for found in library.groups
                 if found.group_name.endswith("_template") and found.args and text(found.args[0]) == name]
    if len(templates) != 1:
        raise CompareError(f"{where}: the library has {len(templates)} templates named {name}")
    template = templates[0]
    variables = [text(single(template, "variable_1", f"template {name}"))]
    if template.get_attributes("variable_2"):
        variables.append(text(single(template, "variable_2", f"template {name}")))
    if template.get_attributes("variable_3"):
        raise CompareError(f"{where}: template {name} has a third axis")

    indices = []
    for axis in range(1, len(variables) + 1):
        index = group.get_attributes(f"index_{axis}") or template.get_attributes(f"index_{axis}")
        if len(index) != 1:
            raise CompareError(f"{where} has {len(index)} index_{axis} entries, not one")
        index = numbers(index[0], f"{where} index_{axis}")
        if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
            raise CompareError(f"{where}: index_{axis} {index} does not rise through two entries or more")
        indices.append(index)
    rows = single(group, "values", where)
    rows = rows if isinstance(rows, list) else [rows]
    grid = [numbers(row, f"{where} values") for row in rows]
    shape = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]))
    if len(grid) != shape[0] or any(len(row) != shape[1] for row in grid):
        raise CompareError(f"{where}: values are not {shape[0]} by {shape[1]}, as the indices make them")
    return variables, indices, grid


def table(library, group, where):
    """Slew index, load index and values of a delay or power table."""
    variables, indices, grid = lookup(library, group, where)
    if len(variables) != 2 or variables[0] not in SLEW_AXES or variables[1] != LOAD_AXIS:
        raise CompareError(f"{where} {group.group_name}: template {text(group.args[0])} has the axes "
                           f"{' and '.join(variables)}, not an input slew and {LOAD_AXIS}")
    return indices[0], indices[1], grid


def bracket(index, value, what, where):
    if not index[0] <= value <= index[-1]:
        raise CompareError(f"{where}: {what} {value:g} lies outside the table, from {index[0]:g} to {index[-1]:g}; "
                           f"the tool does not extrapolate")
    position = max(number for number in range(len(index) - 1) if index[number] <= value)
    return position, (value - index[position]) / (index[position + 1] - index[position])


def interpolate(slews, loads, grid, slew, load, where="table", names=("input slew", "load")):
    """Bilinear interpolation between the four grid points around (slew, load)."""
    row, across = bracket(slews, slew, names[0], where)
    column, down = bracket(loads, load, names[1], where)
    low = grid[row][column] * (1 - down) + grid[row][column + 1] * down
    high = grid[row + 1][column] * (1 - down) + grid[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def only_table(group, name, where):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise CompareError(f"{where} has {len(tables)} {name} tables, not one")
    return tables[0]


def constraint(library, group, name, data_slew, enable_slew, where):
    """A setup or hold table at a data slew and an enable slew, with its axes in either order."""
    variables, indices, grid = lookup(library, only_table(group, name, where), where)
    if len(variables) != 2 or sorted(variables) != sorted(CONSTRAINT_AXES):
        raise CompareError(f"{where} {name}: the axes are {' and '.join(variables)}, "
                           f"not {CONSTRAINT_AXES[0]} and {CONSTRAINT_AXES[1]}")
    slews = {CONSTRAINT_AXES[0]: (data_slew, "data slew"), CONSTRAINT_AXES[1]: (enable_slew, "enable slew")}
    (first, first_name), (second, second_name) = slews[variables[0]], slews[variables[1]]
    return interpolate(indices[0], indices[1], grid, first, second, f"{where} {name}", (first_name, second_name))


def line(library, group, name, axes, value, what, where):
    """A table of one axis at one point, linearly between its two nearest entries."""
    variables, indices, grid = lookup(library, only_table(group, name, where), where)
    if len(variables) != 1:
        raise CompareError(f"{where} {name}: the table has {len(variables)} axes, not one")
    if variables[0] not in axes:
        raise CompareError(f"{where} {name}: the axis is {variables[0]}, not {' or '.join(axes)}")
    position, across = bracket(indices[0], value, what, f"{where} {name}")
    return grid[0][position] * (1 - across) + grid[0][position + 1] * across


def product(condition, where):
    """The pin levels of a when that is a product of pins, as {pin: level}."""
    if re.search(r"[|+^]|!\s*\(|\)\s*'", condition):
        raise CompareError(f"{where}: when {condition!r} is not a product of pins")
    levels = {}
    for term in re.split(r"[*&]", condition.replace("(", " ").replace(")", " ")):
        found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*(')?\s*", term)
        if not found or (found[1] and found[3]) or found[2] in levels:
            raise CompareError(f"{where}: when {condition!r} is not a product of pins")
        levels[found[2]] = not (found[1] or found[3])
    return levels


# Cell figures

def find_cell(library, name):
    cells = [group for group in library.get_groups("cell") if group.args and text(group.args[0]) == name]
    if len(cells) != 1:
        raise CompareError(f"the Liberty {text(library.args[0])} has {len(cells)} cells named {name}")
    return cells[0]


def pins(cell):
    return {text(group.args[0]): group for group in cell.get_groups("pin") if len(group.args) == 1}


def group_without_when(pin, kind, related, where):
    groups = [group for group in pin.get_groups(kind)
              if group.get_attributes("related_pin") and text(group["related_pin"]) == related
              and not group.get_attributes("when")]
    if len(groups) != 1:
        raise CompareError(f"{where} has {len(groups)} {kind} groups from {related} without when, not one")
    return groups[0]


def slowest(library, pin, related, edge, slew, load, where):
    """The greatest delay of one edge over every arc from the related pin, and the arc's when.

    An arc under when wins a tie against the arc without when, so that the side state is named.
    """
    arcs = [group for group in pin.get_groups("timing")
            if group.get_attributes("related_pin") and text(group["related_pin"]) == related]
    if not arcs:
        raise CompareError(f"{where} has no timing group from {related}")
    arcs.sort(key=lambda group: not group.get_attributes("when"))
    best = None
    for group in arcs:
        condition = text(group["when"]) if group.get_attributes("when") else None
        label = f"{where} arc from {related} " + (f"under {condition}" if condition else "without when")
        value = point(library, group, f"cell_{edge}", slew, load, label)
        if best is None or value > best[0]:
            best = (value, condition)
    value, condition = best
    return value, "in the arc without when" if condition is None else f"under {condition}"


def point(library, group, name, slew, load, where):
    slews, loads, grid = table(library, only_table(group, name, where), where)
    return interpolate(slews, loads, grid, slew, load, f"{where} {name}")


def timing_type(group, where):
    return text(single(group, "timing_type", where)) if group.get_attributes("timing_type") else "combinational"


def figures(library, cell_name, slew_ps, load_ff, data=None, select=None, output=None):
    """The compared figures of a mux or a latch as (name, unit, value) in ps, fF, fJ, pW and um2, and notes."""
    scale = units(library)
    cell = find_cell(library, cell_name)
    if cell.get_groups("latch"):
        if data or select or output:
            raise CompareError(f"cell {cell_name} is a latch, whose pins come from its latch group; "
                               f"data, select and output pins are for muxes")
        return latch_figures(library, cell, cell_name, slew_ps / scale["time"], load_ff / scale["capacitance"], scale)

    # Refuse a sequential cell without a latch group
    kinds = sorted({timing_type(group, f"{cell_name} pin {name}") for name, pin in pins(cell).items()
                    for group in pin.get_groups("timing")})
    sequential = [kind for kind in kinds if not kind.startswith(("combinational", "three_state"))]
    if sequential or cell.get_groups("ff"):
        raise CompareError(f"cell {cell_name} has {', '.join(sequential) or 'ff'} arcs but no latch group")
    return mux_figures(library, cell, cell_name, slew_ps, load_ff, scale, data or "A0", select or "S", output or "X")


def mux_figures(library, cell, cell_name, slew_ps, load_ff, scale, data, select, output):
    found = pins(cell)
    if output not in found:
        raise CompareError(f"cell {cell_name} has no pin {output}")
    slew, load = slew_ps / scale["time"], load_ff / scale["capacitance"]
    rows = []

    # Delays and output transitions
    arc = group_without_when(found[output], "timing", data, f"{cell_name} pin {output}")
    where = f"{cell_name} {data} to {output}"
    for edge in ("rise", "fall"):
        value = point(library, arc, f"cell_{edge}", slew, load, where) * scale["time"]
        rows.append((f"{data} to {output} delay, {output} {edge}", "ps", value))
    for edge in ("rise", "fall"):
        value = point(library, arc, f"{edge}_transition", slew, load, where) * scale["time"]
        rows.append((f"{output} {edge} transition from {data}", "ps", value))
    arc = group_without_when(found[output], "timing", select, f"{cell_name} pin {output}")
    where = f"{cell_name} {select} to {output}"
    for edge in ("rise", "fall"):
        value = point(library, arc, f"cell_{edge}", slew, load, where) * scale["time"]
        rows.append((f"{select} to {output} delay, {output} {edge}, arc without when", "ps", value))
    notes = []
    for edge in ("rise", "fall"):
        value, condition = slowest(library, found[output], select, edge, slew, load, f"{cell_name} pin {output}")
        rows.append((f"{select} to {output} delay, {output} {edge}, slowest arc", "ps", value * scale["time"]))
        notes.append(f"{output} {edge} from {select} is slowest {condition}")

    # Internal energy of one data cycle
    where = f"{cell_name} internal power of {output} from {data}"
    power = group_without_when(found[output], "internal_power", data, f"{cell_name} pin {output}")
    energy = sum(point(library, power, f"{edge}_power", slew, load, where) for edge in ("rise", "fall"))
    rows.append((f"internal energy per {data} cycle", "fJ", energy * scale["energy"]))

    # Pin capacitance, leakage and area
    inputs = [name for name, pin in found.items() if text(single(pin, "direction", f"{cell_name} pin {name}")) == "input"]
    if not inputs:
        raise CompareError(f"cell {cell_name} has no input pin")
    for name in inputs:
        value = figure(found[name], "capacitance", f"{cell_name} pin {name}")
        rows.append((f"{name} capacitance", "fF", value * scale["capacitance"]))
    leakage = figure(cell, "cell_leakage_power", f"cell {cell_name}")
    rows.append(("leakage (cell_leakage_power)", "pW", leakage * scale["leakage"]))
    rows.append(("area", "um2", figure(cell, "area", f"cell {cell_name}")))
    return rows, notes


# Latch figures

def latch_pins(cell, cell_name):
    """Data, enable and output pin names of a latch, from its latch group and the output's function."""
    latches = cell.get_groups("latch")
    if len(latches) != 1:
        raise CompareError(f"cell {cell_name} has {len(latches)} latch groups, not one")
    latch = latches[0]
    if not latch.args:
        raise CompareError(f"cell {cell_name}: the latch group names no state")
    state = text(latch.args[0])
    found = pins(cell)
    names = []
    for key in ("data_in", "enable"):
        name = text(single(latch, key, f"cell {cell_name} latch"))
        if key == "enable" and re.fullmatch(r"\s*!.*|.*'\s*", name):
            raise CompareError(f"cell {cell_name} latch enable is {name!r}; the tool reads latches that are "
                               f"transparent while the enable is high")
        if name not in found or text(single(found[name], "direction", f"{cell_name} pin {name}")) != "input":
            raise CompareError(f"cell {cell_name} latch {key} is {name!r}, not an input pin of the cell")
        names.append(name)
    outputs = [name for name, pin in found.items()
               if text(single(pin, "direction", f"{cell_name} pin {name}")) == "output"
               and pin.get_attributes("function") and re.sub(r"[\s()]", "", text(pin["function"])) == state]
    if len(outputs) != 1:
        raise CompareError(f"cell {cell_name} has {len(outputs)} output pins whose function is {state}, not one")
    return names[0], names[1], outputs[0]


def only_timing(pin, related, kind, where):
    """The one timing group of a timing_type from the related pin, which must hold no when."""
    groups = [group for group in pin.get_groups("timing")
              if group.get_attributes("related_pin") and text(group["related_pin"]) == related
              and timing_type(group, where) == kind]
    if len(groups) != 1:
        raise CompareError(f"{where} has {len(groups)} {kind} timing groups from {related}, not one")
    if groups[0].get_attributes("when"):
        raise CompareError(f"{where}: the {kind} arc from {related} holds a when; the tool reads one arc without when")
    return groups[0]


def clock_energy(library, pin, state, slew, where):
    """Rise plus fall passive power of an input pin under the when of one state."""
    label = "*".join(("" if level else "!") + name for name, level in state.items())
    groups = [group for group in pin.get_groups("internal_power")
              if group.get_attributes("when") and product(text(single(group, "when", where)), where) == state]
    if len(groups) != 1:
        raise CompareError(f"{where} has {len(groups)} internal_power groups under a when of {label}, not one")
    where = f"{where} internal power under {label}"
    return sum(line(library, groups[0], f"{edge}_power", (PASSIVE_AXIS,), slew, "enable slew", where)
               for edge in ("rise", "fall"))


def latch_figures(library, cell, cell_name, slew, load, scale):
    """The compared figures of a latch, at a slew and load in library units; the one slew drives data and enable."""
    data, enable, output = latch_pins(cell, cell_name)
    found = pins(cell)
    rows = []

    # Delays from data and enable
    where = f"{cell_name} pin {output}"
    arc = only_timing(found[output], data, "combinational", where)
    sense = text(single(arc, "timing_sense", f"{where} arc from {data}"))
    if sense != "positive_unate":
        raise CompareError(f"{where}: the arc from {data} is {sense}, not positive_unate")
    for edge in ("rise", "fall"):
        value = point(library, arc, f"cell_{edge}", slew, load, f"{cell_name} {data} to {output}")
        rows.append((f"data to output delay, output {edge}", "ps", value * scale["time"]))
    arc = only_timing(found[output], enable, "rising_edge", where)
    for edge in ("rise", "fall"):
        value = point(library, arc, f"cell_{edge}", slew, load, f"{cell_name} {enable} to {output}")
        rows.append((f"enable to output delay, output {edge}", "ps", value * scale["time"]))

    # Setup and hold at the closing edge
    for kind in ("setup", "hold"):
        arc = only_timing(found[data], enable, f"{kind}_falling", f"{cell_name} pin {data}")
        for edge in ("rise", "fall"):
            value = constraint(library, arc, f"{edge}_constraint", slew, slew, f"{cell_name} {kind} of {data}")
            rows.append((f"{kind}, data {edge}", "ps", value * scale["time"]))

    # High pulse width of the enable
    arc = only_timing(found[enable], enable, "min_pulse_width", f"{cell_name} pin {enable}")
    where = f"{cell_name} pulse width of {enable}"
    value = line(library, arc, "rise_constraint", CONSTRAINT_AXES, slew, "enable slew", where)
    rows.append(("least high pulse width of enable", "ps", value * scale["time"]))

    # Pin capacitance and clock energy with the data steady
    for role, name in (("data", data), ("enable", enable)):
        value = figure(found[name], "capacitance", f"{cell_name} pin {name}")
        rows.append((f"{role} capacitance", "fF", value * scale["capacitance"]))
    energy = clock_energy(library, found[enable], {data: False, output: False}, slew, f"{cell_name} pin {enable}")
    rows.append(("clock energy per enable cycle, data and output low", "fJ", energy * scale["energy"]))

    # Leakage and area
    leakage = figure(cell, "cell_leakage_power", f"cell {cell_name}")
    rows.append(("leakage (cell_leakage_power)", "pW", leakage * scale["leakage"]))
    rows.append(("area", "um2", figure(cell, "area", f"cell {cell_name}")))
    return rows, [f"data {data}, enable {enable}, output {output}"]


def compare(first, second):
    """Rows of two cells' figures side by side with the difference, first less second, in the first cell's order."""
    others = {(name, unit): value for name, unit, value in second}
    if len(others) != len(second) or len(first) != len(second) or any((name, unit) not in others for name, unit, _ in first):
        names = sorted({row[0] for row in first} ^ {row[0] for row in second})
        raise CompareError(f"the cells do not give the same figures ({', '.join(names) or 'a figure stands twice'})")
    rows = []
    for name, unit, left in first:
        right = others[(name, unit)]
        percent = (left - right) / right * 100 if right else None
        rows.append((name, unit, left, right, left - right, percent))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weft.compare",
                                     description="Compare one cell in each of two Liberty files at one input slew and load.")
    parser.add_argument("first", help="Liberty file of the first cell")
    parser.add_argument("first_cell")
    parser.add_argument("second", help="Liberty file of the second cell")
    parser.add_argument("second_cell")
    parser.add_argument("--slew", type=float, default=100.0, help="input slew in ps (default 100)")
    parser.add_argument("--load", type=float, default=20.0, help="output load in fF (default 20)")
    parser.add_argument("--data", help="mux data pin (default A0); a latch's pins come from its latch group")
    parser.add_argument("--select", help="mux select pin (default S)")
    parser.add_argument("--output", help="mux output pin (default X)")
    args = parser.parse_args(argv)

    try:
        sides = []
        for path, cell in ((args.first, args.first_cell), (args.second, args.second_cell)):
            library = read_liberty(path)
            print(f"compare: reading {cell} in {path}", flush=True)
            latch = bool(find_cell(library, cell).get_groups("latch"))
            rows, notes = figures(library, cell, args.slew, args.load, args.data, args.select, args.output)
            sides.append((f"{cell} ({text(library.args[0])})", rows, notes, latch))
        if sides[0][3] != sides[1][3]:
            kinds = [f"{label} is {'a latch' if latch else 'no latch'}" for label, _, _, latch in sides]
            raise CompareError(f"{kinds[0]} and {kinds[1]}")
        rows = compare(sides[0][1], sides[1][1])
    except CompareError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1

    if sides[0][3]:
        print(f"Delays are interpolated bilinearly between the four nearest table points, as static timing does, "
              f"at an input slew of {args.slew:g} ps and a load of {args.load:g} fF.")
        print(f"Setup and hold are interpolated bilinearly at a data slew and an enable slew of {args.slew:g} ps each, "
              f"and the pulse width and the clock energy linearly at an enable slew of {args.slew:g} ps.")
        print("Setup and hold are those of the enable's falling edge, which closes the latch, "
              "with data rise from rise_constraint and data fall from fall_constraint.")
        print("The clock energy is rise_power plus fall_power of the enable's passive internal power "
              "under the when with data and output low.")
    else:
        print(f"Timing and energy are interpolated bilinearly between the four nearest table points, "
              f"as static timing does, at an input slew of {args.slew:g} ps and a load of {args.load:g} fF.")
        print(f"The arc without when is the default arc of the Liberty file. The slowest arc is the greatest delay "
              f"over every {args.select or 'S'} arc, with or without when, at this point.")
    for label, _, notes, _ in sides:
        print(f"{label}: {', '.join(notes)}.")
    print("Difference is the first cell less the second, and in % of the second.")
    print()
    print(f"| figure | unit | {sides[0][0]} | {sides[1][0]} | difference | difference (%) |")
    print("|---|---|---|---|---|---|")
    for name, unit, left, right, difference, percent in rows:
        share = "" if percent is None else f"{percent:+.1f}"
        print(f"| {name} | {unit} | {left:.2f} | {right:.2f} | {difference:+.2f} | {share} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
