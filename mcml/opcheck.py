# ----------------------------------------------------------------------------------------------
# opcheck.py  operating points of a cell against hand values
# ----------------------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bias as bench
from . import schematic
from .ngspice import CORNERS, IREF, MAX_POINTS, MODELS, ROOT, CheckError, parse, simulate

TAIL_TOL     = 0.20        # tail against IREF
SWING_TOL    = 0.25        # swing against the load's drop at the cell's tail
TARGET_TOL   = 0.15        # swing against IREF times the reference resistance
RPPD_SHEET   = 260.0       # rppd sheet resistance, Ohm per square
RPPD_HEAD    = 70.0        # rppd contact head, Ohm
FOOTER_LIMIT = 0.020       # footer drop at full gate drive
FOOTER_TOL   = 0.25        # footer drop against one footer half alone
SLEEP_LIMIT  = 200e-9      # cell current in sleep, the specification's limit
WAKE_LIMIT   = 2e-9        # wake-up of a logic cell, the specification's limit
WAKE_ERROR   = 0.15        # awake once the tail stays within 15 % of final
LEAK_TOL     = 0.25        # sleep current against the off devices run alone
DIP_TOL      = 0.25        # VBN dip against the charge taken over the capacitance
WAKE_TOL     = 0.35        # 64-cell wake-up against the hand estimate
ENTRY_SG     = 0.1         # most SG after sleep entry, far below every footer threshold
HOLD_LEAST   = 0.250       # least swing of a closed latch, the specification's least swing
WAKE_CELLS   = 64
LOOP_POINTS  = 2.0         # overshoot against the margin's, in percentage points
LOOP_SHARE   = 0.35        # and as a share of the predicted overshoot
RES_CORNERS  = ("res_typ", "res_bcs", "res_wcs")
SWING_LIMITS = (0.250, 0.400)  # the specification's swing
PLACEHOLDER  = re.compile(r"\{[^}]*\}")
BUFFER       = ROOT / "cells/mcml_buf_1/mcml_buf_1.spice"
BIAS         = ROOT / "cells/mcml_bias/mcml_bias.spice"
PENDING      = ROOT / "signoff/pending"
SMALL        = 3                             # the compensation is cut to a third of its length


# ----------------------------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------------------------
def deck(template, corner, netlists, values=None, max_points=MAX_POINTS, res="res_typ",
         mismatch=False):
    if corner not in CORNERS:
        raise CheckError(f"unknown corner '{corner}'")
    if res not in RES_CORNERS:
        raise CheckError(f"unknown resistor corner '{res}'")
    model, vdd, temp = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    text = Path(template).read_text()
    includes = "\n".join(f".include {Path(n).resolve()}" for n in netlists)
    fills = {"LIB": str(MODELS / "models/cornerMOSlv.lib"), "CORNER": model + suffix,
             "TEMP": str(temp), "RES": str(MODELS / "models/cornerRES.lib"),
             "RES_CORNER": res + suffix,
             "NETLISTS": includes, "IHALF": f"{IREF / 2:.3e}"}
    fills.update({key: value if isinstance(value, str) else f"{value:.6e}"
                  for key, value in (values or {}).items()})
    for key, value in fills.items():
        text = text.replace("{" + key + "}", value)
    text = re.sub(r"\{VDD\s*-\s*([0-9.]+)\}", lambda m: f"{vdd - float(m.group(1)):.4f}", text)
    text = text.replace("{VDD}", f"{vdd:.4f}")
    left = PLACEHOLDER.search(text)
    if left:
        raise CheckError(f"{Path(template).name}: placeholder {left.group(0)} is not filled")

    # every analysis of the deck is bounded by a count of points
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise CheckError(f"{Path(template).name} has no .control block, so its analyses"
                         " cannot be bounded")
    for i in reversed(starts):
        lines.insert(i + 1, f"stop after {max_points}")
    return "\n".join(lines) + "\n"


def run(template, corner, netlists, names, rundir, values=None, max_points=MAX_POINTS,
        res="res_typ", seed=None):
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise CheckError(f"netlist {netlist} is missing")
    text = deck(template, corner, netlists, values, max_points, res, mismatch=seed is not None)
    return parse(simulate(text, rundir, max_points, seed), names)


# ----------------------------------------------------------------------------------------------
# hand values
# ----------------------------------------------------------------------------------------------
def judge(values, vdd, iref=IREF):
    # tail against IREF through the 1:1 mirror, swing against one load carrying the same tail
    # and against the replica's target, IREF times the reference resistance
    tail, swing, most = values["tail"], values["swing"], values["load_most"]
    target = values["target"]
    if tail <= 0.0 or swing <= 0.0 or most <= 0.0 or target <= 0.0:
        raise CheckError(f"tail {tail} A, swing {swing} V, load current {most} A or target"
                         f" {target} V is not positive")
    misses = []
    if abs(tail / iref - 1.0) > TAIL_TOL:
        misses.append(f"tail {tail * 1e6:.2f} uA against {iref * 1e6:.1f} uA")
    if abs(swing / target - 1.0) > TARGET_TOL:
        misses.append(f"swing {swing * 1e3:.1f} mV against the target {target * 1e3:.1f} mV")
    if most < tail:
        values["hand_swing"] = None
        misses.append(f"the load carries at most {most * 1e6:.2f} uA at this VBP, so the swing"
                      " has no hand value")
        return None, misses
    if "load_low" not in values:
        raise CheckError(f"the load carries {most * 1e6:.2f} uA but ngspice printed no load_low")
    hand_swing = vdd - values["load_low"]
    if hand_swing <= 0.0:
        raise CheckError(f"load drop {hand_swing} V is not positive")
    values["hand_swing"] = hand_swing
    if abs(swing / hand_swing - 1.0) > SWING_TOL:
        misses.append(f"swing {swing * 1e3:.1f} mV against {hand_swing * 1e3:.1f} mV")
    return hand_swing, misses


def reference_resistance(bias):
    # the rppd chain by hand, sheet resistance times squares and a contact at each head
    segments = [d for d in bias.devices.values() if d.model == "rppd"]
    if not segments:
        raise CheckError(f"{bias.name} has no rppd segment")
    return sum(RPPD_SHEET * d.l / d.w + 2 * RPPD_HEAD for d in segments)


def judge_footer(values, vdd, limit=FOOTER_LIMIT):
    # the footer drop with SG restored, against 20 mV and against one half run alone
    drop, alone = values["footer_drop"], values["alone_drop"]
    if alone <= 0.0:
        raise CheckError(f"the footer half alone drops {alone} V")
    misses = []
    if not 0.0 <= drop <= limit:
        misses.append(f"footer drop {drop * 1e3:.2f} mV against {limit * 1e3:.0f} mV")
    if abs(drop / alone - 1.0) > FOOTER_TOL:
        misses.append(f"footer drop {drop * 1e3:.2f} mV against {alone * 1e3:.2f} mV alone")
    return misses


def judge_sleep(values, vdd, limit=SLEEP_LIMIT):
    # asleep, the restorer's inverter must stay untripped and the cell draw under the limit
    current, sgb = values["sleep_na"], values["sgb_v"]
    misses = []
    if not 0.0 <= current <= limit:
        misses.append(f"sleep current {current * 1e9:.1f} nA against {limit * 1e9:.0f} nA")
    if sgb < vdd / 2:
        misses.append(f"restorer tripped, SGB at {sgb:.3f} V")
    return misses


def judge_entry(values, vdd, limit=SLEEP_LIMIT, most=ENTRY_SG):
    # after SLEEP_N falls, each cell's pass gates must have pulled SG low against the keeper,
    # left the restorer untripped and brought the cell current under the limit
    misses = []
    for cell in ("buf", "xor"):
        entry, current = values[f"{cell}_entry_ns"], values[f"{cell}_sleep"]
        sg, sgb = values[f"{cell}_sg"], values[f"{cell}_sgb"]
        if entry <= 0.0:
            raise CheckError(f"SG of {cell} falls through VDD/2 {entry} ns after SLEEP_N, not"
                             " after it")
        if sg > most:
            misses.append(f"{cell}: SG at {sg * 1e3:.1f} mV after entry, above"
                          f" {most * 1e3:.0f} mV")
        if sgb < vdd / 2:
            misses.append(f"{cell}: restorer still tripped, SGB at {sgb:.3f} V")
        if not 0.0 <= current <= limit:
            misses.append(f"{cell}: current {current * 1e9:.2f} nA after entry against"
                          f" {limit * 1e9:.0f} nA")
    return misses


def judge_hold(values, vdd, least=HOLD_LEAST):
    # the latch must show Q high while transparent, keep it at full swing while closed with D at
    # the other level, and follow D low once it opens again
    transparent, hold, reopened = values["trans"], values["hold"], values["after"]
    if values["dsw"] > -least:
        raise CheckError(f"D stands at {values['dsw'] * 1e3:.1f} mV while the latch is closed,"
                         " so it never opposes the stored state")
    misses = []
    if transparent < least:
        misses.append(f"Q at {transparent * 1e3:.1f} mV while transparent with D high, against"
                      f" at least {least * 1e3:.0f} mV")
    if hold < least:
        misses.append(f"Q at {hold * 1e3:.1f} mV while closed against D low, against at least"
                      f" {least * 1e3:.0f} mV")
    if reopened > -least:
        misses.append(f"Q at {reopened * 1e3:.1f} mV once open again with D low, against at"
                      f" most {-least * 1e3:.0f} mV")
    return misses


def judge_op(values, vdd):
    return judge(values, vdd)[1]


def judge_leak(values, vdd, tolerance=LEAK_TOL):
    # the cell's sleep current against the sum of its off devices run alone
    current, alone = values["sleep_na"], values["alone_na"]
    if alone <= 0.0:
        raise CheckError(f"the off devices alone draw {alone} A")
    misses = []
    if abs(current / alone - 1.0) > tolerance:
        misses.append(f"sleep current {current * 1e9:.2f} nA against {alone * 1e9:.2f} nA"
                      " from the off devices alone")
    return misses


def wake_estimate(values, cells=WAKE_CELLS, iref=IREF):
    # VBN dips by the charge that each waking cell takes over the capacitance that it adds, for
    # any number of cells, and recovers through what drives it (z_out, the diode and anything in
    # series) with a time constant of cells * c_cell * z_out. A tail is within 15 % of its
    # current once VBN is within 0.15 I / gm of its level, with the tail's gm/I taken equal to
    # the diode's (z_diode, its 1/gm).
    names = ("q_cell", "c_cell", "z_out", "z_diode")
    for name in names:
        if values[name] <= 0.0:
            raise CheckError(f"{name} is {values[name]}, not positive")
    if values["z_diode"] > 1.05 * values["z_out"]:
        raise CheckError(f"the diode's {values['z_diode']:.0f} Ohm exceeds the"
                         f" {values['z_out']:.0f} Ohm seen at VBN")
    dip = values["q_cell"] / values["c_cell"]
    settled = WAKE_ERROR * iref * values["z_diode"]
    tau = cells * values["c_cell"] * values["z_out"]
    return dip, tau * math.log(dip / settled) if dip > settled else 0.0


def judge_wake_hand(values, vdd):
    dip, wake = wake_estimate(values)
    if wake <= 0.0:
        raise CheckError(f"the hand dip of {dip * 1e3:.1f} mV leaves every tail within 15 %,"
                         " so there is no wake-up time to compare")
    found_dip = values["vbn_before"] - values["vbn_least"]
    found_wake = values["wake_ns"] * 1e-9
    if found_dip <= 0.0 or found_wake <= 0.0:
        raise CheckError(f"VBN dip {found_dip} V or wake-up {found_wake} s is not positive")
    values.update(vbn_dip_mv=found_dip * 1e3, hand_dip_mv=dip * 1e3, hand_wake_ns=wake * 1e9)
    misses = []
    if abs(found_dip / dip - 1.0) > DIP_TOL:
        misses.append(f"VBN dip {found_dip * 1e3:.1f} mV against {dip * 1e3:.1f} mV by hand")
    if abs(found_wake / wake - 1.0) > WAKE_TOL:
        misses.append(f"wake-up {found_wake * 1e9:.2f} ns against {wake * 1e9:.2f} ns by hand")
    return misses


def judge_wake(values, vdd, limit=WAKE_LIMIT):
    found = values["wake_ns"] * 1e-9
    if found <= 0.0:
        raise CheckError(f"wake-up {found} s is not positive")
    if found > limit:
        return [f"wake-up {found * 1e9:.2f} ns against the specification's"
                f" {limit * 1e9:.0f} ns"]
    return []


def judge_held(values, vdd):
    # the latch must take each level while open and keep Q - Q_N on that side while closed
    if values["clock_low"] >= 0.0:
        raise CheckError(f"the clock pair stands at {values['clock_low'] * 1e3:.1f} mV while the"
                         " latch should be closed, so the latch never closes")
    misses = []
    for level, sense, taken, held in (("high", 1.0, "open_high", "held_high"),
                                      ("low", -1.0, "open_low", "held_low")):
        if sense * values[taken] <= 0.0:
            misses.append(f"Q - Q_N at {values[taken] * 1e3:.1f} mV while open with D {level}")
        elif sense * values[held] <= 0.0:
            misses.append(f"the stored {level} is lost, Q - Q_N reaches {values[held] * 1e3:.1f}"
                          " mV while closed")
    values["held_least"] = min(values["held_high"], -values["held_low"])
    values["clock_swing"] = -values["clock_low"]
    return misses


def judge_asleep(values, vdd):
    # a cell whose SG has not passed VDD / 2 long after SLEEP_N rose is still asleep
    sg = {name: value for name, value in values.items() if name.startswith("sg_")}
    if not sg:
        raise CheckError("ngspice printed no SG")
    asleep = sorted(name[3:] for name, value in sg.items() if value < vdd / 2)
    values["cells"], values["asleep"] = len(sg), len(asleep)
    values["sg_least"] = min(sg.values())
    if asleep:
        return [f"{len(asleep)} of {len(sg)} cells asleep ({', '.join(asleep)})"]
    return []


# ----------------------------------------------------------------------------------------------
# measurements, one or more ngspice runs each
# ----------------------------------------------------------------------------------------------
def single(template, names, fills=None):
    def measure(corner, netlists, rundir):
        return run(ROOT / template, corner, netlists, names, rundir, values=fills)
    return measure


SLEEP_DECK  = "tests/cases/case_sleep_fast_hot.sp"
FOOTER_NETS = ("meas tran ft1_v find v(xdut.ft1) at=200n\n"
               "meas tran ft2_v find v(xdut.ft2) at=200n")


def measure_op(corner, netlists, rundir, res="res_typ", seed=None):
    # the hand value's load takes the schematic's size
    load = schematic.read(BUFFER).device("XML1")
    values = run(ROOT / "benches/op/mcml_buf_1_op.sp", corner, netlists,
                 ("tail", "swing", "load_most"), rundir,
                 values={"W_XML1": load.w, "L_XML1": load.l}, res=res, seed=seed)
    values["target"] = IREF * reference_resistance(schematic.read(BIAS))
    return values


WAKE_MISMATCH = "tests/cases/case_wake_mismatch.sp"
MISMATCH_SG   = tuple(f"sg_{kind}{k}" for kind in "bxl" for k in range(1, 9))


def measure_asleep(corner, netlists, rundir, seed=None):
    return run(ROOT / WAKE_MISMATCH, corner, netlists, MISMATCH_SG, rundir, seed=seed)


HOLD_MISMATCH = "tests/cases/case_latch_hold_mismatch.sp"
HELD_NAMES    = ("open_high", "held_high", "open_low", "held_low", "clock_low")


def measure_held(corner, netlists, rundir, seed=None):
    return run(ROOT / HOLD_MISMATCH, corner, netlists, HELD_NAMES, rundir, seed=seed)


def measure_leak(corner, netlists, rundir):
    # the sleeping cell, then its off devices alone at the node voltages it settled at
    cell = run(ROOT / SLEEP_DECK, corner, netlists,
               ("sleep_na", "sgb_v", "sg_v", "ft1_v", "ft2_v"), Path(rundir) / "cell",
               values={"PROBES": FOOTER_NETS})
    buffer = schematic.read(BUFFER)
    fills = {"FT1": cell["ft1_v"], "FT2": cell["ft2_v"], "SG": cell["sg_v"],
             "SGB": cell["sgb_v"]}
    for name in ("XMF1", "XMF2", "XMIN", "XMK"):
        device = buffer.device(name)
        fills[f"W_{name}"], fills[f"L_{name}"] = device.w, device.l
    alone = run(ROOT / "tests/cases/case_sleep_leak_alone.sp", corner, [], ("alone_na",),
                Path(rundir) / "alone", values=fills)
    return {**cell, **alone}


def measure_wake_hand(corner, netlists, rundir):
    cells = run(ROOT / "tests/cases/case_wake_64_cells.sp", corner, netlists,
                ("wake_ns", "tail_final", "vbn_before", "vbn_least"), Path(rundir) / "cells")
    parts = run(ROOT / "tests/cases/case_wake_parts.sp", corner, netlists,
                ("q_cell", "c_cell", "z_out", "z_diode"), Path(rundir) / "parts")
    return {**cells, **parts}


def nodes(words):
    # the four nodes of a MOS line, upper case
    return [w.upper() for w in words[1:5]]


def open_loop(text):
    # the bias cell with its replica load's gate (drain RPL, gate VBP) on an extra port, VBPL
    lines, found, loads = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "mcml_bias"]:
            line, found = " ".join([".subckt", "mcml_bias_open"] + words[2:] + ["VBPL"]), found + 1
        elif words[:1] == [".ends"] and found == 1:
            line, found = ".ends mcml_bias_open", found + 1
        elif len(words) > 5 and words[5] == "sg13_lv_pmos" and nodes(words)[0] == "RPL":
            if nodes(words)[1] != "VBP":
                raise CheckError(f"the replica load has its gate on {words[2]}, not VBP")
            line, loads = " ".join(words[:2] + ["VBPL"] + words[3:]), loads + 1
        lines.append(line)
    if found != 2 or loads != 1:
        raise CheckError(f"the bias netlist has {'no' if found != 2 else 'its'} mcml_bias"
                         f" subcircuit and {loads} replica loads (drain RPL) to open the loop at")
    return "\n".join(lines) + "\n"


def compensation(words):
    # a PMOS with its gate on VBP and all else on VDD, or an NMOS with its gate on VDD and its
    # source and drain on VBP
    if len(words) < 6:
        return False
    drain, gate, source, bulk = nodes(words)
    if words[5] == "sg13_lv_pmos":
        return gate == "VBP" and drain == source == bulk == "VDD"
    return words[5] == "sg13_lv_nmos" and gate == "VDD" and drain == source == "VBP"


def small_compensation(text, factor=SMALL):
    # the same cell with every compensation gate cut to 1/factor of its length
    lines, cut = [], 0
    for line in text.splitlines():
        words = line.split()
        if compensation(words):
            match = re.search(r"\bl=([0-9.]+)u\b", line)
            if match is None:
                raise CheckError(f"{words[0]} has no length in um to cut")
            length = round(float(match.group(1)) / factor, 3)
            line = line[:match.start(1)] + f"{length:g}" + line[match.end(1):]
            cut += 1
        lines.append(line)
    if not cut:
        raise CheckError("the bias netlist has no compensation device (gate on VBP, all else on"
                         " VDD)")
    return "\n".join(lines) + "\n"


def measure_loop(corner, netlists, rundir):
    # phase margin from the opened loop and VBP overshoot after an IREF step, at the drawn
    # compensation and at an eighth of it
    rundir = Path(rundir)
    bias_netlist, others = Path(netlists[0]), [Path(n) for n in netlists[1:]]
    text = bias_netlist.read_text()
    values = {}
    for suffix, cell in (("", text), ("_small", small_compensation(text))):
        folder = rundir / f"loop{suffix}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "mcml_bias.spice").write_text(cell)
        (folder / "mcml_bias_open.spice").write_text(open_loop(cell))
        loop = run(ROOT / "tests/cases/case_bias_loop.sp", corner,
                   [folder / "mcml_bias_open.spice"] + others,
                   ("gain_dc_db", "unity_hz", "unity_deg"), folder / "ac")
        for name, deck, cell in (("loop_step", "case_bias_loop_step.sp", "mcml_bias_open"),
                                 ("iref_step", "case_bias_step.sp", "mcml_bias")):
            run(ROOT / "tests/cases" / deck, corner, [folder / f"{cell}.spice"] + others, (),
                folder / name)
            times, waves = bench.read_waves(folder / name / bench.WAVES, ("vbn1", "vbp1"))
            values[f"{name}{suffix}_pct"] = bench.overshoot(times, waves["vbp1"])
        margin = (loop["unity_deg"] + 180.0) % 360.0
        values[f"margin{suffix}_deg"] = margin
        values[f"gain{suffix}_db"] = loop["gain_dc_db"]
        values[f"predicted{suffix}_pct"] = bench.overshoot_for_margin(margin)
    return values


def judge_loop(values, vdd, points=LOOP_POINTS, share=LOOP_SHARE):
    # the overshoot after an IREF step against the one that the phase margin predicts
    misses = []
    for suffix, label in (("", "drawn"), ("_small", "a third of the")):
        found, predicted = values[f"loop_step{suffix}_pct"], values[f"predicted{suffix}_pct"]
        if abs(found - predicted) > points + share * predicted:
            misses.append(f"overshoot {found:.2f} % at {label} compensation against"
                          f" {predicted:.2f} % from {values[f'margin{suffix}_deg']:.1f} deg")
    return misses


WAKE_NAMES  = ("wake_ns", "tail_final", "vbn_before", "vbn_least", "vbn_most")
ENTRY_NAMES = tuple(f"{cell}_{name}" for cell in ("buf", "xor")
                    for name in ("entry_ns", "sleep", "sg", "sgb"))

# check -> measurement, judge, columns of (title, name, scale)
CHECKS = {
    "op":        (measure_op, judge_op,
                  (("tail uA", "tail", 1e6), ("swing mV", "swing", 1e3),
                   ("hand mV", "hand_swing", 1e3), ("target mV", "target", 1e3))),
    "footer":    (single("benches/op/mcml_buf_1_footer.sp", ("footer_drop", "alone_drop", "sg")),
                  judge_footer,
                  (("footer mV", "footer_drop", 1e3), ("alone mV", "alone_drop", 1e3),
                   ("SG V", "sg", 1.0))),
    "sleep":     (single(SLEEP_DECK, ("sleep_na", "sgb_v"), {"PROBES": ""}),
                  judge_sleep,
                  (("sleep nA", "sleep_na", 1e9), ("SGB V", "sgb_v", 1.0))),
    "entry":     (single("tests/cases/case_sleep_entry.sp", ENTRY_NAMES), judge_entry,
                  (("buf ns", "buf_entry_ns", 1.0), ("xor ns", "xor_entry_ns", 1.0),
                   ("buf nA", "buf_sleep", 1e9), ("xor nA", "xor_sleep", 1e9),
                   ("buf SG mV", "buf_sg", 1e3), ("xor SG mV", "xor_sg", 1e3),
                   ("buf SGB V", "buf_sgb", 1.0), ("xor SGB V", "xor_sgb", 1.0))),
    "hold":      (single("tests/cases/case_latch_hold.sp", ("trans", "hold", "dsw", "after")),
                  judge_hold,
                  (("open mV", "trans", 1e3), ("hold mV", "hold", 1e3), ("D mV", "dsw", 1e3),
                   ("reopen mV", "after", 1e3))),
    "leak":      (measure_leak, judge_leak,
                  (("sleep nA", "sleep_na", 1e9), ("alone nA", "alone_na", 1e9))),
    "wake_1":    (single("tests/cases/case_wake_1_cells.sp", WAKE_NAMES), judge_wake,
                  (("wake ns", "wake_ns", 1.0), ("tail uA", "tail_final", 1e6),
                   ("VBN mV", "vbn_before", 1e3), ("least mV", "vbn_least", 1e3),
                   ("most mV", "vbn_most", 1e3))),
    "wake_64":   (single("tests/cases/case_wake_64_cells.sp", WAKE_NAMES), judge_wake,
                  (("wake ns", "wake_ns", 1.0), ("tail uA", "tail_final", 1e6),
                   ("VBN mV", "vbn_before", 1e3), ("least mV", "vbn_least", 1e3),
                   ("most mV", "vbn_most", 1e3))),
    "loop":      (measure_loop, judge_loop,
                  (("margin deg", "margin_deg", 1.0), ("loop %", "loop_step_pct", 1.0),
                   ("from PM %", "predicted_pct", 1.0), ("IREF %", "iref_step_pct", 1.0),
                   ("small deg", "margin_small_deg", 1.0),
                   ("loop %", "loop_step_small_pct", 1.0),
                   ("from PM %", "predicted_small_pct", 1.0),
                   ("IREF %", "iref_step_small_pct", 1.0))),
    "asleep":    (measure_asleep, judge_asleep,
                  (("cells", "cells", 1.0), ("asleep", "asleep", 1.0),
                   ("least SG V", "sg_least", 1.0))),
    "held":      (measure_held, judge_held,
                  (("high mV", "held_high", 1e3), ("low mV", "held_low", 1e3),
                   ("least mV", "held_least", 1e3), ("clock mV", "clock_swing", 1e3))),
    "wake_hand": (measure_wake_hand, judge_wake_hand,
                  (("wake ns", "wake_ns", 1.0), ("hand ns", "hand_wake_ns", 1.0),
                   ("dip mV", "vbn_dip_mv", 1.0), ("hand mV", "hand_dip_mv", 1.0),
                   ("q fC", "q_cell", 1e15), ("c fF", "c_cell", 1e15),
                   ("z_out kOhm", "z_out", 1e-3), ("diode kOhm", "z_diode", 1e-3))),
}


SAMPLED = ("op", "asleep", "held")    # checks that take mismatch samples


def sample(measure, judge_values, corner, netlists, folder, options):
    # one run and its verdict, or the error that stopped it
    try:
        values = measure(corner, netlists, ROOT / folder, **options)
        return values, judge_values(values, CORNERS[corner][1]), None
    except CheckError as error:
        return None, None, error


def sweep(check, kinds, corners, sources, res="res_typ", samples=0, jobs=1):
    measure, judge_values, columns = CHECKS[check]
    if samples and check not in SAMPLED:
        raise CheckError(f"only the {', '.join(SAMPLED[:-1])} and {SAMPLED[-1]} checks take"
                         " mismatch samples")
    if res != "res_typ" and check != "op":
        raise CheckError("only the op check takes a resistor corner")
    options = {"res": res} if check == "op" else {}
    failed, errors = 0, 0
    print(f"{'netlist':10} {'corner':16} " + " ".join(f"{t:>10}" for t, _, _ in columns)
          + "  verdict")
    for kind in kinds:
        for corner in corners:
            seeds = list(range(1, samples + 1)) if samples else [None]
            runs = []
            for seed in seeds:
                folder = f"build/op/{check}_{kind}_{corner}" + (f"_{seed}" if seed else "")
                runs.append((folder, dict(options, seed=seed) if seed else options))
            with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
                results = list(pool.map(
                    lambda item: sample(measure, judge_values, corner, sources[kind], *item),
                    runs))
            swings = []
            for seed, (values, misses, error) in zip(seeds, results):
                label = f"{kind:10} {corner:16}" + (f" #{seed}" if seed else "")
                if error is not None:
                    print(f"{label} error: {error}")
                    errors += 1
                    continue
                failed += bool(misses) and not (samples and check == "op")
                if samples and check == "op":
                    swings.append(values["swing"])
                print(f"{label} " + " ".join(f"{'none':>10}" if values[n] is None
                                              else f"{values[n] * k:10.3f}" for _, n, k in columns)
                      + f"  {'; '.join(misses) or 'agrees'}")
            if samples and check == "op":
                failed += spread(f"{kind:10} {corner:16}", swings, samples)
    # a run that could not be judged is an error, never a listed miss
    return 2 if errors else 1 if failed else 0


def listed(key, path=PENDING):
    # a key that stands as a row of its own in signoff/pending
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return any(line.split(maxsplit=1)[:1] == [key] for line in path.read_text().splitlines())


def spread(label, swings, samples, limits=SWING_LIMITS):
    # mismatch samples of the swing against the specification's window
    if len(swings) != samples:
        print(f"{label} error: {samples - len(swings)} of {samples} samples did not run")
        return 1
    mean = sum(swings) / samples
    deviation = math.sqrt(sum((x - mean) ** 2 for x in swings) / (samples - 1))
    outside = sum(not limits[0] <= x <= limits[1] for x in swings)
    print(f"{label} swing over {samples} samples: mean {mean * 1e3:.1f} mV, standard deviation"
          f" {deviation * 1e3:.1f} mV, {min(swings) * 1e3:.1f} mV to {max(swings) * 1e3:.1f} mV,"
          f" {outside} outside {limits[0] * 1e3:.0f} mV to {limits[1] * 1e3:.0f} mV")
    return 1 if outside else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating points against hand values")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--netlist", choices=("schematic", "extracted"), action="append",
                        required=True)
    parser.add_argument("--res", choices=RES_CORNERS, default="res_typ")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--listed", metavar="KEY",
                        help="misses pass while KEY stands in signoff/pending; errors still fail")
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples takes 0 or at least 2")
    sources = {
        "schematic": [ROOT / "cells/mcml_bias/mcml_bias.spice",
                      ROOT / "cells/mcml_buf_1/mcml_buf_1.spice",
                      ROOT / "cells/mcml_xor2_1/mcml_xor2_1.spice",
                      ROOT / "cells/mcml_dlat_1/mcml_dlat_1.spice"],
        "extracted": [ROOT / "build/extracted/mcml_bias.spice",
                      ROOT / "build/extracted/mcml_buf_1.spice",
                      ROOT / "build/extracted/mcml_xor2_1.spice",
                      ROOT / "build/extracted/mcml_dlat_1.spice"],
    }
    try:
        status = sweep(args.check, args.netlist, args.corner, sources, args.res, args.samples,
                       args.jobs)
        if status == 1 and args.listed:
            if not listed(args.listed):
                print(f"opcheck: {args.listed} does not stand in signoff/pending",
                      file=sys.stderr)
                return 1
            print(f"opcheck: the misses above stand in signoff/pending as {args.listed}")
            return 0
        return status
    except CheckError as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
