# ==============================================================================
# netlist.py    Reader of xschem SPICE netlists
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from amaxon import AmaxonError
from amaxon import kit


class NetlistError(AmaxonError):
    """A netlist that cannot be read or that the kit cannot build."""


@dataclass(frozen=True)
class Device:
    """One kit device of a subcircuit.

    Sizes are in um. width is the total over the fingers, as in the
    netlist; finger_width is what one finger of the layout is drawn at.
    count is the SPICE multiplier m, which the layout draws as that many
    devices in parallel.
    """

    name:    str
    model:   kit.Model
    nets:    dict
    length:  float
    width:   float
    fingers: int
    count:   int
    line:    int

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclass(frozen=True)
class Instance:
    """A call of another subcircuit of the same file.

    nets maps each port of the called cell to the net it meets here. The
    name is the netlist's, X included, as xschem gives no spiceprefix to
    a symbol of a cell.
    """

    name:  str
    cell:  str
    nets:  dict
    line:  int


@dataclass
class Subcircuit:
    """The ports, kit devices and cell instances of one .subckt block.

    Devices are keyed by their schematic names, which are the netlist's
    instance names without the X that xschem's spiceprefix adds (the
    netlist's XM1 is the schematic's M1).
    """

    name:      str
    ports:     list
    devices:   dict = field(default_factory=dict)
    path:      Path = None
    instances: dict = field(default_factory=dict)

    def device(self, name):
        if name not in self.devices:
            raise NetlistError(f"{self.path}: {self.name} has no device "
                               f"{name}")
        return self.devices[name]

    def instance(self, name):
        if name not in self.instances:
            raise NetlistError(f"{self.path}: {self.name} has no instance "
                               f"{name}")
        return self.instances[name]

    def nets(self):
        names = set(self.ports)
        for element in (*self.devices.values(), *self.instances.values()):
            names.update(element.nets.values())
        return names


# ------------------------------------------------------------------------------
# Lines and tokens
# ------------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?",
                    re.IGNORECASE)

CLOSING = {"'": "'", '"': '"', "{": "}"}


def logical_lines(text):
    """Yield (line number, text) with continuations joined, comments dropped."""
    number, parts = 0, []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        if line.startswith("+"):
            if not parts:
                raise NetlistError(f"line {index}: continuation with no line "
                                   "before it")
            parts.append(line[1:])
            continue

        if parts:
            yield number, " ".join(parts)
        number, parts = index, [line]

    if parts:
        yield number, " ".join(parts)


def tokens(line, number):
    """Split on blanks, keeping quoted and braced values whole."""
    found, current, closing = [], "", None
    for character in line:
        if closing:
            current += character
            if character == closing:
                closing = None
        elif character in CLOSING:
            current += character
            closing = CLOSING[character]
        elif character.isspace():
            if current:
                found.append(current)
            current = ""
        else:
            current += character

    if closing:
        raise NetlistError(f"line {number}: unbalanced quote or brace")
    if current:
        found.append(current)
    return found


def number_of(text, what, number):
    """A SPICE number such as 0.42, 2e-1 or 500n."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"line {number}: {what} = {text} is not a number")

    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def whole_number_of(text, what, number):
    value = number_of(text, what, number)
    if value != int(value) or value < 1:
        raise NetlistError(f"line {number}: {what} = {text} is not a "
                           "positive whole number")
    return int(value)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def parse_device(words, number):
    """A Device from the tokens of one instance line."""
    instance = words[0]
    if instance[0].upper() != "X":
        raise NetlistError(f"line {number}: {instance} is not a subcircuit "
                           "call of a kit device (ideal elements are not "
                           "built)")

    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: parameter {word} is "
                                   "garbled")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"line {number}: {word} follows the "
                               "parameters")
        else:
            positional.append(word)

    if len(positional) < 2:
        raise NetlistError(f"line {number}: {instance} has no nets or model")
    *nets, model_name = positional

    try:
        model = kit.model(model_name)
    except kit.KitError as error:
        raise NetlistError(f"line {number}: {instance}: {error}") from None

    if len(nets) != len(model.terminals):
        raise NetlistError(f"line {number}: {instance} has {len(nets)} nets, "
                           f"{model.name} has {len(model.terminals)} "
                           "terminals")

    # A resistor model of one fixed width takes no W
    if "w" not in parameters and len(model.widths) == 1:
        parameters["w"] = str(model.widths[0])
    for key in ("l", "w"):
        if key not in parameters:
            raise NetlistError(f"line {number}: {instance} has no "
                               f"{key.upper()}")
    length = number_of(parameters["l"], "L", number)
    width  = number_of(parameters["w"], "W", number)

    fingers = 1
    if "nf" in parameters:
        fingers = whole_number_of(parameters["nf"], "nf", number)

    counts = {whole_number_of(parameters[key], key, number)
              for key in ("m", "mult", "mf") if key in parameters}
    if len(counts) > 1:
        raise NetlistError(f"line {number}: {instance} has multipliers that "
                           "disagree")
    count = counts.pop() if counts else 1

    try:
        kit.check_size(model, length, width / fingers)
    except kit.KitError as error:
        raise NetlistError(f"line {number}: {instance}: {error}") from None

    return Device(name=instance[1:], model=model,
                  nets=dict(zip(model.terminals, nets)),
                  length=length, width=width, fingers=fingers,
                  count=count, line=number)


def parse_instance(words, number, cells):
    """An Instance from the tokens of a call of a cell in cells.

    cells maps the name of each subcircuit of the file to its ports.
    """
    positional = [word for word in words[1:] if "=" not in word]
    *nets, cell = positional
    ports = cells[cell]
    if len(nets) != len(ports):
        raise NetlistError(f"line {number}: {words[0]} has {len(nets)} "
                           f"nets, {cell} has {len(ports)} ports")
    return Instance(name=words[0], cell=cell, nets=dict(zip(ports, nets)),
                    line=number)


def called_cell(words, cells):
    """The cell of cells that an X line calls, or None for a kit device."""
    positional = [word for word in words[1:] if "=" not in word]
    if words[0][0].upper() == "X" and positional \
            and positional[-1] in cells:
        return positional[-1]
    return None


def subcircuit_ports(text):
    """Ports of every .subckt of a netlist text, by cell name."""
    cells = {}
    for number, line in logical_lines(text):
        words = tokens(line, number)
        if words[0].lower() == ".subckt" and len(words) > 1:
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def read_netlist(path, cell=None):
    """The subcircuit called cell (default: the first one) of a netlist file.

    Every device must be a kit model at a size within its bins, or a call
    of another subcircuit of the file. Anything else in the subcircuit
    raises NetlistError.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")

    found = None
    current = None
    text = path.read_text()
    try:
        cells = subcircuit_ports(text)
        for number, line in logical_lines(text):
            words = tokens(line, number)
            keyword = words[0].lower()

            if keyword == ".subckt":
                if current:
                    raise NetlistError(f"line {number}: .subckt inside "
                                       f".subckt {current.name}")
                if len(words) < 2:
                    raise NetlistError(f"line {number}: .subckt has no name")
                ports = [word for word in words[2:] if "=" not in word]
                current = Subcircuit(words[1], ports, path=path)
                continue

            if keyword == ".ends":
                if not current:
                    raise NetlistError(f"line {number}: .ends with no "
                                       ".subckt")
                if found is None and (cell is None or current.name == cell):
                    found = current
                current = None
                continue

            if not current or (cell is not None and current.name != cell) \
                    or found is not None:
                continue

            if keyword.startswith("."):
                raise NetlistError(f"line {number}: {words[0]} inside "
                                   f".subckt {current.name} is not read")

            if called_cell(words, cells):
                instance = parse_instance(words, number, cells)
                if instance.name in current.instances:
                    raise NetlistError(f"line {number}: instance "
                                       f"{instance.name} appears twice")
                current.instances[instance.name] = instance
                continue

            device = parse_device(words, number)
            if device.name in current.devices:
                raise NetlistError(f"line {number}: device {device.name} "
                                   "appears twice")
            current.devices[device.name] = device
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None

    if current:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if found is None:
        wanted = f".subckt {cell}" if cell else ".subckt"
        raise NetlistError(f"{path}: no {wanted} block")
    if not found.devices and not found.instances:
        raise NetlistError(f"{path}: .subckt {found.name} has no devices")
    return found
