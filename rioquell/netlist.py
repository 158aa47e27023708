from dataclasses import dataclass
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    """A leaf subcircuit call, such as a kit transistor, reached from the top cell."""

    path: str
    cell: str
    parent: str
    name: str
    nets: tuple
    # nets as the top cell sees them, an inner one by its instance path below the top, as xbias.pgate
    top_nets: tuple = ()
    parameters: tuple = ()


def subcircuits(text):
    """Subcircuit definitions of a SPICE netlist as {name: (ports, calls)}, each call (name, nets, cell,
    parameters), the parameters a dict of the call's name=value words."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line '{raw}' has nothing to continue")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = tuple(word for word in words[2:] if "=" not in word)
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"'{line}' closes no subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"call '{line}' in {current} names no subcircuit")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            cells[current][1].append((words[0], tuple(nodes[:-1]), nodes[-1], parameters))
    if current is not None:
        raise NetlistError(f"subcircuit {current} never ends")
    return cells


def leaves(text, top, cells_wanted):
    """Every call of a cell in `cells_wanted` under `top`, with its hierarchical path from the top's instance.

    `top` is (instance name, cell name), for example ("xlna", "lna"). A call of a cell that the netlist does
    not define and that is not wanted is taken as a kit device of another kind and left out.
    """
    cells = subcircuits(text)
    wanted = {cell.lower() for cell in cells_wanted}
    found = []

    def walk(path, cell, inner, outside):
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not defined in the netlist")
        ports, calls = cells[cell]
        if outside is None:
            outside = dict(zip(ports, ports))
        elif len(outside) != len(ports):
            raise NetlistError(f"{path} connects {len(outside)} nets to {cell}, which has {len(ports)} ports")
        else:
            outside = dict(zip(ports, outside))
        for name, nets, called, parameters in calls:
            top_nets = tuple(outside.get(net, f"{inner}{net}") for net in nets)
            if called in wanted:
                found.append(Instance(f"{path}.{name}", called, cell, name, nets, top_nets,
                                      tuple(parameters.items())))
            elif called in cells:
                walk(f"{path}.{name}", called, f"{inner}{name}.", top_nets)

    walk(top[0].lower(), top[1].lower(), "", None)
    return found


def read_leaves(path, top, cells_wanted):
    return leaves(Path(path).read_text(), top, cells_wanted)
