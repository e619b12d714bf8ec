# Liberty cell comparison

import argparse
import math
import re
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXIS = "total_output_net_capacitance"
TIME_TO_PS = {"ps": 1.0, "ns": 1e3}
CAPACITANCE_TO_FF = {"ff": 1.0, "pf": 1e3}
POWER_TO_PW = {"pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9}


class CompareError(Exception):
    pass


def text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise CompareError(f"{where} gives {key} {len(values)} times, not once")
    return values[0]


def numbers(value, where):
    rows = value if isinstance(value, list) else [value]
    found = []
    for row in rows:
        for item in text(row).replace("\\", " ").split(","):
            try:
                found.append(float(item))
            except ValueError:
                raise CompareError(f"{where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(found[-1]):
                raise CompareError(f"{where}: {item.strip()!r} is not a finite number")
    return found


def figure(group, key, where):
    """One number an attribute gives once."""
    found = numbers(single(group, key, where), f"{where} {key}")
    if len(found) != 1:
        raise CompareError(f"{where} {key} holds {len(found)} numbers, not one")
    return found[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"Liberty {path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise CompareError(f"cannot read Liberty {path}: {str(error).splitlines()[0]}") from None
    if library.group_name != "library":
        raise CompareError(f"{path} holds a {library.group_name} group, not a library")
    return library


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

def table(library, group, where):
    """Slew index, load index and values of a two-axis table, the indices from the table or its template."""
    where = f"{where} {group.group_name}"
    if len(group.args) != 1:
        raise CompareError(f"{where} names no template")
    name = text(group.args[0])
    templates = [found for found in library.groups
                 if found.group_name.endswith("_template") and found.args and text(found.args[0]) == name]
    if len(templates) != 1:
        raise CompareError(f"{where}: the library has {len(templates)} templates named {name}")
    template = templates[0]
    first = text(single(template, "variable_1", f"template {name}"))
    second = text(single(template, "variable_2", f"template {name}"))
    if first not in SLEW_AXES or second != LOAD_AXIS:
        raise CompareError(f"{where}: template {name} has the axes {first} and {second}, "
                           f"not an input slew and {LOAD_AXIS}")
    if template.get_attributes("variable_3"):
        raise CompareError(f"{where}: template {name} has a third axis")

    indices = []
    for axis in (1, 2):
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
    if len(grid) != len(indices[0]) or any(len(row) != len(indices[1]) for row in grid):
        raise CompareError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}, as the indices make them")
    return indices[0], indices[1], grid


def bracket(index, value, what, where):
    if not index[0] <= value <= index[-1]:
        raise CompareError(f"{where}: {what} {value:g} lies outside the table, from {index[0]:g} to {index[-1]:g}; "
                           f"the tool does not extrapolate")
    position = max(number for number in range(len(index) - 1) if index[number] <= value)
    return position, (value - index[position]) / (index[position + 1] - index[position])


def interpolate(slews, loads, grid, slew, load, where="table"):
    """Bilinear interpolation between the four grid points around (slew, load)."""
    row, across = bracket(slews, slew, "input slew", where)
    column, down = bracket(loads, load, "load", where)
    low = grid[row][column] * (1 - down) + grid[row][column + 1] * down
    high = grid[row + 1][column] * (1 - down) + grid[row + 1][column + 1] * down
    return low * (1 - across) + high * across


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
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise CompareError(f"{where} has {len(tables)} {name} tables, not one")
    slews, loads, grid = table(library, tables[0], where)
    return interpolate(slews, loads, grid, slew, load, f"{where} {name}")


def figures(library, cell_name, slew_ps, load_ff, data="A0", select="S", output="X"):
    """The compared figures of one cell as (name, unit, value) in ps, fF, fJ, pW and um2."""
    scale = units(library)
    cell = find_cell(library, cell_name)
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
    parser.add_argument("--data", default="A0")
    parser.add_argument("--select", default="S")
    parser.add_argument("--output", default="X")
    args = parser.parse_args(argv)

    try:
        sides = []
        for path, cell in ((args.first, args.first_cell), (args.second, args.second_cell)):
            library = read_liberty(path)
            print(f"compare: reading {cell} in {path}", flush=True)
            rows, notes = figures(library, cell, args.slew, args.load, args.data, args.select, args.output)
            sides.append((f"{cell} ({text(library.args[0])})", rows, notes))
        rows = compare(sides[0][1], sides[1][1])
    except CompareError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1

    print(f"Timing and energy are interpolated bilinearly between the four nearest table points, as static timing does, "
          f"at an input slew of {args.slew:g} ps and a load of {args.load:g} fF.")
    print(f"The arc without when is the default arc of the Liberty file. "
          f"The slowest arc is the greatest delay over every {args.select} arc, with or without when, at this point.")
    for label, _, notes in sides:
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
