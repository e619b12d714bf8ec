# Cell description and logic

import itertools
import re
import tomllib
from pathlib import Path

KINDS = ("combinational", "latch")
DIRECTIONS = ("input", "output")


class CharacteriseError(Exception):
    pass


# Liberty boolean functions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'*&+|^()])|(\S))")


def tokens(text):
    found = []
    for name, operator, other in TOKEN.findall(text):
        if other:
            raise CharacteriseError(f"cannot read '{other}' in the function '{text}'")
        found.append(name or operator)
    return found


def parse(text):
    """A Liberty function as a nested tuple: ('pin', name), ('not', a), ('and', a, b), ('or', a, b), ('xor', a, b)."""
    items = tokens(text)
    position = [0]

    def peek():
        return items[position[0]] if position[0] < len(items) else None

    def take():
        position[0] += 1
        return items[position[0] - 1]

    def primary():
        word = peek()
        if word is None:
            raise CharacteriseError(f"the function '{text}' ends too early")
        if word == "!":
            take()
            node = ("not", primary())
        elif word == "(":
            take()
            node = either()
            if take_if(")") is None:
                raise CharacteriseError(f"the function '{text}' has an open parenthesis")
        elif re.fullmatch(r"[A-Za-z_]\w*", word):
            node = ("pin", take())
        else:
            raise CharacteriseError(f"cannot read '{word}' in the function '{text}'")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def take_if(word):
        return take() if peek() == word else None

    def product():
        node = primary()
        while True:
            if take_if("*") or take_if("&"):
                node = ("and", node, primary())
            elif peek() is not None and (peek() in ("!", "(") or re.fullmatch(r"[A-Za-z_]\w*", peek())):
                node = ("and", node, primary())
            else:
                return node

    def exclusive():
        node = product()
        while take_if("^"):
            node = ("xor", node, product())
        return node

    def either():
        node = exclusive()
        while take_if("+") or take_if("|"):
            node = ("or", node, exclusive())
        return node

    tree = either()
    if peek() is not None:
        raise CharacteriseError(f"cannot read '{peek()}' in the function '{text}'")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise CharacteriseError(f"the function names {tree[1]}, which is not an input")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(branch) for branch in tree[1:]))


# Cell description

class Cell:
    """A cell's description: its kind, nearest kit cell, drive and pins in subcircuit order."""

    def __init__(self, data, source):
        self.source = source
        try:
            self.name = data["cell"]
            self.kind = data["kind"]
            self.kit_cell = data["kit_cell"]
            self.drive = data["drive"]
            pins = data["pins"]
        except KeyError as error:
            raise CharacteriseError(f"{source} has no {error.args[0]}") from None
        if self.kind not in KINDS:
            raise CharacteriseError(f"{source}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if isinstance(self.drive, bool) or not isinstance(self.drive, int) or self.drive < 1:
            raise CharacteriseError(f"{source}: drive {self.drive!r} is not a whole number from 1")
        self.pins = {}
        for name, pin in pins.items():
            direction = pin.get("direction") if isinstance(pin, dict) else None
            if direction not in DIRECTIONS:
                raise CharacteriseError(f"{source}: pin {name} has no direction input or output")
            self.pins[name] = dict(pin)
        self.inputs = [name for name, pin in self.pins.items() if pin["direction"] == "input"]
        self.outputs = [name for name, pin in self.pins.items() if pin["direction"] == "output"]
        if not self.inputs or not self.outputs:
            raise CharacteriseError(f"{source}: a cell needs an input and an output pin")
        self.functions = {}
        for name in self.outputs:
            if "function" not in self.pins[name]:
                raise CharacteriseError(f"{source}: output {name} has no function")
            tree = parse(self.pins[name]["function"])
            if self.kind == "combinational" and not pins_of(tree) <= set(self.inputs):
                unknown = sorted(pins_of(tree) - set(self.inputs))
                raise CharacteriseError(f"{source}: the function of {name} names {', '.join(unknown)}, which is not an input")
            self.functions[name] = tree
        self.latch = None
        if self.kind == "latch":
            latch = data.get("latch")
            if not isinstance(latch, dict):
                raise CharacteriseError(f"{source}: a latch needs a [latch] table")
            for key in ("enable", "data_in", "state", "storage"):
                if key not in latch:
                    raise CharacteriseError(f"{source}: [latch] has no {key}")
            if latch["enable"] not in self.inputs or latch["data_in"] not in self.inputs or len(self.inputs) != 2:
                raise CharacteriseError(f"{source}: a latch has exactly its enable and data inputs")
            if len(self.outputs) != 1 or self.pins[self.outputs[0]]["function"] != latch["state"]:
                raise CharacteriseError(f"{source}: a latch has one output whose function is its state {latch['state']}")
            storage = latch["storage"]
            if not isinstance(storage, dict) or not storage:
                raise CharacteriseError(f"{source}: [latch.storage] must name each storage node with D or !D")
            for node, value in storage.items():
                if value not in ("D", "!D"):
                    raise CharacteriseError(f"{source}: storage node {node} holds {value!r}, not D or !D")
            self.latch = {"enable": latch["enable"], "data_in": latch["data_in"], "state": latch["state"],
                          "storage": dict(storage)}

    def output_value(self, output, values):
        return evaluate(self.functions[output], values)

    def states(self, pins=None):
        """Every assignment of the given inputs, in binary order with the first pin as the most significant."""
        pins = self.inputs if pins is None else pins
        return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    def arcs(self, output):
        """For each input, the side states that make the output follow it, with the sense of each.

        Returns {input: [(side state, 'positive' or 'negative')]} and
        {input: [side states that leave the output still]}.
        """
        sensitised, quiet = {}, {}
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            sensitised[pin], quiet[pin] = [], []
            for side in self.states(others):
                low = self.output_value(output, side | {pin: 0})
                high = self.output_value(output, side | {pin: 1})
                if low == high:
                    quiet[pin].append(side)
                else:
                    sensitised[pin].append((side, "positive" if high else "negative"))
        return sensitised, quiet


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None
    return Cell(data, path)


def when(side):
    """A Liberty condition that holds exactly in one side state."""
    return "*".join(name if value else f"!{name}" for name, value in side.items())
