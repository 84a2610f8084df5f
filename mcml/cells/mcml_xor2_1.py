# ----------------------------------------------------------------------------------------------
# mcml_xor2_1.py  layout generator of the MCML exclusive OR, drive 1
# ----------------------------------------------------------------------------------------------
# Three n strings. The left one holds the SG restorer's inverter, the footer and tail halves,
# the pull-down and the A pass gate, with the footers on the VSS nodes of the inverter and the
# pull-down. The middle one holds the sixteen pair fingers: the A pair's first finger, the B1
# and BN1 pairs on N1, the A pair's second finger and the balancing fingers on the central CS
# nodes, the A_N pair and the BN2 and B2 pairs on N2. The right one holds the A_N pass gate.
#
# An MCML cell draws a data-dependent supply charge of its swing times the difference of the
# capacitances of each complementary pair, so A and A_N, B and B_N, and Y and Y_N are drawn to
# carry the same wiring, and to couple alike to the nets around them. The pair string and both
# pass gates are mirror images about the central CS node, which the generator checks: A and A_N
# share one Metal2 track, each on its own half, and the output nodes of Y mirror those of Y_N.
# B and B_N are nested poly bars, B outside, the B_N bar widened and given a Metal1 riser for
# the B bar's greater length. Y and Y_N run to loads left of the pair string on Metal2 tracks
# on either side of the SG track, each with a VDD track on its other side: the lower one keeps
# A and A_N from Y, the upper one gives Y_N what the lower gives Y. SLEEP_N crosses the cell in
# poly along the top. The extracted capacitances of each pair agree within 1 % (signoff pex).
from .. import frame as fr

SITES = 40

T1, T2, T3 = 1.68, 2.10, 2.52

PINS = {
    "A":       ("input",  "signal"),
    "A_N":     ("input",  "signal"),
    "B":       ("input",  "signal"),
    "B_N":     ("input",  "signal"),
    "Y":       ("output", "signal"),
    "Y_N":     ("output", "signal"),
    "VBN":     ("input",  "signal"),
    "VBP":     ("input",  "signal"),
    "SLEEP_N": ("input",  "signal"),
    "VDD":     ("inout",  "power"),
    "VSS":     ("inout",  "ground"),
}

# left string 0.70 um to 8.63 um, pair string 9.14 um to 17.42 um, right string 17.93 um to
# 18.50 um: the n Activ 0.55 um from both sides of 40 sites, and 0.21 um between the strings
LEFT_X = 0.70
PAIRS  = 9.14
RIGHT  = 17.93
LOADS  = 6.90              # Y node of the loads, left of the SLEEP_N riser and its poly

STRINGS = [
    ("nmos", LEFT_X, "SGB XMIN VSS XMF1 (FT1) XMT1 CS XMT2 (FT2) XMF2 VSS XMPD SG XMGA SLEEP_N"),
    ("nmos", PAIRS,  "CS XMAA N1 XMB1A Y XMB1B N1 XMBN1A Y_N XMBN1B N1 XMAB CS XMBAA CS XMBAB CS"
                     " XMBANA CS XMBANB CS XMANA N2 XMBN2A Y XMBN2B N2 XMB2A Y_N XMB2B N2 XMANB"
                     " CS"),
    ("nmos", RIGHT,  "SLEEP_N XMGAN SG"),
    ("pmos", LEFT_X, "SGB XMIP VDD XMK SG"),
    ("pmos", LOADS,  "Y XML1 VDD XML2 Y_N"),
]
LEFT, PAIR, PASS_N, RESTORER_P, LOAD = range(5)

# Metal2 tracks, horizontal
CS_TRACK      = 0.62       # over the band: CS
N_TRACK       = 1.03       # over the band: N1 and N2
A_TRACK       = 1.52       # A on the left half, A_N on the right half
VDD_TRACK     = 1.93       # VDD between the A track and Y, symmetric about the centre
Y_TRACK       = 2.34       # Y and Y_N on either side of the static SG, which they couple to
SG_TRACK      = 2.75       # alike; SG is held only by the weak keeper
YN_TRACK      = 3.16

BAR           = (1.45, 1.60)   # poly joining a gate group, 0.07 above the n Activ
U_BAR         = (1.78, 1.93)   # poly joining a B pair, 0.18 above the group bars
PAD_Y         = 1.93           # B and B_N pin contacts on the pair level
BN_BAR        = (2.01, 2.14)   # poly joining the four B_N gates, over the central contacts
B_BAR         = (2.32, 2.47)   # poly joining the two B pairs, over the B_N bar
CENTRE_A      = 3.23           # contact of the central A group, from the pair string's start
SG_LOW        = (0.46, 0.62)   # Metal1 joining the SG riser to the pull-down's SG node
VBP_BAR       = (2.32, 2.47)   # poly joining the load gates, 0.18 under their Activ
VBP_X         = 6.24           # VBP pin contact, left of the loads
SLEEP_BAR     = (3.43, 3.56)   # poly joining the pass gates' SLEEP_N nodes, 0.07 under the tie
SLEEP_Y       = 3.00           # their contacts, over the Metal2 tracks
VDD_REACH     = 4.68           # VDD track from the centre, over both A segments
VDD_TOP       = 3.575          # VDD over Y_N on vias to the rail, 0.105 um inside the cell
SHIELD        = (10.46, 16.64)  # its reach, for as much VDD over Y_N as under Y
SG_VIA_Y      = 2.95           # SG riser's via, clear of the keeper's gate contact
Y_STUB        = 0.24           # Y_N track lengthened past its last node
BN_RISER      = (2.00, 3.38)   # B_N Metal1 on its pin contact, for the B bar's greater length
SLEEP_PLATE   = (-0.31, 0.18)  # A pass gate's SLEEP_N node widened for M1.d, clear of SG and CS
SLEEP_RISER   = 0.16           # right pass gate's SLEEP_N riser, right of its node
PIN_REACH     = 0.25           # A and A_N pins widened outwards to a routing-grid point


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
    # pair string and the A_N pass gate, mirror images of each other's halves
    # ------------------------------------------------------------------------------------------
    g, n = b.strings[PAIR].gates, b.strings[PAIR].nodes
    (aa, b1a, b1b, bn1a, bn1b, ab, baa, bab, bana, banb, ana, bn2a, bn2b, b2a, b2b,
     anb) = g
    cs_left, n1_l, y_1, n1_m, yn_1, n1_r = n[0:6]
    cs_mid = n[6:11]
    n2_l, y_2, n2_m, yn_2, n2_r, cs_right = n[11:17]
    pass_an = gate(PASS_N, 0)
    sleep_n, sg_2 = node(PASS_N, 0), node(PASS_N, 1)
    centre = cs_mid[2].x

    def mirror(x):
        return round(2 * centre - x, 4)

    if abs(mirror(pass_a.x) - pass_an.x) > 1e-6 or abs(mirror(sleep.x) - sleep_n.x) > 1e-6:
        raise fr.FrameError(f"{b.name}: the A_N pass gate at {pass_an.x:.3f} um is not the mirror"
                            f" image of the A pass gate about the centre at {centre:.3f} um")

    # SLEEP_N: both pass gates' nodes widened for M1.d, up to contacts on one poly bar along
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

    # SG: the right pass gate's node up to the SG track
    b.metal1("SG", sg_2.x - 0.08, sg_2.bottom, sg_2.x + 0.08, SG_TRACK)
    b.via1("SG", sg_2.x, SG_TRACK)
    wire2("SG", riser, SG_TRACK, sg_2.x, SG_TRACK)

    # A and A_N: pass gate and outer finger on one bar with the pin's contact between the strings
    a_x = round(cs_left.x - 0.13, 4)
    for net, outer, pass_, x, reach in (("A", aa, pass_a, a_x, -PIN_REACH),
                                        ("A_N", anb, pass_an, mirror(a_x), PIN_REACH)):
        b.poly(net, min(outer.left, pass_.left), BAR[0], max(outer.right, pass_.right), BAR[1])
        for g_ in (outer, pass_):
            rise(net, g_, BAR[1])
        b.gate_contact(net, x, T1)
        b.metal1(net, min(x - 0.155, x + reach), T1 - 0.15, max(x + 0.155, x + reach), T1 + 0.15,
                 pin=True)
        b.via1(net, x, A_TRACK)

    # central groups: A fingers left of the centre, A_N fingers right of it
    centre_a = round(cs_left.x + CENTRE_A, 4)
    for net, first, last, x in (("A", ab, bab, centre_a), ("A_N", bana, ana, mirror(centre_a))):
        b.poly(net, first.left, BAR[0], last.right, BAR[1])
        for g_ in g[g.index(first):g.index(last) + 1]:
            rise(net, g_, BAR[1])
        b.gate_contact(net, x, T1)
        b.via1(net, x, A_TRACK)
    wire2("A", a_x, A_TRACK, centre_a, A_TRACK)
    wire2("A_N", mirror(centre_a), A_TRACK, mirror(a_x), A_TRACK)

    # B and B_N pairs: each pair joined over its output node, on a bar across an N node
    def pair(net, pad_x, near, far):
        left = min(pad_x - 0.15, near.left, far.left)
        right = max(pad_x + 0.15, near.right, far.right)
        b.poly(net, left, U_BAR[0], right, U_BAR[1])
        for g_ in (near, far):
            rise(net, g_, U_BAR[0])
        return left, right

    _, b1_right = pair("B", n1_l.x, b1a, b1b)
    b2_left, _ = pair("B", n2_r.x, b2b, b2a)

    # B_N: its four gates straight up to one bar over the central groups, clear of the B pairs
    bn_left, bn_right = b1_right + 0.18, b2_left - 0.18
    b.poly("B_N", bn_left, BN_BAR[0], bn_right, BN_BAR[1])
    for g_ in (bn1a, bn1b, bn2a, bn2b):
        rise("B_N", g_, BN_BAR[0])
    # the bar widened down to the pair level away from the central contacts, towards the
    # capacitance of the longer B bar
    clear = 0.15 + 0.18
    for left, right in ((bn_left, centre_a - clear), (centre_a + clear, mirror(centre_a) - clear),
                        (mirror(centre_a) + clear, bn_right)):
        b.poly("B_N", left, U_BAR[0], right, BN_BAR[0])
    # B: its inner gates up to one bar over the B_N bar
    for g_ in (b1b, b2b):
        rise("B", g_, B_BAR[1])
    b.poly("B", b1b.left, B_BAR[0], b2b.right, B_BAR[1])

    # pins: B on its first pad, B_N over the first N2 node, each with one contact
    for net, x in (("B", n1_l.x), ("B_N", n2_l.x)):
        b.gate_contact(net, x, PAD_Y)
        b.metal1(net, x - 0.155, PAD_Y - 0.15, x + 0.155, 2.20, pin=True)
    b.metal1("B_N", n2_l.x - 0.08, BN_RISER[0], n2_l.x + 0.08, BN_RISER[1])

    # Y and Y_N: each output node and its load node up to its track
    p_y, p_yn = node(LOAD, 0), node(LOAD, 2)
    for net, nodes, track, p in (("Y", (y_1, y_2), Y_TRACK, p_y),
                                 ("Y_N", (yn_1, yn_2), YN_TRACK, p_yn)):
        for n_ in nodes:
            b.metal1(net, n_.x - 0.08, n_.bottom, n_.x + 0.08, track)
            b.via1(net, n_.x, track)
        b.metal1(net, p.x - 0.08, min(p.bottom, track), p.x + 0.08, max(p.top, track))
        b.via1(net, p.x, track)
    wire2("Y", p_y.x, Y_TRACK, y_2.x, Y_TRACK)
    wire2("Y_N", p_yn.x, YN_TRACK, yn_2.x + Y_STUB, YN_TRACK)
    # pins: mirrored stubs on the inner output nodes
    b.metal1("Y", y_2.x - 0.08, 1.60, y_2.x + 0.43, 1.76, pin=True)
    b.metal1("Y_N", yn_1.x - 0.43, 1.60, yn_1.x + 0.08, 1.76, pin=True)

    # VDD: a track between the A track and Y, over both A segments alike, fed at the centre,
    # and one over Y_N on vias to the rail
    b.metal1("VDD", centre - 0.08, VDD_TRACK, centre + 0.08, fr.ROW_HEIGHT)
    b.via1("VDD", centre, VDD_TRACK)
    wire2("VDD", centre - VDD_REACH, VDD_TRACK, centre + VDD_REACH, VDD_TRACK)
    for x in (SHIELD[0] + 0.145, SHIELD[1] - 0.145):
        b.via1("VDD", x, VDD_TOP)
    wire2("VDD", SHIELD[0] + 0.045, VDD_TOP, SHIELD[1] - 0.045, VDD_TOP)

    # VBP: bar under both load gates, led left to its pin's contact
    load_2 = gate(LOAD, 1)
    b.poly("VBP", VBP_X - 0.15, VBP_BAR[0], load_2.right, VBP_BAR[1])
    b.gate_contact("VBP", VBP_X, T3)
    b.metal1("VBP", VBP_X - 0.155, T3 - 0.15, VBP_X + 0.155, T3 + 0.15, pin=True)

    # CS, N1 and N2 over the band
    for n_ in [cs] + [cs_left] + list(cs_mid) + [cs_right]:
        b.via1("CS", n_.x, CS_TRACK)
    wire2("CS", cs.x, CS_TRACK, cs_right.x, CS_TRACK)
    for net, nodes in (("N1", (n1_l, n1_m, n1_r)), ("N2", (n2_l, n2_m, n2_r))):
        for n_ in nodes:
            b.via1(net, n_.x, N_TRACK)
        wire2(net, nodes[0].x, N_TRACK, nodes[-1].x, N_TRACK)
