# ----------------------------------------------------------------------------------------------
# mcml_bias.py  layout generator of the first MCML bias cell
# ----------------------------------------------------------------------------------------------
from .. import frame as fr

SITES = 16

T1, T2, T3 = 1.68, 2.10, 2.52

PINS = {
    "IREF":    ("input",  "signal"),
    "SLEEP_N": ("input",  "signal"),
    "VBN":     ("output", "signal"),
    "VBP":     ("output", "signal"),
    "VDD":     ("inout",  "power"),
    "VSS":     ("inout",  "ground"),
}

STRINGS = [
    ("nmos", 0.72, "VSS XMR1 (FR1) XMD1 IREF XMD2 (FR2) XMR2 VSS"),
    ("nmos", 3.81, "IREF XMSW VBN XMCL VSS XMIN SLB"),
    ("nmos", 6.24, "VBP XMTL VSS"),
    ("pmos", 4.92, "VDD XMIP SLB"),
]
REFERENCE, SWITCH, TIE, INVERTER_P = range(4)


def draw(builder):
    b = builder
    b.frame(SITES)
    node, gate = b.node, b.gate

    # rails
    for s, i in ((REFERENCE, 0), (REFERENCE, 4), (SWITCH, 2), (TIE, 1)):
        n = node(s, i)
        b.metal1("VSS", n.x - 0.08, 0.0, n.x + 0.08, n.top)
    n = node(INVERTER_P, 0)
    b.metal1("VDD", n.x - 0.08, n.bottom, n.x + 0.08, fr.ROW_HEIGHT)

    # IREF: diode gates joined under their pad, drain column to it
    diode_1, diode_2 = gate(REFERENCE, 1), gate(REFERENCE, 2)
    iref = node(REFERENCE, 2)
    b.poly("IREF", diode_1.left, diode_1.top + 0.07, diode_2.right, diode_1.top + 0.25)
    b.poly("IREF", iref.x - 0.07, diode_1.top + 0.07, iref.x + 0.07, T2)
    b.gate_contact("IREF", iref.x, T2)
    b.metal1("IREF", iref.x - 0.08, iref.bottom, iref.x + 0.08, T2, pin=True)

    # IREF to the VBN switch over Metal2
    switch_in = node(SWITCH, 0)
    b.via1("IREF", iref.x, 1.00)
    b.via1("IREF", switch_in.x, 1.00)
    b.metal2("IREF", iref.x, 0.90, switch_in.x, 1.10)
    b.metal1("IREF", switch_in.x - 0.08, switch_in.bottom, switch_in.x + 0.08, 1.00)

    # SLEEP_N: footers, switch, inverter; hops over the IREF column on T3
    footer_1, footer_2 = gate(REFERENCE, 0), gate(REFERENCE, 3)
    b.poly("SLEEP_N", footer_1.left, footer_1.top, footer_1.right, T1)
    b.gate_contact("SLEEP_N", footer_1.x - 0.135, T1)
    b.poly("SLEEP_N", footer_2.left, footer_2.top, footer_2.right, T1)
    b.gate_contact("SLEEP_N", footer_2.x + 0.135, T1)
    b.metal1("SLEEP_N", footer_1.x - 0.215, T1, footer_1.x - 0.055, T3 + 0.08)
    b.metal1("SLEEP_N", footer_1.x - 0.215, T3 - 0.08, footer_2.x + 0.215, T3 + 0.08)
    b.metal1("SLEEP_N", footer_2.x + 0.055, T1, footer_2.x + 0.215, T3 + 0.08)
    switch, inverter_n = gate(SWITCH, 0), gate(SWITCH, 2)
    b.poly("SLEEP_N", switch.left, switch.top, switch.right, T1)
    b.gate_contact("SLEEP_N", switch.x, T1)
    inverter_p = gate(INVERTER_P, 0)
    b.poly("SLEEP_N", inverter_n.left, inverter_n.top, inverter_n.right,
           inverter_p.bottom - 0.17)
    b.gate_contact("SLEEP_N", inverter_n.x - 0.16, T1)
    b.metal1("SLEEP_N", footer_2.x + 0.135, T1 - 0.08, inverter_n.x - 0.16, T1 + 0.08, pin=True)

    # SLB: inverter output to the VBN clamp
    slb, slb_p = node(SWITCH, 3), node(INVERTER_P, 1)
    b.metal1("SLB", slb.x - 0.08, slb.bottom, slb.x + 0.08, slb_p.top)
    clamp = gate(SWITCH, 1)
    b.poly("SLB", clamp.left, clamp.top, clamp.right, T2)
    b.gate_contact("SLB", clamp.x - 0.10, T2)
    b.metal1("SLB", clamp.x - 0.10, T2 - 0.08, slb.x, T2 + 0.08)

    # VBN: switch output
    vbn = node(SWITCH, 1)
    b.metal1("VBN", vbn.x - 0.08, vbn.bottom, vbn.x + 0.08, 1.30, pin=True)

    # VBP: held at VSS by a device whose gate is on VDD
    vbp, tie = node(TIE, 0), gate(TIE, 0)
    b.metal1("VBP", vbp.x - 0.08, vbp.bottom, vbp.x + 0.08, 1.30, pin=True)
    b.poly("VDD", tie.left, tie.top, tie.right, T2)
    b.gate_contact("VDD", tie.x, T2)
    b.metal1("VDD", tie.x - 0.08, T2, tie.x + 0.08, fr.ROW_HEIGHT)
