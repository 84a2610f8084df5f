# ----------------------------------------------------------------------------------------------
# schematic.py  device sizes and nets from a hand-written schematic
# ----------------------------------------------------------------------------------------------
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

# kit name -> SPICE device name -> PDKMaster primitive name
KITS = {
    "ihp-sg13g2": {
        "sg13_lv_nmos": "sg13g2_lv_nmos",
        "sg13_lv_pmos": "sg13g2_lv_pmos",
        "rppd":         "Rppd",
    },
}
RESISTORS = ("rppd",)            # three terminals: two ends and the bulk

# SPICE units, a bare number in metres; lengths are kept in um
SCALE        = {"": Decimal("1e6"), "m": Decimal("1e3"), "u": Decimal(1), "n": Decimal("1e-3")}
LENGTH_RANGE = (Decimal("0.1"), Decimal("100.0"))
GRID         = Decimal("0.005")
PARAMETERS   = ("w", "l")          # the only device parameters that the generator draws


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    w:      float
    l:      float

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Resistor:
    name:   str
    first:  str
    second: str
    bulk:   str
    model:  str
    w:      float
    l:      float

    @property
    def kind(self):
        return "resistor"

    @property
    def terminals(self):
        return (self.first, self.second, self.bulk)


@dataclass(frozen=True)
class Schematic:
    name:    str
    ports:   tuple
    devices: dict

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise SchematicError(f"{self.name}: no device {name} in the schematic") from None

    @property
    def nets(self):
        found = set(self.ports)
        for dev in self.devices.values():
            found.update(dev.terminals)
        return found


def parse_length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unm]?)", text.strip())
    if match is None:
        raise SchematicError(f"{where}: garbled value '{text}'")
    value = Decimal(match.group(1)) * SCALE[match.group(2)]
    if not LENGTH_RANGE[0] <= value <= LENGTH_RANGE[1]:
        raise SchematicError(f"{where}: '{text}' is {value.normalize():f} um, outside"
                             f" {LENGTH_RANGE[0]} um to {LENGTH_RANGE[1]} um")
    if value % GRID != 0:
        raise SchematicError(f"{where}: '{text}' is {value.normalize():f} um, not on the kit's"
                             f" {GRID} um grid")
    return float(value)


def read(path, kit="ihp-sg13g2"):
    if kit not in KITS:
        raise SchematicError(f"unknown kit '{kit}'; known: {', '.join(sorted(KITS))}")
    models = KITS[kit]
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} is missing")

    name, ports, devices, ended = None, None, {}, False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split(";")[0].strip()
        where = f"{path.name}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()

        if ended:
            raise SchematicError(f"{where}: text after .ends '{line}'")
        if head == ".subckt":
            if name is not None:
                raise SchematicError(f"{where}: a second .subckt in one schematic")
            name, ports = words[1], tuple(words[2:])
        elif head == ".ends":
            if name is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1] != name:
                raise SchematicError(f"{where}: .ends {words[1]} closes .subckt {name}")
            ended = True
        elif head[0] in "xm":
            if name is None:
                raise SchematicError(f"{where}: device outside .subckt")
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            resistor = bool(nodes) and nodes[-1] in RESISTORS
            if resistor and len(nodes) != 4:
                raise SchematicError(f"{where}: expected three nodes and a device name")
            if not resistor and len(nodes) != 5:
                raise SchematicError(f"{where}: expected four nodes and a device name")
            model = nodes[-1]
            if model not in models:
                raise SchematicError(f"{where}: device '{model}' is not one of the kit {kit}")
            if "m" in params or "nf" in params:
                raise SchematicError(f"{where}: repeat the instance instead of m= or nf=")
            for key in params:
                if key not in PARAMETERS:
                    raise SchematicError(f"{where}: parameter {key}= is not read by the"
                                         " generator")
            for key in ("w", "l"):
                if key not in params:
                    raise SchematicError(f"{where}: {key}= missing")
            if words[0].upper() in (d.upper() for d in devices):
                raise SchematicError(f"{where}: device {words[0]} given twice")
            w, l = parse_length(params["w"], where), parse_length(params["l"], where)
            if resistor:
                devices[words[0]] = Resistor(name=words[0], first=nodes[0], second=nodes[1],
                                             bulk=nodes[2], model=model, w=w, l=l)
            else:
                devices[words[0]] = Device(name=words[0], drain=nodes[0], gate=nodes[1],
                                           source=nodes[2], bulk=nodes[3], model=model, w=w, l=l)
        else:
            raise SchematicError(f"{where}: unparsed line '{line}'")

    if name is None:
        raise SchematicError(f"{path.name}: no .subckt")
    if not ended:
        raise SchematicError(f"{path.name}: .subckt {name} has no .ends")
    if not devices:
        raise SchematicError(f"{path.name}: no devices")
    return Schematic(name=name, ports=ports, devices=devices)


def primitive_name(model, kit="ihp-sg13g2"):
    return KITS[kit][model]
