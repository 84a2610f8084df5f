# ----------------------------------------------------------------------------------------------
# mcml_xor2_1.py  layout generator of the MCML exclusive OR, drive 1
# ----------------------------------------------------------------------------------------------
# The pair, balancing and pass gate strings mirror about the central VSS node, so that A and A_N
# and Y and Y_N carry the same wiring and draw the same supply charge; draw() checks the mirror.
# Y and Y_N run on either side of the weakly held SG track with VDD on their other sides, because
# SG coupled to one output alone made the supply charge data-dependent.
from .. import frame as fr

SITES = 38

T1, T2, T3 = 1.68, 2.10, 2.52

PINS = fr.logic_pins(("A", "A_N"), ("B", "B_N"))

# strings 0.51 um apart from contact to contact, the least for Activ 0.21 um apart
LEFT_X   = 0.70
PAIRS    = 9.14
BALANCE  = 11.69
PAIRS_N  = 14.24
RIGHT    = 16.82
LOADS    = 6.90            # Y node of the loads, left of the SLEEP_N riser and its poly
PASS_Y   = 0.93            # A_N pass gate at the A pass gate's height, a whole mirror image

STRINGS = [
    ("nmos", LEFT_X,  "SGB XMIN VSS XMF1 (FT1) XMT1 CS XMT2 (FT2) XMF2 VSS XMPD SG XMGA SLEEP_N"),
    ("nmos", PAIRS,   "Y XMB1 N1 XMAA CS XMAB N1 XMBN1 Y_N"),
    ("nmos", BALANCE, "VSS XMBBNA VSS XMBBA VSS XMBBB VSS XMBBNB VSS"),
    ("nmos", PAIRS_N, "Y XMBN2 N2 XMANB CS XMANA N2 XMB2 Y_N"),
    ("nmos", RIGHT,   "SLEEP_N XMGAN SG", PASS_Y),
    ("pmos", LEFT_X,  "SGB XMIP VDD XMK SG"),
    ("pmos", LOADS,   "Y XML1 VDD XML2 Y_N"),
]
LEFT, PAIR, BALANCING, PAIR_N, PASS_N, RESTORER_P, LOAD = range(7)
MIRRORED = (PAIR, BALANCING, PAIR_N)
PARTNER  = {"A": "A_N", "A_N": "A", "B": "B", "B_N": "B_N", "Y": "Y_N", "Y_N": "Y",
            "N1": "N2", "N2": "N1", "CS": "CS", "VSS": "VSS"}

# Metal2 tracks, horizontal
CS_TRACK      = 0.51       # over the band: CS, as low as its vias let it
N_TRACK       = 1.03       # over the band: N1 and N2, as far from CS as the A track lets it
A_TRACK       = 1.52       # A on the left half, A_N on the right half
VDD_TRACK     = 1.93       # VDD between the A track and Y
Y_TRACK       = 2.34       # Y and Y_N on either side of SG
SG_TRACK      = 2.75
YN_TRACK      = 3.16

BAR           = (1.45, 1.60)   # poly joining a gate group, 0.07 above the n Activ
B_BAR         = (2.03, 2.16)   # poly joining the B gates, over the A contacts
BN_Y          = 1.26           # B_N contacts on the balancing gates and their Metal1
BN_BAR        = (1.45, 1.83)   # poly joining a B_N pair gate to its balancing gate, widened
BN_PLATE      = (1.05, 1.64, 0.40)  # B_N Metal1 for the B bar's capacitance: bottom, top, and
                                    # clearance from the inner output risers
B_PIN         = (2.10, 0.26)   # B pin contact on the B bar at the centre: height, half width
VDD_FEED      = 0.75           # VDD track fed either side of the B pin
B_RISER       = (0.145, 0.105) # B Metal1 round its via: half width (V1.c1), half height
B_PAD         = 0.37           # half length of the B Metal2 pad, for M2.d
M1_SPACE      = 0.18           # M1.b
M2_SPACE      = 0.21           # M2.b
BN_PAD        = 0.36           # half length of each B_N Metal2 pad, the least for M2.d
PASS_PAD      = 0.725          # A contact outwards of its pass gate, clear of SG and SLEEP_N
SG_LOW        = (0.46, 0.62)   # Metal1 joining the SG riser to the pull-down's SG node
VBP_BAR       = (2.32, 2.47)   # poly joining the load gates, 0.18 under their Activ
VBP_X         = 6.24           # VBP pin contact, left of the loads
SLEEP_BAR     = (3.43, 3.56)   # poly joining the pass gates' SLEEP_N nodes, 0.07 under the tie
SLEEP_Y       = 3.00           # their contacts, over the Metal2 tracks
VDD_TOP       = 3.575          # VDD over Y_N on vias to the rail, 0.105 um inside the cell
SHIELD        = (11.30, 16.64)  # its reach, for Y_N's capacitance equal to Y's
SG_JOG        = 15.15          # SG down from its track to the Y track's height, right of Y
SG_STUB       = 1.74           # top of the left pass gate's SG riser, for A's coupling to SG
SG_VIA_Y      = 2.95           # SG riser's via, clear of the keeper's gate contact
SLEEP_PLATE   = (-0.25, 0.18)  # A pass gate's SLEEP_N node widened, clear of SG and CS
SLEEP_RISER   = 0.10           # right pass gate's SLEEP_N riser, right of its node


def draw(builder):
    b = builder
    b.frame(SITES)
    node, gate = b.node, b.gate

    def wire2(net, x0, y0, x1, y1, half=0.10):
        b.metal2(net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                 max(y0, y1) + half)

    def rise(net, g, top):
        # gate poly from its Activ up to a bar
        b.poly(net, g.left, g.top, g.right, top)

    # ------------------------------------------------------------------------------------------
    # left string: restorer, footers, tails, pull-down and the A pass gate
    # ------------------------------------------------------------------------------------------
    inverter, footer_1, tail_1 = gate(LEFT, 0), gate(LEFT, 1), gate(LEFT, 2)
    tail_2, footer_2, pull_down = gate(LEFT, 3), gate(LEFT, 4), gate(LEFT, 5)
    pass_a = gate(LEFT, 6)
    sgb, vss_1, cs = node(LEFT, 0), node(LEFT, 1), node(LEFT, 3)
    vss_2, sg_1, sleep = node(LEFT, 5), node(LEFT, 6), node(LEFT, 7)

    # rails
    for n_ in (vss_1, vss_2):
        b.metal1("VSS", n_.x - 0.08, 0.0, n_.x + 0.08, n_.top)
    for n_ in (node(RESTORER_P, 1), node(LOAD, 1)):
        b.metal1("VDD", n_.x - 0.08, n_.bottom, n_.x + 0.08, fr.ROW_HEIGHT)

    # SG: inverter and first footer on one bar over their VSS node, the second footer on its
    # own contact, joined on T1; a riser from the pull-down's SG node up to the keeper and the
    # SG track, which takes SG to the right pass gate
    b.poly("SG", inverter.left, BAR[0], footer_1.right, BAR[1])
    for g_ in (inverter, footer_1):
        rise("SG", g_, BAR[1])
    b.gate_contact("SG", vss_1.x, T1)
    footer_x = footer_2.x + 0.145
    b.poly("SG", footer_2.left, footer_2.top, footer_2.right, 1.60)
    b.gate_contact("SG", footer_x, 1.60)
    keeper_sg = node(RESTORER_P, 2)
    riser = keeper_sg.x
    b.metal1("SG", vss_1.x, T1 - 0.08, riser + 0.08, T1 + 0.08)
    b.metal1("SG", riser - 0.08, SG_LOW[0], riser + 0.08, keeper_sg.top)
    b.metal1("SG", riser - 0.08, SG_LOW[0], sg_1.x + 0.08, SG_LOW[1])
    b.metal1("SG", sg_1.x - 0.08, SG_LOW[0], sg_1.x + 0.08, sg_1.top)
    b.via1("SG", riser, SG_VIA_Y)
    wire2("SG", riser, SG_VIA_Y, riser, SG_TRACK)
    # SG poly from the inverter's contact up to the long inverter p device
    inverter_p = gate(RESTORER_P, 0)
    b.poly("SG", vss_1.x - 0.07, T1, vss_1.x + 0.07, inverter_p.bottom - 0.17)

    # VBN: tail halves on a bar over CS with the pin's contact, and a poly bar over the second
    # footer's contact to the pull-down
    b.poly("VBN", tail_1.left, tail_1.top + 0.07, tail_2.right, tail_1.top + 0.25)
    b.poly("VBN", cs.x - 0.07, tail_1.top + 0.07, cs.x + 0.07, T2)
    b.gate_contact("VBN", cs.x, T2)
    b.metal1("VBN", cs.x - 0.155, T2 - 0.15, cs.x + 0.155, T2 + 0.15, pin=True)
    b.poly("VBN", cs.x, 1.95, pull_down.left + 0.14, T2)
    b.poly("VBN", pull_down.left, pull_down.top, pull_down.left + 0.14, T2)

    # SGB: inverter output to the keeper gate on T3
    p_sgb = node(RESTORER_P, 0)
    b.metal1("SGB", sgb.x - 0.08, sgb.bottom, sgb.x + 0.08, p_sgb.top)
    keeper = gate(RESTORER_P, 1)
    b.poly("SGB", keeper.left, T3, keeper.right, keeper.bottom - 0.18)
    b.gate_contact("SGB", keeper.x, T3)
    b.metal1("SGB", sgb.x - 0.08, T3 - 0.08, keeper.x, T3 + 0.08)

    # ------------------------------------------------------------------------------------------
    # pair strings, balancing string and the A_N pass gate
    # ------------------------------------------------------------------------------------------
    pair, balancing, pair_n = (b.strings[s] for s in MIRRORED)
    b1, aa, ab, bn1 = pair.gates
    bbna, bba, bbb, bbnb = balancing.gates
    bn2, anb, ana, b2 = pair_n.gates
    y_1, n1_a, cs_1, n1_b, yn_1 = pair.nodes
    y_2, n2_a, cs_2, n2_b, yn_2 = pair_n.nodes
    pass_an = gate(PASS_N, 0)
    sleep_n, sg_2 = node(PASS_N, 0), node(PASS_N, 1)
    centre = balancing.nodes[len(balancing.nodes) // 2].x

    def mirror(x):
        return round(2 * centre - x, 4)

    # mirror check: pass gates, then the pair and balancing strings
    if abs(mirror(pass_a.x) - pass_an.x) > 1e-6 or abs(mirror(sleep.x) - sleep_n.x) > 1e-6:
        raise fr.FrameError(f"{b.name}: the A_N pass gate at {pass_an.x:.3f} um is not the mirror"
                            f" image of the A pass gate about the centre at {centre:.3f} um")
    nodes = [n_ for s in MIRRORED for n_ in b.strings[s].nodes]
    gates = [g_ for s in MIRRORED for g_ in b.strings[s].gates]
    images = [(n_.net, n_.x, m.net, m.x) for n_, m in zip(nodes, reversed(nodes))]
    images += [(g_.net, g_.left, m.net, m.right) for g_, m in zip(gates, reversed(gates))]
    for net, x, image, image_x in images:
        if abs(x + image_x - 2 * centre) > 1e-6 or PARTNER[net] != image:
            raise fr.FrameError(f"{b.name}: {net} at {x:.3f} um is not the mirror image of"
                                f" {image} at {image_x:.3f} um about the centre at"
                                f" {centre:.3f} um")

    # SLEEP_N: both pass gates' nodes widened, up to contacts on one poly bar along
    # the top of the cell, clear of the Metal2 tracks
    east = sleep_n.x + SLEEP_RISER
    west = mirror(east)
    for n_, x, (left, right) in ((sleep, west, SLEEP_PLATE),
                                 (sleep_n, east, (-SLEEP_PLATE[1], -SLEEP_PLATE[0]))):
        b.metal1("SLEEP_N", n_.x + left, n_.bottom, n_.x + right, n_.top, pin=n_ is sleep)
        b.metal1("SLEEP_N", x - 0.08, n_.bottom, x + 0.08, SLEEP_Y)
        b.gate_contact("SLEEP_N", x, SLEEP_Y, metal="upright")
        b.poly("SLEEP_N", x - 0.07, SLEEP_Y, x + 0.07, SLEEP_BAR[1])
    b.poly("SLEEP_N", west - 0.07, SLEEP_BAR[0], east + 0.07, SLEEP_BAR[1])

    # SG: on its track beside Y and Y_N, then down to the Y track's height past the end of Y
    # and on to the right pass gate's node, so that Y_N runs beside SG as far as Y does. The
    # left pass gate's SG node gets a shorter riser of its own, so that A and A_N couple alike
    # to SG.
    b.metal1("SG", sg_1.x - 0.08, sg_1.bottom, sg_1.x + 0.08, SG_STUB)
    b.metal1("SG", sg_2.x - 0.08, sg_2.bottom, sg_2.x + 0.08, Y_TRACK)
    b.via1("SG", sg_2.x, Y_TRACK)
    wire2("SG", riser, SG_TRACK, SG_JOG, SG_TRACK)
    wire2("SG", SG_JOG, Y_TRACK, SG_JOG, SG_TRACK)
    wire2("SG", SG_JOG, Y_TRACK, sg_2.x, Y_TRACK)

    # A and A_N: the pass gate out to the pin's contact, the two fingers on a bar over their
    # CS node, joined on the A track
    a_x = round(pass_a.x - PASS_PAD, 4)
    for net, pass_, x, fingers, cs_n in (("A", pass_a, a_x, (aa, ab), cs_1),
                                         ("A_N", pass_an, mirror(a_x), (anb, ana), cs_2)):
        b.poly(net, min(x - 0.15, pass_.left), BAR[0], max(x + 0.15, pass_.right), BAR[1])
        rise(net, pass_, BAR[1])
        b.gate_contact(net, x, T1)
        b.metal1(net, x - 0.155, T1 - 0.15, x + 0.155, T1 + 0.15, pin=True)
        b.via1(net, x, A_TRACK)
        b.poly(net, fingers[0].left, BAR[0], fingers[1].right, BAR[1])
        for g_ in fingers:
            rise(net, g_, BAR[1])
        b.gate_contact(net, cs_n.x, T1)
        b.via1(net, cs_n.x, A_TRACK)
        wire2(net, x, A_TRACK, cs_n.x, A_TRACK)

    # B_N: each pair gate on a bar over its output node with the balancing gate beside it,
    # contacted on the balancing gates and joined in Metal1 over the VSS nodes
    for finger, spare in ((bn1, bbna), (bn2, bbnb)):
        b.poly("B_N", min(finger.left, spare.x - 0.15), BN_BAR[0],
               max(finger.right, spare.x + 0.15), BN_BAR[1])
        rise("B_N", finger, BN_BAR[0])
        b.gate_contact("B_N", spare.x, BN_Y)
        b.poly("B_N", spare.x - 0.15, BN_Y, spare.x + 0.15, BN_BAR[0])
        rise("B_N", spare, BN_Y)
    # The plate and the line are open at the centre for the B riser, whole below it.
    notch = B_RISER[0] + M1_SPACE
    notch_bottom = A_TRACK - B_RISER[1] - M1_SPACE
    for left, right in ((bbna.x, centre - notch), (centre + notch, bbnb.x)):
        b.metal1("B_N", left, BN_Y - 0.08, right, BN_Y + 0.08, pin=True)
    b.metal1("B_N", yn_1.x + BN_PLATE[2], BN_PLATE[0], y_2.x - BN_PLATE[2], notch_bottom)
    b.metal1("B_N", yn_1.x + BN_PLATE[2], notch_bottom, centre - notch, BN_PLATE[1])
    b.metal1("B_N", centre + notch, notch_bottom, y_2.x - BN_PLATE[2], BN_PLATE[1])

    # B: the pair and balancing gates up to one bar over the A contacts and the B_N bars
    for g_ in (b1, bba, bbb, b2):
        rise("B", g_, B_BAR[1])
    b.poly("B", b1.left, B_BAR[0], b2.right, B_BAR[1])
    b.gate_contact("B", centre, B_PIN[0])
    b.poly("B", bba.left, B_PIN[0] - 0.15, bbb.right, B_BAR[1])
    b.metal1("B", centre - B_PIN[1], B_PIN[0] - 0.15, centre + B_PIN[1], B_PIN[0] + 0.15, pin=True)
    # The router reaches B only from above, so B runs down the centre to a via at the A
    # track's height between the A and A_N segments, with Metal2 enough for M2.d for a Via2
    # to land on. There it lies on the mirror axis, under the VDD track, and couples to A and
    # A_N alike and to neither output.
    b.metal1("B", centre - B_RISER[0], A_TRACK - B_RISER[1], centre + B_RISER[0],
             B_PIN[0] - 0.15)
    b.via1("B", centre, A_TRACK)
    b.metal2("B", centre - B_PAD, A_TRACK - 0.10, centre + B_PAD, A_TRACK + 0.10)
    # B_N: a twin pad on either side, on vias to the plate, for B_N's capacitance equal to B's
    for side in (-1, 1):
        inner = centre + side * (B_PAD + M2_SPACE)
        outer = inner + side * 2 * BN_PAD
        x = round((inner + outer) / 2, 4)
        b.via1("B_N", x, A_TRACK)
        b.metal2("B_N", min(inner, outer), A_TRACK - 0.10, max(inner, outer), A_TRACK + 0.10)

    # Y and Y_N: each output node and its load node up to its track
    p_y, p_yn = node(LOAD, 0), node(LOAD, 2)
    for net, outputs, track, p in (("Y", (y_1, y_2), Y_TRACK, p_y),
                                   ("Y_N", (yn_1, yn_2), YN_TRACK, p_yn)):
        for n_ in outputs:
            b.metal1(net, n_.x - 0.08, n_.bottom, n_.x + 0.08, track)
            b.via1(net, n_.x, track)
        b.metal1(net, p.x - 0.08, min(p.bottom, track), p.x + 0.08, max(p.top, track))
        b.via1(net, p.x, track)
    wire2("Y", p_y.x, Y_TRACK, y_2.x, Y_TRACK)
    wire2("Y_N", p_yn.x, YN_TRACK, yn_2.x, YN_TRACK)
    # pins: mirrored stubs on the inner output nodes
    b.metal1("Y", y_2.x - 0.08, 1.60, y_2.x + 0.43, 1.76, pin=True)
    b.metal1("Y_N", yn_1.x - 0.43, 1.60, yn_1.x + 0.08, 1.76, pin=True)

    # VDD: a track between the A track and Y over both A segments and the B pad alike, and
    # one over Y_N on vias to the rail
    for x in (centre - VDD_FEED, centre + VDD_FEED):
        b.metal1("VDD", x - 0.08, VDD_TRACK, x + 0.08, fr.ROW_HEIGHT)
        b.via1("VDD", x, VDD_TRACK)
    wire2("VDD", a_x, VDD_TRACK, mirror(a_x), VDD_TRACK)
    for x in (SHIELD[0] + 0.145, SHIELD[1] - 0.145):
        b.via1("VDD", x, VDD_TOP)
    wire2("VDD", SHIELD[0] + 0.045, VDD_TOP, SHIELD[1] - 0.045, VDD_TOP)

    # VBP: bar under both load gates, led left to its pin's contact
    load_2 = gate(LOAD, 1)
    b.poly("VBP", VBP_X - 0.15, VBP_BAR[0], load_2.right, VBP_BAR[1])
    b.gate_contact("VBP", VBP_X, T3)
    b.metal1("VBP", VBP_X - 0.155, T3 - 0.15, VBP_X + 0.155, T3 + 0.15, pin=True)
    # The SG track covers the pin, so VBP gets a via at the Y track's height, left of Y, for
    # the router to land a Via2 on.
    b.via1("VBP", VBP_X, Y_TRACK)
    b.metal2("VBP", VBP_X - 0.64, Y_TRACK - 0.10, VBP_X + 0.145, Y_TRACK + 0.10)

    # balancing devices' VSS nodes down to the rail
    for n_ in balancing.nodes:
        b.metal1("VSS", n_.x - 0.08, 0.0, n_.x + 0.08, n_.top)

    # CS over the band and on to the A_N pin, so that it passes A, A_N, Y and Y_N alike. Its
    # vias sit under the nodes' contacts, away from the N1 and N2 track.
    for n_ in (cs, cs_1, cs_2):
        b.via1("CS", n_.x, CS_TRACK)
        b.metal1("CS", n_.x - 0.145, CS_TRACK, n_.x + 0.145, n_.bottom + 0.30)
    wire2("CS", cs.x, CS_TRACK, mirror(a_x), CS_TRACK)

    # N1 and N2 over the band
    for net, ends in (("N1", (n1_a, n1_b)), ("N2", (n2_a, n2_b))):
        for n_ in ends:
            b.via1(net, n_.x, N_TRACK)
        wire2(net, ends[0].x, N_TRACK, ends[1].x, N_TRACK)
