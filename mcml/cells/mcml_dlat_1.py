# ----------------------------------------------------------------------------------------------
# mcml_dlat_1.py  device placement of the MCML D latch, drive 1
# ----------------------------------------------------------------------------------------------
# The data, hold and clock devices share one string that mirrors about its central CS node, so
# that D and D_N and Q and Q_N carry the same devices on either side; draw() checks the mirror.
# CLK, CLK_N, NT, NH and CS are their own images. The wiring is not drawn yet, so this
# generator is not in the library's cell list.
from .. import frame as fr

SITES = 32

PINS = {pin: ("input", "signal") for pin in ("D", "D_N", "CLK", "CLK_N")}
PINS.update({"Q": ("output", "signal"), "Q_N": ("output", "signal")})
PINS.update({pin: ("input", "signal") for pin in ("VBN", "VBP", "SLEEP_N")})
PINS.update({"VDD": ("inout", "power"), "VSS": ("inout", "ground")})

# strings 0.51 um apart from contact to contact, the least for Activ 0.21 um apart
LEFT_X   = 0.70
PAIRS    = 9.14
RIGHT    = 13.73
LOADS    = 6.90
PASS_Y   = 0.93            # D_N pass gate at the D pass gate's height, a whole mirror image

STRINGS = [
    ("nmos", LEFT_X, "SGB XMIN VSS XMF1 (FT1) XMT1 CS XMT2 (FT2) XMF2 VSS XMPD SG XMGD SLEEP_N"),
    ("nmos", PAIRS,  "CS XMCNA NH XMH Q_N XMD NT XMCA CS XMCB NT XMDN Q XMHN NH XMCNB CS"),
    ("nmos", RIGHT,  "SLEEP_N XMGDN SG", PASS_Y),
    ("pmos", LEFT_X, "SGB XMIP VDD XMK SG"),
    ("pmos", LOADS,  "Q XML1 VDD XML2 Q_N"),
]
LEFT, PAIR, PASS_N, RESTORER_P, LOAD = range(5)
PARTNER  = {"D": "D_N", "D_N": "D", "Q": "Q_N", "Q_N": "Q", "CLK": "CLK", "CLK_N": "CLK_N",
            "NT": "NT", "NH": "NH", "CS": "CS"}


def check_mirror(builder):
    # pair string and pass gates about the central CS node of the pair string
    b = builder
    pair = b.strings[PAIR]
    centre = pair.nodes[len(pair.nodes) // 2].x
    pass_d, pass_dn = b.gate(LEFT, 6), b.gate(PASS_N, 0)
    sleep, sleep_n = b.node(LEFT, 7), b.node(PASS_N, 0)
    if (abs(pass_d.x + pass_dn.x - 2 * centre) > 1e-6
            or abs(sleep.x + sleep_n.x - 2 * centre) > 1e-6):
        raise fr.FrameError(f"{b.name}: the D_N pass gate at {pass_dn.x:.3f} um is not the mirror"
                            f" image of the D pass gate about the centre at {centre:.3f} um")
    images = [(n_.net, n_.x, m.net, m.x) for n_, m in zip(pair.nodes, reversed(pair.nodes))]
    images += [(g_.net, g_.left, m.net, m.right)
               for g_, m in zip(pair.gates, reversed(pair.gates))]
    for net, x, image, image_x in images:
        if abs(x + image_x - 2 * centre) > 1e-6 or PARTNER[net] != image:
            raise fr.FrameError(f"{b.name}: {net} at {x:.3f} um is not the mirror image of"
                                f" {image} at {image_x:.3f} um about the centre at"
                                f" {centre:.3f} um")
    return centre


def draw(builder):
    b = builder
    b.frame(SITES)
    check_mirror(b)
