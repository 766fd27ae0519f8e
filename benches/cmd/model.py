#!/usr/bin/env python3
# ==========================================================================
#  model.py   model parameters, model run and transistor reference
# ==========================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import gen_benches  # noqa: E402
from benches.gen_benches import toggles_of, wrap  # noqa: E402
from measure.gray import to_binary, to_gray  # noqa: E402
from measure.wave import MeasureError, load, settle_time  # noqa: E402

# --------------------------------------------------------------------------
#  Stimulus shared by the reference deck and the model testbench
# --------------------------------------------------------------------------

PERIOD = 20.0            # RCLK period, ns
CLOCK0 = 2.0             # first RCLK edge, ns; every deck starts from its operating point
EDGE = 0.05              # input edges, ns
ADDRESS_HOLD = 3.0       # RADDR moves this long after the edge before its read
TRIM_CODE = 8            # fixed code of every column in the transistor decks

# word 0 is the only word with a low cell in column 0, so its reads keep RBL high under
# fifteen leaking cells there; 0xAA and 0x55 move every Q bit both ways
READ_VALUES = {0: 0x00, 1: 0xAA, 2: 0x55}
READ_ORDER = [1, 2, 0, 1]
PRELOAD = [to_gray(READ_VALUES[word]) if word in READ_VALUES else 0xFF for word in range(16)]

# latch strobes: RBL set this far from T8 before each, mV; the first sets D high from any start
WARM_UP_STEP = -320.0
STROBE_STEPS = [320.0, -320.0, 100.0, -100.0, 40.0, -40.0, 25.0, -25.0]

# Gray codes on D of the output deck, one every OUTPUT_STEP ns; G7 alone moves every B bit
OUTPUT_CODES = [0x00, 0x80, 0x00, 0xFF, 0x00, 0x01, 0x00, 0x55, 0xAA, 0x00]
OUTPUT_START = 120.0     # after the release, ns
OUTPUT_STEP = 4.0
EN_RISE = 1.0

# the specification's residual trip-point error, the budget of a read decision
OFFSET_BUDGET_MV = 12.0

RULE = "* " + "=" * 74
SOLVER = gen_benches.SOLVER

PARAMETERS = ["t_rclk_sae_ns", "t0_ns", "tau_ns", "dv_one_mv", "dv_zero_mv", "t_sr_ns", "t_g2b_ns",
              "t_out_ns", "vdd_v", "offset_mv", "offset_budget_mv", "write_latency_ns", "release_ns", "noise_mv"]


class BenchError(Exception):
    pass


# --------------------------------------------------------------------------
#  Deck pieces
# --------------------------------------------------------------------------

def pwl(initial, toggles, high="{vdd}"):
    points, level = [(0.0, initial)], initial
    for when in sorted(toggles):
        points += [(when - EDGE / 2, level), (when + EDGE / 2, 1 - level)]
        level = 1 - level
    return "PWL(" + " ".join(f"{time:.4f}n {high if value else '0'}" for time, value in points) + ")"


def clock(stop):
    return f"PULSE(0 {{vdd}} {CLOCK0 - EDGE / 2:.4f}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE:.4f}n {PERIOD}n)"


def heading(title):
    return f"{RULE}\n*  {title}\n{RULE}\n"


def control(data, stop, vectors, step=0.02, max_step=0.1):
    saves = " ".join(f"v({node})" for node, _ in vectors)
    lets = "".join(f"let {alias} = v({node})\n" for node, alias in vectors)
    return (".control\n" + wrap("save " + saves) + "\n"
            f"tran {step}n {stop:.2f}n 0 {max_step}n\n" + lets
            + "set wr_singlescale\nset wr_vecnames\n"
            + wrap(f"wrdata {data} " + " ".join(alias for _, alias in vectors)) + "\n.endc\n")


def column_line(instance, wwl, rwl, gray, vpre, data):
    taps = " ".join(f"T{k}" for k in range(16))
    return (f"{instance} {' '.join(wwl)}\n+ {' '.join(rwl)}\n+ {gray} CAL PRE_N CALSW_N SAE {taps}\n"
            f"+ CHI0 CHI1 CHI2 CHI3 CLO0 CLO1 CLO2 CLO3 {vpre} {data} VDD VDDP 0 dg_column\n")


def code_ties(code=TRIM_CODE):
    """The column code as held levels through 1 kOhm, true bits on CHIk and complements on CLOk."""
    lines = []
    for bit in range(4):
        high = code >> bit & 1
        lines.append(f"Rc{bit} CHI{bit} {'VDDP' if high else '0'} 1k")
        lines.append(f"Rcn{bit} CLO{bit} {'0' if high else 'VDDP'} 1k")
    return "\n".join(lines) + "\n"


def storage_ic(instance, words):
    """Initial storage levels of one column, bit by bit from a Gray code a word."""
    nodes = []
    for word, level in enumerate(words):
        nodes.append(f"v({instance}.s{word})={'{vdd}' if level else '0'}")
        nodes.append(f"v({instance}.sb{word})={'0' if level else '{vdd}'}")
    return wrap(".ic " + " ".join(nodes)) + "\n"


def deck_top(title, header, netlist):
    return f"* {title}\n\n.include \"{header}\"\n.include \"{netlist}\"\n\n"


def latch_nodes(netlist_text, instance):
    """The latch's inner nets by their name in the netlist given: the extraction flattens xsa.st to xsa_st."""
    body = re.search(r"(?ims)^\.subckt\s+dg_column\b.*?^\.ends", netlist_text)
    if not body:
        raise BenchError("the netlist holds no dg_column")
    flat = re.search(r"(?i)\bxsa_st\b", body[0]) is not None
    separator = "_" if flat else "."
    return {name: f"{instance}.xsa{separator}{name}" for name in ("st", "sr", "tapin", "or", "ot", "xr", "xt")}


# --------------------------------------------------------------------------
#  Timing deck: read timing, bitlines at SAE and the write latency
# --------------------------------------------------------------------------

TIMING_EVENT = CLOCK0 + 2 * PERIOD - 7.0
TIMING_STOP = TIMING_EVENT + 6.0


def timing_deck(header, netlist):
    """dg_rtime, dg_rdec, dg_ladder and word 0's one-shot with the eight extracted columns at code 8."""
    words = [0xFF] * 16
    words[1] = 0x00
    reads = [1, 0]
    text = deck_top("model timing deck: read timing, bitlines at SAE and write latency", header, netlist)
    text += heading("Blocks") + "\nVdd VDD 0 {vdd}\nVddp VDDP 0 {vdd}\n"
    wwl = ["WWL0"] + ["0"] * 15
    rwl = [f"RWL{word}" for word in range(16)]
    for column in range(8):
        text += column_line(f"Xcol{column}", wwl, rwl, "0", "VDDP", f"D{column}")
    addresses = " ".join(f"A{bit}" for bit in range(4))
    text += (f"Xrtime RCLK CAL RDY PRE_N RWLEN CALSW_N SAE VDDP 0 dg_rtime\n"
             f"Xrdec {addresses} RWLEN {' '.join(rwl)} VDDP 0 dg_rdec\n"
             f"Xladder VDDP 0 {' '.join(f'T{k}' for k in range(16))} dg_ladder\n"
             "Xshot EVT ARM ISO WWL0 VDDP 0 dg_oneshot\n\n")
    text += heading("Held levels and inputs") + "\n" + code_ties()
    text += "Rcal CAL 0 1k\nRrdy RDY VDDP 1k\nRarm ARM VDDP 1k\nRiso ISO 0 1k\n"
    text += f"Vrclk RCLK_in 0 {clock(TIMING_STOP)}\nRrclk RCLK_in RCLK 1k\n"
    for bit in range(4):
        changes = [(max(CLOCK0 + PERIOD * (index - 1) + ADDRESS_HOLD, 0.5) if index else 0.0, word >> bit & 1)
                   for index, word in enumerate(reads)]
        text += f"Va{bit} A{bit}_in 0 {pwl(reads[0] >> bit & 1, toggles_of(changes[1:], reads[0] >> bit & 1))}\n"
        text += f"Ra{bit} A{bit}_in A{bit} 1k\n"
    text += f"Vevt EVT_in 0 {pwl(0, [TIMING_EVENT])}\nRevt EVT_in EVT 1k\n\n"
    text += heading("Wire estimates of dg_core") + "\n"
    text += "".join(f"Cw_t{k} T{k} 0 3f\n" for k in range(16))
    text += "".join(f"Cw_rwl{word} RWL{word} 0 1f\n" for word in range(16))
    text += "Cw_wwl0 WWL0 0 1f\nCw_pre_n PRE_N 0 3f\nCw_sae SAE 0 3f\nCw_calsw CALSW_N 0 3f\nCw_rwlen RWLEN 0 15f\n\n"
    text += heading("Stored words: word 1 holds 0, the others 1") + "\n"
    for column in range(8):
        text += storage_ic(f"xcol{column}", [word >> column & 1 for word in words])
    text += "\n" + SOLVER + "\n"
    vectors = [("rclk", "rclk"), ("sae", "sae"), ("evt", "evt"), ("wwl0", "wwl0"), ("vdd", "vdd")]
    vectors += [(f"xcol{column}.rbl", f"rbl{column}") for column in range(8)]
    vectors += [(f"xcol{column}.tap", f"tap{column}") for column in range(8)]
    text += control("timing.dat", TIMING_STOP, vectors) + ".end\n"
    return text, {"reads": reads, "words": words}


def analyse_timing(waves, case):
    half = supply(waves) / 2
    edges = waves.crossings("rclk", half, "rise")
    if len(edges) < len(case["reads"]):
        raise MeasureError(f"{len(edges)} RCLK edges, {len(case['reads'])} reads expected")
    to_sae, one, zero = [], [], []
    for edge, word in zip(edges, case["reads"]):
        sae = waves.crossings("sae", half, "rise", start=edge, stop=edge + PERIOD * 0.5e-9)
        if len(sae) == 0:
            raise MeasureError(f"no SAE after the edge at {edge * 1e9:.2f} ns")
        to_sae.append(sae[0] - edge)
        for column in range(8):
            distance = waves.at(f"rbl{column}", sae[0]) - waves.at(f"tap{column}", sae[0])
            if case["words"][word] >> column & 1:
                one.append(-distance)
            else:
                zero.append(distance)
    if not one or not zero:
        raise MeasureError("the reads hold no 1 or no 0")
    if min(one) <= 0 or min(zero) <= 0:
        raise MeasureError("a bitline is on the wrong side of its tap at SAE")
    event = waves.crossings("evt", half, "rise")
    closed = waves.crossings("wwl0", half, "fall", start=event[0] if len(event) else None)
    if len(event) == 0 or len(closed) == 0:
        raise MeasureError("the event opened and closed no write wordline")
    return {"t_rclk_sae_ns": max(to_sae) * 1e9, "dv_one_mv": min(one) * 1e3, "dv_zero_mv": min(zero) * 1e3,
            "write_latency_ns": (closed[0] - event[0]) * 1e9}


def supply(waves):
    level = float(np.median(waves["vdd"]))
    if level < 0.5:
        raise MeasureError(f"the supply reads {level:.3f} V")
    return level


# --------------------------------------------------------------------------
#  Latch deck: decision time against the input at SAE
# --------------------------------------------------------------------------

LATCH_STOP = CLOCK0 + PERIOD * (len(STROBE_STEPS) + 1) + 1.0


def latch_deck(header, netlist, nodes):
    """One extracted column at code 8 with dg_rtime and dg_ladder, RBL precharged off T8 by a step a strobe."""
    text = deck_top("model latch deck: decision time against the bitline's distance from its tap", header, netlist)
    text += heading("Blocks") + "\nVdd VDD 0 {vdd}\nVddp VDDP 0 {vdd}\n"
    text += column_line("Xcol", ["0"] * 16, ["0"] * 16, "0", "VPRE", "D")
    text += (f"Xrtime RCLK CAL RDY PRE_N RWLEN CALSW_N SAE VDDP 0 dg_rtime\n"
             f"Xladder VDDP 0 {' '.join(f'T{k}' for k in range(16))} dg_ladder\n\n")
    text += heading("Held levels and inputs") + "\n" + code_ties()
    text += "Rcal CAL 0 1k\nRrdy RDY VDDP 1k\nCw_rwlen RWLEN 0 15f\nCw_d D 0 5f\n"
    text += f"Vrclk RCLK_in 0 {clock(LATCH_STOP)}\nRrclk RCLK_in RCLK 1k\n"
    # the step moves on falling RCLK edges, while the precharge is on
    steps = [WARM_UP_STEP] + STROBE_STEPS
    points = [f"0n {steps[0] * 1e-3:g}"]
    for index in range(1, len(steps)):
        when = CLOCK0 - PERIOD / 2 + PERIOD * index
        points += [f"{when - EDGE / 2:.4f}n {steps[index - 1] * 1e-3:g}",
                   f"{when + EDGE / 2:.4f}n {steps[index] * 1e-3:g}"]
    text += wrap(f"Vstep STEP 0 PWL({' '.join(points)})") + "\n"
    text += "Bvpre VPRE_in 0 V = v(T8) + v(STEP)\nRvpre VPRE_in VPRE 1k\n\n"
    text += heading("Stored words, all 1, which leak most from RBL") + "\n" + storage_ic("xcol", [1] * 16)
    text += "\n" + SOLVER + "\n"
    vectors = [("rclk", "rclk"), ("sae", "sae"), ("d", "d"), ("vdd", "vdd"), ("xcol.rbl", "rbl"),
               ("xcol.tap", "tap"), (nodes["st"], "st"), (nodes["sr"], "sr")]
    text += control("latch.dat", LATCH_STOP, vectors, step=0.01, max_step=0.05) + ".end\n"
    return text


def analyse_latch(waves):
    vdd = supply(waves)
    half = vdd / 2
    edges = waves.crossings("sae", half, "rise")
    if len(edges) < len(STROBE_STEPS) + 1:
        raise MeasureError(f"{len(edges)} strobes, {len(STROBE_STEPS) + 1} expected")
    inputs, decisions, latch, latched = [], [], [], []
    for sae in edges[1:len(STROBE_STEPS) + 1]:
        stop = sae + PERIOD * 0.5e-9
        inputs.append(float(waves.at("rbl", sae) - waves.at("tap", sae)))
        rises = [times[0] for times in (waves.crossings("st", half, "rise", sae, stop),
                                        waves.crossings("sr", half, "rise", sae, stop)) if len(times)]
        if not rises:
            raise MeasureError(f"the latch did not decide after SAE at {sae * 1e9:.2f} ns")
        decided = min(rises)
        moved = waves.crossings("d", half, "both", decided, stop)
        if len(moved) == 0:
            raise MeasureError(f"D did not move after the strobe at {sae * 1e9:.2f} ns")
        latch.append(decided - sae)
        latched.append(moved[0] - decided)
        decisions.append(bool(waves.at("d", stop - 1e-9) > half))
    fit = fit_latch(np.array(inputs), np.array(latch), vdd)
    for distance, high in zip(inputs, decisions):
        if high != (distance < fit["offset"]):
            raise MeasureError(f"a decision at {distance * 1e3:.1f} mV disagrees with the fitted offset "
                               f"of {fit['offset'] * 1e3:.2f} mV")
    return {"t0_ns": fit["t0"] * 1e9, "tau_ns": fit["tau"] * 1e9, "offset_mv": fit["offset"] * 1e3,
            "t_sr_ns": max(latched) * 1e9, "fit_rms_ps": fit["rms"] * 1e12}


def fit_latch(inputs, times, vdd, span=0.03, step=5e-5):
    """t = t0 + tau ln(VDD / |dV - offset|), least squares in t0 and tau for each offset on a grid."""
    if len(inputs) < 4 or len(inputs) != len(times):
        raise MeasureError("the latch fit needs four strobes or more")
    best = None
    for offset in np.arange(-span, span + step / 2, step):
        distance = np.abs(inputs - offset)
        if np.any(distance < 1e-4):
            continue
        basis = np.column_stack([np.ones_like(times), np.log(vdd / distance)])
        (t0, tau), *_ = np.linalg.lstsq(basis, times, rcond=None)
        rms = float(np.sqrt(np.mean((basis @ np.array([t0, tau]) - times) ** 2)))
        if best is None or rms < best["rms"]:
            best = {"t0": float(t0), "tau": float(tau), "offset": float(offset), "rms": rms}
    if best is None or best["tau"] <= 0:
        raise MeasureError("the latch times do not grow as the input shrinks")
    return best


# --------------------------------------------------------------------------
#  Output deck: release delay, Gray to binary and output gates
# --------------------------------------------------------------------------

OUTPUT_STOP = OUTPUT_START + OUTPUT_STEP * len(OUTPUT_CODES)


def output_deck(header, netlist):
    """dg_power waking from EN and driving Q into 10 fF, then dg_g2b between Gray codes on D."""
    data = " ".join(f"D{bit}" for bit in range(8))
    binary = " ".join(f"B{bit}" for bit in range(8))
    outputs = " ".join(f"Q{bit}" for bit in range(8))
    text = deck_top("model output deck: release delay, converter and output gates", header, netlist)
    text += heading("Blocks") + "\nVdd VDD 0 {vdd}\n"
    text += f"Xg2b {data} {binary} ISO VDDP 0 dg_g2b\n"
    text += f"Xpower EN RDYI QEN {binary} {outputs} READY ARM ISO RESET_N VDDP VDD 0 dg_power\n\n"
    text += heading("Inputs and loads") + "\n"
    text += f"Ven EN_in 0 {pwl(0, [EN_RISE])}\nRen EN_in EN 1k\n"
    text += "Rrdyi RDYI VDDP 1k\nRqen QEN VDDP 1k\nCw_arm ARM 0 15f\nCw_iso ISO 0 15f\nCw_vddp VDDP 0 150f\n"
    for bit in range(8):
        changes = [(OUTPUT_START + OUTPUT_STEP * index, code >> bit & 1) for index, code in enumerate(OUTPUT_CODES)]
        initial = OUTPUT_CODES[0] >> bit & 1
        text += wrap(f"Vd{bit} D{bit}_in 0 {pwl(initial, toggles_of(changes, initial), '{vdd}')}") + "\n"
        text += f"Rd{bit} D{bit}_in D{bit} 1k\nCl_q{bit} Q{bit} 0 10f\n"
    text += ".ic v(VDDP)=0\n\n" + SOLVER + "\n"
    vectors = [("vdd", "vdd"), ("en", "en"), ("reset_n", "reset_n")]
    vectors += [(f"d{bit}", f"d{bit}") for bit in range(8)] + [(f"b{bit}", f"b{bit}") for bit in range(8)]
    vectors += [(f"q{bit}", f"q{bit}") for bit in range(8)]
    text += control("output.dat", OUTPUT_STOP, vectors, step=0.02, max_step=0.5) + ".end\n"
    return text


def analyse_output(waves):
    half = supply(waves) / 2
    enabled = waves.crossings("en", half, "rise")
    released = waves.crossings("reset_n", half, "rise")
    if len(enabled) == 0 or len(released) == 0 or released[0] > OUTPUT_START * 1e-9:
        raise MeasureError("RESET_N did not rise before the converter steps")
    converter, gates = 0.0, 0.0
    for index in range(1, len(OUTPUT_CODES)):
        start = (OUTPUT_START + OUTPUT_STEP * index - 1.0) * 1e-9
        stop = start + OUTPUT_STEP * 1e-9
        moved = [float(times[0]) for bit in range(8)
                 if len(times := waves.crossings(f"d{bit}", half, "both", start, stop))]
        if not moved:
            raise MeasureError(f"no D input moved in step {index}")
        code = to_binary(OUTPUT_CODES[index])
        for bit in range(8):
            settled = waves.crossings(f"b{bit}", half, "both", start, stop)
            shown = waves.crossings(f"q{bit}", half, "both", start, stop)
            if (code >> bit & 1) != (to_binary(OUTPUT_CODES[index - 1]) >> bit & 1):
                if len(settled) == 0 or len(shown) == 0:
                    raise MeasureError(f"B{bit} or Q{bit} did not follow step {index}")
                converter = max(converter, settled[-1] - min(moved))
                gates = max(gates, shown[-1] - settled[-1])
            if bool(waves.at(f"q{bit}", stop - 0.1e-9) > half) != bool(code >> bit & 1):
                raise MeasureError(f"Q{bit} is wrong after step {index}")
    return {"release_ns": (released[0] - enabled[0]) * 1e9, "t_g2b_ns": converter * 1e9, "t_out_ns": gates * 1e9}


# --------------------------------------------------------------------------
#  Noise deck: what the latch samples with its inputs
# --------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
LADDER_FREQUENCY = "1meg"  # above the rppd flicker corner, below the ladder's own poles
NOISE_BAND = "10meg 100g"  # slower noise stays through a read like an offset


def noise_deck(header, netlist, nodes):
    """One extracted column at code 8 in reset, its tap sample switch and precharge conducting.

    ngspice has no periodic noise analysis, so the figures of this deck are an estimate: the noise
    that each latch input holds when SAE opens its switch is taken as the integrated noise of that
    input while the switch conducts. The latch's own noise comes from latch_noise_deck. The ladder
    alone checks that the rppd resistors make their thermal noise. KLU breaks .noise, so this deck
    runs without it.
    """
    text = deck_top("model noise deck: tap and bitline noise at the latch inputs, an estimate", header, netlist)
    text += heading("Blocks") + "\nVdd VDD 0 {vdd}\nVddp VDDP 0 dc {vdd} ac 1\n"
    text += column_line("Xcol", ["0"] * 16, ["0"] * 16, "0", "VPRE", "D")
    taps = " ".join(f"T{k}" for k in range(16))
    text += f"Xladder VDDP 0 {taps} dg_ladder\n"
    text += f"Vref VREF 0 dc {{vdd}} ac 1\nXalone VREF 0 {' '.join(f'L{k}' for k in range(16))} dg_ladder\n"
    text += f"Vtop TOP 0 {{vdd}}\nXprobe TOP 0 {' '.join(f'P{k}' for k in range(16))} dg_ladder\n"
    text += "Iprobe 0 P8 dc 0 ac 1\n\n"
    text += heading("Held levels") + "\n" + code_ties()
    text += ("Rcal CAL 0 1k\nRsae SAE 0 1k\nRpre PRE_N 0 1k\nRcalsw CALSW_N VDDP 1k\nCw_d D 0 5f\n"
             "Vpre VPRE 0 dc {vdd*100.5/120} ac 1\n\n.option method=gear rshunt=1e12\n\n")
    text += f""".control
ac lin 1 {LADDER_FREQUENCY} {LADDER_FREQUENCY}
let ladder_ohm = real(v(P8))
echo "ladder_ohm = $&ladder_ohm"
noise v(L8) vref lin 1 {LADDER_FREQUENCY} {LADDER_FREQUENCY}
echo "ladder_density = $&noise1.onoise_spectrum"
noise v({nodes['tapin']}) vddp dec 20 {NOISE_BAND}
echo "tap_noise_v = $&onoise_total"
noise v(xcol.rbl) vpre dec 20 {NOISE_BAND}
echo "rbl_noise_v = $&onoise_total"
.endc
.end
"""
    return text


# The pair's drains are held this far below VDDP, part way down their fall of about one NMOS
# threshold before the cross-coupled pair conducts.
DRAIN_DROP = 0.2


def latch_noise_deck(header, netlist, nodes):
    """The latch of one extracted column in the integration phase of a decision, SAE high.

    At the start of a decision both outputs are still at VDDP and the input pair discharges its
    drains, so the pair's current difference is what the latch integrates. Ideal sources hold
    both inputs at T8, the outputs at VDDP and the drains DRAIN_DROP below it, and a transresistance
    reads each drain current as a voltage. The input-referred density of that current difference,
    referred to TAPIN, is the latch's own noise during the integration. Sources make no noise, so
    the tap and bitline noise of noise_deck is not counted twice.
    """
    text = deck_top("model latch noise deck: the latch's input-referred noise while it integrates, an estimate",
                    header, netlist)
    text += heading("Blocks") + "\nVdd VDD 0 {vdd}\nVddp VDDP 0 {vdd}\n"
    text += column_line("Xcol", ["0"] * 16, ["0"] * 16, "0", "VDDP", "D")
    text += f"Xladder VDDP 0 {' '.join(f'T{k}' for k in range(16))} dg_ladder\n\n"
    text += heading("Held levels") + "\n" + code_ties()
    text += ("Rcal CAL 0 1k\nVsae SAE 0 {vdd}\nRpre PRE_N VDDP 1k\nRcalsw CALSW_N VDDP 1k\nCw_d D 0 5f\n"
             "Elevel LEVEL 0 T8 0 1\n"
             f"Vtapin {nodes['tapin']} LEVEL dc 0 ac 1\nVrbl xcol.rbl LEVEL dc 0\n"
             f"Vor {nodes['or']} VDDP dc 0\nVot {nodes['ot']} VDDP dc 0\n"
             f"Edrain DRAIN 0 VDDP 0 1\nVdrop DRAIN XDRAIN dc {DRAIN_DROP}\n"
             f"Vxr {nodes['xr']} XDRAIN dc 0\nVxt {nodes['xt']} XDRAIN dc 0\n"
             "Hxr IR 0 Vxr 1k\nHxt IT 0 Vxt 1k\n\n.option method=gear rshunt=1e12\n\n")
    text += f""".control
op
let pair_ua = -i(vxt) * 1e6
echo "pair_ua = $&pair_ua"
noise v(IR, IT) vtapin dec 20 {NOISE_BAND}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata latch_noise.dat inoise_spectrum
.endc
.end
"""
    return text


def analyse_noise(text, temp):
    """Sampled noise of the tap and of the bitline, added as independent."""
    found = parse_figures(text, ["ladder_ohm", "ladder_density", "tap_noise_v", "rbl_noise_v"])
    thermal = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * found["ladder_ohm"])
    if not 0.5 < found["ladder_density"] / thermal < 2.0:
        raise MeasureError(f"the ladder alone gives {found['ladder_density'] * 1e9:.3g} nV/rtHz against "
                           f"{thermal * 1e9:.3g} nV/rtHz of thermal noise of {found['ladder_ohm']:.4g} Ohm: "
                           "the rppd resistors do not make their noise")
    if found["tap_noise_v"] <= 0 or found["rbl_noise_v"] <= 0:
        raise MeasureError("an input of the latch shows no noise")
    return {"tap_noise_mv": found["tap_noise_v"] * 1e3, "rbl_noise_mv": found["rbl_noise_v"] * 1e3,
            "ladder_noise_ratio": found["ladder_density"] / thermal}


def analyse_latch_noise(frequency, density, window_ns):
    """Input-referred noise that a decision integrating over window_ns holds, in mV.

    An integration over T weighs the density by sinc^2(pi f T), whose integral over a white
    density S gives S^2 / 2T.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("the latch noise spectrum is empty or not ordered by frequency")
    if np.any(density <= 0):
        raise MeasureError("the latch shows no input-referred noise")
    if window_ns <= 0:
        raise MeasureError(f"the latch integrates over {window_ns} ns")
    window = window_ns * 1e-9
    weight = np.sinc(frequency * window) ** 2       # numpy's sinc is sin(pi x) / (pi x)
    power = density ** 2 * weight
    variance = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))
    white = float(np.interp(1.0 / (2 * window), frequency, density))
    return {"latch_noise_mv": math.sqrt(variance) * 1e3, "latch_density_nv": white * 1e9}


def load_spectrum(path):
    """Frequency and input-referred density from wrdata of a noise plot."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the latch noise spectrum {path}: {error}") from error
    if names != ["frequency", "inoise_spectrum"] or rows.shape[1] != 2:
        raise MeasureError(f"{path} holds {names}, not frequency and inoise_spectrum")
    return rows[:, 0], rows[:, 1]


def noise_figures(folder, header, netlist, nodes, temp, window_ns):
    """Tap, bitline and latch noise, added as independent terms into noise_mv."""
    deck = folder / "noise.sp"
    deck.write_text(noise_deck(header, netlist, nodes))
    log = run(["ngspice", "-b", deck.name], folder / "noise.log", folder)
    if bad := SPICE_ERROR.search(log):
        raise BenchError(f"ngspice on {deck.name}: {bad[0].strip()}")
    figures = analyse_noise(log, temp)
    deck = folder / "latch_noise.sp"
    deck.write_text(latch_noise_deck(header, netlist, nodes))
    log = run(["ngspice", "-b", deck.name], folder / "latch_noise.log", folder)
    if bad := SPICE_ERROR.search(log):
        raise BenchError(f"ngspice on {deck.name}: {bad[0].strip()}")
    figures["pair_ua"] = parse_figures(log, ["pair_ua"])["pair_ua"]
    if figures["pair_ua"] <= 0:
        raise MeasureError("the latch's input pair draws no current in the integration phase")
    frequency, density = load_spectrum(folder / "latch_noise.dat")
    figures |= analyse_latch_noise(frequency, density, window_ns)
    figures["noise_mv"] = math.sqrt(figures["tap_noise_mv"] ** 2 + figures["rbl_noise_mv"] ** 2
                                    + figures["latch_noise_mv"] ** 2)
    return figures


# --------------------------------------------------------------------------
#  Reference deck: reads through the whole read path at a fixed code
# --------------------------------------------------------------------------

REFERENCE_STOP = CLOCK0 + PERIOD * len(READ_ORDER) + 1.0


def core_text():
    """dg_core as the macro places it, less its includes: its blocks come from the netlist given."""
    text = (ROOT / "blocks" / "dg_core.spice").read_text()
    return "".join(line + "\n" for line in text.splitlines() if not re.match(r"(?i)\s*\.include\b", line))


def reference_deck(header, netlist):
    """dg_core and dg_power awake from the start, every column at code 8, RDYI, QEN and CAL held."""
    events = " ".join(f"EVT{word}" for word in range(16))
    gray = " ".join(f"G{bit}" for bit in range(8))
    codes = " ".join(f"C{bit}" for bit in range(32))
    complements = " ".join(f"CN{bit}" for bit in range(32))
    latched = " ".join(f"D{column}" for column in range(8))
    binary = " ".join(f"B{column}" for column in range(8))
    outputs = " ".join(f"Q{bit}" for bit in range(8))
    text = deck_top("model reference deck: reads on the extracted columns at a fixed code", header, netlist)
    text += core_text() + "\n"
    text += heading("Core and sequencer, the trim logic replaced by held levels") + "\nVdd VDD 0 {vdd}\n"
    text += wrap(f"Xcore VDD VDDP 0 A0 A1 A2 A3 RCLK RDYI {events} {gray} ARM ISO CAL {codes} {complements} "
                 f"{' '.join(['VDDP'] * 8)} {latched} {binary} dg_core") + "\n"
    text += f"Xpower EN RDYI QEN {binary} {outputs} READY ARM ISO RESET_N VDDP VDD 0 dg_power\n"
    text += "".join(f"Cl_q{bit} Q{bit} 0 10f\n" for bit in range(8)) + "Cl_ready READY 0 10f\n\n"
    text += heading("Held levels and inputs") + "\n"
    text += "Ren EN VDD 1k\nRrdyi RDYI VDDP 1k\nRqen QEN VDDP 1k\nRcal CAL 0 1k\n"
    for bit in range(32):
        high = TRIM_CODE >> (bit % 4) & 1
        text += f"Rc{bit} C{bit} {'VDDP' if high else '0'} 1k\nRcn{bit} CN{bit} {'0' if high else 'VDDP'} 1k\n"
    text += "".join(f"Revt{word} EVT{word} 0 1k\n" for word in range(16))
    text += "".join(f"Rg{bit} G{bit} 0 1k\n" for bit in range(8))
    text += f"Vrclk RCLK_in 0 {clock(REFERENCE_STOP)}\nRrclk RCLK_in RCLK 1k\n"
    for bit in range(4):
        initial = READ_ORDER[0] >> bit & 1
        changes = [(CLOCK0 + PERIOD * (index - 1) + ADDRESS_HOLD, word >> bit & 1)
                   for index, word in enumerate(READ_ORDER) if index]
        text += f"Va{bit} A{bit}_in 0 {pwl(initial, toggles_of(changes, initial))}\nRa{bit} A{bit}_in A{bit} 1k\n"
    text += "\n" + heading("Stored words") + "\n"
    for column in range(8):
        text += storage_ic(f"xcore.xcol{column}", [code >> column & 1 for code in PRELOAD])
    text += "\n" + SOLVER + "\n"
    vectors = [("vdd", "vdd"), ("rclk", "rclk")] + [(f"a{bit}", f"a{bit}") for bit in range(4)]
    vectors += [(f"q{bit}", f"q{bit}") for bit in range(8)]
    text += control("reference.dat", REFERENCE_STOP, vectors, step=0.05, max_step=0.5) + ".end\n"
    return text


def analyse_reference(waves):
    """Worst RCLK-to-Q settling over the reads after the first, and the reads that returned wrong data."""
    half = supply(waves) / 2
    period = PERIOD * 1e-9
    edges = waves.crossings("rclk", half, "rise")
    if len(edges) < len(READ_ORDER):
        raise MeasureError(f"{len(edges)} RCLK edges, {len(READ_ORDER)} reads expected")
    data = tuple(f"q{bit}" for bit in range(8))
    access, errors = 0.0, 0
    for index, (edge, word) in enumerate(zip(edges, READ_ORDER)):
        sample = edge + period - 0.1e-9
        value = sum(int(waves.at(name, sample) > half) << bit for bit, name in enumerate(data))
        if value != READ_VALUES[word]:
            errors += 1
            access = max(access, period)
        elif index:
            access = max(access, settle_time(waves, data, edge, sample, half) - edge)
    return {"access_ns": access * 1e9, "read_errors": errors}


# --------------------------------------------------------------------------
#  Model run
# --------------------------------------------------------------------------

def parameter_text(values, corner):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"# model parameters at {corner}, written by benches/cmd/model.py from its block runs"]
    lines += [f"{name} {values[name]:.6g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text, wanted):
    """The wanted 'name = number' lines of a run's output, each of which must stand exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{match[1]} is not finite")
        if match[1] in found:
            raise BenchError(f"{match[1]} was printed twice")
        found[match[1]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"the output holds no {', '.join(missing)}")
    return found


def error_pct(model, reference):
    if reference <= 0:
        raise BenchError("the reference access is not positive")
    return abs(model - reference) / reference * 100.0


def run(command, log, folder):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


SPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                         r"no such vector|doAnalyses: .*")


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = run(["ngspice", "-b", deck.name], folder / f"{name}.log", folder)
    if bad := SPICE_ERROR.search(log):
        raise BenchError(f"ngspice on {deck.name}: {bad[0].strip()}")
    return load(str(folder / f"{name}.dat"))


def model_sources():
    """The model, its testbench, the trim RTL and the ladder and latch modules found in model/."""
    files = [ROOT / "model" / "tb_model.sv", ROOT / "model" / "dongram_model.sv", ROOT / "rtl" / "dg_trim.sv"]
    libraries = [ROOT / "model"] + [Path(part) for part in os.environ.get("MODEL_LIBRARY", "").split(":") if part]
    return files, libraries


def run_model(folder, values, corner):
    (folder / "model_parameters.txt").write_text(parameter_text(values, corner))
    (folder / "preload.hex").write_text("".join(f"{code:02x}\n" for code in PRELOAD))
    (folder / "reads.hex").write_text("".join(f"{word:02x}\n" for word in READ_ORDER)
                                      + "xx\n" * (64 - len(READ_ORDER)))
    files, libraries = model_sources()
    command = ["iverilog", "-g2012", "-o", "model.vvp", "-Y", ".sv"]
    for library in libraries:
        command += ["-y", str(library)]
    run(command + [str(path) for path in files], folder / "iverilog.log", folder)
    text = run(["vvp", "-n", "model.vvp", "+params=model_parameters.txt", "+preload=preload.hex",
                "+reads=reads.hex"], folder / "model.log", folder)
    figures = parse_figures(text, ["access_ns", "ready_ns", "read_errors", "capture_errors", "window_misses"])
    for name in ("read_errors", "capture_errors", "window_misses"):
        if figures[name] != 0:
            raise BenchError(f"the model testbench counts {figures[name]:g} {name.replace('_', ' ')}")
    return figures


# --------------------------------------------------------------------------
#  Entry
# --------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def main():
    given = environment()
    folder = Path(given["SIGNOFF_DIR"])
    header, netlist = given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"]
    nodes = latch_nodes(Path(netlist).read_text(), "xcol")

    values = {"vdd_v": float(given["SIGNOFF_VDD"]), "offset_budget_mv": OFFSET_BUDGET_MV}
    timing, case = timing_deck(header, netlist)
    values |= analyse_timing(simulate(folder, "timing", timing), case)
    latch = analyse_latch(simulate(folder, "latch", latch_deck(header, netlist, nodes)))
    values |= {name: latch[name] for name in ("t0_ns", "tau_ns", "offset_mv", "t_sr_ns")}
    values |= analyse_output(simulate(folder, "output", output_deck(header, netlist)))
    # the latch integrates its input for about t0 before it regenerates
    noise = noise_figures(folder, header, netlist, nodes, float(given["SIGNOFF_TEMP"]), latch["t0_ns"])
    values["noise_mv"] = noise["noise_mv"]

    model = run_model(folder, values, given["SIGNOFF_CORNER"])
    reference = analyse_reference(simulate(folder, "reference", reference_deck(header, netlist)))
    if reference["read_errors"]:
        raise BenchError(f"the transistor reference read {reference['read_errors']} words wrong")

    figures = {"access_ns": model["access_ns"], "reference_access_ns": reference["access_ns"],
               "access_error_pct": error_pct(model["access_ns"], reference["access_ns"]),
               "ready_ns": model["ready_ns"], "latch_fit_rms_ps": latch["fit_rms_ps"],
               "ladder_noise_ratio": noise["ladder_noise_ratio"]}
    figures |= {name: noise[name] for name in ("tap_noise_mv", "rbl_noise_mv", "latch_noise_mv",
                                               "latch_density_nv", "pair_ua")}
    figures |= {f"param_{name}": values[name] for name in PARAMETERS}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
