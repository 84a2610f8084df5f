# ----------------------------------------------------------------------------------------------
# mcml_dlat_1.py  layout generator of the MCML D latch, drive 1
# ----------------------------------------------------------------------------------------------
# The hold and data pair strings each mirror about their own CS node, and the two pass gates
# mirror about the data string's CS node; draw() checks both. The strings keep the order of
# mcml_xor2_1, with the D_N pass gate where its balancing string was. Each hold device is three
# fingers, two on either side of an inner output node and the third out to an output node at the
# end of the hold string.
from .. import frame as fr

SITES = 39

T1, T2, T3 = 1.68, 2.10, 2.52

PINS = {pin: ("input", "signal") for pin in ("D", "D_N", "CLK", "CLK_N")}
PINS.update({"Q": ("output", "signal"), "Q_N": ("output", "signal")})
PINS.update({pin: ("input", "signal") for pin in ("VBN", "VBP", "SLEEP_N")})
PINS.update({"VDD": ("inout", "power"), "VSS": ("inout", "ground")})

# strings 0.51 um apart from contact to contact, the least for Activ 0.21 um apart
LEFT_X   = 0.70
HOLD_X   = 8.60            # the hold string's CS a routing-grid column right of mcml_xor2_1's
PASS_X   = 13.64
DATA_X   = 14.72
RIGHT    = 17.33
LOADS    = 6.90            # Q node of the loads
PASS_Y   = 0.93            # both pass gates at one height, whole mirror images

STRINGS = [
    ("nmos", LEFT_X, "SGB XMIN VSS XMF1 (FT1) XMT1 CS XMT2 (FT2) XMF2 VSS XMPD SG"),
    ("nmos", HOLD_X, "Q XMHNC NH XMHNA Q XMHNB NH XMCNB CS XMCNA NH XMHA Q_N XMHB NH XMHC Q_N"),
    ("nmos", PASS_X, "SG XMGDN SLEEP_N", PASS_Y),
    ("nmos", DATA_X, "Q XMDN NT XMCA CS XMCB NT XMD Q_N"),
    ("nmos", RIGHT,  "SLEEP_N XMGD SG", PASS_Y),
    ("pmos", LEFT_X, "SGB XMIP VDD XMK SG"),
    ("pmos", LOADS,  "Q XML1 VDD XML2 Q_N"),
]
LEFT, HOLD, PASS_DN, DATA, PASS_D, RESTORER_P, LOAD = range(7)
PARTNER  = {"D": "D_N", "D_N": "D", "Q": "Q_N", "Q_N": "Q", "CLK": "CLK", "CLK_N": "CLK_N",
            "NT": "NT", "NH": "NH", "CS": "CS", "SG": "SG", "SLEEP_N": "SLEEP_N"}

# Metal2 tracks, horizontal
CS_TRACK      = 0.51       # over the band: CS, as low as its vias let it
N_TRACK       = 1.03       # over the band: NH and NT
PAD_TRACK     = 1.52       # Via1 pads of the D, D_N, CLK and CLK_N pins
VDD_TRACK     = 1.93       # VDD under Q, for Q's capacitance equal to Q_N's
Q_TRACK       = 2.34       # Q and Q_N on either side of SG
SG_TRACK      = 2.75
QN_TRACK      = 3.16

BAR           = (1.45, 1.60)   # poly joining a gate group, 0.07 above the n Activ
HOLD_CONTACT  = (0.25, 2.10)   # hold gate contacts: inwards of the gate centre, height
CLOCK_PAD     = 0.37           # half length of each clock Metal2 pad, for M2.d
DATA_PAD      = (0.145, 0.64)  # D Metal2 pad from its via: outwards, inwards, for M2.d
PASS_PAD      = 0.695          # D contact outwards of its pass gate, clear of SG and SLEEP_N
DN_REACH      = 0.105          # D_N pin widened leftwards onto a routing-grid column
SG_LOW        = (0.46, 0.62)   # Metal1 joining the SG riser to the pull-down's SG node
VBP_BAR       = (2.32, 2.47)   # poly joining the load gates, 0.18 under their Activ
VBP_X         = 6.24           # VBP pin contact, left of the loads
SLEEP_BAR     = (3.43, 3.56)   # poly joining the pass gates' SLEEP_N nodes, 0.07 under the tie
SLEEP_Y       = 3.00           # their contacts, over the Metal2 tracks
VDD_END       = 8.50           # end of the VDD stub, clear of the CLK_N pad
SG_JOG        = 15.63          # SG down from its track to the Q track's height, right of Q
SG_VIA_Y      = 2.95           # SG riser's via, clear of the keeper's gate contact
SLEEP_PLATE   = (-0.25, 0.18)  # D_N pass gate's SLEEP_N node widened, clear of SG
SLEEP_RISER   = 0.10           # D pass gate's SLEEP_N riser, right of its node


def mirror_about(centre, x):
    return round(2 * centre - x, 4)


def check_mirror(builder):
    # each pair string about its own CS node, the pass gates about the data string's
    b = builder
    for index in (HOLD, DATA):
        string = b.strings[index]
        centre = string.nodes[len(string.nodes) // 2].x
        images = [(n_.net, n_.x, m.net, m.x)
                  for n_, m in zip(string.nodes, reversed(string.nodes))]
        images += [(g_.net, g_.left, m.net, m.right)
                   for g_, m in zip(string.gates, reversed(string.gates))]
        for net, x, image, image_x in images:
            if abs(x + image_x - 2 * centre) > 1e-6 or PARTNER[net] != image:
                raise fr.FrameError(f"{b.name}: {net} at {x:.3f} um is not the mirror image of"
                                    f" {image} at {image_x:.3f} um about the centre at"
                                    f" {centre:.3f} um")

    data = b.strings[DATA]
    centre = data.nodes[len(data.nodes) // 2].x
    pass_dn, pass_d = b.strings[PASS_DN], b.strings[PASS_D]
    pairs = [(pass_dn.gates[0].left, pass_d.gates[0].right)]
    pairs += [(n_.x, m.x) for n_, m in zip(pass_dn.nodes, reversed(pass_d.nodes))]
    nets = [(pass_dn.gates[0].net, pass_d.gates[0].net)]
    nets += [(n_.net, m.net) for n_, m in zip(pass_dn.nodes, reversed(pass_d.nodes))]
    if (any(abs(x + image_x - 2 * centre) > 1e-6 for x, image_x in pairs)
            or any(PARTNER[net] != image for net, image in nets)):
        raise fr.FrameError(f"{b.name}: the D_N pass gate at {pass_dn.gates[0].x:.3f} um is not"
                            f" the mirror image of the D pass gate at {pass_d.gates[0].x:.3f} um"
                            f" about the centre at {centre:.3f} um")
    return centre


def draw(builder):
    b = builder
    b.frame(SITES)
    node, gate = b.node, b.gate
    centre = check_mirror(b)

    def mirror(x):
        return mirror_about(centre, x)

    def wire2(net, x0, y0, x1, y1, half=0.10):
        b.metal2(net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                 max(y0, y1) + half)

    def rise(net, g, top):
        # gate poly from its Activ up to a bar
        b.poly(net, g.left, g.top, g.right, top)

    # ------------------------------------------------------------------------------------------
    # left string: restorer, footers, tails and pull-down
    # ------------------------------------------------------------------------------------------
    inverter, footer_1, tail_1 = gate(LEFT, 0), gate(LEFT, 1), gate(LEFT, 2)
    tail_2, footer_2, pull_down = gate(LEFT, 3), gate(LEFT, 4), gate(LEFT, 5)
    sgb, vss_1, cs = node(LEFT, 0), node(LEFT, 1), node(LEFT, 3)
    vss_2, sg_1 = node(LEFT, 5), node(LEFT, 6)

    # rails
    for n_ in (vss_1, vss_2):
        b.metal1("VSS", n_.x - 0.08, 0.0, n_.x + 0.08, n_.top)
    for n_ in (node(RESTORER_P, 1), node(LOAD, 1)):
        b.metal1("VDD", n_.x - 0.08, n_.bottom, n_.x + 0.08, fr.ROW_HEIGHT)

    # SG: inverter and first footer on one bar over their VSS node, the second footer on its
    # own contact, joined on T1; a riser from the pull-down's SG node up to the keeper and the
    # SG track, which takes SG to both pass gates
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
    # pair strings and pass gates
    # ------------------------------------------------------------------------------------------
    hold, data = b.strings[HOLD], b.strings[DATA]
    end_qn, outer_qn, hold_qn, clkn_b, clkn_a, hold_q, outer_q, end_q = hold.gates
    data_dn, clk_a, clk_b, data_d = data.gates
    q_0, nh_outer_a, q_1, nh_a, cs_1, nh_b, qn_1, nh_outer_b, qn_0 = hold.nodes
    q_2, nt_a, cs_2, nt_b, qn_2 = data.nodes
    pass_dn, pass_d = gate(PASS_DN, 0), gate(PASS_D, 0)
    sg_2, sleep = node(PASS_DN, 0), node(PASS_DN, 1)
    sleep_n, sg_3 = node(PASS_D, 0), node(PASS_D, 1)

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

    # SG: on its track beside Q and Q_N, down at the D_N pass gate's node, then down to the Q
    # track's height past the end of Q and on to the D pass gate's node
    b.metal1("SG", sg_2.x - 0.08, sg_2.bottom, sg_2.x + 0.08, SG_TRACK)
    b.via1("SG", sg_2.x, SG_TRACK)
    b.metal1("SG", sg_3.x - 0.08, sg_3.bottom, sg_3.x + 0.08, Q_TRACK)
    b.via1("SG", sg_3.x, Q_TRACK)
    wire2("SG", riser, SG_TRACK, SG_JOG, SG_TRACK)
    wire2("SG", SG_JOG, Q_TRACK, SG_JOG, SG_TRACK)
    wire2("SG", SG_JOG, Q_TRACK, sg_3.x, Q_TRACK)

    # D and D_N: the pass gate and the pair gate on one bar out to the pin's contact, with a
    # Via1 and Metal2 pad on the pin for the router
    d_x = round(pass_d.x + PASS_PAD, 4)
    for net, pass_, x, finger, side, reach in (("D", pass_d, d_x, data_d, 1, 0.0),
                                               ("D_N", pass_dn, mirror(d_x), data_dn, -1,
                                                DN_REACH)):
        b.poly(net, min(x - 0.15, finger.left), BAR[0], max(x + 0.15, finger.right), BAR[1])
        rise(net, pass_, BAR[1])
        rise(net, finger, BAR[1])
        b.gate_contact(net, x, T1)
        b.metal1(net, x - 0.155 - reach, T1 - 0.15, x + 0.155, T1 + 0.15, pin=True)
        b.via1(net, x, PAD_TRACK)
        b.metal2(net, x - side * DATA_PAD[1], PAD_TRACK - 0.10, x + side * DATA_PAD[0],
                 PAD_TRACK + 0.10)

    # CLK and CLK_N: the two fingers on a bar over their CS node, the pin's contact there
    for net, fingers, cs_n in (("CLK_N", (clkn_b, clkn_a), cs_1), ("CLK", (clk_a, clk_b), cs_2)):
        b.poly(net, fingers[0].left, BAR[0], fingers[1].right, BAR[1])
        for g_ in fingers:
            rise(net, g_, BAR[1])
        b.gate_contact(net, cs_n.x, T1)
        b.metal1(net, cs_n.x - 0.155, T1 - 0.15, cs_n.x + 0.155, T1 + 0.15, pin=True)
        b.via1(net, cs_n.x, PAD_TRACK)
        b.metal2(net, cs_n.x - CLOCK_PAD, PAD_TRACK - 0.10, cs_n.x + CLOCK_PAD,
                 PAD_TRACK + 0.10)

    # Q and Q_N: each output node and its load node up to its track
    p_q, p_qn = node(LOAD, 0), node(LOAD, 2)
    for net, outputs, track, p in (("Q", (q_0, q_1, q_2), Q_TRACK, p_q),
                                   ("Q_N", (qn_0, qn_1, qn_2), QN_TRACK, p_qn)):
        for n_ in outputs:
            b.metal1(net, n_.x - 0.08, n_.bottom, n_.x + 0.08, track)
            b.via1(net, n_.x, track)
        b.metal1(net, p.x - 0.08, min(p.bottom, track), p.x + 0.08, max(p.top, track))
        b.via1(net, p.x, track)
    wire2("Q", p_q.x, Q_TRACK, q_2.x, Q_TRACK)
    wire2("Q_N", p_qn.x, QN_TRACK, qn_2.x, QN_TRACK)
    # pins: mirrored stubs on the inner output nodes
    b.metal1("Q", q_2.x - 0.08, 1.60, q_2.x + 0.43, 1.76, pin=True)
    b.metal1("Q_N", qn_1.x - 0.43, 1.60, qn_1.x + 0.08, 1.76, pin=True)

    # hold gates: the three fingers of each device on a bar over their output nodes, the inner
    # finger up to a contact inwards of it, clear of the output riser, and on to the track
    for net, end, outer, finger, side, track in (("Q_N", end_qn, outer_qn, hold_qn, 1, QN_TRACK),
                                                 ("Q", end_q, outer_q, hold_q, -1, Q_TRACK)):
        b.poly(net, min(end.left, finger.left), BAR[0], max(end.right, finger.right), BAR[1])
        for g_ in (end, outer, finger):
            rise(net, g_, BAR[1])
        x = round(finger.x + side * HOLD_CONTACT[0], 4)
        y = HOLD_CONTACT[1]
        b.poly(net, finger.left, finger.top, finger.right, y + 0.15)
        b.poly(net, min(finger.left, x - 0.15), y - 0.15, max(finger.right, x + 0.15), y + 0.15)
        b.gate_contact(net, x, y)
        b.metal1(net, x - 0.08, y, x + 0.08, track)
        b.via1(net, x, track)

    # VDD: a stub under Q from the loads' VDD node, left of the CLK_N pad
    p_vdd = node(LOAD, 1)
    b.metal1("VDD", p_vdd.x - 0.08, VDD_TRACK, p_vdd.x + 0.08, p_vdd.bottom)
    b.via1("VDD", p_vdd.x, VDD_TRACK)
    wire2("VDD", p_vdd.x, VDD_TRACK, VDD_END, VDD_TRACK)

    # VBP: bar under both load gates, led left to its pin's contact
    load_2 = gate(LOAD, 1)
    b.poly("VBP", VBP_X - 0.15, VBP_BAR[0], load_2.right, VBP_BAR[1])
    b.gate_contact("VBP", VBP_X, T3)
    b.metal1("VBP", VBP_X - 0.155, T3 - 0.15, VBP_X + 0.155, T3 + 0.15, pin=True)
    # The SG track covers the pin, so VBP gets a via at the Q track's height, left of Q, for
    # the router to land a Via2 on.
    b.via1("VBP", VBP_X, Q_TRACK)
    b.metal2("VBP", VBP_X - 0.64, Q_TRACK - 0.10, VBP_X + 0.145, Q_TRACK + 0.10)

    # CS over the band and on to the D pin, as in mcml_xor2_1. Its vias sit under the nodes'
    # contacts, away from the NH and NT track.
    for n_ in (cs, cs_1, cs_2):
        b.via1("CS", n_.x, CS_TRACK)
        b.metal1("CS", n_.x - 0.145, CS_TRACK, n_.x + 0.145, n_.bottom + 0.30)
    wire2("CS", cs.x, CS_TRACK, d_x, CS_TRACK)

    # NH and NT over the band
    for net, ends in (("NH", (nh_outer_a, nh_a, nh_b, nh_outer_b)), ("NT", (nt_a, nt_b))):
        for n_ in ends:
            b.via1(net, n_.x, N_TRACK)
        wire2(net, ends[0].x, N_TRACK, ends[-1].x, N_TRACK)
