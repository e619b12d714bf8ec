# Maze router for the wiring inside a row cell

import hashlib
import heapq
import random
from pathlib import Path

import klayout.db as db
import numpy as np

from .cell import LayoutError

# Width, space and minimum area of the routing layers (um, um2)
RULES = {
    "GatPoly": {"width": 0.13, "space": 0.18, "area": 0.09},
    "Metal1": {"width": 0.16, "space": 0.18, "area": 0.09},
    "Metal2": {"width": 0.20, "space": 0.21, "area": 0.144},
    "Metal3": {"width": 0.20, "space": 0.21, "area": 0.144},
}
LAYERS = ["GatPoly", "Metal1", "Metal2", "Metal3"]

# Contacts and vias with their landing pads, as half sizes (x, y)
CONT_HALF = 0.08
CONT_POLY_PAD = (0.15, 0.15)
CONT_METAL_PAD = (0.08, 0.13)
CONT_SPACE = 0.18
CONT_TO_ACTIV = 0.14
POLY_TO_ACTIV = 0.07
VIA_HALF = 0.095
VIA_SPACE = 0.22
VIA_PADS = {
    "Via1": {"Metal1": (0.105, 0.145), "Metal2": (0.145, 0.10)},
    "Via2": {"Metal2": (0.145, 0.10), "Metal3": (0.145, 0.10)},
}
VIA_LAYERS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}

# Least distance in x and y between two contacts or two vias of one net
CUT_PITCH = {"Cont": 2 * CONT_HALF + 0.18, "Via1": 0.19 + 0.22, "Via2": 0.19 + 0.22}

# Wide Metal1 (the rails) needs more room
WIDE_SPACE_EXTRA = 0.04

# Path costs per lattice step and per layer change
STEP_COST = {"GatPoly": (4.0, 4.0), "Metal1": (3.0, 1.0), "Metal2": (2.0, 1.2), "Metal3": (0.8, 0.8)}
CONT_COST = 4.0
VIA_COST = 2.0

RASTER = 0.005
HARD = -1


class RouteError(LayoutError):
    pass


def clear(region, others, space):
    """Whether region keeps the space, measured as the deck does, from others."""
    if not (region & others).is_empty():
        return False
    return region.separation_check(others, space).is_empty()


class Router:
    """Routes nets over poly, Metal1, Metal2 and Metal3 on a lattice, keeping
    every rule of RULES against shapes of other nets.  Metal3 runs only
    along the given rows.

    Shapes are rasterised on the 5 nm grid, and every check is made on the
    square window around a shape grown by the space, so the router is more
    cautious than the DRC deck, which measures Euclidean distance.
    """

    def __init__(self, cell, x_range, y_range, pitch=0.05, rows=None, x_pitch=0.025, layers=None):
        self.cell = cell
        self.layers = list(layers) if layers is not None else list(LAYERS)
        self.pitch = pitch
        self.x0, self.x1 = x_range
        self.y0, self.y1 = y_range
        self.nx = int(round((self.x1 - self.x0) / RASTER)) + 1
        self.ny = int(round((self.y1 - self.y0) / RASTER)) + 1
        self.labels = {layer: np.zeros((self.nx, self.ny), dtype=np.int32) for layer in LAYERS}
        self.activ = np.zeros((self.nx, self.ny), dtype=np.int32)
        self.cuts = np.zeros((self.nx, self.ny), dtype=np.int32)
        self.vias = {name: np.zeros((self.nx, self.ny), dtype=np.int32) for name in VIA_LAYERS}
        self.nets = {}
        self.terminals = {}
        self.owned = []
        self.allowed = {layer: [] for layer in LAYERS}
        self.drawn = []

        # Lattice nodes
        self.x_pitch = x_pitch
        self.rows = sorted(round(y, 3) for y in rows) if rows else None
        self.build_lattice()

    def build_lattice(self):
        """Lattice nodes on a regular grid, moved onto the centre lines of the
        terminals nearby so that a wire never joins a terminal with a jog.
        Metal3 runs only on the given rows."""
        def merge(grid, centres, keep):
            centres = sorted(set(round(value, 3) for value in centres))
            values = [value for value in grid if all(abs(value - centre) >= keep for centre in centres)]
            return np.array(sorted(set(values) | set(centres)))

        terminals = [box for boxes in self.terminals.values() for _, box in boxes]
        def on_grid(value):
            return round(round(value / 0.005) * 0.005, 3)

        x_centres = [on_grid((box[0] + box[2]) / 2) for box in terminals if box[3] - box[1] >= box[2] - box[0]]
        y_centres = [on_grid((box[1] + box[3]) / 2) for box in terminals if box[2] - box[0] > box[3] - box[1]]
        x_grid = np.round(np.arange(self.x0, self.x1 + 1e-9, self.x_pitch), 3)
        y_grid = np.round(np.arange(self.y0, self.y1 + 1e-9, self.pitch), 3)
        self.xs = merge(x_grid, [x for x in x_centres if self.x0 <= x <= self.x1], self.x_pitch * 0.8)
        self.ys = merge(y_grid, [y for y in y_centres if self.y0 <= y <= self.y1] + (self.rows or []), self.pitch * 0.4)
        self.x_steps = np.diff(self.xs)
        self.steps = np.diff(self.ys)

    # Shape bookkeeping

    def net_id(self, net):
        if net not in self.nets:
            self.nets[net] = len(self.nets) + 1
        return self.nets[net]

    def index_box(self, x1, y1, x2, y2):
        i1 = int(np.floor((min(x1, x2) - self.x0) / RASTER + 1e-6))
        i2 = int(np.ceil((max(x1, x2) - self.x0) / RASTER - 1e-6))
        j1 = int(np.floor((min(y1, y2) - self.y0) / RASTER + 1e-6))
        j2 = int(np.ceil((max(y1, y2) - self.y0) / RASTER - 1e-6))
        return max(i1, 0), min(i2, self.nx), max(j1, 0), min(j2, self.ny)

    def mark(self, array, value, x1, y1, x2, y2):
        i1, i2, j1, j2 = self.index_box(x1, y1, x2, y2)
        if i2 > i1 and j2 > j1:
            array[i1:i2, j1:j2] = value

    def shape(self, layer, net, x1, y1, x2, y2):
        """A shape drawn elsewhere; net None blocks every net."""
        self.mark_shape(layer, net, x1, y1, x2, y2)
        self.owned.append((layer, net if net is not None else HARD, (x1, y1, x2, y2)))

    def mark_shape(self, layer, net, x1, y1, x2, y2):
        value = HARD if net is None else self.net_id(net)
        if layer == "Activ":
            self.mark(self.activ, 1, x1, y1, x2, y2)
        elif layer == "Cont":
            self.mark(self.cuts, 1, x1, y1, x2, y2)
        elif layer in VIA_LAYERS:
            self.mark(self.vias[layer], 1, x1, y1, x2, y2)
        else:
            self.mark(self.labels[layer], value, x1, y1, x2, y2)

    def wide(self, layer, x1, y1, x2, y2):
        """A wide shape such as a rail, kept further from every route."""
        extra = WIDE_SPACE_EXTRA
        self.mark(self.labels[layer], HARD, x1 - extra, y1 - extra, x2 + extra, y2 + extra)
        self.owned.append((layer, HARD, (x1 - extra, y1 - extra, x2 + extra, y2 + extra)))

    def terminal(self, net, layer, x1, y1, x2, y2):
        """A shape of the net that the route must reach."""
        self.shape(layer, net, x1, y1, x2, y2)
        self.terminals.setdefault(net, []).append((layer, (x1, y1, x2, y2)))

    def allow(self, layer, x1, y1, x2, y2):
        """Limit a layer's routes to the union of the allowed boxes."""
        self.allowed[layer].append((x1, y1, x2, y2))

    # Free nodes

    def integral(self, mask, lo, hi):
        """Summed-area table of mask over raster columns lo to hi."""
        total = np.zeros((hi - lo + 1, self.ny + 1), dtype=np.int32)
        total[1:, 1:] = np.cumsum(np.cumsum(mask[lo:hi].astype(np.int32), axis=0), axis=1)
        return total

    def window_hits(self, table, lo, columns, half_x, half_y):
        """For the lattice columns given, whether the window around each node holds a set cell."""
        cx = (self.xs[columns] - self.x0) / RASTER - lo
        cy = (self.ys - self.y0) / RASTER
        size = table.shape[0] - 1
        # A shape exactly at the space is allowed, so the window stops
        # half a raster cell short of it
        i1 = np.clip(np.round(cx - half_x / RASTER).astype(int), 0, size)
        i2 = np.clip(np.round(cx + half_x / RASTER).astype(int), 0, size)
        j1 = np.clip(np.round(cy - half_y / RASTER).astype(int), 0, self.ny)
        j2 = np.clip(np.round(cy + half_y / RASTER).astype(int), 0, self.ny)
        hits = table[np.ix_(i2, j2)] - table[np.ix_(i1, j2)] - table[np.ix_(i2, j1)] + table[np.ix_(i1, j1)]
        return hits > 0

    def in_allowed(self, layer, columns, half=(0.0, 0.0)):
        """Nodes where a shape of the given half size lies inside the allowed boxes."""
        boxes = self.allowed[layer]
        xs = self.xs[columns]
        inside = np.zeros((len(xs), len(self.ys)), dtype=bool)
        if not boxes:
            inside[:] = True
        for x1, y1, x2, y2 in boxes:
            inside |= ((xs[:, None] >= x1 + half[0] - 1e-9) & (xs[:, None] <= x2 - half[0] + 1e-9)
                       & (self.ys[None, :] >= y1 + half[1] - 1e-9) & (self.ys[None, :] <= y2 - half[1] + 1e-9))
        return inside

    def free_maps(self, net, window=None):
        """Where the net may place a wire, a contact or a via, for the lattice columns of window."""
        first, last = window or (0, len(self.xs))
        columns = np.arange(first, last)
        reach = 0.6
        lo = max(int(np.floor((self.xs[first] - reach - self.x0) / RASTER)), 0)
        hi = min(int(np.ceil((self.xs[last - 1] + reach - self.x0) / RASTER)) + 1, self.nx)
        ident = self.net_id(net)
        tables = {}
        for layer, labels in self.labels.items():
            part = labels[lo:hi]
            tables[layer] = self.integral((part != 0) & (part != ident), 0, hi - lo)
        activ = self.integral(self.activ, lo, hi)
        cuts = self.integral(self.cuts, lo, hi)
        vias = {name: self.integral(array, lo, hi) for name, array in self.vias.items()}

        def hits(table, half_x, half_y):
            return self.window_hits(table, lo, columns, half_x, half_y)

        allowed = {layer: self.in_allowed(layer, columns, (RULES[layer]["width"] / 2,) * 2) for layer in LAYERS}
        partial = {}
        for layer in LAYERS:
            half = RULES[layer]["width"] / 2 + RULES[layer]["space"]
            partial[layer] = ~hits(tables[layer], half, half) & allowed[layer]
        on_row = np.isin(np.round(self.ys, 3), self.rows or [])
        partial["Metal3"] &= on_row[None, :]
        for layer in LAYERS:
            if layer not in self.layers:
                partial[layer][:] = False
        poly_half = RULES["GatPoly"]["width"] / 2 + POLY_TO_ACTIV
        partial["GatPoly"] &= ~hits(activ, poly_half, poly_half)

        # Contact from poly to Metal1
        space = RULES["GatPoly"]["space"]
        cont = ~hits(tables["GatPoly"], CONT_POLY_PAD[0] + space, CONT_POLY_PAD[1] + space)
        cont &= ~hits(activ, CONT_POLY_PAD[0] + POLY_TO_ACTIV, CONT_POLY_PAD[1] + POLY_TO_ACTIV)
        cont &= ~hits(activ, CONT_HALF + CONT_TO_ACTIV, CONT_HALF + CONT_TO_ACTIV)
        cont &= ~hits(cuts, CONT_HALF + CONT_SPACE, CONT_HALF + CONT_SPACE)
        space = RULES["Metal1"]["space"]
        cont &= ~hits(tables["Metal1"], CONT_METAL_PAD[0] + space, CONT_METAL_PAD[1] + space)
        partial["Cont"] = cont & allowed["GatPoly"] & allowed["Metal1"]

        # Via1 and Via2, each with its two landing pads
        for name, pads in VIA_PADS.items():
            via = ~hits(vias[name], VIA_HALF + VIA_SPACE, VIA_HALF + VIA_SPACE)
            for layer, (half_x, half_y) in pads.items():
                space = RULES[layer]["space"]
                via &= ~hits(tables[layer], half_x + space, half_y + space)
                via &= self.in_allowed(layer, columns, (half_x, half_y))
            partial[name] = via

        free = {}
        for key, values in partial.items():
            full = np.zeros((len(self.xs), len(self.ys)), dtype=bool)
            full[first:last] = values
            free[key] = full
        return free

    # Search

    def terminal_nodes(self, net, index, free):
        layer, (x1, y1, x2, y2) = self.terminals[net][index]
        nodes = set()
        li = LAYERS.index(layer)

        # A wire must end wholly inside the terminal, or it leaves a step
        # that is narrower than the layer's width
        half = min(RULES[layer]["width"] / 2, (x2 - x1) / 2, (y2 - y1) / 2)
        cols = np.nonzero((self.xs >= x1 + half - 1e-6) & (self.xs <= x2 - half + 1e-6))[0]
        rows = np.nonzero((self.ys >= y1 + half - 1e-6) & (self.ys <= y2 - half + 1e-6))[0]
        for i in cols:
            for j in rows:
                if free[layer][i, j]:
                    nodes.add((li, int(i), int(j)))
        return nodes

    def search(self, sources, targets, free, window, extra=None):
        i_lo, i_hi = window
        best = {node: 0.0 for node in sources}
        self.explored = best
        came = {}
        queue = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            li, i, j = node
            layer = LAYERS[li]
            steps = []
            horizontal, vertical = STEP_COST[layer]
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                ni, nj = i + di, j + dj
                if i_lo <= ni < i_hi and 0 <= nj < len(self.ys) and free[layer][ni, nj]:
                    if dj:
                        step = vertical * self.steps[min(j, nj)] / self.pitch
                    else:
                        step = horizontal * self.x_steps[min(i, ni)] / self.pitch
                    if extra is not None:
                        step += extra[layer][ni, nj]
                    steps.append(((li, ni, nj), step))
            cut = 0.0
            if layer == "GatPoly" and free["Cont"][i, j] and free["Metal1"][i, j]:
                if extra is not None:
                    cut = extra["Cont"][i, j] + extra["Metal1"][i, j]
                steps.append(((1, i, j), CONT_COST + cut))
            if layer == "Metal1" and free["Cont"][i, j] and free["GatPoly"][i, j]:
                if extra is not None:
                    cut = extra["Cont"][i, j] + extra["GatPoly"][i, j]
                steps.append(((0, i, j), CONT_COST + cut))
            for name, (lower, upper) in VIA_LAYERS.items():
                if layer == lower and free[name][i, j] and free[upper][i, j]:
                    if extra is not None:
                        cut = extra[name][i, j] + extra[upper][i, j]
                    steps.append(((LAYERS.index(upper), i, j), VIA_COST + cut))
                if layer == upper and free[name][i, j] and free[lower][i, j]:
                    if extra is not None:
                        cut = extra[name][i, j] + extra[lower][i, j]
                    steps.append(((LAYERS.index(lower), i, j), VIA_COST + cut))
            for nxt, step in steps:
                total = cost + step
                if total < best.get(nxt, float("inf")) - 1e-12:
                    best[nxt] = total
                    came[nxt] = node
                    heapq.heappush(queue, (total, nxt))
        return None

    def cuts_of(self, path):
        """The contacts and vias of a path as (kind, node)."""
        found = []
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                kinds = {frozenset((0, 1)): "Cont", frozenset((1, 2)): "Via1", frozenset((2, 3)): "Via2"}
                found.append((kinds[frozenset((a[0], b[0]))], a))
        return found

    def crowded_cut(self, path):
        """A contact or via of the path too close to an earlier one of its kind."""
        seen = []
        for kind, node in self.cuts_of(path):
            pitch = CUT_PITCH[kind]
            x, y = self.node_xy(node)
            for other_kind, (ox, oy) in seen:
                if other_kind == kind and abs(ox - x) < pitch - 1e-6 and abs(oy - y) < pitch - 1e-6 and (ox, oy) != (x, y):
                    return kind, node
            seen.append((kind, (x, y)))
        return None

    def keep_cuts_apart(self, path, free):
        """After a path is found, keep later paths of the same net from putting
        a contact or via too close to the ones on it."""
        for kind, node in self.cuts_of(path):
            pitch = CUT_PITCH[kind]
            x, y = self.node_xy(node)
            near_x = np.nonzero(np.abs(self.xs - x) < pitch - 1e-6)[0]
            near_y = np.nonzero(np.abs(self.ys - y) < pitch - 1e-6)[0]
            keep = free[kind][node[1], node[2]]
            free[kind][np.ix_(near_x, near_y)] = False
            free[kind][node[1], node[2]] = keep

    def window_of(self, net, margin=2.0):
        """Lattice columns within margin of the net's terminals."""
        terminals = self.terminals.get(net, [])
        left = min(box[0] for _, box in terminals) - margin
        right = max(box[2] for _, box in terminals) + margin
        return (max(int(np.searchsorted(self.xs, left)), 0), min(int(np.searchsorted(self.xs, right)) + 1, len(self.xs)))

    def route_net(self, net, margin=2.0, maps=None):
        """Route one net and draw it.  maps, if given, returns the free maps
        and the extra cost of each node for the window, in place of the free
        maps against every shape drawn."""
        terminals = self.terminals.get(net, [])
        if len(terminals) < 2:
            return []
        window = self.window_of(net, margin)
        if maps is None:
            free, extra = self.free_maps(net, window), None
        else:
            free, extra = maps(net, window)

        # Terminals that touch on one layer are already joined
        owner = list(range(len(terminals)))

        def find(index):
            while owner[index] != index:
                index = owner[index]
            return index

        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                (layer_a, a), (layer_b, b) = terminals[first], terminals[second]
                if layer_a == layer_b and a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                    owner[find(second)] = find(first)
        joined = {}
        for index in range(len(terminals)):
            joined.setdefault(find(index), set()).update(self.terminal_nodes(net, index, free))
        keys = sorted(joined)
        groups = [joined[key] for key in keys]
        if len(groups) < 2:
            return []
        for key, nodes in zip(keys, groups):
            if not nodes:
                layer, box = terminals[key]
                raise RouteError(f"{self.cell.name}: terminal {key} of {net} on {layer} at {box} has no free node")
        tree = set(groups[0])
        waiting = list(range(1, len(groups)))
        paths = []
        while waiting:
            targets = {}
            for index in waiting:
                for node in groups[index]:
                    targets[node] = index
            path = self.search(tree, targets, free, window, extra)

            # A path may not hop up and down again within a via pitch
            for _ in range(40):
                crowded = path and self.crowded_cut(path)
                if not crowded:
                    break
                kind, node = crowded
                free[kind][node[1], node[2]] = False
                path = self.search(tree, targets, free, window, extra)
            if path and self.crowded_cut(path):
                raise RouteError(f"{self.cell.name}: {net} finds no path without two cuts too close together")
            if path is None:
                names = ", ".join(f"group {index}" for index in waiting)
                seen = getattr(self, "explored", {})
                layers = sorted({LAYERS[node[0]] for node in seen})
                xs = [float(self.xs[node[1]]) for node in seen] or [0.0]
                ys = [float(self.ys[node[2]]) for node in seen] or [0.0]
                raise RouteError(f"{self.cell.name}: no route for {net} to {names}; searched {len(seen)} nodes on "
                                 f"{', '.join(layers)}, x {min(xs):.2f} to {max(xs):.2f}, y {min(ys):.2f} to {max(ys):.2f}")
            self.keep_cuts_apart(path, free)
            reached = targets[path[-1]]
            waiting.remove(reached)
            tree |= set(path) | groups[reached]
            paths.append(path)
        for path in paths:
            self.commit(net, path)
        return paths

    def rebuild(self, base):
        """Reset every raster to base and draw the routes kept in self.drawn again."""
        labels, cuts, vias = base
        self.labels = {layer: array.copy() for layer, array in labels.items()}
        self.cuts = cuts.copy()
        self.vias = {name: array.copy() for name, array in vias.items()}
        for layer, net, box in self.drawn:
            self.mark_shape(layer, net, *box)

    def negotiate(self, nets, iterations=30, report=print, seed=None, present=1.0, growth=1.5, history=0.5):
        """Route the nets by negotiated congestion.  Each iteration takes up
        and routes every net again.  A net may cross the space of another
        net's route at an extra cost per node, which grows from present by
        growth every iteration, plus history times the number of earlier
        iterations in which a route crossed there.  The shapes drawn before
        routing stay hard.  Stops when an iteration routes every net without
        a crossing, and returns the nets that still cross or found no path."""
        self.build_lattice()
        self.placement = self.fingerprint()
        base = ({layer: labels.copy() for layer, labels in self.labels.items()},
                self.cuts.copy(), {name: array.copy() for name, array in self.vias.items()})
        order = list(dict.fromkeys(nets))
        shuffle = random.Random(seed) if seed is not None else None
        shape = (len(self.xs), len(self.ys))
        counts = {}
        hard = {}
        factor = present
        left = list(order)
        for iteration in range(1, iterations + 1):
            crossing, lost = [], []
            for net in order:
                self.drawn = [item for item in self.drawn if item[1] != net]
                self.rebuild(base)
                window = self.window_of(net)
                if net not in hard:
                    current = (self.labels, self.cuts, self.vias)
                    self.labels, self.cuts, self.vias = base
                    hard[net] = self.free_maps(net, window)
                    self.labels, self.cuts, self.vias = current
                soft = self.free_maps(net, window)

                def maps(name, columns, soft=soft):
                    free = {key: value.copy() for key, value in hard[name].items()}
                    extra = {}
                    for key, value in free.items():
                        seen = counts.setdefault(key, np.zeros(shape))
                        extra[key] = np.where(value & ~soft[key], factor * (1 + seen), 0.0) + history * seen
                    return free, extra

                try:
                    paths = self.route_net(net, maps=maps)
                except RouteError as error:
                    lost.append(net)
                    last = error
                    continue
                crossed = False
                for path in paths:
                    marks = [(LAYERS[node[0]], node) for node in path] + self.cuts_of(path)
                    for key, node in marks:
                        if not soft[key][node[1], node[2]]:
                            counts.setdefault(key, np.zeros(shape))[node[1], node[2]] += 1
                            crossed = True
                if crossed:
                    crossing.append(net)
            left = lost + crossing
            report(f"{self.cell.name}: negotiation {iteration}, {len(order) - len(left)} of {len(order)} nets clear"
                   + (f", {', '.join(crossing)} cross" if crossing else "")
                   + (f", {', '.join(lost)} found no path" if lost else ""))
            if lost:
                report(f"  {last}")
            if not left:
                return []
            factor *= growth
            if shuffle is not None:
                shuffle.shuffle(order)
        return left

    def route_all(self, nets, passes=12, report=print):
        """Route the nets in order.  When some fail, every route is removed
        and the nets that failed most often go first in the next pass, up to
        passes times."""
        if passes < 1:
            raise ValueError(f"route_all needs at least one pass, not {passes}")
        self.build_lattice()
        self.placement = self.fingerprint()
        base = ({layer: labels.copy() for layer, labels in self.labels.items()},
                self.cuts.copy(), {name: array.copy() for name, array in self.vias.items()})
        kept = list(self.drawn)
        order = list(dict.fromkeys(nets))
        failures = {}
        for attempt in range(1, passes + 1):
            failed = []
            for net in order:
                try:
                    self.route_net(net)
                except RouteError as error:
                    failed.append(net)
                    last = error
                    if attempt == passes:
                        report(f"  {error}")
            report(f"{self.cell.name}: routing pass {attempt}, {len(order) - len(failed)} of {len(order)} nets routed"
                   + (f", {', '.join(failed)} failed" if failed else ""))

            if not failed:
                return []
            if attempt < passes:
                # Count every failure, so that two sets of nets that block
                # each other do not take turns forever
                for net in failed:
                    failures[net] = failures.get(net, 0) + 1
                order = failed + [net for net in order if net not in failed]
                order.sort(key=lambda net: -failures.get(net, 0))
                self.drawn = list(kept)
                self.rebuild(base)
        report(f"{self.cell.name}: {', '.join(failed)} unrouted after {passes} passes; last: {last}")
        return failed

    # Saved routes

    def fingerprint(self):
        """Digest of everything the routes depend on: shapes, terminals, rules and lattice."""
        digest = hashlib.sha256()
        for layer, net, box in self.owned:
            if net == HARD:
                continue
            digest.update(f"{layer} {net} {' '.join(f'{value:.3f}' for value in box)}\n".encode())
        for net in sorted(self.terminals):
            for layer, box in self.terminals[net]:
                digest.update(f"T {net} {layer} {' '.join(f'{value:.3f}' for value in box)}\n".encode())
        for layer in LAYERS:
            for box in self.allowed[layer]:
                digest.update(f"A {layer} {' '.join(f'{value:.3f}' for value in box)}\n".encode())
            digest.update(f"R {layer} {RULES[layer]}\n".encode())
        for name, array in [("activ", self.activ), ("cuts", self.cuts)] + sorted(self.vias.items()):
            digest.update(name.encode())
            digest.update(np.packbits(array != 0).tobytes())
        for layer in LAYERS:
            digest.update(np.packbits(self.labels[layer] == HARD).tobytes())
        digest.update(f"rows {self.rows}\n".encode())
        digest.update(f"layers {self.layers}\n".encode())
        return digest.hexdigest()

    def save(self, path, generator, drawn=None):
        lines = [f"# Generated by {generator}; do not edit", f"# placement {self.placement}"]
        for layer, net, box in self.drawn if drawn is None else drawn:
            lines.append(f"{layer} {net} " + " ".join(f"{value:.3f}" for value in box))
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def load(self, path):
        """Read routes saved for this very placement."""
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise RouteError(f"{self.cell.name}: cannot read routes {path}: {error.strerror}") from None
        if len(lines) < 2 or not lines[1].startswith("# placement "):
            raise RouteError(f"{self.cell.name}: {path} has no placement line")
        self.placement = self.fingerprint()
        if lines[1].split()[2] != self.placement:
            raise RouteError(f"{self.cell.name}: {path} was routed for another placement; run make routes")
        drawn = []
        for number, line in enumerate(lines[2:], start=3):
            fields = line.split()
            try:
                layer, net = fields[0], fields[1]
                box = tuple(float(value) for value in fields[2:])
            except (IndexError, ValueError):
                raise RouteError(f"{self.cell.name}: {path} line {number} cannot be read: {line!r}") from None
            known = layer in LAYERS or layer in VIA_LAYERS or layer == "Cont"
            if not known or len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
                raise RouteError(f"{self.cell.name}: {path} line {number} cannot be read: {line!r}")
            drawn.append((layer, net, box))
        self.drawn = drawn
        for layer, net, box in drawn:
            self.mark_shape(layer, net, *box)

    def write_cell(self, out, routes, order=None, iterations=30, seed=None, generator=None, report=print):
        """Draw the routes into the cell and write it to out.  With order the
        nets are routed by negotiation and saved to routes, else the routes
        are read back from routes.

        Both out and the unrouted view beside it are removed first, so that a
        run that fails leaves no GDS that make could take for a good one.  A
        failed negotiation writes its partial routes to the unrouted view
        only, and routes is written only once the fill has passed."""
        if order is not None and not generator:
            raise RouteError(f"{self.cell.name}: routes to save need the command that makes them")
        out = Path(out)
        unrouted = out.with_name(f"{out.stem}.unrouted{out.suffix}")
        out.unlink(missing_ok=True)
        unrouted.unlink(missing_ok=True)

        if order is None:
            self.load(routes)
            self.finish()
            self.draw()
            self.cell.write(out)
            return out

        failed = self.negotiate(order, iterations=iterations, seed=seed, report=report)
        if failed:
            self.draw()
            self.cell.write(unrouted)
            count = f"{iterations} iteration" + ("" if iterations == 1 else "s")
            raise RouteError(f"{self.cell.name}: {', '.join(failed)} unrouted after {count}; "
                             f"partial routes in {unrouted}")

        # Save the routes as negotiated, without the fill that finish adds
        routed = list(self.drawn)
        self.finish()
        self.save(routes, generator, drawn=routed)
        report(f"{self.cell.name}: wrote {Path(routes).name}")
        self.draw()
        self.cell.write(out)
        return out

    # Drawing

    def node_xy(self, node):
        li, i, j = node
        return float(self.xs[i]), float(self.ys[j])

    def add(self, layer, net, x1, y1, x2, y2):
        self.drawn.append((layer, net, (x1, y1, x2, y2)))
        self.mark_shape(layer, net, x1, y1, x2, y2)

    def commit(self, net, path):
        for a, b in zip(path, path[1:]):
            la, lb = LAYERS[a[0]], LAYERS[b[0]]
            xa, ya = self.node_xy(a)
            xb, yb = self.node_xy(b)
            if la == lb:
                half = RULES[la]["width"] / 2
                self.add(la, net, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
                continue
            if {la, lb} == {"GatPoly", "Metal1"}:
                self.add("GatPoly", net, xa - CONT_POLY_PAD[0], ya - CONT_POLY_PAD[1], xa + CONT_POLY_PAD[0], ya + CONT_POLY_PAD[1])
                self.add("Metal1", net, xa - CONT_METAL_PAD[0], ya - CONT_METAL_PAD[1], xa + CONT_METAL_PAD[0], ya + CONT_METAL_PAD[1])
                self.add("Cont", net, xa - CONT_HALF, ya - CONT_HALF, xa + CONT_HALF, ya + CONT_HALF)
            else:
                name = "Via1" if {la, lb} == {"Metal1", "Metal2"} else "Via2"
                for layer, (half_x, half_y) in VIA_PADS[name].items():
                    self.add(layer, net, xa - half_x, ya - half_y, xa + half_x, ya + half_y)
                self.add(name, net, xa - VIA_HALF, ya - VIA_HALF, xa + VIA_HALF, ya + VIA_HALF)
        # Single-node paths still need a shape on their layer
        if len(path) == 1:
            layer = LAYERS[path[0][0]]
            x, y = self.node_xy(path[0])
            half = RULES[layer]["width"] / 2
            self.add(layer, net, x - half, y - half, x + half, y + half)

    def net_regions(self, layer):
        """Every net's shapes on a layer, terminals and routes, merged."""
        regions = {}
        scale = 1 / self.cell.layout.dbu
        for shape_layer, net, box in self.owned + self.drawn:
            if shape_layer == layer:
                regions.setdefault(net, db.Region()).insert(db.Box(*[round(value * scale) for value in box]))
        return regions

    @staticmethod
    def keeps_own_space(region, pieces, space):
        """Whether pieces added to a net keep the space from the net's other shapes, which they may also join."""
        merged = (region + pieces).merged()
        near = merged.space_check(space).polygons()
        return (near & pieces.sized(1)).is_empty()

    def finish(self):
        """Fill the notches between shapes of one net and grow islands below
        the minimum area, then check that the fill keeps clear of other nets."""
        scale = 1 / self.cell.layout.dbu
        activ = db.Region()
        for layer, _, box in self.owned:
            if layer == "Activ":
                activ.insert(db.Box(*[round(value * scale) for value in box]))
        activ.merge()
        poly_to_activ = round(POLY_TO_ACTIV * scale)
        for layer in LAYERS:
            space = round(RULES[layer]["space"] * scale)
            regions = {net: region.merged() for net, region in self.net_regions(layer).items()}
            for net in sorted(name for name in regions if name != HARD):
                region = regions[net]
                others = db.Region()
                for other, shapes in regions.items():
                    if other != net:
                        others += shapes
                others.merge()
                # Gaps narrower than the space are filled; a gap of exactly
                # the space, as between two rows, stays open
                half = (space - 1) // 2
                filled = region.sized(half).sized(-half) - region
                added = db.Region()
                least_width = round(RULES[layer]["width"] * scale)
                for piece in filled.each():
                    box = piece.bbox()
                    choices = [piece]

                    # A fill between two offset pads can be narrower than the
                    # layer allows; the wider choice spans both pads
                    if layer != "GatPoly" and box.width() < least_width:
                        touching = region.interacting(db.Region(db.Box(box.left, box.bottom - 1, box.right, box.top + 1)))
                        if touching.count() >= 2:
                            span = touching.bbox()
                            choices.insert(0, db.Polygon(db.Box(span.left, box.bottom, span.right, box.top)))
                    elif layer != "GatPoly" and box.height() < least_width:
                        touching = region.interacting(db.Region(db.Box(box.left - 1, box.bottom, box.right + 1, box.top)))
                        if touching.count() >= 2:
                            span = touching.bbox()
                            choices.insert(0, db.Polygon(db.Box(box.left, span.bottom, box.right, span.top)))
                    # A poly fill narrower than the poly width both ways, as
                    # between two contact pads that meet at a corner, becomes
                    # a bar of the poly width across both pads, clear of Activ
                    if layer == "GatPoly" and box.width() < least_width and box.height() < least_width:
                        touching = region.interacting(db.Region(box.enlarged(1, 1)))
                        if touching.count() >= 2:
                            span = (touching & db.Region(box.enlarged(2 * least_width, 2 * least_width))).bbox()
                            middle_x, middle_y = box.center().x, box.center().y
                            half_width = least_width // 2 + 5
                            choices = [db.Polygon(db.Box(span.left, middle_y - half_width, span.right, middle_y + half_width)),
                                       db.Polygon(db.Box(middle_x - half_width, span.bottom, middle_x + half_width, span.top))]
                            choices = [choice for choice in choices if clear(db.Region(choice), activ, poly_to_activ)]
                    for choice in choices:
                        if clear(db.Region(choice), others, space):
                            added.insert(choice)
                            break
                region = (region + added).merged()

                # Islands under the minimum area grow along their longer side
                least = RULES[layer]["area"] * scale * scale
                for island in list(region.each()):
                    if island.area() >= least - 1e-6:
                        continue
                    box = island.bbox()
                    shape = db.Region(island)
                    grown = None

                    def end_span(vertical, low):
                        """The island's extent along its end face, as (start, stop)."""
                        if vertical:
                            y = box.bottom if low else box.top - 1
                            face = (shape & db.Region(db.Box(box.left, y, box.right, y + 1))).bbox()
                            return face.left, face.right
                        x = box.left if low else box.right - 1
                        face = (shape & db.Region(db.Box(x, box.bottom, x + 1, box.top))).bbox()
                        return face.bottom, face.top

                    for vertical in (box.height() >= box.width(), box.height() < box.width()):
                        low_span, high_span = end_span(vertical, True), end_span(vertical, False)
                        across = min(low_span[1] - low_span[0], high_span[1] - high_span[0])
                        need = (max(0, round((least - island.area()) / across)) + 29) // 10 * 10
                        splits = sorted(range(0, need + 1, 5), key=lambda value: abs(2 * value - need))
                        for before, after in ((split, need - split) for split in splits):
                            pieces = db.Region()
                            if vertical:
                                if before:
                                    pieces.insert(db.Box(low_span[0], box.bottom - before, low_span[1], box.bottom))
                                if after:
                                    pieces.insert(db.Box(high_span[0], box.top, high_span[1], box.top + after))
                            else:
                                if before:
                                    pieces.insert(db.Box(box.left - before, low_span[0], box.left, low_span[1]))
                                if after:
                                    pieces.insert(db.Box(box.right, high_span[0], box.right + after, high_span[1]))
                            candidate = pieces.bbox()
                            inside = not self.allowed[layer] or any(
                                candidate.left >= round(x1 * scale) and candidate.right <= round(x2 * scale)
                                and candidate.bottom >= round(y1 * scale) and candidate.top <= round(y2 * scale)
                                for x1, y1, x2, y2 in self.allowed[layer])
                            if inside and clear(pieces, others, space) and self.keeps_own_space(region + added, pieces, space):
                                grown = pieces
                                break
                        if grown is not None:
                            break
                    if grown is None:
                        grown = self.grow_box(layer, box, least, region + added, others, space, scale)
                    if grown is None:
                        raise RouteError(f"{self.cell.name}: a {layer} island of {net} at "
                                         f"({box.left / scale:.3f}, {box.bottom / scale:.3f}) um is below "
                                         f"{RULES[layer]['area']} um2 and has no room to grow")
                    added += grown
                regions[net] = (region + added).merged()
                for piece in added.merged().each():
                    for part in piece.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                        if not part.is_box():
                            raise RouteError(f"{self.cell.name}: fill of {net} on {layer} is not Manhattan")
                        box = part.bbox()
                        self.drawn.append((layer, net, tuple(value / scale for value in
                                                             (box.left, box.bottom, box.right, box.top))))

    def grow_box(self, layer, box, least, own, others, space, scale):
        """A box that holds the island and has the least area, found where
        growing along one side is blocked: widths from the island's up to
        four times the layer width, each slid across the island in 20 nm
        steps, nearest the island first.  None if none keeps clear."""
        width = round(RULES[layer]["width"] * scale)
        step = round(0.02 * scale)
        for vertical in (box.height() >= box.width(), box.height() < box.width()):
            across_min = box.width() if vertical else box.height()
            for across in range(across_min, max(across_min, 4 * width) + 1, step):
                along = -(-int(least) // across)
                along = -(-along // 5) * 5
                span = box.height() if vertical else box.width()
                if along < span:
                    along = span
                shifts = sorted({(a, b) for a in range(0, across - across_min + 1, step)
                                 for b in range(0, along - span + 1, step)},
                                key=lambda pair: (abs(2 * pair[0] - (across - across_min)) + abs(2 * pair[1] - (along - span))))
                for shift_across, shift_along in shifts:
                    if vertical:
                        left = box.left - shift_across
                        bottom = box.bottom - shift_along
                        candidate = db.Box(left, bottom, left + across, bottom + along)
                    else:
                        left = box.left - shift_along
                        bottom = box.bottom - shift_across
                        candidate = db.Box(left, bottom, left + along, bottom + across)
                    inside = not self.allowed[layer] or any(
                        candidate.left >= round(x1 * scale) and candidate.right <= round(x2 * scale)
                        and candidate.bottom >= round(y1 * scale) and candidate.top <= round(y2 * scale)
                        for x1, y1, x2, y2 in self.allowed[layer])
                    pieces = db.Region(candidate)
                    if inside and clear(pieces, others, space) and self.keeps_own_space(own, pieces, space):
                        return pieces
        return None

    def draw(self):
        """Draw every routed shape into the cell."""
        for layer, net, (x1, y1, x2, y2) in self.drawn:
            self.cell.rect(layer, x1, y1, x2, y2)
