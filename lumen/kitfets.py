"""Kit MOSFETs written as plain devices on shared model cards.

Each MOSFET of the kit is a subcircuit whose body holds the whole set of
binned model cards, and one card parameter, the drain-source resistance
swx_nrds, depends on the instance's width. ngspice therefore copies every
card for every instance and then looks them up again, which made the parse
of the extracted macro grow with the square of its device count: 15 s of
29 s for one pad sweep of the macro with the DAC drawn in, and 29 s of 44 s
with mismatch on.

Here every kit MOSFET inside a subcircuit becomes an M line on a family of
cards, one family for each device type and set of instance values that the
cards read, with only the bins that its instances fall in. The instance
line carries the kit subcircuit's own instance expressions with the
instance's values put in, so the threshold shift and its mismatch draw stay
the kit's expressions, drawn once per instance as before. Only the order of
the mismatch draws changes, so a mismatch sample is another sample of the
same distribution. Top-level kit instances, which a deck probes by their
subcircuit path, are left as they are.
"""

import re
from pathlib import Path

KIT_FET = re.compile(r"^sky130_fd_pr__([np]fet_01v8(?:_lvt|_hvt)?)$", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
NAME = re.compile(r"\b[A-Za-z_]\w*\b")
BOUND = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+.\dEe]+)", re.I)
# The kit's models_global.spice sets .option scale=1.0u: instance sizes are in um
SCALE = 1e-6
# ngspice names a rewritten device mfet_<instance>
PREFIX = "Mfet_"


class KitError(RuntimeError):
    """A kit MOSFET that cannot be written as a plain device."""


def _logical(lines):
    """Lines with continuations joined and comment lines left out."""
    joined = []
    for line in lines:
        if line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _substitute(expression, values):
    """expression with each name of values replaced by its value in brackets."""
    return NAME.sub(lambda found: f"({values[found.group(0).lower()]})" if found.group(0).lower() in values
                    else found.group(0), expression)


def _number(expression):
    """The value of an expression of numbers alone, or None when it names anything."""
    if NAME.search(re.sub(r"(?<=\d)[eE][-+]?\d+", "", expression)):
        return None
    try:
        return float(eval(expression, {"__builtins__": {}}, {}))  # numbers and operators only
    except (SyntaxError, ZeroDivisionError, TypeError, ValueError):
        return None


class KitType:
    """One kit MOSFET subcircuit: its parameters, device line and model cards."""

    def __init__(self, name, lines):
        self.name = name
        first_card = next((i for i, line in enumerate(lines) if line.lower().startswith(".model")), None)
        if first_card is None:
            raise KitError(f"{name}: the kit subcircuit holds no model cards")
        head = _logical(lines[:first_card])
        self.cards = "\n".join(line for line in lines[first_card:] if not line.lower().startswith(".ends")) + "\n"
        self.params = {}
        for key, value in ASSIGNMENT.findall(" ".join(head[0].split()[6:])):
            self.params[key.lower()] = value.strip("{}")
        device = None
        for line in head[1:]:
            if line.lower().startswith(".param"):
                for key, value in ASSIGNMENT.findall(line[6:]):
                    self.params[key.lower()] = value.strip("{}")
            elif line and line[0] in "mM":
                if device is not None:
                    raise KitError(f"{name}: the kit subcircuit holds more than one device")
                device = line
        if device is None:
            raise KitError(f"{name}: the kit subcircuit holds no device line")
        fields = device.split()
        if len(fields) < 6 or [field.lower() for field in fields[1:5]] != ["d", "g", "s", "b"]:
            raise KitError(f"{name}: unexpected device line {device[:80]!r}")
        self.model = fields[5]
        self.device = [(key.lower(), value.strip("{}")) for key, value in ASSIGNMENT.findall(" ".join(fields[6:]))]
        # Subcircuit parameters that the cards read make the cards differ between instances
        self.card_params = sorted({name.lower() for expression in re.findall(r"\{([^}]*)\}", self.cards)
                                   for name in NAME.findall(expression) if name.lower() in self.params})

    def values(self, given):
        """Every subcircuit parameter as an expression of numbers and kit globals."""
        unknown = set(given) - set(self.params)
        if unknown:
            raise KitError(f"{self.name}: instance parameters {sorted(unknown)} are not the kit's")
        values = dict(self.params)
        values.update(given)
        for _ in range(len(values)):
            resolved = {key: _substitute(value, {k: v for k, v in values.items() if k != key})
                        for key, value in values.items()}
            if resolved == values:
                break
            values = resolved
        else:
            raise KitError(f"{self.name}: parameters refer to each other without end")
        return values


def read_kit(path):
    """The kit MOSFET types of a models_fet.spice, by lower-case name."""
    lines = Path(path).read_text().splitlines()
    types, start = {}, None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and KIT_FET.match(fields[1]):
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            name = lines[start].split()[1].lower()
            types[name] = KitType(name, lines[start:index + 1])
            start = None
    return types


class Hoister:
    """Rewrites kit MOSFETs inside subcircuits, keeping one family of cards per set of card values."""

    def __init__(self, kit_path):
        self.kit_path = Path(kit_path)
        self._types = None
        self.families = {}
        self.sizes = {}

    def types(self):
        if self._types is None:
            if not self.kit_path.is_file():
                raise KitError(f"{self.kit_path}: no kit MOSFET models")
            self._types = read_kit(self.kit_path)
        return self._types

    def device(self, fields):
        """The M line of one kit MOSFET instance split into fields."""
        return self._device(fields)[0]

    def _device(self, fields):
        """The M line of one kit MOSFET instance split into fields, and the key of its family."""
        positional = [field for field in fields if "=" not in field]
        if len(positional) != 6:
            raise KitError(f"unexpected kit MOSFET line: {' '.join(fields)[:80]}")
        kind = self.types().get(positional[5].lower())
        if kind is None:
            raise KitError(f"{positional[5]}: not a kit MOSFET of {self.kit_path}")
        given = {key.lower(): value.strip("{}") for key, value in ASSIGNMENT.findall(" ".join(fields[6:]))}
        values = kind.values(given)
        card_values = []
        for name in kind.card_params:
            number = _number(values[name])
            if number is None:
                raise KitError(f"{kind.name}: card parameter {name} = {values[name]} is not a number")
            card_values.append((name, number))
        width, length, fingers = (_number(values[name]) for name in ("w", "l", "nf"))
        if None in (width, length, fingers):
            raise KitError(f"{fields[0]}: size is not a number")
        key = (kind.name, tuple(card_values))
        if key not in self.families:
            self.families[key] = f"{kind.model}_{len(self.families)}"
        self.sizes.setdefault(key, set()).add((width / fingers, length))
        parts = [f"{PREFIX}{fields[0]}", *positional[1:5], self.families[key]]
        for name, expression in kind.device:
            expression = _substitute(expression, values)
            number = _number(expression)
            parts.append(f"{name}={number:.12g}" if number is not None else f"{name}={{{expression}}}")
        return " ".join(parts), key

    def cards(self, keys):
        """Model cards of the given families, each with only the bins that its instances use."""
        text = []
        for key in keys:
            kind = self.types()[key[0]]
            cards = kind.cards
            for name, number in key[1]:
                cards = re.sub(rf"\{{\s*{name}\s*\}}", f"{number:.12g}", cards, flags=re.I)
            cards = re.sub(rf"(?i)^(\.model\s+){re.escape(kind.model)}\.", rf"\g<1>{self.families[key]}.", cards,
                           flags=re.M)
            kept = []
            for card in re.split(r"(?im)^(?=\.model\s)", cards):
                if not card.lower().startswith(".model"):
                    continue
                bounds = {name.lower(): float(value) for name, value in BOUND.findall(card)}
                if len(bounds) != 4:
                    raise KitError(f"{kind.name}: a model card without its bin bounds")
                # A size on a shared edge keeps both bins, as rounding picks one
                if any(bounds["wmin"] * (1 - 1e-9) <= w * SCALE <= bounds["wmax"] * (1 + 1e-9)
                       and bounds["lmin"] * (1 - 1e-9) <= l * SCALE <= bounds["lmax"] * (1 + 1e-9)
                       for w, l in self.sizes[key]):
                    kept.append(card)
            if not kept:
                raise KitError(f"{kind.name}: no bin holds sizes {sorted(self.sizes[key])}")
            text.append(f"* {kind.name} family {self.families[key]}\n" + "".join(kept))
        return "".join(text)

    def rewrite(self, text):
        """text with the kit MOSFETs inside its subcircuits as M lines, and the families it made."""
        before = set(self.families)
        used = []
        lines, depth, rewritten = [], 0, False
        for line in text.splitlines():
            fields = line.split()
            head = fields[0].lower() if fields else ""
            if line.startswith("+") and rewritten:
                raise KitError(f"a kit MOSFET line continues on the next: {lines[-1][:80]}")
            rewritten = False
            if head == ".subckt":
                depth += 1
            elif head == ".ends":
                depth -= 1
            elif depth > 0 and head.startswith("x") and any(KIT_FET.match(field) for field in fields[1:]):
                line, key = self._device(fields)
                rewritten = True
                if key not in used:
                    used.append(key)
            lines.append(line)
        return "\n".join(lines) + "\n", used, [key for key in used if key not in before]


def kit_path(header):
    """The models_fet.spice that a corner header includes, or None."""
    found = re.search(r"^\.include\s+(\S*models_fet\.spice)\s*$", header, flags=re.M | re.I)
    return Path(found.group(1)) if found else None
