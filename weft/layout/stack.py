# Shared-diffusion device stacks

from .cell import CONT, CONT_IN_ACTIV, CONT_SPACE, LayoutError

GATE_LENGTH = 0.13
ENDCAP = 0.18
CONT_TO_GATE = 0.11
GATE_SPACE = 0.18
METAL_ENDCAP = 0.05
GRID = 0.005
DRAIN_EXTENSION = 0.23
STEP_TO_GATE = 0.07

# A contact needs 0.30 um of Activ; narrower devices get a pad at their
# contacts, kept clear of the gate by the poly to Activ space
PAD_WIDTH = 0.30
POLY_TO_ACTIV = 0.07
NARROW_CONT_TO_GATE = POLY_TO_ACTIV + CONT_IN_ACTIV


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def contact_centres(bottom, top):
    """Centres of as many contacts as fit between bottom and top."""
    span = top - bottom
    if span < CONT - 1e-9:
        raise LayoutError(f"no room for a contact between {bottom} and {top}")
    count = int((span - CONT) / (CONT + CONT_SPACE) + 1e-9) + 1
    if count == 1:
        return [snap((bottom + top) / 2)]
    step = (span - CONT) / (count - 1)
    return [snap(bottom + CONT / 2 + index * step) for index in range(count)]


class Stack:
    """A row of devices sharing one Activ strip.

    nodes holds the diffusion nets from left to right and gates the gate
    nets between them.  A node whose name starts with "_" is an inner
    stack node and gets no contact.  spans maps a node index to the
    (bottom, top) range that its contacts may use, so that wires can run
    over the rest of the device.  stretch maps a node index to extra
    diffusion length.  widths gives each gate its own device width; the
    Activ steps at the contact between two devices of unequal width, and
    every device starts at y, or ends at y when hang is set.  A contacted
    node beside a device narrower than PAD_WIDTH gets an Activ pad that
    holds its contact.  clearance widens every contact to gate space, so
    that a p and an n stack of different widths keep their gates in line.
    lengths gives each gate its own length, GATE_LENGTH by default, and
    slots the room that each gate takes along the strip, its length by
    default.  A gate shorter than its slot sits at the slot's centre, so a
    p and an n stack whose gates differ in length share their slots and
    keep gate centres and contacts in line.
    """

    def __init__(self, cell, x, y, width, nodes, gates, spans=None, stretch=None, widths=None, hang=False, clearance=0.0,
                 lengths=None, slots=None):
        if len(nodes) != len(gates) + 1:
            raise LayoutError(f"{cell.name}: a stack needs one node more than gates")
        self.cell = cell
        self.x = x
        self.y = y
        self.hang = hang
        self.clearance = clearance
        self.width = width
        self.nodes = list(nodes)
        self.gates = list(gates)
        self.spans = dict(spans or {})
        self.widths = list(widths) if widths is not None else [width] * len(gates)
        if len(self.widths) != len(gates):
            raise LayoutError(f"{cell.name}: a stack needs one width per gate")
        self.lengths = list(lengths) if lengths is not None else [GATE_LENGTH] * len(gates)
        self.slots = list(slots) if slots is not None else list(self.lengths)
        if len(self.lengths) != len(gates) or len(self.slots) != len(gates):
            raise LayoutError(f"{cell.name}: a stack needs one length and one slot per gate")
        stretch = dict(stretch or {})

        # Gate lengths on the grid, no shorter than the kit allows (Gat.a1,
        # Gat.a2), and centred in their slots on the grid too
        for length, slot in zip(self.lengths, self.slots):
            if length < GATE_LENGTH - 1e-9 or abs(snap(length) - length) > 1e-9:
                raise LayoutError(f"{cell.name}: gate length {length} is under {GATE_LENGTH} um or off the {GRID} um grid")
            if slot < length - 1e-9 or abs(snap((slot - length) / 2) - (slot - length) / 2) > 1e-9:
                raise LayoutError(f"{cell.name}: a {length} um gate cannot be centred in a {slot} um slot")

        # Node and gate positions
        self.node_x = []
        self.gate_x = []
        position = x
        last = len(nodes) - 1
        for index, node in enumerate(nodes):
            contacted = not node.startswith("_")
            before = self.gap(index - 1) if index > 0 else CONT_IN_ACTIV
            after = self.gap(index) if index < last else CONT_IN_ACTIV
            if contacted:
                length = before + CONT + after
            else:
                if index in (0, last):
                    raise LayoutError(f"{cell.name}: stack end node {node} needs a contact")
                length = GATE_SPACE
            length += stretch.get(index, 0.0)
            self.node_x.append((snap(position), snap(position + length)))
            position += length
            if index < len(gates):
                offset = (self.slots[index] - self.lengths[index]) / 2
                self.gate_x.append((snap(position + offset), snap(position + offset + self.lengths[index])))
                position += self.slots[index]
        self.right = snap(position)

    def gap(self, gate):
        """Room between a contact and the gate beside it."""
        room = NARROW_CONT_TO_GATE if self.widths[gate] < PAD_WIDTH - 1e-9 else CONT_TO_GATE
        return max(room, self.clearance)

    def span_y(self, near, far):
        """Rows measured from the stack's base edge, as (bottom, top)."""
        if self.hang:
            return snap(self.y - far), snap(self.y - near)
        return snap(self.y + near), snap(self.y + far)

    @property
    def top(self):
        return self.y if self.hang else self.y + max(self.widths)

    @property
    def bottom(self):
        return self.y - max(self.widths) if self.hang else self.y

    def reach(self, index):
        """Height of the Activ that a node's contacts may use."""
        around = min(self.widths[max(index - 1, 0):index + 1])
        if self.nodes[index].startswith("_"):
            return around
        return max(around, PAD_WIDTH)

    def node_top(self, index):
        """Far edge of the Activ that both neighbours of a node share."""
        return self.span_y(0, self.reach(index))[1]

    def contact_x(self, index):
        """Centre of the contact column of a node."""
        left, right = self.node_x[index]
        last = len(self.nodes) - 1
        if index == 0:
            return snap(right - self.gap(0) - CONT / 2)
        if index == last:
            return snap(left + self.gap(last - 1) + CONT / 2)
        return snap((left + right) / 2)

    def step_x(self, index):
        """Where the Activ of the devices on either side of a node meets."""
        before, after = self.widths[index - 1], self.widths[index]
        if before == after:
            return self.contact_x(index)
        if self.nodes[index].startswith("_"):
            raise LayoutError(f"{self.cell.name}: devices of unequal width share inner node {self.nodes[index]}")
        left, right = self.node_x[index]
        if right - left < DRAIN_EXTENSION + STEP_TO_GATE - 1e-9:
            raise LayoutError(f"{self.cell.name}: node {self.nodes[index]} is too short for a width step")
        if before > after:
            return snap(left + DRAIN_EXTENSION)
        return snap(right - DRAIN_EXTENSION)

    def gate_centre(self, index):
        left, right = self.gate_x[index]
        return snap((left + right) / 2)

    def contact_ys(self, index):
        default = self.span_y(CONT_IN_ACTIV, self.reach(index) - CONT_IN_ACTIV)
        bottom, top = self.spans.get(index, default)
        if bottom < default[0] - 1e-9 or top > default[1] + 1e-9:
            raise LayoutError(f"{self.cell.name}: contacts of node {self.nodes[index]} leave the Activ")
        return contact_centres(bottom, top)

    def draw(self, poly=True, bare=()):
        """Draw the stack; bare lists nodes whose Metal1 the caller draws."""
        cell = self.cell

        # Activ, one piece per device; where two widths meet, the wider
        # device keeps its full width for the drain extension beyond its gate
        last = len(self.gates) - 1
        for index, width in enumerate(self.widths):
            left = self.x if index == 0 else self.step_x(index)
            right = self.right if index == last else self.step_x(index + 1)
            bottom, top = self.span_y(0, width)
            cell.rect("Activ", left, bottom, right, top)

        # Pads at the contacts of narrow devices
        for index, node in enumerate(self.nodes):
            if node.startswith("_") or min(self.widths[max(index - 1, 0):index + 1]) >= PAD_WIDTH - 1e-9:
                continue
            left, right = self.node_x[index]
            if index > 0:
                left = self.gate_x[index - 1][1] + POLY_TO_ACTIV
            if index < len(self.gates):
                right = self.gate_x[index][0] - POLY_TO_ACTIV
            bottom, top = self.span_y(0, PAD_WIDTH)
            cell.rect("Activ", left, bottom, right, top)

        # Gates with their minimum end caps
        if poly:
            for (left, right), width in zip(self.gate_x, self.widths):
                bottom, top = self.span_y(-ENDCAP, width + ENDCAP)
                cell.rect("GatPoly", left, bottom, right, top)

        # Contacts and the Metal1 over them
        for index, node in enumerate(self.nodes):
            if node.startswith("_"):
                continue
            centre = self.contact_x(index)
            ys = self.contact_ys(index)
            for y in ys:
                cell.cont(centre, y)
            if index not in bare:
                half = CONT / 2
                cell.rect("Metal1", centre - half, ys[0] - half - METAL_ENDCAP,
                          centre + half, ys[-1] + half + METAL_ENDCAP)
        return self
