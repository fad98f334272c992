"""Thermal noise of the poly resistors."""

import re
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
POLY = "sky130_fd_pr__res_xhigh_po"
# Nets of the channel harness that the rx instance's ports connect to
HARNESS = {"vdd": "vdd", "vss": "0", "in": "in", "out": "out", "pad": "pad",
           "t0": "t0", "t1": "t1", "t2": "t2", "t3": "t3", "test": "test", "alc_en": "alc_en",
           **{f"a{bit}": f"a{bit}" for bit in range(7)}}
# Voltage across each reference copy
COPY_VOLTS = 0.1


class NetlistError(ValueError):
    """A netlist that the poly resistor search cannot read."""


class Segment(NamedTuple):
    name: str
    a: str
    b: str
    width: str
    length: str


class Chain(NamedTuple):
    """Poly segments in series between two nets, with no other device on the nets between."""
    a: str
    b: str
    segments: tuple


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Each subcircuit of a netlist as (ports, lines), by lower-case name."""
    found = {}
    current = None
    for line in _lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise NetlistError(f"unexpected line {line!r}")
            current = fields[1].lower()
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def _instance(line):
    """Nets and subcircuit name of an X line, and its parameters."""
    fields = line.split()
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if len(positional) < 2:
        raise NetlistError(f"instance without nets: {line!r}")
    return fields[0], positional[:-1], positional[-1], parameters


def segments(lines):
    """The poly resistor segments of a subcircuit's lines."""
    found = []
    for line in lines:
        if line[0] not in "xX":
            continue
        name, nets, model, parameters = _instance(line)
        if model.lower() != POLY:
            continue
        if len(nets) != 3 or "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"poly resistor without two ends, a body, w and l: {line!r}")
        found.append(Segment(name, nets[0], nets[1], parameters["w"], parameters["l"]))
    return found


def chains(ports, lines):
    """Series chains of poly segments, merged through nets that touch nothing else."""
    pieces = segments(lines)
    uses = {}
    for line in lines:
        if line[0] in "xX":
            _, nets, _, _ = _instance(line)
        else:
            nets = line.split()[1:3]
        for net in nets:
            uses[net] = uses.get(net, 0) + 1
    ends = {}
    for piece in pieces:
        for net in (piece.a, piece.b):
            ends.setdefault(net, []).append(piece)

    # Walk from every net that is not an inner net of a chain
    def inner(net):
        return net not in ports and uses.get(net, 0) == 2 and len(ends.get(net, [])) == 2

    found, used = [], set()
    for piece in pieces:
        if piece.name in used:
            continue
        start = piece.a if not inner(piece.a) else piece.b if not inner(piece.b) else None
        if start is None:
            continue
        net, current, run = start, piece, []
        while True:
            used.add(current.name)
            run.append(current)
            net = current.b if current.a == net else current.a
            if not inner(net):
                break
            current = next(other for other in ends[net] if other.name != current.name)
        found.append(Chain(start, net, tuple(run)))
    left = [piece.name for piece in pieces if piece.name not in used]
    if left:
        raise NetlistError(f"poly segments in a closed loop: {', '.join(left)}")
    return found


class Pair(NamedTuple):
    """A noise source across one chain, with the channel's names of its ends."""
    name: str
    a: str
    b: str
    segments: tuple


def channel_pairs(spice=ROOT / "spice"):
    """Every poly chain of the channel, named as a deck around Xrx sees it."""
    top = subcircuits((spice / "rx.spice").read_text()).get("rx")
    if top is None:
        raise NetlistError(f"{spice / 'rx.spice'} defines no rx")
    top_ports, top_lines = top
    missing = [port for port in top_ports if port not in HARNESS]
    if missing:
        raise NetlistError(f"rx ports {missing} have no harness net")

    def outside(net):
        return HARNESS[net] if net in top_ports else f"xrx.{net}"

    pairs = []
    for line in top_lines:
        if line[0] not in "xX":
            continue
        instance, nets, block, _ = _instance(line)
        pairs += _instance_pairs(instance, block, [outside(net) for net in nets], "xrx.", spice)
    if not pairs:
        raise NetlistError("the channel has no poly resistors")
    return pairs


def block_pairs(instances, spice=ROOT / "spice"):
    """Every poly chain of a block deck, from its instances as (name, block, nets), named as the deck sees it."""
    pairs = []
    for instance, block, nets in instances:
        pairs += _instance_pairs(instance, block, nets, "", spice)
    if not pairs:
        raise NetlistError("the deck's blocks have no poly resistors")
    return pairs


def _instance_pairs(instance, block, nets, prefix, spice):
    """Pairs of one instance's chains, with its ports on the given nets and its inner nets under prefix."""
    path = spice / f"{block}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: no schematic for instance {instance}")
    found = subcircuits(path.read_text()).get(block.lower())
    if found is None:
        raise NetlistError(f"{path} defines no {block}")
    ports, lines = found
    if len(ports) != len(nets):
        raise NetlistError(f"{instance} connects {len(nets)} nets to the {len(ports)} ports of {block}")
    mapping = dict(zip(ports, nets))

    def name(net):
        return mapping[net] if net in mapping else f"{prefix}{instance.lower()}.{net}"

    return [Pair(f"rpoly_{instance.lower()}_{chain.a}_{chain.b}", name(chain.a), name(chain.b), chain.segments)
            for chain in chains(ports, lines)]


def deck_parts(pairs):
    """Elements and control lines that add each pair's thermal noise to a .noise run.

    A reference copy of each segment size, held at COPY_VOLTS, gives its
    resistance at the corner. Each chain then gets a resistor of its value,
    which makes 4kT/R, beside a negative one with noisy=0, so the pair adds
    no conductance. The control lines belong after the deck's op and set the
    values before its noise analysis.
    """
    sizes = {}
    for pair in pairs:
        for segment in pair.segments:
            sizes.setdefault((segment.width, segment.length), len(sizes))
    elements = ["* reference copies of the poly segments"]
    for (width, length), index in sizes.items():
        elements.append(f"Vpolycopy{index} polycopy{index} 0 dc {COPY_VOLTS}")
        elements.append(f"XRpolycopy{index} polycopy{index} 0 0 {POLY} w={width} l={length}")
    elements.append("* thermal noise of each poly chain, no conductance")
    control = []
    for (width, length), index in sizes.items():
        control.append(f"let rpolycopy{index} = {COPY_VOLTS}/abs(i(vpolycopy{index}))")
    for pair in pairs:
        elements.append(f"{pair.name} {pair.a} {pair.b} 1meg")
        elements.append(f"{pair.name}_cancel {pair.a} {pair.b} -1meg noisy=0")
        terms = " + ".join(f"rpolycopy{sizes[(segment.width, segment.length)]}" for segment in pair.segments)
        control.append(f"let {pair.name} = {terms}")
        control.append(f"alter {pair.name} = $&{pair.name}")
        control.append(f"let {pair.name}_negative = -{pair.name}")
        control.append(f"alter {pair.name}_cancel = $&{pair.name}_negative")
    control.append("wrdata poly.op " + " ".join(pair.name for pair in pairs))
    return "\n".join(elements), "\n".join(control)


def load_pair(pairs):
    """The pair across the load's chain."""
    found = [pair for pair in pairs if pair.name.startswith("rpoly_xload_")]
    if len(found) != 1:
        raise NetlistError(f"expected one poly chain in the load, found {len(found)}")
    return found[0]


def share(groups, pairs):
    """Input-referred rms of the pairs together, from ngspice's totals per element."""
    names = {pair.name for pair in pairs}
    found = {}
    for line in groups.splitlines():
        key, _, value = line.partition("=")
        key = key.strip()
        matched = re.fullmatch(r"inoise_total_(rpoly_\w+)", key)
        if not matched or matched.group(1) not in names:
            continue
        try:
            found[matched.group(1)] = float(value.split()[0])
        except (ValueError, IndexError):
            raise NetlistError(f"unreadable noise total {line!r}") from None
    missing = sorted(names - set(found))
    if missing:
        raise NetlistError(f"no noise totals for {', '.join(missing)}")
    return sum(value * value for value in found.values()) ** 0.5
