# ----------------------------------------------------------------------------------------------
# mcml_bias.py  layout generator of the MCML bias cell with its replica loop
# ----------------------------------------------------------------------------------------------
from .. import frame as fr

SITES = 111

PINS = {
    "IREF":    ("input",  "signal"),
    "SLEEP_N": ("input",  "signal"),
    "VBN":     ("output", "signal"),
    "VBP":     ("output", "signal"),
    "VDD":     ("inout",  "power"),
    "VSS":     ("inout",  "ground"),
}

# Metal2 tracks, horizontal
LOW_PASS   = 0.39          # no vias, clear of the VSS rail's contacts
BAND_LOW   = 0.80          # vias on n device contacts
BAND_HIGH  = 1.21
TRACK_A    = 1.65          # vias on gate contacts above the n devices
TRACK_B    = 2.07
TRACK_C    = 2.49
TRACK_D    = 2.91          # vias on p device contacts

GATE_Y     = 1.60          # gate contacts above the n devices, clear of the fingers' poly
GATE_PAD   = (1.45, 1.75)  # their poly, 0.07 above the n Activ
HOOK_BAR   = (1.45, 1.63)  # poly from a gate over its string's end node
HOOK_Y     = 1.00          # gate contact beside a string
HOOK_REACH = 0.42          # from the end node to that contact
P_GATE_Y   = 2.43          # gate contacts below the p devices
P_BAR      = (2.40, 2.58)  # poly joining p gates below their Activ
VBP_BAR    = (3.38, 3.56)  # poly joining the compensation gates above their Activ

# resistor column, four rows in a serpentine
COLUMN_X   = 4.76
ROWS       = (("XRR1", 0.80, "right"), ("XRR2", 1.48, "left"),
              ("XRR3", 2.16, "right"), ("XRR4", 2.84, "left"))

LEFT       = 9.58          # N1 column, first device string
FINGER_X   = LEFT + 7.56   # first compensation finger node
FINGER_PITCH = 2.38

FINGERS = " ".join(f"XMCP{k} VDD" for k in range(1, 16))

# n fingers under the tenth p finger onward, their gate contact below that finger's VDD node
N_FINGER_X = FINGER_X + 9 * FINGER_PITCH + HOOK_REACH
N_FINGERS  = " ".join(f"XMCN{k} VBP" for k in range(1, 6))

STRINGS = [
    # amplifier, its current sources and the clamps
    ("nmos", LEFT,         "N1 XMN1 VSS"),
    ("nmos", LEFT + 1.26,  "P2 XMA2 OCS XMA1 P1"),
    ("nmos", LEFT + 3.22,  "VSS XMN2 VBP XMBC VSS XMCL VBN"),
    ("nmos", LEFT + 5.56,  "SLB XMIN VSS"),
    ("pmos", LEFT,         "N1 XMP4 VDD XMP2 P2"),
    ("pmos", LEFT + 2.62,  "P1 XMP1 VDD XMP3 VBP"),
    ("pmos", LEFT + 4.51,  "IREF XMSW VBN", 2.85),
    ("pmos", LEFT + 5.56,  "SLB XMIP VDD XMRL RPL"),
    # legs below the fingers, each gate led out beside its string: swing reference, replica,
    # amplifier tail, mirror diode
    ("nmos", FINGER_X + 0.42, "REF XMSS SCS"),
    ("nmos", FINGER_X + 1.77, "SCS XMST1 (SF1) XMSF1 VSS"),
    ("nmos", FINGER_X + 3.80, "VSS XMSF2 (SF2) XMST2 SCS"),
    ("nmos", FINGER_X + 7.56, "RPL XMRS RCS"),
    ("nmos", FINGER_X + 8.91, "RCS XMRT1 (RF1) XMRF1 VSS"),
    ("nmos", FINGER_X + 10.94, "VSS XMRF2 (RF2) XMRT2 RCS"),
    ("nmos", FINGER_X + 13.46, "OCS XMOT (OF) XMOF VSS"),
    ("nmos", FINGER_X + 16.06, "VBN XMD1 (FR1) XMR1 VSS"),
    ("nmos", FINGER_X + 18.09, "VSS XMR2 (FR2) XMD2 VBN"),
    # compensation on VBP
    ("pmos", FINGER_X,     "VDD " + FINGERS, 2.70),
    ("nmos", N_FINGER_X,   "VBP " + N_FINGERS),
]
(SINK_N1, PAIR, CLAMPS, INVERTER_N, LOAD_P2, LOAD_P1, SWITCH, INVERTER_P,
 REFERENCE, REFERENCE_1, REFERENCE_2, REPLICA, REPLICA_1, REPLICA_2, TAIL, MIRROR_1, MIRROR_2,
 COMPENSATION, COMPENSATION_N) = range(19)


def draw(builder):
    b = builder
    b.frame(SITES)
    node, gate = b.node, b.gate

    def wire1(net, x0, y0, x1, y1, half=0.08):
        b.metal1(net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                 max(y0, y1) + half)

    def wire2(net, x0, y0, x1, y1, half=0.10):
        b.metal2(net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                 max(y0, y1) + half)

    def to_vss(n):
        b.metal1("VSS", n.x - 0.08, 0.0, n.x + 0.08, n.top - 0.12)

    def to_vdd(n):
        b.metal1("VDD", n.x - 0.08, n.bottom, n.x + 0.08, fr.ROW_HEIGHT)

    # ------------------------------------------------------------------------------------------
    # resistor column
    # ------------------------------------------------------------------------------------------
    rows = {name: b.resistor(name, COLUMN_X, y, first=first) for name, y, first in ROWS}
    vdd_end, ra_1 = rows["XRR1"].first, rows["XRR1"].second
    ra_2, rb_2 = rows["XRR2"].first, rows["XRR2"].second
    rb_3, rc_3 = rows["XRR3"].first, rows["XRR3"].second
    rc_4, ref_end = rows["XRR4"].first, rows["XRR4"].second
    for net, (x0, y0), (x1, y1) in (("RA", ra_1, ra_2), ("RB", rb_2, rb_3),
                                    ("RC", rc_3, rc_4)):
        wire1(net, x0, y0, x1, y1)

    # VDD end to the rail
    riser = ref_end[0] + 0.43
    wire1("VDD", vdd_end[0], vdd_end[1], riser, vdd_end[1])
    wire1("VDD", riser, vdd_end[1], riser, fr.ROW_HEIGHT)

    # REF end down to its Metal2 tracks
    b.via1("REF", ref_end[0], ref_end[1])
    b.metal1("REF", ref_end[0] - 0.145, ref_end[1] - 0.22, ref_end[0] + 0.145, ref_end[1] + 0.10)
    wire2("REF", ref_end[0], ref_end[1], ref_end[0], BAND_HIGH)

    # ------------------------------------------------------------------------------------------
    # amplifier
    # ------------------------------------------------------------------------------------------
    # rails
    for s, i in ((SINK_N1, 1), (CLAMPS, 0), (CLAMPS, 2), (INVERTER_N, 1)):
        to_vss(node(s, i))
    for s, i in ((LOAD_P2, 1), (LOAD_P1, 1), (INVERTER_P, 1)):
        to_vdd(node(s, i))

    # N1, P2, P1 and VBP columns
    for net, s, i, s_p, i_p in (("N1", SINK_N1, 0, LOAD_P2, 0), ("P2", PAIR, 0, LOAD_P2, 2),
                                ("P1", PAIR, 2, LOAD_P1, 0), ("VBP", CLAMPS, 1, LOAD_P1, 2)):
        n, p = node(s, i), node(s_p, i_p)
        b.metal1(net, n.x - 0.08, n.bottom, n.x + 0.08, p.top)

    # load gates, joined below each pair
    for net, s, column in (("P2", LOAD_P2, node(LOAD_P2, 2)), ("P1", LOAD_P1, node(LOAD_P1, 0))):
        g0, g1 = gate(s, 0), gate(s, 1)
        b.poly(net, min(g0.left, column.x - 0.15), P_BAR[0], max(g1.right, column.x + 0.15),
               P_BAR[1])
        b.gate_contact(net, column.x, P_GATE_Y, metal="flat")

    # N1 sinks, second gate over Metal2
    sink = gate(SINK_N1, 0)
    n1 = node(SINK_N1, 0)
    b.gate_contact("N1", sink.x, 1.17, metal="flat")
    wire1("N1", n1.x, 1.17, sink.x, 1.17)
    second = gate(CLAMPS, 0)
    b.poly("N1", second.left, second.top, second.right, GATE_PAD[0])
    b.poly("N1", second.left - 0.10, GATE_PAD[0], second.right, GATE_PAD[1])
    b.gate_contact("N1", second.right - 0.20, GATE_Y, metal="flat")
    link = second.right - 0.25
    wire1("N1", second.right - 0.20, GATE_Y, link, TRACK_B)
    b.via1("N1", link, TRACK_B)
    b.via1("N1", n1.x, TRACK_B)
    wire2("N1", n1.x, TRACK_B, link, TRACK_B)

    # input pair between the P2 and P1 columns
    ref_gate, rpl_gate = gate(PAIR, 0), gate(PAIR, 1)
    p2, p1 = node(PAIR, 0), node(PAIR, 2)
    ref_x, rpl_x = p2.x + 0.405, p1.x - 0.405
    b.poly("REF", ref_gate.left, GATE_PAD[0], ref_x + 0.15, GATE_PAD[1])
    b.gate_contact("REF", ref_x, GATE_Y, metal="flat")
    b.via1("REF", ref_x, TRACK_A)
    b.metal1("REF", ref_x - 0.145, GATE_Y - 0.08, ref_x + 0.145, GATE_Y + 0.24)
    wire2("REF", ref_end[0], TRACK_A, ref_x, TRACK_A)
    b.poly("RPL", rpl_x - 0.15, GATE_PAD[0], rpl_gate.right, GATE_PAD[1])
    b.gate_contact("RPL", rpl_x, GATE_Y, metal="flat")
    b.via1("RPL", rpl_x, TRACK_A)
    b.metal1("RPL", rpl_x - 0.145, GATE_Y - 0.08, rpl_x + 0.145, GATE_Y + 0.24)

    # OCS to the amplifier tail
    ocs, tail_ocs = node(PAIR, 1), node(TAIL, 0)
    for x in (ocs.x, tail_ocs.x):
        b.via1("OCS", x, BAND_LOW)
        wire2("OCS", x, BAND_LOW, x, LOW_PASS)
    wire2("OCS", ocs.x, LOW_PASS, tail_ocs.x, LOW_PASS)

    # ------------------------------------------------------------------------------------------
    # sleep inverter, clamps and VBN switch
    # ------------------------------------------------------------------------------------------
    # SLB in poly: clamp gates, switch gate, branch to the inverter
    clamp_vbp, clamp_vbn, switch = gate(CLAMPS, 1), gate(CLAMPS, 2), gate(SWITCH, 0)
    slb = node(INVERTER_N, 0)
    low = clamp_vbn.top + 0.07
    b.poly("SLB", clamp_vbp.left, low, clamp_vbn.right, low + 0.18)
    b.poly("SLB", clamp_vbn.left, low, switch.right, switch.bottom - 0.10)
    b.poly("SLB", switch.left, switch.bottom - 0.10, switch.right, switch.bottom)
    b.poly("SLB", switch.right, 1.75, slb.x + 0.03, 2.05)
    b.gate_contact("SLB", slb.x - 0.12, 1.90, metal="flat")
    b.metal1("SLB", slb.x - 0.08, slb.bottom, slb.x + 0.08, node(INVERTER_P, 0).top)

    # inverter gates in one column
    inverter_n, inverter_p = gate(INVERTER_N, 0), gate(INVERTER_P, 0)
    b.poly("SLEEP_N", inverter_n.left, inverter_n.top, inverter_n.right, inverter_p.bottom)
    sleep_x = inverter_n.right + 0.08
    b.gate_contact("SLEEP_N", sleep_x, 1.90, metal="flat")
    wire1("SLEEP_N", sleep_x, 1.90, sleep_x, TRACK_B)
    b.via1("SLEEP_N", sleep_x, TRACK_B)

    # VBN from clamp to switch
    vbn_n, vbn_p = node(CLAMPS, 3), node(SWITCH, 1)
    b.metal1("VBN", vbn_n.x - 0.08, vbn_n.bottom, vbn_n.x + 0.08, vbn_p.top)
    b.via1("VBN", vbn_p.x, TRACK_C)

    # RPL to the replica load
    rpl = node(INVERTER_P, 2)
    b.via1("RPL", rpl.x, TRACK_A)
    b.metal1("RPL", rpl.x - 0.08, TRACK_A, rpl.x + 0.08, rpl.top)

    # ------------------------------------------------------------------------------------------
    # compensation fingers and VBP
    # ------------------------------------------------------------------------------------------
    fingers = b.strings[COMPENSATION]
    for n in fingers.nodes:
        to_vdd(n)
    load = gate(INVERTER_P, 1)
    drop = fingers.nodes[0].x - 0.41
    b.poly("VBP", load.left, VBP_BAR[0], fingers.gates[-1].right, VBP_BAR[1])
    b.poly("VBP", drop - 0.15, TRACK_C - 0.15, drop + 0.15, VBP_BAR[1])
    b.gate_contact("VBP", drop, TRACK_C, metal="flat")
    b.metal1("VBP", drop - 0.145, TRACK_C - 0.16, drop + 0.145, TRACK_D)
    b.via1("VBP", drop, TRACK_D)
    vbp = node(LOAD_P1, 2)
    b.via1("VBP", vbp.x, TRACK_D)
    wire2("VBP", vbp.x, TRACK_D, drop, TRACK_D)

    # ------------------------------------------------------------------------------------------
    # legs below the fingers
    # ------------------------------------------------------------------------------------------
    # The fingers' poly leaves no room for gate contacts above these n devices, so every
    # gate is led over the end node of its string to a contact beside it.
    def hook(net, g, end, side):
        x = round(end.x + side * HOOK_REACH, 4)
        b.poly(net, g.left, g.top, g.right, HOOK_BAR[1])
        b.poly(net, min(g.left, x - 0.15), HOOK_BAR[0], max(g.right, x + 0.15), HOOK_BAR[1])
        b.poly(net, x - 0.15, HOOK_Y, x + 0.15, HOOK_BAR[1])
        return x

    def tap(net, x, track):
        b.gate_contact(net, x, HOOK_Y, metal="upright")
        wire1(net, x, HOOK_Y, x, track)
        b.via1(net, x, track)

    vbn_east = [vbn_p.x]
    sleep_east = [sleep_x]

    def halves(half_1, half_2, diode=False):
        # tail gates outward to VBN, footer gates inward to one SLEEP_N contact
        for half, side in ((half_1, -1), (half_2, 1)):
            end = half.nodes[0] if side < 0 else half.nodes[-1]
            tail = half.gates[0] if side < 0 else half.gates[-1]
            x = hook("VBN", tail, end, side)
            tap("VBN", x, TRACK_C)
            if diode:
                wire1("VBN", x, HOOK_Y, end.x, HOOK_Y)
            vbn_east.append(x)
            footer = half.gates[-1] if side < 0 else half.gates[0]
            ground = half.nodes[-1] if side < 0 else half.nodes[0]
            x = hook("SLEEP_N", footer, ground, -side)
            to_vss(ground)
        tap("SLEEP_N", x, TRACK_B)
        sleep_east.append(x)

    for first, cascode_net in ((REFERENCE, "REF"), (REPLICA, "RPL")):
        cascode, half_1, half_2 = b.strings[first:first + 3]
        source = cascode.nodes[1].net

        # cascode gate to a finger's VDD contact
        x = hook("VDD", cascode.gates[0], cascode.nodes[0], -1)
        above = min(fingers.nodes, key=lambda n: abs(n.x - x))
        b.gate_contact("VDD", x, HOOK_Y, metal="upright")
        b.metal1("VDD", x - 0.08, HOOK_Y, x + 0.08, above.bottom + 0.1)

        halves(half_1, half_2)

        # source node and cascode drain on Metal2
        for n in (cascode.nodes[1], half_1.nodes[0], half_2.nodes[-1]):
            b.via1(source, n.x, BAND_LOW)
        wire2(source, cascode.nodes[1].x, BAND_LOW, half_2.nodes[-1].x, BAND_LOW)
        b.via1(cascode_net, cascode.nodes[0].x, BAND_HIGH)

    reference_in = node(REFERENCE, 0)
    wire2("REF", ref_end[0], BAND_HIGH, reference_in.x, BAND_HIGH)
    replica_in = node(REPLICA, 0)
    wire2("RPL", rpl_x, TRACK_A, replica_in.x, TRACK_A)
    wire2("RPL", replica_in.x, TRACK_A, replica_in.x, BAND_HIGH)

    # amplifier tail
    tail_string = b.strings[TAIL]
    to_vss(tail_string.nodes[2])
    x = hook("VBN", tail_string.gates[0], tail_string.nodes[0], -1)
    tap("VBN", x, TRACK_C)
    vbn_east.append(x)
    x = hook("SLEEP_N", tail_string.gates[1], tail_string.nodes[2], 1)
    tap("SLEEP_N", x, TRACK_B)
    sleep_east.append(x)

    # mirror diode halves
    halves(b.strings[MIRROR_1], b.strings[MIRROR_2], diode=True)

    # buses
    wire2("VBN", min(vbn_east), TRACK_C, max(vbn_east), TRACK_C)
    wire2("SLEEP_N", min(sleep_east), TRACK_B, max(sleep_east), TRACK_B)

    # ------------------------------------------------------------------------------------------
    # n compensation fingers
    # ------------------------------------------------------------------------------------------
    # One poly bar above the Activ joins the five gates and leads over the first VBP node to a
    # contact under a p finger's VDD node, so the gate reaches VDD by one Metal1 riser.
    n_fingers = b.strings[COMPENSATION_N]
    start, end = n_fingers.nodes[0], n_fingers.nodes[-1]
    x = hook("VDD", n_fingers.gates[0], start, -1)
    b.poly("VDD", x - 0.15, HOOK_BAR[0], n_fingers.gates[-1].right, HOOK_BAR[1])
    for g in n_fingers.gates[1:]:
        b.poly("VDD", g.left, g.top, g.right, HOOK_BAR[1])
    above = min(fingers.nodes, key=lambda n: abs(n.x - x))
    b.gate_contact("VDD", x, HOOK_Y, metal="upright")
    b.metal1("VDD", x - 0.08, HOOK_Y, x + 0.08, above.bottom + 0.1)

    # VBP nodes on a band track, fed from track D
    for n in n_fingers.nodes:
        b.via1("VBP", n.x, BAND_LOW)
    wire2("VBP", start.x, BAND_LOW, end.x, BAND_LOW)
    wire2("VBP", drop, TRACK_D, start.x, TRACK_D)
    wire2("VBP", start.x, TRACK_D, start.x, BAND_LOW)

    # ------------------------------------------------------------------------------------------
    # pins
    # ------------------------------------------------------------------------------------------
    vbp_column = node(CLAMPS, 1)
    b.metal1("VBP", vbp_column.x - 0.08, 1.90, vbp_column.x + 0.08, 2.30, pin=True)
    iref = node(SWITCH, 0)
    b.metal1("IREF", iref.x - 0.21, 2.60, iref.x + 0.08, 3.30, pin=True)
    # The Metal2 buses close IREF in, so its Metal1 runs down to a via on track B, on which
    # the router lands a Via2, with Metal2 enough for M2.d.
    b.metal1("IREF", iref.x - 0.21, TRACK_B, iref.x + 0.08, 2.60)
    b.via1("IREF", iref.x - 0.065, TRACK_B)
    b.metal2("IREF", iref.x - 0.66, TRACK_B - 0.10, iref.x + 0.08, TRACK_B + 0.10)
    b.metal1("VBN", vbn_n.x - 0.24, 1.95, vbn_n.x + 0.08, 2.25, pin=True)
    # Metal1 fills the gap between the pin and the via pad on track C, which would otherwise
    # be a notch narrower than M1.b.
    b.metal1("VBN", vbn_p.x - 0.145, 2.20, vbn_p.x + 0.08, TRACK_C)
    # SLEEP_N on the reference footers' riser, clear of the Metal2 buses
    sleep_pin = sleep_east[1]
    b.metal1("SLEEP_N", sleep_pin - 0.08, 1.10, sleep_pin + 0.16, 1.40, pin=True)
