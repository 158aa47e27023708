import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from rioquell.netlist import NetlistError, leaves, subcircuits

TOP = ("xlna", "lna")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd",)
DEVICES = (*TRANSISTORS, *RESISTORS, "cap_cmim")
SCHEMATIC = Path(__file__).resolve().parents[1] / "circuit"
# the fixtures call the LNA with its ground port on node 0
FIXTURE_NETS = {"vss": "0"}
UNNAMED = "?"


class ViewError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """A device below the LNA's instance: a schematic device, or in an extraction one finger of it.

    The name is the path below the instance, xmatch.xm1 or x277, and the nets are the LNA's, named as the view
    names them."""

    name: str
    cell: str
    nets: tuple
    fingers: int


@dataclass(frozen=True)
class Group:
    """Schematic devices that a view cannot tell apart by their connections, and the devices that stand for them."""

    members: tuple
    devices: tuple

    @property
    def label(self):
        """The members' path below the LNA's instance, the part in which they differ joined by underscores."""
        paths = [member.path.split(".")[1:] for member in self.members]
        if len({len(path) for path in paths}) == 1:
            differing = [index for index in range(len(paths[0])) if len({path[index] for path in paths}) > 1]
            if len(differing) <= 1:
                index = differing[0] if differing else 0
                return ".".join([*paths[0][:index], "_".join(path[index] for path in paths), *paths[0][index + 1:]])
        return "_".join(".".join(path) for path in paths)

    @property
    def fingers(self):
        return sum(member_fingers(member) for member in self.members)

    def share(self, device):
        """The part of one schematic device that a device of the group stands for."""
        return device.fingers * len(self.members) / self.fingers


@dataclass(frozen=True)
class Probe:
    """Tian's probe at one terminal of a resistor, in copies of the cells that hold it.

    The voltage source runs from the net (+) to the resistor's terminal (-), and the current source from ground
    into the net. `top` is the copy of lna that the fixture calls in place of lna."""

    cells: str
    top: str
    node: str
    series: str
    shunt: str


def member_fingers(instance):
    parameters = dict(instance.parameters)
    try:
        return int(float(parameters.get("ng", "1")))
    except ValueError as error:
        raise ViewError(f"{instance.path} has ng={parameters['ng']}, not a number") from error


def flat_name(net):
    return net.replace(".", "_")


def signature(cell, nets, known):
    """What of a device an extraction keeps: its kind and its nets, a MOS's drain and source in either order.
    A net outside `known` is written as unnamed."""
    nets = tuple(net if net in known else UNNAMED for net in nets)
    if cell in TRANSISTORS:
        if len(nets) != 4:
            raise ViewError(f"a {cell} with {len(nets)} terminals, not 4")
        drain, gate, source, bulk = nets
        return cell, gate, bulk, frozenset((drain, source))
    if cell in RESISTORS:
        return cell, frozenset(nets[:2]), nets[2:]
    return cell, nets


def dummy(instance):
    """A MOS whose drain and source are one net carries no current, as a dummy finger at an array's edge."""
    return instance.cell in TRANSISTORS and instance.top_nets[0] == instance.top_nets[2]


def describe(instance):
    if instance.cell in TRANSISTORS:
        drain, gate, source, bulk = instance.top_nets
        return f"{instance.cell} with gate {gate}, drain and source {drain} and {source}, bulk {bulk}"
    return f"{instance.cell} on {', '.join(instance.top_nets)}"


class View:
    """The LNA as a netlist shows it, the hierarchical schematic or a flat extraction, with devices found by the
    schematic's path and, in an extraction, by their kind and connections."""

    def __init__(self, text, schematic=None):
        self.text = text
        try:
            cells = subcircuits(text)
            if TOP[1] not in cells:
                raise ViewError(f"the netlist defines no subcircuit {TOP[1]}")
            self.ports = cells[TOP[1]][0]
            self.flat = not any(called in cells for _, _, called, _ in cells[TOP[1]][1])
            self.instances = leaves(text, TOP, DEVICES)
            if not self.flat:
                self.schematic = self.instances
            elif schematic is None:
                raise ViewError("a flat netlist needs the schematic, whose devices its instances are fingers of")
            else:
                self.schematic = leaves(schematic, TOP, DEVICES)
        except NetlistError as error:
            raise ViewError(str(error)) from error
        if not self.instances:
            raise ViewError(f"{TOP[1]} holds no device")
        self.nets = set(self.ports) | {net for instance in self.instances for net in instance.top_nets}

    @classmethod
    def read(cls, path, schematic=SCHEMATIC):
        files = sorted(Path(schematic).glob("*.sp"))
        return cls(Path(path).read_text(), "\n".join(file.read_text() for file in files) if files else None)

    @property
    def kind(self):
        return "extraction" if self.flat else "schematic"

    def net(self, name):
        """A net of the LNA, given as the schematic names it (xbias.pgate), as this view names it."""
        name = name.lower()
        found = flat_name(name) if self.flat else name
        if found not in self.nets:
            raise ViewError(f"the {self.kind} has no net {found} for the schematic's {name}")
        return found

    def node(self, name):
        """The ngspice node of a net of the LNA in the fixtures."""
        found = self.net(name)
        if found in self.ports:
            return FIXTURE_NETS.get(found, found)
        return f"{TOP[0]}.{found}"

    def vector(self, name):
        return f"v({self.node(name)})"

    def parameter(self, device, name):
        """The ngspice name of an operating-point parameter of a device's compact model."""
        return f"@n.{TOP[0]}.{device.name}.n{device.cell}[{name}]"

    def noise_pattern(self, device):
        return f"*.{device.name}.*"

    def probes(self, path, name):
        """An operating-point parameter of each device that stands for a schematic device."""
        return [self.parameter(device, name) for device in self.devices(path)]

    def schematic_device(self, path):
        wanted = f"{TOP[0]}.{path.lower()}"
        found = [instance for instance in self.schematic if instance.path == wanted]
        if len(found) != 1:
            raise ViewError(f"the schematic holds {len(found)} devices {path}, need one")
        return found[0]

    def devices(self, path):
        """The devices that stand for the schematic device at `path` below the LNA, such as xmatch.xm1."""
        member = self.schematic_device(path)
        if not self.flat:
            return [Device(path.lower(), member.cell, member.top_nets, member_fingers(member))]
        group = self._group(member)
        if len(group.members) > 1:
            others = ", ".join(other.path for other in group.members if other is not member)
            raise ViewError(f"the extraction cannot tell {member.path} apart from {others}")
        return list(group.devices)

    def groups(self, cells):
        """Every schematic device of the given kit cells, grouped where the view cannot tell them apart, in the
        schematic's order. An extraction's device of those cells that stands for none fails, unless a dummy."""
        cells = set(cells)
        members = [instance for instance in self.schematic if instance.cell in cells]
        if not self.flat:
            return [Group((member,), (Device(member.path.split(".", 1)[1], member.cell, member.top_nets,
                                             member_fingers(member)),))
                    for member in members]
        stray = [instance for instance in self._matched[2] if instance.cell in cells]
        if stray:
            raise ViewError(f"{len(stray)} devices of the extraction stand for no schematic device, first "
                            f"{stray[0].path}, a {describe(stray[0])}")
        found = {}
        for member in members:
            key = self._key(member)
            if key not in found:
                found[key] = self._group(member)
        return list(found.values())

    def probe(self, resistor, net, name):
        """Copies of the cells down to `resistor` with Tian's probe, named `name`, between `net` and that
        resistor's terminal on it."""
        member = self.schematic_device(resistor)
        if member.cell not in RESISTORS:
            raise ViewError(f"{resistor} is a {member.cell}, not a resistor")
        if self.flat:
            return self._flat_probe(resistor, net, name)
        return self._schematic_probe(member, net, name)

    @cached_property
    def _matched(self):
        """The schematic's devices by signature, and the extraction's instances by the same, with those that
        match none."""
        named = set(self.ports) | {flat_name(net) for instance in self.schematic for net in instance.top_nets}
        members = {}
        for instance in self.schematic:
            members.setdefault(self._key(instance), []).append(instance)
        found = {key: [] for key in members}
        stray = []
        for instance in self.instances:
            key = signature(instance.cell, instance.top_nets, named)
            if key in found:
                found[key].append(instance)
            elif not dummy(instance):
                stray.append(instance)
        return members, found, stray

    def _key(self, member):
        return signature(member.cell, tuple(flat_name(net) for net in member.top_nets), self.nets)

    def _group(self, member):
        members, found, _ = self._matched
        key = self._key(member)
        group = tuple(members[key])
        instances = found[key]
        if not instances:
            raise ViewError(f"the extraction holds nothing for {member.path}, a {describe(member)}")
        devices = tuple(Device(instance.path.split(".", 1)[1], instance.cell, instance.top_nets,
                               member_fingers(instance)) for instance in instances)
        if member.cell in TRANSISTORS:
            drawn = sum(device.fingers for device in devices)
            wanted = sum(member_fingers(other) for other in group)
            if drawn != wanted:
                names = ", ".join(other.path for other in group)
                raise ViewError(f"the extraction holds {drawn} fingers for {names}, whose schematic ng add to "
                                f"{wanted}")
        return Group(group, devices)

    def _schematic_probe(self, member, net, name):
        parts = member.path.split(".")
        if len(parts) != 3:
            raise ViewError(f"a probe needs a resistor in a block of {TOP[1]}, not {member.path}")
        block = member.parent
        ends = [local for local, top in zip(member.nets[:2], member.top_nets[:2]) if top == net.lower()]
        if len(ends) != 1:
            raise ViewError(f"{member.path} has {len(ends)} terminals on {net}, need one")
        end = ends[0]
        first, second = member.nets[:2]
        ports, calls = subcircuits(self.text)[block]
        if name in ports or any(name in nets for _, nets, _, _ in calls):
            raise ViewError(f"the probe's net {name} is already a net of {block}")

        copy = f"loop_{block}"
        text = subcircuit(self.text, block)
        text = replace_once(rf"^\.subckt\s+{block}\b", f".subckt {copy}", text, f"'.subckt {block}'")
        text = replace_once(rf"^\.ends\s+{block}\b", f".ends {copy}", text, f"'.ends {block}'")
        pattern = rf"^({parts[2]}\s+{first}\s+)({second})(\s+\S+\s+rppd\b)" if second == end else \
            rf"^({parts[2]}\s+)({first})(\s+{second}\s+\S+\s+rppd\b)"
        text = replace_once(pattern, rf"\g<1>{name}\g<3>", text, f"'{parts[2]} {first} {second}' in {block}")
        text = text.replace(f".ends {copy}", f"V{name.upper()} {end} {name} dc 0 ac 1\n"
                                             f"I{name.upper()} vss {end} dc 0 ac 0\n.ends {copy}")

        top = f"loop_{TOP[1]}"
        lna = subcircuit(self.text, TOP[1])
        lna = replace_once(rf"^\.subckt\s+{TOP[1]}\b", f".subckt {top}", lna, f"'.subckt {TOP[1]}'")
        lna = replace_once(rf"^\.ends\s+{TOP[1]}\b", f".ends {top}", lna, f"'.ends {TOP[1]}'")
        lna = replace_once(rf"^(X\S*\s.*\s){block}\s*$", rf"\g<1>{copy}", lna, f"an instance of {block} in {TOP[1]}")
        return Probe(text + "\n\n" + lna, top, self.node(net), f"v.{TOP[0]}.{parts[1]}.v{name}",
                     f"i.{TOP[0]}.{parts[1]}.i{name}")

    def _flat_probe(self, resistor, net, name):
        end = self.net(net)
        if name in self.nets:
            raise ViewError(f"the probe's net {name} is already a net of the extraction")
        top = f"loop_{TOP[1]}"
        lna = subcircuit(self.text, TOP[1])
        lna = replace_once(rf"^\.subckt\s+{TOP[1]}\b", f".subckt {top}", lna, f"'.subckt {TOP[1]}'")
        lna = replace_once(rf"^\.ends\s+{TOP[1]}\b", f".ends {top}", lna, f"'.ends {TOP[1]}'")
        for device in self.devices(resistor):
            if list(device.nets[:2]).count(end) != 1:
                raise ViewError(f"{device.name} of {resistor} has {list(device.nets[:2]).count(end)} terminals on "
                                f"{end}, need one")
            index = device.nets.index(end)
            nets = [name if position == index else net for position, net in enumerate(device.nets[:2])]
            pattern = rf"^({re.escape(device.name)}\s+)(\S+)(\s+)(\S+)(?=\s)"
            lna = replace_once(pattern, rf"\g<1>{nets[0]}\g<3>{nets[1]}", lna, f"the line of {device.name}")
        lna = lna.replace(f".ends {top}", f"V{name.upper()} {end} {name} dc 0 ac 1\n"
                                          f"I{name.upper()} vss {end} dc 0 ac 0\n.ends {top}")
        return Probe(lna, top, self.node(net), f"v.{TOP[0]}.v{name}", f"i.{TOP[0]}.i{name}")


def subcircuit(netlist, name):
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", netlist)
    if len(found) != 1:
        raise ViewError(f"netlist holds {len(found)} definitions of subcircuit {name}, need one")
    return found[0]


def replace_once(pattern, replacement, text, what):
    text, count = re.subn(pattern, replacement, text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise ViewError(f"{what} found {count} times, need once")
    return text


def summed(probes, read):
    """Sum over the fingers' vectors as `read` gives each.

    PSP gives ids, vds and vdss in the frame in which the channel conducts, so a finger drawn with drain and
    source swapped reads as the others do and the fingers add without a sign."""
    if not probes:
        raise ViewError("nothing to sum")
    return sum(read(name) for name in probes)
