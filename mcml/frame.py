# ----------------------------------------------------------------------------------------------
# frame.py  CoreSite cell frame and device placement with PDKMaster
# ----------------------------------------------------------------------------------------------
import math
import warnings
from dataclasses import dataclass, field

from pdkmaster.technology import geometry as geo
from pdkmaster.technology import property_ as prp
from pdkmaster.design import cell as pdk_cell
import c4m.pdk.ihpsg13g2 as ihp

from . import schematic as sch

# The raw layouter API of this PDKMaster version is marked deprecated; it is the one that
# draws on a 3.78 um frame, so its warnings are silenced here and nowhere else.
warnings.filterwarnings("ignore", category=DeprecationWarning, module="pdkmaster")

# ----------------------------------------------------------------------------------------------
# kit frame
# ----------------------------------------------------------------------------------------------
SITE_WIDTH   = 0.48
ROW_HEIGHT   = 3.78
GRID_X       = 0.48          # Metal2 tracks, vertical
GRID_Y       = 0.42          # Metal1 tracks, horizontal
RAIL_HALF    = 0.22
TIE_HALF     = 0.15
TIE_PSD_HALF = 0.18
TIE_PSD_OVER = 0.07
NWELL_BOTTOM = 1.75
NWELL_OVER   = 0.24
NWELL_TOP    = ROW_HEIGHT + 0.39
PSD_BOTTOM   = 1.76
PSD_TOP      = 3.60
BOUNDARY     = (189, 4)
POLYRES      = (128, 0)      # rppd body marker of the kit's KLayout LVS
EDGE_ACTIVE  = 0.55          # n+ device Activ from a cell side, clear of a neighbour's NWell

NMOS_BOTTOM  = 0.48          # bottom of every n device Activ
NMOS_WIDTH   = 0.95          # n device Activ band above NMOS_BOTTOM, 0.32 um below the NWell
PMOS_CENTRE  = 2.95

CONT         = 0.16
CONT_GATE    = 0.11
GATE_SPACE   = 0.18
ACT_CONT_ENC = 0.07
PSD_SPACE    = 0.31          # pSD.b

TECH    = ihp.tech
PRIMS   = TECH.primitives
ACTIV    = PRIMS["Activ"]
POLY     = PRIMS["GatPoly"]
CONTACT  = PRIMS["Cont"]
METAL1   = PRIMS["Metal1"]
METAL2   = PRIMS["Metal2"]
VIA1     = PRIMS["Via1"]
NWELL    = PRIMS["NWell"]
PSD      = PRIMS["pSD"]
SALBLOCK = PRIMS["SalBlock"]


class FrameError(ValueError):
    pass


def logic_pins(*pairs):
    # LEF direction and use of a logic cell's pins: input pairs, output pair, bias, rails
    pins = {pin: ("input", "signal") for pair in pairs for pin in pair}
    pins.update({"Y": ("output", "signal"), "Y_N": ("output", "signal")})
    pins.update({pin: ("input", "signal") for pin in ("VBN", "VBP", "SLEEP_N")})
    pins.update({"VDD": ("inout", "power"), "VSS": ("inout", "ground")})
    return pins


def sites_for(width):
    return math.ceil(width / SITE_WIDTH - 1e-9)


# ----------------------------------------------------------------------------------------------
# strings of transistors
# ----------------------------------------------------------------------------------------------
@dataclass
class Node:
    net:       str
    x:         float
    contacted: bool
    bottom:    float = 0.0
    top:       float = 0.0


@dataclass
class Gate:
    device: str
    net:    str
    left:   float
    right:  float
    bottom: float
    top:    float

    @property
    def x(self):
        return 0.5 * (self.left + self.right)


@dataclass
class String:
    kind:  str
    nodes: list = field(default_factory=list)
    gates: list = field(default_factory=list)


@dataclass
class Segment:
    # an rppd segment: its body and the head contact centres of both ends
    name:   str
    body:   geo.Rect
    first:  tuple
    second: tuple


def parse_string(text):
    # "SGB XMIN VSS (FT1) ..." : nets and device names alternate, (NET) is not contacted
    words = text.split()
    if len(words) < 3 or len(words) % 2 == 0:
        raise FrameError(f"string '{text}' must alternate net, device, net")
    nets = words[0::2]
    return [(n.strip("()"), not n.startswith("(")) for n in nets], words[1::2]


# ----------------------------------------------------------------------------------------------
# cell builder
# ----------------------------------------------------------------------------------------------
class Builder:
    def __init__(self, schematic, strings, kit="ihp-sg13g2"):
        self.schematic = schematic
        self.kit = kit
        self.name = schematic.name
        self.cell = pdk_cell.Cell(
            name=self.name, tech=TECH, cktfab=ihp.cktfab, layoutfab=ihp.layoutfab,
        )
        self.circuit = self.cell.new_circuit()
        self.path = "PDKMaster"
        self.pins = {}
        self.strings = []
        self._plan = []
        ports = {}
        used = set()

        for entry in strings:
            kind, x, text = entry[:3]
            centre = entry[3] if len(entry) > 3 else None
            nets, names = parse_string(text)
            if kind == "nmos":
                self._check_band([schematic.device(n) for n in names], centre)
            for (left, _), name, (right, _) in zip(nets[:-1], names, nets[1:]):
                dev = schematic.device(name)
                if dev.kind != kind:
                    raise FrameError(f"{name} is {dev.kind}, placed in a {kind} string")
                if {left, right} != {dev.drain, dev.source}:
                    raise FrameError(
                        f"{name}: string has {left}/{right}, schematic {dev.drain}/{dev.source}")
                if name in used:
                    raise FrameError(f"{name} placed twice")
                used.add(name)
                prim = PRIMS[sch.primitive_name(dev.model, kit)]
                inst = self.circuit.instantiate(prim, name=name, l=dev.l, w=dev.w)
                for port, net in (("sourcedrain1", left), ("gate", dev.gate),
                                  ("sourcedrain2", right), ("bulk", dev.bulk)):
                    ports.setdefault(net, []).append(inst.ports[port])
            self._plan.append((kind, x, nets, names, centre))

        # resistors: instantiated here, placed by the generator, checked by check_devices
        self.segments = {}
        self._resistors = {}
        for dev in schematic.devices.values():
            if dev.kind != "resistor":
                continue
            prim = PRIMS[sch.primitive_name(dev.model, kit)]
            inst = self.circuit.instantiate(prim, name=dev.name, width=dev.w, length=dev.l)
            ports.setdefault(dev.first, []).append(inst.ports["port1"])
            ports.setdefault(dev.second, []).append(inst.ports["port2"])
            self._resistors[dev.name] = inst
            used.add(dev.name)

        missing = set(schematic.devices) - used
        if missing:
            raise FrameError(f"devices not placed: {', '.join(sorted(missing))}")

        self.nets = {}
        for net in sorted(schematic.nets):
            self.nets[net] = self.circuit.new_net(
                name=net, external=net in schematic.ports, childports=ports.get(net, ()),
            )
        self.layouter = None

    # ------------------------------------------------------------------------------------------
    # frame
    # ------------------------------------------------------------------------------------------
    def frame(self, sites):
        self.sites = sites
        self.width = round(sites * SITE_WIDTH, 4)
        width = self.width
        self.layouter = self.cell.new_circuitlayouter(
            boundary=geo.Rect(left=0.0, bottom=0.0, right=width, top=ROW_HEIGHT))
        vss, vdd = self.nets["VSS"], self.nets["VDD"]

        # rails
        self.metal1("VSS", 0.0, -RAIL_HALF, width, RAIL_HALF, pin=True)
        self.metal1("VDD", 0.0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF, pin=True)

        # ties, full width, contacts on the site centres
        self.layouter.add_wire(
            net=vss, wire=ACTIV, implant=PSD,
            implant_enclosure=prp.Enclosure((TIE_PSD_OVER, TIE_PSD_HALF - TIE_HALF)),
            shape=geo.Rect(left=0.0, bottom=-TIE_HALF, right=width, top=TIE_HALF))
        self.layouter.add_wire(
            net=vdd, wire=ACTIV, well=NWELL, well_net=vdd,
            well_enclosure=prp.Enclosure(0.0),
            shape=geo.Rect(left=0.0, bottom=ROW_HEIGHT - TIE_HALF,
                           right=width, top=ROW_HEIGHT + TIE_HALF))
        for k in range(sites):
            x = SITE_WIDTH * (k + 0.5)
            for net, y in ((vss, 0.0), (vdd, ROW_HEIGHT)):
                self.shape(CONTACT, net, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

        # wells and implant
        self.shape(NWELL, vdd, -NWELL_OVER, NWELL_BOTTOM, width + NWELL_OVER, NWELL_TOP)
        self.shape(PSD, None, -TIE_PSD_OVER, PSD_BOTTOM, width + TIE_PSD_OVER, PSD_TOP)

        for kind, x, nets, names, centre in self._plan:
            self.strings.append(self._place_string(kind, x, nets, names, centre))

        # n+ Activ clear of a neighbour's NWell at either side
        reach = CONT / 2 + ACT_CONT_ENC
        for string in self.strings:
            if string.kind != "nmos":
                continue
            left, right = string.nodes[0].x - reach, string.nodes[-1].x + reach
            if left < EDGE_ACTIVE - 1e-6 or right > width - EDGE_ACTIVE + 1e-6:
                raise FrameError(
                    f"{self.name}: n device Activ from {left:.3f} um to {right:.3f} um is closer"
                    f" than {EDGE_ACTIVE} um to a side of {sites} sites; the strings need at"
                    f" least {sites_for(right + EDGE_ACTIVE)} sites")

    # ------------------------------------------------------------------------------------------
    # drawing helpers
    # ------------------------------------------------------------------------------------------
    def shape(self, layer, net, left, bottom, right, top):
        rect = geo.Rect(left=left, bottom=bottom, right=right, top=top)
        self.layouter.layout.add_shape(layer=layer, net=net, shape=rect)

    def active(self, kind, left, bottom, right, top):
        rect = geo.Rect(left=round(left, 4), bottom=round(bottom, 4), right=round(right, 4),
                        top=round(top, 4))
        if kind == "nmos":
            self.layouter.add_wire(net=self.nets["VSS"], wire=ACTIV, shape=rect)
        else:
            self.layouter.add_wire(net=self.nets["VDD"], wire=ACTIV, shape=rect, implant=PSD,
                                   well=NWELL, well_net=self.nets["VDD"])

    def metal1(self, net, left, bottom, right, top, pin=False):
        rect = geo.Rect(left=min(left, right), bottom=min(bottom, top),
                        right=max(left, right), top=max(bottom, top))
        if pin:
            self.layouter.add_wire(net=self.nets[net], wire=METAL1, pin=METAL1.pin, shape=rect)
            self.pins.setdefault(net, []).append(rect)
        else:
            self.layouter.add_wire(net=self.nets[net], wire=METAL1, shape=rect)

    def metal2(self, net, left, bottom, right, top):
        rect = geo.Rect(left=min(left, right), bottom=min(bottom, top),
                        right=max(left, right), top=max(bottom, top))
        self.layouter.add_wire(net=self.nets[net], wire=METAL2, shape=rect)

    def poly(self, net, left, bottom, right, top):
        rect = geo.Rect(left=min(left, right), bottom=min(bottom, top),
                        right=max(left, right), top=max(bottom, top))
        self.layouter.add_wire(net=self.nets[net], wire=POLY, shape=rect)

    def via1(self, net, x, y):
        self.layouter.add_wire(net=self.nets[net], wire=VIA1, x=x, y=y,
                               bottom_enclosure="wide", top_enclosure="wide")
        self.metal1(net, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.metal2(net, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def gate_contact(self, net, x, y, metal="pad"):
        # poly pad 0.30 square; Metal1 as a pad large enough for M1.d, or the contact's own
        # Metal1 laid flat or upright, which a wire or a via must then enlarge
        self.poly(net, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        if metal == "pad":
            self.layouter.add_wire(net=self.nets[net], wire=CONTACT, x=x, y=y, bottom=POLY)
            self.metal1(net, x - 0.155, y - 0.15, x + 0.155, y + 0.15)
        elif metal == "flat":
            self.layouter.add_wire(net=self.nets[net], wire=CONTACT, x=x, y=y, bottom=POLY,
                                   top_enclosure="wide")
        elif metal == "upright":
            self.layouter.add_wire(net=self.nets[net], wire=CONTACT, x=x, y=y, bottom=POLY)
        else:
            raise FrameError(f"gate contact Metal1 '{metal}' is none of pad, flat, upright")

    # ------------------------------------------------------------------------------------------
    # rppd segments
    # ------------------------------------------------------------------------------------------
    def resistor(self, name, x, y, horizontal=True, first=None):
        # body centred on (x, y); first names the side of the schematic's first node
        if first is None:
            first = "left" if horizontal else "bottom"
        rotations = {(True, "right"): geo.Rotation.R90, (True, "left"): geo.Rotation.R270,
                     (False, "bottom"): geo.Rotation.R0, (False, "top"): geo.Rotation.R180}
        if (horizontal, first) not in rotations:
            raise FrameError(f"{name}: no side '{first}' for a"
                             f" {'horizontal' if horizontal else 'vertical'} segment")
        dev = self.schematic.device(name)
        if dev.kind != "resistor":
            raise FrameError(f"{name} is {dev.kind}, placed as a resistor")
        if name in self.segments:
            raise FrameError(f"{name} placed twice")
        placed = self.layouter.place(self._resistors[name], x=round(x, 4), y=round(y, 4),
                                     rotation=rotations[(horizontal, first)])

        # body: the poly under the SalBlock
        salblock = placed.bounds(mask=SALBLOCK.mask)
        if horizontal:
            body = geo.Rect(left=salblock.left, bottom=round(y - dev.w / 2, 4),
                            right=salblock.right, top=round(y + dev.w / 2, 4))
        else:
            body = geo.Rect(left=round(x - dev.w / 2, 4), bottom=salblock.bottom,
                            right=round(x + dev.w / 2, 4), top=salblock.top)
        self._check_bulk(dev, body)

        ends = []
        for net in (dev.first, dev.second):
            contact = placed.bounds(mask=CONTACT.mask, net=self.nets[net])
            ends.append((round(contact.center.x, 4), round(contact.center.y, 4)))
        segment = Segment(name=name, body=body, first=ends[0], second=ends[1])
        self.segments[name] = segment
        self._close_implant(placed.bounds(mask=PSD.mask), body)
        return segment

    def _check_bulk(self, dev, body):
        # the whole body over the NWell for a VDD bulk, over the substrate for VSS
        if dev.bulk == "VDD":
            inside = body.bottom >= NWELL_BOTTOM - 1e-6
        elif dev.bulk == "VSS":
            inside = body.top <= NWELL_BOTTOM + 1e-6
        else:
            raise FrameError(f"{self.name}: {dev.name} has bulk {dev.bulk}, neither VDD nor VSS")
        if not inside:
            region = "NWell" if dev.bulk == "VDD" else "substrate"
            raise FrameError(
                f"{self.name}: {dev.name} body from y = {body.bottom:.3f} um to {body.top:.3f} um"
                f" is not wholly over the {region} of its bulk {dev.bulk}")

    def _close_implant(self, implant, body):
        # pSD gaps narrower than pSD.b to the VSS tie or the frame's pSD are filled
        fills = []
        if TIE_PSD_HALF < implant.bottom < TIE_PSD_HALF + PSD_SPACE:
            fills.append((0.0, body.bottom))
        if implant.top < PSD_BOTTOM < implant.top + PSD_SPACE:
            fills.append((body.top, PSD_BOTTOM))
        for bottom, top in fills:
            self.shape(PSD, None, implant.left, bottom, implant.right, top)

    def check_devices(self):
        missing = set(self._resistors) - set(self.segments)
        if missing:
            raise FrameError(f"devices not placed: {', '.join(sorted(missing))}")

    # ------------------------------------------------------------------------------------------
    # transistor strings
    # ------------------------------------------------------------------------------------------
    def _place_string(self, kind, x0, nets, names, centre=None):
        devices = [self.schematic.device(n) for n in names]
        if centre is None:
            centre = self._string_centre(kind, devices)
        string = String(kind=kind)
        narrow = 2 * ACT_CONT_ENC + CONT

        # x of every node and gate, from the left contact
        x = 0.0
        string.nodes.append(Node(nets[0][0], x, nets[0][1]))
        for i, dev in enumerate(devices):
            x += self._space(nets[i][1], dev, devices[i - 1] if i > 0 else None) + dev.l / 2
            string.gates.append(Gate(dev.name, dev.gate, x - dev.l / 2, x + dev.l / 2,
                                     centre - dev.w / 2, centre + dev.w / 2))
            nxt = devices[i + 1] if i + 1 < len(devices) else None
            x += dev.l / 2 + self._space(nets[i + 1][1], dev, nxt)
            string.nodes.append(Node(nets[i + 1][0], x, nets[i + 1][1]))

        # devices, each reaching the centre of its nodes; the longer side is filled in
        for i, (dev, gate) in enumerate(zip(devices, string.gates)):
            sd_left = gate.left - string.nodes[i].x
            sd_right = string.nodes[i + 1].x - gate.right
            sd = round(min(sd_left, sd_right), 4)
            inst = self.circuit.instances[dev.name]
            self.layouter.place(inst, x=round(x0 + gate.x, 4), y=centre, sd_width=sd)
            reach_left, reach_right = sd_left, sd_right
            if i > 0 and devices[i - 1].w < dev.w and string.nodes[i].contacted:
                reach_left += CONT / 2 + ACT_CONT_ENC
            if i + 1 < len(devices) and devices[i + 1].w < dev.w and string.nodes[i + 1].contacted:
                reach_right += CONT / 2 + ACT_CONT_ENC
            for start, stop in ((gate.left - reach_left, gate.left - sd),
                                (gate.right + sd, gate.right + reach_right)):
                if stop - start > 1e-6:
                    self.active(kind, x0 + start, centre - dev.w / 2, x0 + stop,
                                centre + dev.w / 2)

        # contacts, with the Activ pad widened where the device is narrow
        for i, node in enumerate(string.nodes):
            widths = [d.w for d in devices[max(0, i - 1):i + 1]]
            w = max(min(widths), narrow)
            node.bottom, node.top = centre - w / 2 + 0.03, centre + w / 2 - 0.03
            if not node.contacted:
                continue
            args = {"bottom": ACTIV, "bottom_height": round(w, 4), "bottom_width": narrow}
            if kind == "pmos":
                args.update(bottom_implant=PSD, bottom_well=NWELL, well_net=self.nets["VDD"])
            self.layouter.add_wire(net=self.nets[node.net], wire=CONTACT,
                                   x=round(x0 + node.x, 4), y=centre, **args)

        for node in string.nodes:
            node.x = round(node.x + x0, 4)
        for gate in string.gates:
            gate.left, gate.right = round(gate.left + x0, 4), round(gate.right + x0, 4)
        return string

    def _check_band(self, devices, centre):
        # every n device and contact pad within the band, checked before PDKMaster draws it
        narrow = 2 * ACT_CONT_ENC + CONT
        for dev in devices:
            if dev.w > NMOS_WIDTH + 1e-6:
                raise FrameError(f"{self.name}: {dev.name} is {dev.w:.2f} um wide, more than the"
                                 f" frame's {NMOS_WIDTH} um of n device Activ")
        if centre is None:
            centre = self._string_centre("nmos", devices)
        top = NMOS_BOTTOM + NMOS_WIDTH
        for dev in devices:
            half = max(dev.w, narrow) / 2
            if centre - half < NMOS_BOTTOM - 1e-6 or centre + half > top + 1e-6:
                raise FrameError(
                    f"{self.name}: {dev.name} Activ from y = {centre - half:.3f} um to"
                    f" {centre + half:.3f} um leaves the frame's n device band, {NMOS_BOTTOM} um"
                    f" to {top:.2f} um")

    @staticmethod
    def _space(contacted, dev, neighbour):
        # from a gate edge to the centre of the node beside it
        if not contacted:
            return GATE_SPACE / 2
        narrow = 2 * ACT_CONT_ENC + CONT
        widths = [dev.w] + ([neighbour.w] if neighbour is not None else [])
        if min(widths) < narrow + 1e-6 or max(widths) - min(widths) > 1e-6:
            return 2 * ACT_CONT_ENC + CONT / 2
        return CONT_GATE + CONT / 2

    @staticmethod
    def _string_centre(kind, devices):
        if kind == "nmos":
            widest = max(d.w for d in devices)
            return NMOS_BOTTOM + max(widest, 2 * ACT_CONT_ENC + CONT) / 2
        return PMOS_CENTRE

    def check_pins(self):
        # every signal pin must hold a routing-grid point strictly inside one of its shapes
        for net, rects in self.pins.items():
            if net in ("VDD", "VSS"):
                continue
            if not any(self._grid_point_inside(rect) for rect in rects):
                raise FrameError(f"{self.name}: pin {net} holds no routing-grid point")
        missing = set(self.schematic.ports) - set(self.pins)
        if missing:
            raise FrameError(f"{self.name}: no pin shape for {', '.join(sorted(missing))}")

    @staticmethod
    def _grid_point_inside(rect):
        first_x = math.floor(rect.left / GRID_X) + 1
        first_y = math.floor(rect.bottom / GRID_Y) + 1
        return first_x * GRID_X < rect.right - 1e-6 and first_y * GRID_Y < rect.top - 1e-6

    def node(self, string, index):
        return self.strings[string].nodes[index]

    def gate(self, string, index):
        return self.strings[string].gates[index]

    # ------------------------------------------------------------------------------------------
    # export
    # ------------------------------------------------------------------------------------------
    def write_gds(self, path):
        from pdkmaster.io.klayout import export2db
        import klayout.db as kdb
        layout = export2db(self.cell, gds_layers=ihp.gds_layers,
                           textgds_layers=ihp.textgds_layers, add_pin_label=True)
        top = layout.cell(self.name)
        # export2db writes no boundary; the kit's cells carry it on 189/4
        boundary = layout.layer(*BOUNDARY)
        dbu = layout.dbu
        top.shapes(boundary).insert(kdb.Box(0, 0, round(self.width / dbu),
                                            round(ROW_HEIGHT / dbu)))

        # PDKMaster draws no PolyRes marker; the kit's LVS finds each rppd body by it
        marker = layout.layer(*POLYRES)
        for segment in self.segments.values():
            body = segment.body
            top.shapes(marker).insert(kdb.Box(round(body.left / dbu), round(body.bottom / dbu),
                                              round(body.right / dbu), round(body.top / dbu)))
        layout.write(str(path))
        return layout
