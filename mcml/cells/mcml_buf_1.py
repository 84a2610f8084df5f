# ----------------------------------------------------------------------------------------------
# mcml_buf_1.py  layout generator of the MCML buffer, drive 1
# ----------------------------------------------------------------------------------------------
from .. import frame as fr

SITES = 27

T1, T2, T3 = 1.68, 2.10, 2.52
SLEEP_VIA = 0.78             # Via1 of the SLEEP_N nodes, 0.32 um under the CS track

PINS = fr.logic_pins(("A", "A_N"))

STRINGS = [
    ("nmos",  0.72, "SGB XMIN VSS XMPD SG"),
    ("nmos",  6.24, "VSS XMF1 (FT1) XMT1 CS XMT2 (FT2) XMF2 VSS"),
    ("nmos",  9.13, "SLEEP_N XMGA SG XMGAN SLEEP_N", 0.93),
    ("nmos", 11.04, "Y XMAN CS XMA Y_N"),
    ("pmos",  0.72, "SGB XMIP VDD XMK SG"),
    ("pmos", 10.40, "VDD XML1 Y"),
    ("pmos", 12.06, "Y_N XML2 VDD"),
]
RESTORER, TAIL, PASS, PAIR, RESTORER_P, LOAD, LOAD_N = range(7)


def draw(builder):
    b = builder
    b.frame(SITES)
    node, gate = b.node, b.gate
    rail_top, rail_bottom = fr.RAIL_HALF, fr.ROW_HEIGHT - fr.RAIL_HALF

    # rails
    for s, i in ((RESTORER, 1), (TAIL, 0), (TAIL, 4)):
        n = node(s, i)
        b.metal1("VSS", n.x - 0.08, 0.0, n.x + 0.08, n.top)
    for s, i in ((RESTORER_P, 1), (LOAD, 0), (LOAD_N, 1)):
        n = node(s, i)
        b.metal1("VDD", n.x - 0.08, n.bottom, n.x + 0.08, fr.ROW_HEIGHT)

    # SGB: inverter output to keeper gate
    n, p = node(RESTORER, 0), node(RESTORER_P, 0)
    b.metal1("SGB", n.x - 0.08, n.bottom, n.x + 0.08, p.top)
    keeper = gate(RESTORER_P, 1)
    b.poly("SGB", keeper.left, T3, keeper.right, keeper.bottom - 0.18)
    b.gate_contact("SGB", keeper.x, T3)
    b.metal1("SGB", n.x - 0.08, T3 - 0.08, keeper.x, T3 + 0.08)

    # SG: restorer, footers and pass gates on T1
    inverter = gate(RESTORER, 0)
    b.poly("SG", inverter.left, inverter.top, inverter.right, T1)
    b.gate_contact("SG", inverter.x + 0.175, T1)
    footer_1, footer_2 = gate(TAIL, 0), gate(TAIL, 3)
    b.poly("SG", footer_1.left, footer_1.top, footer_1.right, T1)
    b.gate_contact("SG", footer_1.x - 0.135, T1)
    b.poly("SG", footer_2.left, footer_2.top, footer_2.right, T1)
    b.gate_contact("SG", footer_2.x + 0.135, T1)
    pass_sg = node(PASS, 1)
    b.metal1("SG", inverter.x + 0.175, T1 - 0.08, pass_sg.x + 0.08, T1 + 0.08)
    for s, i in ((RESTORER, 2), (PASS, 1)):
        n = node(s, i)
        b.metal1("SG", n.x - 0.08, n.bottom, n.x + 0.08, T1 + 0.08)
    inv_p = gate(RESTORER_P, 0)
    b.poly("SG", 1.93, T2, 2.07, inv_p.bottom - 0.18 + 0.01)
    b.gate_contact("SG", 2.0, T2)
    b.metal1("SG", 1.92, T1, 2.08, T2)
    keeper_sg = node(RESTORER_P, 2)
    b.metal1("SG", keeper_sg.x - 0.08, T1 - 0.08, keeper_sg.x + 0.08, keeper_sg.top)

    # VBN: pull-down and the two tail halves on T2
    pull_down = gate(RESTORER, 1)
    b.poly("VBN", 4.40, pull_down.top, 4.70, T2)
    b.gate_contact("VBN", 4.55, T2)
    tail_1, tail_2 = gate(TAIL, 1), gate(TAIL, 2)
    b.poly("VBN", tail_1.left, tail_1.top + 0.07, tail_2.right, tail_1.top + 0.25)
    cs = node(TAIL, 2)
    b.poly("VBN", cs.x - 0.07, tail_1.top + 0.07, cs.x + 0.07, T2)
    b.gate_contact("VBN", cs.x, T2)
    b.metal1("VBN", 4.55, T2 - 0.08, cs.x, T2 + 0.08, pin=True)

    # CS: tail to pair over Metal2
    pair_cs = node(PAIR, 1)
    b.via1("CS", cs.x, 1.30)
    b.via1("CS", pair_cs.x, 1.30)
    b.metal2("CS", cs.x, 1.20, pair_cs.x, 1.40)

    # SLEEP_N: both pass-gate drains, joined over Metal2 below the CS track, because the SG
    # node's contacts between them reach down to the band's foot
    left, right = node(PASS, 0), node(PASS, 2)
    for n in (left, right):
        b.metal1("SLEEP_N", n.x - 0.08, n.bottom, n.x + 0.08, n.top, pin=True)
        b.metal1("SLEEP_N", n.x - 0.145, SLEEP_VIA - 0.105, n.x + 0.145, SLEEP_VIA + 0.105)
        b.via1("SLEEP_N", n.x, SLEEP_VIA)
    b.metal2("SLEEP_N", left.x - 0.10, SLEEP_VIA - 0.10, right.x + 0.10, SLEEP_VIA + 0.10)

    # A_N: low poly bridge from the pass gate to the pair
    pass_an, pair_an = gate(PASS, 1), gate(PAIR, 0)
    low = pair_an.top + 0.07
    b.poly("A_N", pass_an.left, pass_an.top, pass_an.right, low + 0.15)
    b.poly("A_N", pass_an.left, low, pair_an.right, low + 0.15)
    b.gate_contact("A_N", pass_sg.x + 0.50, T1)
    b.metal1("A_N", pass_sg.x + 0.35, T1 - 0.15, pass_sg.x + 0.65, T1 + 0.15, pin=True)

    # A: high poly bridge over the A_N bridge
    pass_a, pair_a = gate(PASS, 0), gate(PAIR, 1)
    high = 2.01
    b.poly("A", pass_a.left, pass_a.top, pass_a.right, high + 0.13)
    b.poly("A", pair_a.left, pair_a.top, pair_a.right, high + 0.13)
    b.poly("A", pass_a.left, high, pair_a.right, high + 0.13)
    b.poly("A", pass_sg.x - 0.07, high, pass_sg.x + 0.07, T3)
    b.gate_contact("A", pass_sg.x, T3)
    b.metal1("A", pass_sg.x - 0.15, T3 - 0.15, pass_sg.x + 0.15, T3 + 0.15, pin=True)

    # Y and Y_N: pair drains to loads
    for net, s, i, s_p, i_p in (("Y", PAIR, 0, LOAD, 1), ("Y_N", PAIR, 2, LOAD_N, 0)):
        n, p = node(s, i), node(s_p, i_p)
        b.metal1(net, n.x - 0.08, n.bottom, n.x + 0.08, p.top, pin=True)

    # VBP: bridge under both loads
    load_1, load_2 = gate(LOAD, 0), gate(LOAD_N, 0)
    bar = load_1.bottom - 0.18
    b.poly("VBP", load_1.left, bar - 0.15, load_2.right, bar)
    b.gate_contact("VBP", pair_cs.x, 2.55)
    b.metal1("VBP", pair_cs.x - 0.15, 2.40, pair_cs.x + 0.15, 2.70, pin=True)
