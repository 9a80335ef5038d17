"""Pair-net check of a routed block."""

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

from jibeline.library import LEVELS


class PairNetError(Exception):
    """A netlist that this check can't read."""


Instance = namedtuple("Instance", "master name pins line")
Netlist = namedtuple("Netlist", "module ports instances aliases constants")

PAIR_PINS = ("A", "A_N", "Z", "Z_N")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}

_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\],;.=:])
""", re.S | re.X)
_SIMPLE = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


def tokens(text):
    """The (kind, text, line) tokens of a Verilog netlist, without spaces and
    comments."""
    found = []
    position = 0
    line = 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            piece = text[position:].split("\n", 1)[0]
            raise PairNetError(f"line {line}: unparsed text {piece[:60]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "escaped":
            # An escaped name that is a plain identifier is that identifier
            body = value[1:]
            value = body if _SIMPLE.fullmatch(body) else value
            kind = "name"
        if kind not in ("space", "comment"):
            found.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return found


class _Reader:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.index = 0
        self.constants = set()

    def peek(self, ahead=0):
        if self.index + ahead < len(self.tokens):
            return self.tokens[self.index + ahead]
        return (None, None, self.tokens[-1][2] if self.tokens else 1)

    def take(self, kind=None, value=None, what=None):
        token = self.peek()
        if token[0] is None:
            raise PairNetError(f"line {token[2]}: the netlist ends inside a statement")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = what or (repr(value) if value else kind)
            raise PairNetError(f"line {token[2]}: unparsed statement, {wanted} expected "
                               f"and {token[1]!r} found")
        self.index += 1
        return token

    def name(self, what="a name"):
        token = self.take("name", what=what)
        if token[1] in KEYWORDS:
            raise PairNetError(f"line {token[2]}: unparsed statement, {what} expected "
                               f"and {token[1]!r} found")
        return token[1]

    def net(self):
        """A net name, a bit of a bus or a constant."""
        kind, value, line = self.peek()
        if kind == "constant":
            # Each constant gets a net of its own, named so that no
            # identifier can match it, because a name holds no space.
            self.index += 1
            net = f"{value} {len(self.constants) + 1}"
            self.constants.add(net)
            return net
        name = self.name("a net")
        if self.peek()[1] == "[":
            self.take(value="[")
            bit = self.take("number", what="a bit number")[1]
            self.take(value="]", what="']' after one bit number")
            name = f"{name}[{bit}]"
        return name

    def names(self):
        """The comma list of names of a declaration, and its bus range."""
        bits = None
        if self.peek()[1] == "[":
            self.take(value="[")
            first = int(self.take("number", what="a bus range")[1])
            self.take(value=":")
            last = int(self.take("number", what="a bus range")[1])
            self.take(value="]")
            bits = range(min(first, last), max(first, last) + 1)
        names = [self.name()]
        while self.peek()[1] == ",":
            self.take(value=",")
            names.append(self.name())
        self.take(value=";")
        return names, bits


def read_netlist(text):
    """The one module of a flat gate-level netlist.

    Returns a Netlist of the module's name, its ports mapping each port bit to
    input, output or inout, its instances, the pairs of nets that assign
    joins, and the nets that stand for constants.
    """
    reader = _Reader(text)
    modules = []
    while reader.peek()[0] is not None:
        kind, value, line = reader.peek()
        if value != "module":
            raise PairNetError(f"line {line}: unparsed statement outside a module at {value!r}")
        modules.append(_module(reader))
    if not modules:
        raise PairNetError("no module")
    if len(modules) > 1:
        names = ", ".join(m.module for m in modules)
        raise PairNetError(f"{len(modules)} modules ({names}), and this check reads one flat module")
    return modules[0]


def _module(reader):
    reader.take(value="module")
    module = reader.name("a module name")
    header = []
    if reader.peek()[1] == "(":
        reader.take(value="(")
        if reader.peek()[1] != ")":
            header.append(reader.name("a port name"))
            while reader.peek()[1] == ",":
                reader.take(value=",")
                header.append(reader.name("a port name"))
        reader.take(value=")", what="',' or ')' in the port list")
    reader.take(value=";")

    # Read the body's statements
    directions = {}
    buses = {}
    instances = []
    names_used = set()
    aliases = []
    used = set()
    while True:
        kind, value, line = reader.peek()
        if kind is None:
            raise PairNetError(f"module {module} has no endmodule")
        if value == "endmodule":
            reader.take()
            break
        if value in ("input", "output", "inout"):
            reader.take()
            names, bits = reader.names()
            for name in names:
                if name in directions:
                    raise PairNetError(f"line {line}: port {name} is declared twice")
                directions[name] = value
                if bits:
                    buses[name] = bits
        elif value == "wire":
            reader.take()
            names, bits = reader.names()
            for name in names:
                if bits:
                    buses[name] = bits
        elif value == "assign":
            reader.take()
            while True:
                left = reader.net()
                reader.take(value="=")
                right = reader.net()
                aliases.append((left, right, line))
                used.update((left, right))
                if reader.peek()[1] != ",":
                    break
                reader.take(value=",")
            reader.take(value=";")
        else:
            instance = _instance(reader)
            if instance.name in names_used:
                raise PairNetError(f"line {line}: instance {instance.name} is declared twice")
            names_used.add(instance.name)
            instances.append(instance)
            used.update(instance.pins.values())

    # Check ports against the header
    if len(set(header)) != len(header):
        raise PairNetError(f"module {module}: a port is listed twice")
    if set(header) != set(directions):
        missing = sorted(set(header) ^ set(directions))
        raise PairNetError(f"module {module}: the port list and the port declarations "
                           f"differ in {', '.join(missing)}")
    ports = {}
    for name, direction in directions.items():
        for bit in buses.get(name, [None]):
            ports[name if bit is None else f"{name}[{bit}]"] = direction

    # Refuse whole-bus connections
    wide = {name for name, bits in buses.items() if len(bits) > 1}
    for instance in instances:
        for pin, net in instance.pins.items():
            if net in wide:
                raise PairNetError(f"line {instance.line}: {instance.name} pin {pin} takes the "
                                   f"whole bus {net}")
    for left, right, line in aliases:
        if left in wide or right in wide:
            raise PairNetError(f"line {line}: assign of a whole bus")

    constants = {n for n in reader.constants if n in used}
    return Netlist(module, ports, instances, [a[:2] for a in aliases], constants)


def _instance(reader):
    line = reader.peek()[2]
    master = reader.name("a statement")
    name = reader.name("an instance name")
    reader.take(value="(", what="'(' after the instance name")
    pins = {}
    while reader.peek()[1] != ")":
        if pins:
            reader.take(value=",", what="',' or ')' between connections")
        reader.take(value=".", what="a named connection '.PIN(net)'")
        pin = reader.name("a pin name")
        reader.take(value="(")
        net = None if reader.peek()[1] == ")" else reader.net()
        reader.take(value=")", what="')' after the net")
        if pin in pins:
            raise PairNetError(f"line {line}: {name} connects pin {pin} twice")
        pins[pin] = net
    reader.take(value=")")
    reader.take(value=";", what="';' after the instance")
    return Instance(master, name, pins, line)


def _pair_pins(master, levels):
    if master in levels:
        return levels[master]["inputs"] + levels[master]["outputs"]
    return PAIR_PINS if master.startswith("jl_") else ()


def _groups(netlist):
    """Each net's group of joined names, keyed by every name in it."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for net in netlist.ports:
        root(net)
    for instance in netlist.instances:
        for net in instance.pins.values():
            if net:
                root(net)
    for left, right in netlist.aliases:
        parent[root(left)] = root(right)
    members = {}
    for net in parent:
        members.setdefault(root(net), []).append(net)
    return {net: members[root(net)] for net in parent}


def _label(names, constants, found):
    shown = sorted(n for n in names if n not in constants)
    if shown:
        return " = ".join(shown)
    pins = sorted(f"{t[1].name} {t[2]}" for t in found if t[0] == "pin")
    return f"at {', '.join(pins)}"


def check(netlist, levels=LEVELS):
    """The number of pair nets of a netlist and the list of their faults,
    one message each, which is empty when every pair net is clean."""
    groups = _groups(netlist)
    faults = []

    # Name unknown cells, open pins
    for instance in netlist.instances:
        if instance.master.startswith("jl_") and instance.master not in levels:
            faults.append(f"{instance.name}: {instance.master} is not in the level table")
        elif instance.master in levels:
            for pin in _pair_pins(instance.master, levels):
                if instance.pins.get(pin) is None:
                    faults.append(f"{instance.name} ({instance.master}): pair pin {pin} "
                                  "is not connected")

    # Gather each net's terminals
    terminals = {}
    for net, direction in netlist.ports.items():
        terminals.setdefault(min(groups[net]), []).append(("port", net, direction))
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net:
                terminals.setdefault(min(groups[net]), []).append(("pin", instance, pin))
    for net in netlist.constants:
        terminals.setdefault(min(groups[net]), []).append(("constant", net.split()[0], None))

    pair_nets = sorted(key for key, found in terminals.items()
                       if any(t[0] == "pin" and t[2] in _pair_pins(t[1].master, levels)
                              for t in found))
    if not pair_nets:
        raise PairNetError(f"module {netlist.module} has no pair net")

    for key in pair_nets:
        label = _label(groups[key], netlist.constants, terminals[key])
        faults += _net_faults(label, terminals[key], levels)

    # Find pairs that split
    for instance in netlist.instances:
        outputs = levels.get(instance.master, {}).get("outputs", ())
        nets = [instance.pins.get(pin) for pin in outputs]
        if len(nets) != 2 or None in nets:
            continue
        reached = [_reach(terminals[min(groups[net])], instance, pin)
                   for net, pin in zip(nets, outputs)]
        if reached[0] != reached[1]:
            faults.append(f"{instance.name} ({instance.master}) splits its pair: "
                          f"{outputs[0]} reaches {_listed(reached[0])} and "
                          f"{outputs[1]} reaches {_listed(reached[1])}")
    return len(pair_nets), faults


def _net_faults(label, found, levels):
    faults = []
    drivers = []
    receivers = []
    outputs = 0
    shorted = {}
    undecided = False
    for kind, item, detail in found:
        if kind == "constant":
            faults.append(f"pair net {label} is tied to {item}")
            undecided = True
        elif kind == "port" and detail == "input":
            drivers.append((f"block input {item}", "full"))
        elif kind == "port" and detail == "output":
            outputs += 1
        elif kind == "port":
            faults.append(f"pair net {label} reaches {detail} port {item}, whose direction "
                          "this check can't tell")
            undecided = True
        elif item.master.startswith("jl_") and item.master not in levels:
            undecided = True
        elif item.master not in levels:
            faults.append(f"pair net {label} reaches {item.name} ({item.master}) pin {detail}, "
                          "which is not a jibeline pair cell")
            undecided = True
        elif detail in levels[item.master]["outputs"]:
            drivers.append((f"{item.name} {detail}", levels[item.master]["drives"]))
        elif detail in levels[item.master]["inputs"]:
            receivers.append((item, detail))
            shorted.setdefault(item.name, []).append(detail)
        else:
            faults.append(f"pair net {label} reaches pin {detail} of {item.name} "
                          f"({item.master}), which is not a pair pin")
            undecided = True

    for name, pins in shorted.items():
        if len(pins) > 1:
            faults.append(f"pair net {label} holds both {' and '.join(pins)} of {name}")
    if undecided:
        return faults

    # Match classes to the driver
    if not drivers:
        return faults + [f"pair net {label} has no driver"]
    if len(drivers) > 1:
        names = ", ".join(sorted(d[0] for d in drivers))
        return faults + [f"pair net {label} has {len(drivers)} drivers: {names}"]
    driver, level = drivers[0]
    if not receivers and not outputs:
        faults.append(f"pair net {label} from {driver} reaches no receiver and no block output")
    for item, pin in receivers:
        accepts = levels[item.master]["accepts"]
        if level not in accepts:
            faults.append(f"pair net {label} carries {level} from {driver} into {item.name} "
                          f"{pin} ({item.master}), which accepts {' and '.join(accepts)}")
    return faults


def _reach(found, driver, pin):
    """The instances a net reaches besides its driving pin, and whether it
    reaches a block output."""
    reached = {t[1].name for t in found
               if t[0] == "pin" and not (t[1] is driver and t[2] == pin)}
    if any(t[0] == "port" and t[2] == "output" for t in found):
        reached.add("a block output")
    return reached


def _listed(reached):
    return ", ".join(sorted(reached)) if reached else "nothing"


def read_file(path):
    """The netlist of a Verilog file."""
    if not Path(path).is_file():
        raise PairNetError(f"{path}: no such netlist")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PairNetError(f"{path}: {error}") from None
    return read_netlist(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--verilog", required=True, help="the block's final gate-level netlist")
    args = parser.parse_args(argv)
    print(f"pairnets: reading {args.verilog}")
    try:
        netlist = read_file(args.verilog)
        print(f"pairnets: module {netlist.module}, {len(netlist.instances)} instances, "
              f"{len(netlist.ports)} port bits")
        count, faults = check(netlist)
    except PairNetError as error:
        print(f"pairnets: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"pairnets: {fault}")
    print(f"pairnets: {count} pair nets, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
