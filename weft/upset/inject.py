# Charge injection source

TAU_COLLECT_S = 200e-12
TAU_TRACK_S = 50e-12


class InjectError(Exception):
    pass


def amplitude(charge_fc):
    """Scale of the double exponential of charge Q, in A."""
    return charge_fc * 1e-15 / (TAU_COLLECT_S - TAU_TRACK_S)


def source(name, node, held, charge_fc, start_s):
    """An ngspice EXP current that pulls a node away from the value it holds.

    With both delays equal, EXP gives I2 (exp(-t/TAU2) - exp(-t/TAU1)) after
    the delay, which is the paper's Eq. (1) when I2 = Q / (tau1 - tau2),
    TAU1 is the track time tau2 and TAU2 the collection time tau1. Its
    integral is exactly Q. A node at 1 loses the charge to ground and a node
    at 0 receives it from ground.
    """
    if held not in (0, 1):
        raise InjectError(f"node {node} holds {held!r}, not 0 or 1")
    if not charge_fc > 0:
        raise InjectError(f"charge {charge_fc!r} fC on {node} is not positive")
    if start_s < 0:
        raise InjectError(f"strike on {node} starts before time 0")
    plus, minus = (node, "0") if held else ("0", node)
    return (
        f"I{name} {plus} {minus} EXP(0 {amplitude(charge_fc):.6e} "
        f"{start_s:.6e} {TAU_TRACK_S:.6e} {start_s:.6e} {TAU_COLLECT_S:.6e})"
    )


def strikes(nodes, values, charge_fc, start_s, prefix="Xdut."):
    """One source for each struck node of a subcircuit, each against its held value."""
    lines = []
    for node in nodes:
        if node not in values:
            raise InjectError(f"no held value for node {node}")
        lines.append(source(f"strike_{node.lower()}", prefix + node, values[node], charge_fc, start_s))
    return lines
