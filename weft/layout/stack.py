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
    every device starts at y.
    """

    def __init__(self, cell, x, y, width, nodes, gates, spans=None, stretch=None, widths=None):
        if len(nodes) != len(gates) + 1:
            raise LayoutError(f"{cell.name}: a stack needs one node more than gates")
        self.cell = cell
        self.x = x
        self.y = y
        self.width = width
        self.nodes = list(nodes)
        self.gates = list(gates)
        self.spans = dict(spans or {})
        self.widths = list(widths) if widths is not None else [width] * len(gates)
        if len(self.widths) != len(gates):
            raise LayoutError(f"{cell.name}: a stack needs one width per gate")
        stretch = dict(stretch or {})

        # Node and gate positions
        self.node_x = []
        self.gate_x = []
        position = x
        last = len(nodes) - 1
        for index, node in enumerate(nodes):
            contacted = not node.startswith("_")
            if contacted and index in (0, last):
                length = CONT_IN_ACTIV + CONT + CONT_TO_GATE
            elif contacted:
                length = 2 * CONT_TO_GATE + CONT
            else:
                if index in (0, last):
                    raise LayoutError(f"{cell.name}: stack end node {node} needs a contact")
                length = GATE_SPACE
            length += stretch.get(index, 0.0)
            self.node_x.append((snap(position), snap(position + length)))
            position += length
            if index < len(gates):
                self.gate_x.append((snap(position), snap(position + GATE_LENGTH)))
                position += GATE_LENGTH
        self.right = snap(position)

    @property
    def top(self):
        return self.y + max(self.widths)

    def node_top(self, index):
        """Top of the Activ that both neighbours of a node share."""
        around = self.widths[max(index - 1, 0):index + 1]
        return self.y + min(around)

    def contact_x(self, index):
        """Centre of the contact column of a node."""
        left, right = self.node_x[index]
        last = len(self.nodes) - 1
        if index == 0:
            return snap(right - CONT_TO_GATE - CONT / 2)
        if index == last:
            return snap(left + CONT_TO_GATE + CONT / 2)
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
        default = (self.y + CONT_IN_ACTIV, self.node_top(index) - CONT_IN_ACTIV)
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
            cell.rect("Activ", left, self.y, right, self.y + width)

        # Gates with their minimum end caps
        if poly:
            for (left, right), width in zip(self.gate_x, self.widths):
                cell.rect("GatPoly", left, self.y - ENDCAP, right, self.y + width + ENDCAP)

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
