# Verilog models from Liberty

import argparse
import sys
import tomllib
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function

from weft import libread

COMMAND = "make verilog (python -m weft.verilog)"
DIRECTIONS = ("output", "input", "inout")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
PULSE_AXES = ("constrained_pin_transition",)
SENSES = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
EDGES = {"rise": "posedge", "fall": "negedge"}
CHECKS = {
    "setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
    "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge"),
}


class VerilogError(Exception):
    pass


def text(value):
    """An attribute value without its quotes."""
    return str(getattr(value, "value", value)).strip()


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where} gives {key} {len(values)} times")
    return values[0] if values else None


def read_liberty(path):
    return libread.read_liberty(path, VerilogError)


def read_description(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"description {path} does not exist")
    try:
        description = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise VerilogError(f"cannot read description {path}: {error}") from None

    # Check the fields the model needs
    if not isinstance(description.get("cell"), str) or not description["cell"]:
        raise VerilogError(f"description {path} names no cell")
    pins = description.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise VerilogError(f"description {path} lists no pins")
    for name, pin in pins.items():
        if not isinstance(pin, dict) or pin.get("direction") not in DIRECTIONS:
            raise VerilogError(f"description {path}: pin {name} has no direction of {', '.join(DIRECTIONS)}")
    body = description.get("verilog", {}).get("body")
    if not isinstance(body, str) or not body.strip():
        raise VerilogError(f"description {path} has no [verilog] body")
    return description


def condition(expression, names, where):
    """A Liberty boolean expression in Verilog syntax, every operand of an operator in parentheses."""
    # The package's parser raises its own lark errors, which it does not export
    try:
        tree = parse_boolean_function(expression)
    except Exception as error:
        raise VerilogError(f"{where}: cannot read {expression!r}: {str(error).splitlines()[0]}") from None

    def operand(node):
        written = form(node)
        if isinstance(node, (sympy.Symbol, sympy.Not)) or node in (sympy.true, sympy.false):
            return written
        return f"({written})"

    def form(node):
        if node is sympy.true:
            return "1'b1"
        if node is sympy.false:
            return "1'b0"
        if isinstance(node, sympy.Symbol):
            if node.name not in names:
                raise VerilogError(f"{where}: {expression!r} names {node.name}, which is no pin of the cell")
            return node.name
        if isinstance(node, sympy.Not):
            return "!" + operand(node.args[0])
        for kind, joint in ((sympy.And, " && "), (sympy.Or, " || "), (sympy.Xor, " ^ ")):
            if isinstance(node, kind):
                return joint.join(operand(argument) for argument in node.args)
        raise VerilogError(f"{where}: {expression!r} holds {type(node).__name__}, which has no Verilog form")

    return form(tree)


def numbers(value, where):
    return libread.numbers(value, where, VerilogError)


def table_entry(library, table, axes, where):
    """A table's value at the second entry of each index, with those index values."""
    where = f"{where} {table.group_name}"
    if len(table.args) != 1:
        raise VerilogError(f"{where} names no template")
    name = text(table.args[0])
    templates = [group for group in library.groups
                 if group.group_name.endswith("_template") and group.args and text(group.args[0]) == name]
    if len(templates) != 1:
        raise VerilogError(f"{where}: the library has {len(templates)} templates named {name}")
    template = templates[0]

    # Refuse a table whose axes are not the ones the entry is read at
    for axis, variable in enumerate(axes, 1):
        found = single(template, f"variable_{axis}", f"template {name}")
        if found is None or text(found) != variable:
            raise VerilogError(f"{where}: template {name} has variable_{axis} {found}, not {variable}")
    if single(template, f"variable_{len(axes) + 1}", f"template {name}") is not None:
        raise VerilogError(f"{where}: template {name} has more than {len(axes)} variables")

    indices = []
    for axis in range(1, len(axes) + 1):
        index = single(table, f"index_{axis}", where)
        if index is None:
            index = single(template, f"index_{axis}", f"template {name}")
        if index is None:
            raise VerilogError(f"{where} has no index_{axis}")
        index = numbers(index, f"{where} index_{axis}")
        if len(index) < 2:
            raise VerilogError(f"{where}: index_{axis} has {len(index)} entry, so no second one")
        indices.append(index)

    values = single(table, "values", where)
    if values is None:
        raise VerilogError(f"{where} has no values")
    rows = values if isinstance(values, list) else [values]
    shape = (len(indices[0]), len(indices[1])) if len(axes) == 2 else (1, len(indices[0]))
    grid = [numbers(row, f"{where} values") for row in rows]
    if len(grid) != shape[0] or any(len(row) != shape[1] for row in grid):
        raise VerilogError(f"{where}: values are not {shape[0]} by {shape[1]}, as the indices make them")

    # Take the second entry of every index, because the first is an ideal edge and load that no placed cell sees
    value = grid[1][1] if len(axes) == 2 else grid[0][1]
    return value, tuple(index[1] for index in indices)


def number(value):
    return repr(float(value))


class Arcs:
    """Timing groups of one cell turned into specify lines."""

    def __init__(self, library, cell, pins):
        self.library = library
        self.pins = pins
        self.paths = []
        self.checks = []
        self.widths = []
        latches = cell.get_groups("latch") + cell.get_groups("ff")
        self.state_source = None
        if len(latches) == 1:
            source = single(latches[0], "data_in" if latches[0].group_name == "latch" else "next_state", "latch")
            if source is not None:
                self.state_source = condition(text(source), pins, f"{latches[0].group_name} data")

    def add(self, pin, timing):
        related = single(timing, "related_pin", f"pin {pin} timing")
        if related is None or len(text(related).split()) != 1:
            raise VerilogError(f"pin {pin}: a timing group needs exactly one related_pin, not {related}")
        related = text(related)
        if related not in self.pins:
            raise VerilogError(f"pin {pin}: related_pin {related} is no pin of the cell")
        kind = text(single(timing, "timing_type", f"pin {pin} timing") or "combinational")
        where = f"pin {pin} arc from {related} ({kind})"
        when = single(timing, "when", where)
        when = None if when is None else condition(text(when), self.pins, f"{where} when")

        if kind in ("combinational", "rising_edge", "falling_edge"):
            self.add_path(pin, related, kind, when, timing, where)
        elif kind in CHECKS:
            if when is not None:
                raise VerilogError(f"{where}: a when on a timing check has no Verilog form here")
            self.add_check(pin, related, kind, timing, where)
        elif kind == "min_pulse_width":
            for edge, value, at in self.constraints(timing, PULSE_AXES, where):
                self.widths.append((pin, edge, value, at))
        else:
            raise VerilogError(f"{where}: timing type {kind} has no Verilog form here")

    def add_path(self, pin, related, kind, when, timing, where):
        if self.pins[pin] == "input":
            raise VerilogError(f"{where}: a path cannot end on input {pin}")
        sense = single(timing, "timing_sense", where)
        if sense is None and kind == "combinational":
            raise VerilogError(f"{where} has no timing_sense")
        sense = text(sense or "non_unate")
        if sense not in SENSES:
            raise VerilogError(f"{where}: timing sense {sense} is unknown")
        delays = []
        for table in ("cell_rise", "cell_fall"):
            found = [group for group in timing.groups if group.group_name == table]
            if len(found) != 1:
                raise VerilogError(f"{where} has {len(found)} {table} tables, not one")
            delays.append(table_entry(self.library, found[0], DELAY_AXES, where))
        if kind == "combinational":
            route = f"{related} {SENSES[sense]}=> {pin}"
        else:
            if self.state_source is None:
                raise VerilogError(f"{where}: an edge arc needs one latch or ff group with its data input")
            edge = "posedge" if kind == "rising_edge" else "negedge"
            route = f"{edge} {related} => ({pin} {SENSES[sense]}: {self.state_source})"
        self.paths.append({"pins": (related, pin), "kind": kind, "when": when,
                           "route": route, "delays": delays, "where": where})

    def constraints(self, timing, axes, where):
        found = []
        for edge in EDGES:
            tables = [group for group in timing.groups if group.group_name == f"{edge}_constraint"]
            if len(tables) > 1:
                raise VerilogError(f"{where} has {len(tables)} {edge}_constraint tables")
            if tables:
                value, at = table_entry(self.library, tables[0], axes, where)
                found.append((EDGES[edge], value, at))
        if not found:
            raise VerilogError(f"{where} has no rise_constraint or fall_constraint")
        return found

    def add_check(self, pin, related, kind, timing, where):
        check, reference = CHECKS[kind]
        for edge, value, at in self.constraints(timing, CONSTRAINT_AXES, where):
            key = (reference, related, edge, pin)
            entry = next((item for item in self.checks if item["key"] == key), None)
            if entry is None:
                entry = {"key": key}
                self.checks.append(entry)
            if check in entry:
                raise VerilogError(f"{where}: a second {check} limit for the {edge} of {pin}")
            entry[check] = (value, at)

    def path_lines(self):
        lines = []
        for path in self.paths:
            neighbours = [other for other in self.paths if other["pins"] == path["pins"] and other is not path]
            if any((other["kind"], other["when"]) == (path["kind"], path["when"]) for other in neighbours):
                raise VerilogError(f"{path['where']} stands twice with the same condition")

            # Give an arc without when beside conditional ones the ifnone path
            if path["when"] is not None:
                prefix = f"if ({path['when']}) "
            elif any(other["when"] is not None for other in neighbours):
                if path["kind"] != "combinational":
                    raise VerilogError(f"{path['where']}: ifnone cannot carry an edge-sensitive path")
                prefix = "ifnone "
            else:
                prefix = ""
            (rise, rise_at), (fall, fall_at) = path["delays"]
            lines.append(((rise_at, fall_at), f"{prefix}({path['route']}) = ({number(rise)}, {number(fall)});"))
        return lines

    def check_lines(self):
        lines = []
        for entry in self.checks:
            reference, related, edge, pin = entry["key"]
            event, data = f"{reference} {related}", f"{edge} {pin}"
            if "setup" in entry and "hold" in entry:
                (setup, setup_at), (hold, hold_at) = entry["setup"], entry["hold"]
                lines.append(((setup_at, hold_at), f"$setuphold({event}, {data}, {number(setup)}, {number(hold)});"))
                continue

            # Only $setuphold takes a negative limit
            check = "setup" if "setup" in entry else "hold"
            value, at = entry[check]
            if value < 0:
                raise VerilogError(f"pin {pin} against {event}: {check} limit {number(value)} is negative, "
                                   f"and only a $setuphold with its partner could carry it")
            order = f"{data}, {event}" if check == "setup" else f"{event}, {data}"
            lines.append(((at,), f"${check}({order}, {number(value)});"))
        return lines

    def width_lines(self):
        return [((at,), f"$width({edge} {pin}, {number(value)});") for pin, edge, value, at in self.widths]


def labelled(lines, label, units):
    """Specify lines, each run read at the same index values led by a comment that gives them."""
    out, last = [], None
    for positions, line in lines:
        if positions != last:
            places = [", ".join(f"index_{axis} {number(value)} {unit}"
                                for axis, (value, unit) in enumerate(zip(place, units), 1))
                      for place in dict.fromkeys(positions)]
            out.append(f"// {label} at {' and '.join(places)}")
            last = positions
        out.append(line)
    return out


def load_unit(library):
    unit = single(library, "capacitive_load_unit", "library")
    if not isinstance(unit, list) or len(unit) != 2:
        raise VerilogError(f"library capacitive_load_unit is {unit}, not a scale and a unit")
    return {"pf": "pF", "ff": "fF"}.get(text(unit[1]).lower(), text(unit[1]))


def model(library, description, source):
    """The text of a cell's Verilog model and its arcs."""
    name = description["cell"]
    pins = {pin: fields["direction"] for pin, fields in description["pins"].items()}

    # Find the cell and match its pins
    unit = single(library, "time_unit", "library")
    if unit is None or text(unit) != "1ns":
        raise VerilogError(f"library time_unit is {unit}, and the model needs 1ns")
    cells = [group for group in library.get_groups("cell") if group.args and text(group.args[0]) == name]
    if len(cells) != 1:
        raise VerilogError(f"the Liberty has {len(cells)} cells named {name}")
    cell = cells[0]
    if cell.get_groups("bus") or cell.get_groups("bundle"):
        raise VerilogError(f"cell {name} has a bus or bundle, which the model cannot declare")
    liberty_pins = {}
    for group in cell.get_groups("pin"):
        if len(group.args) != 1:
            raise VerilogError(f"cell {name} has a pin group with {len(group.args)} names")
        liberty_pins[text(group.args[0])] = group
    for pin, direction in pins.items():
        if pin not in liberty_pins:
            raise VerilogError(f"pin {pin} of the description is missing from cell {name} in the Liberty")
        found = text(single(liberty_pins[pin], "direction", f"pin {pin}"))
        if found != direction:
            raise VerilogError(f"pin {pin} is an {direction} in the description and an {found} in the Liberty")
    for pin in liberty_pins:
        if pin not in pins:
            raise VerilogError(f"pin {pin} of cell {name} in the Liberty is missing from the description")

    # Collect the arcs in pin order
    arcs = Arcs(library, cell, pins)
    for pin in pins:
        for timing in liberty_pins[pin].get_groups("timing"):
            arcs.add(pin, timing)
    specify = labelled(arcs.path_lines(), "Delays (cell_rise, cell_fall)", ("ns", load_unit(library)))
    specify += labelled(arcs.check_lines(), "Limits (rise_constraint, fall_constraint)", ("ns", "ns"))
    specify += labelled(arcs.width_lines(), "Pulse width", ("ns",))

    # Write the module
    lines = [
        f"// Generated by {COMMAND} from {source}; do not edit",
        f"// {name} model with typical delays",
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {name} ({', '.join(pins)});",
        "",
    ]
    for direction in DIRECTIONS:
        names = [pin for pin, found in pins.items() if found == direction]
        if names:
            lines.append(f"\t{direction} {', '.join(names)};")
    lines += ["", "\t// Function"]
    lines += [f"\t{line}" if line.strip() else "" for line in description["verilog"]["body"].strip("\n").split("\n")]
    lines += ["", "\t// Timing", "\tspecify"]
    lines += [f"\t\t{line}" for line in specify]
    lines += ["\tendspecify", "", "endmodule", "", "`endcelldefine", ""]
    return "\n".join(lines), arcs


def write(liberty, description, out):
    library = read_liberty(liberty)
    written, arcs = model(library, read_description(description), str(liberty))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    return arcs


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m weft.verilog",
        description="Write a cell's Verilog model with specify delays from a Liberty library.")
    parser.add_argument("--liberty", required=True, type=Path)
    parser.add_argument("--description", required=True, type=Path, help="cells/<cell>/<cell>.toml")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    print(f"verilog: reading {args.liberty}", flush=True)
    try:
        arcs = write(args.liberty, args.description, args.out)
    except VerilogError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 2
    print(f"verilog: wrote {args.out} with {len(arcs.paths)} paths, {len(arcs.checks)} setup and hold checks "
          f"and {len(arcs.widths)} width checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
