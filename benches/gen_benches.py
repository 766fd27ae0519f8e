#!/usr/bin/env python3
# ==========================================================================
#  gen_benches.py   writes the macro benches and their case files
# ==========================================================================
"""Writes benches/NAME.sp and benches/NAME.json for every macro bench.

The decks are generated because their stimuli (the Gray counter, sixteen events, the read
address sequence and 256 storage-node initial conditions) follow from a few numbers, and
the measurement scripts read the same numbers from the case files. Run it from the
project's root after changing a sequence; both outputs are committed.
"""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.gray import to_gray  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "benches"

# --------------------------------------------------------------------------
#  Timing of every bench
# --------------------------------------------------------------------------

PERIOD = 20.0            # RCLK period, ns (50 MHz)
COUNT = 10.0             # Gray counter period, ns (100 MHz)
EDGE = 0.05              # input edges, ns
CLOCK0 = 20.0            # first RCLK rising edge, ns
GRAY_PHASE = 0.3         # G edges follow RCLK by this much, so WBL moves between precharge-off and SAE
ADDRESS_HOLD = 3.0       # RADDR moves this long after RCLK
EN_RISE = 10.0           # EN rises, ns
READY_BY = 270.0         # latest READY at any corner (251 ns at ss), with one RCLK period of margin
GRAY_START = READY_BY - 40.0  # the capture bench's counter starts here
UNDEFINED_BEFORE = 3.0   # a word's event this long before a read of it makes the read undefined
UNDEFINED_AFTER = 2.0    # and so does one this long after the read edge
MAX_STEP = 1.0           # longest simulator step, ns; a 2 ns step across the sleep decision collapses

PINS = (["EN", "RCLK"] + [f"A{bit}" for bit in range(4)] + [f"EVT{word}" for word in range(16)]
        + [f"G{bit}" for bit in range(8)])
OUTPUTS = [f"Q{bit}" for bit in range(8)] + ["READY"]

HEADER = """* {title}
* Written by benches/gen_benches.py from its timing table; edit the generator, not this deck.

.include $ROOT/blocks/dongram.spice

* ==========================================================================
*  Macro and supply
* ==========================================================================

Vdd VDD 0 {{vdd}}
Xdut EN RCLK A0 A1 A2 A3 {events}
+ {gray} {data} READY VDD 0 dongram

* ==========================================================================
*  Output loads
* ==========================================================================

{loads}
"""


# --------------------------------------------------------------------------
#  Waveform pieces
# --------------------------------------------------------------------------

def clock_edges(stop):
    edges, time = [], CLOCK0
    while time < stop:
        edges.append(time)
        time += PERIOD
    return edges


def logic_pwl(initial, toggles):
    """PWL of a logic input from its initial level and the 50 % times of its edges."""
    points = [(0.0, initial)]
    level = initial
    for time in sorted(toggles):
        points.append((time - EDGE / 2, level))
        level = 1 - level
        points.append((time + EDGE / 2, level))
    text = " ".join(f"{time:.4f}n {'{vdd}' if value else '0'}" for time, value in points)
    return wrap(f"PWL({text})")


def toggles_of(changes, initial=0):
    """Toggle times of a logic input from (time, level) pairs; only real changes count."""
    toggles, level = [], initial
    for time, value in sorted(changes):
        if value != level:
            toggles.append(time)
            level = value
    return toggles


def levels_pwl(changes, initial=0):
    """PWL of a logic input given (time, level) pairs; only real changes make edges."""
    return logic_pwl(initial, toggles_of(changes, initial))


def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split(" "):
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def source(pin, waveform):
    return f"V{pin.lower()} {pin}_in 0 {waveform}\nR{pin.lower()} {pin}_in {pin} 1k\n"


def gray_counter(first_count, start, stop, windows=None):
    """Toggle times of each G bit for a counter that holds first_count from start on.

    With windows, a list of (from, to) times, the counter counts only inside them and holds between.
    """
    toggles = {bit: [] for bit in range(8)}
    count, time = first_count, start + COUNT
    while time < stop:
        if windows is None or any(low <= time < high for low, high in windows):
            changed = to_gray(count % 256) ^ to_gray((count + 1) % 256)
            toggles[changed.bit_length() - 1].append(time)
            count += 1
        time += COUNT
    initial = to_gray(first_count % 256)
    return {bit: (initial >> bit & 1, toggles[bit]) for bit in range(8)}


def address_changes(edges, words):
    """RADDR set to each word one hold time after the previous edge (the first before the first edge)."""
    changes = {bit: [] for bit in range(4)}
    previous = None
    for index, (edge, word) in enumerate(zip(edges, words)):
        when = (edges[index - 1] + ADDRESS_HOLD) if index else max(edge - PERIOD + ADDRESS_HOLD, 0.5)
        for bit in range(4):
            changes[bit].append((when, word >> bit & 1))
        previous = word
    return changes


def storage(column, word, complement=False):
    """A storage node by its column-level name, which the extracted slice keeps."""
    return f"xdut.xcore.xcol{column}.{'sb' if complement else 's'}{word}"


def preload(words_gray):
    lines = []
    for word, gray in enumerate(words_gray):
        nodes = []
        for column in range(8):
            bit = gray >> column & 1
            nodes.append(f"v({storage(column, word)})={'{vdd}' if bit else '0'}")
            nodes.append(f"v({storage(column, word, True)})={'0' if bit else '{vdd}'}")
        lines.append(wrap(".ic " + " ".join(nodes)))
    return "\n".join(lines) + "\n"


# One solver set for every macro deck but the wake deck (WAKE_SOLVER): Gear steps, a truncation
# tolerance of 1, which d_cosim sets by itself and the arm deck, run without the logic, sets in the
# deck, a relative tolerance of 5e-4, 10 aF from every node to ground, and steps of at most
# MAX_STEP. Trapezoidal steps ring on the supply current. The step collapsed 1.26 ns after the RCLK
# edge of a trip-point read of the offset deck, as the latches regenerate, on one or two of four
# samples with any of the other settings tried (design failures 6.9), and ran through on all eight
# with the tighter tolerance. A 2 ns step that lands on the flip of dg_power's sleep decision after
# EN rises left the arm deck with no converging step at ff and sf; 1 ns steps run it through. KLU
# took about 20 % off the CPU time of the earlier decks with the same figures, but its
# factorisation gave way on the VDDP ramp of blk_enpulse and at two trip-point reads of the offset
# deck, where the default solver ran through.
SOLVER = ".option method=gear trtol=1 reltol=5e-4 cshunt=1e-17\n"

# The one exception: with SOLVER the wake run at fs stopped 1.45 ns after the RCLK edge at 220 ns,
# as the latches decide at a search strobe, while the capture, sequence and offset decks ran
# every corner and sample through. The same deck with KLU ran all five corners through, so the
# wake deck adds it (design failures 6.9).
WAKE_SOLVER = ".option method=gear trtol=1 reltol=5e-4 cshunt=1e-17 klu\n"


def inputs(sources):
    """Every input pin's source and series resistor, then the heading of the stored pattern."""
    rule = "* " + "=" * 74 + "\n"
    return (rule + "*  Inputs, each through 1 kOhm with 50 ps edges\n" + rule + "\n"
            + "".join(source(pin, sources[pin]) for pin in PINS)
            + "\n" + rule + "*  Stored pattern, asleep at the start\n" + rule + "\n")


def deck(title, sources, words_gray, control, extra_ic="", solver=SOLVER):
    text = HEADER.format(title=title,
                         events=" ".join(f"EVT{word}" for word in range(16)),
                         gray=" ".join(f"G{bit}" for bit in range(8)),
                         data=" ".join(f"Q{bit}" for bit in range(8)),
                         loads="\n".join(f"Cl_{pin.lower()} {pin} 0 10f" for pin in OUTPUTS))
    text += inputs(sources) + preload(words_gray)
    text += ".ic v(xdut.vddp)=0\n" + extra_ic
    text += "\n" + solver + "\n" + control + "\n.end\n"
    return text


SAVED = (["vdd", "en", "rclk", "ready"] + [f"a{bit}" for bit in range(4)] + [f"evt{word}" for word in range(16)]
         + [f"g{bit}" for bit in range(8)] + [f"q{bit}" for bit in range(8)])


def control(stop, data_file, inner=(), step=0.5, max_step=MAX_STEP):
    """Save the pins and a few inner nets under short names, run, and write them out."""
    names = [f"v({name})" for name in SAVED]
    saves = " ".join(names + [f"v({node})" for _, node in inner])
    aliases = "".join(f"let {alias} = v({node})\n" for alias, node in inner)
    written = " ".join(names + [alias for alias, _ in inner])
    return (".control\n"
            f"{wrap('save ' + saves)}\n"
            f"tran {step}n {stop:.1f}n 0 {max_step}n\n"
            f"{aliases}"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            f"{wrap('wrdata ' + data_file + ' ' + written)}\n"
            ".endc")


def held(level):
    return logic_pwl(level, [])


def write(name, text, case):
    (OUT / f"{name}.sp").write_text(text)
    (OUT / f"{name}.json").write_text(json.dumps(case, indent=1) + "\n")


# --------------------------------------------------------------------------
#  capture: sixteen events across the count from 127 to 128, reads throughout
# --------------------------------------------------------------------------

def far_preload(counts):
    """A Gray code for each word at least four bits away from every count that its event may store."""
    codes = []
    for word, near in enumerate(counts):
        code = (73 * word + 41) % 256
        while any(bin(to_gray(code) ^ to_gray(count % 256)).count("1") < 4 for count in near):
            code = (code + 1) % 256
        codes.append(to_gray(code))
    return codes


def phase_edges(start, stop, slip):
    """Edge times of a counter whose edges slip by `slip` ns more at each RCLK period."""
    edges, index = [], 1
    while start + index * COUNT + slip * ((index - 1) // 2) < stop:
        edges.append(start + index * COUNT + slip * ((index - 1) // 2))
        index += 1
    return edges


def phase_counter(first_count, edges):
    """Toggle times of each G bit for a counter that holds first_count until the first edge."""
    toggles = {bit: [] for bit in range(8)}
    for count, time in enumerate(edges, first_count):
        changed = to_gray(count % 256) ^ to_gray((count + 1) % 256)
        toggles[changed.bit_length() - 1].append(time)
    initial = to_gray(first_count % 256)
    return {bit: (initial >> bit & 1, toggles[bit]) for bit in range(8)}


def sweep_start():
    """Counter start and first count of the capture bench, so count 128 begins at its crossing."""
    cross = CLOCK0 + GRAY_PHASE + PERIOD * math.ceil((READY_BY + COUNT - CLOCK0) / PERIOD)
    start = CLOCK0 + PERIOD * int((GRAY_START - CLOCK0) / PERIOD) + GRAY_PHASE
    return cross, start - COUNT, 128 - int(round((cross - start) / COUNT)) - 1


def capture_run(name, title, events, slip=0.0, preload_gray=None):
    """A capture run with the given event times, reads throughout and a read-back of every word.

    The counter starts shortly before READY_BY and runs to the end, one edge in every sense window.
    """
    back_start = CLOCK0 + PERIOD * math.ceil((max(events) + UNDEFINED_BEFORE + 1.0 - CLOCK0) / PERIOD)
    stop = back_start + 16 * PERIOD + 1.0
    edges = clock_edges(stop)

    # round-robin reads that avoid each word's undefined window where another word allows it
    words = []
    for edge in edges:
        if edge >= back_start:
            words.append(int(round((edge - back_start) / PERIOD)) % 16)
            continue
        word = (len(words) * 5) % 16
        for _ in range(16):
            if not edge - UNDEFINED_BEFORE - 1 <= events[word] <= edge + UNDEFINED_AFTER + 1:
                break
            word = (word + 1) % 16
        words.append(word)

    _, start, first_count = sweep_start()
    counter_edges = phase_edges(start, stop, slip)
    counter = phase_counter(first_count, counter_edges)
    counts = [first_count + sum(edge <= event for edge in counter_edges) for event in events]
    if preload_gray is None:
        preload_gray = far_preload([range(count - 2, count + 3) for count in counts])

    sources = {"EN": logic_pwl(0, [EN_RISE]), "RCLK": clock_pwl(stop)}
    for bit, changes in address_changes(edges, words).items():
        sources[f"A{bit}"] = levels_pwl(changes)
    for word in range(16):
        sources[f"EVT{word}"] = logic_pwl(0, [events[word], events[word] + 5.0])
    for bit, (initial, toggles) in counter.items():
        sources[f"G{bit}"] = logic_pwl(initial, toggles)

    inner = [("vddp", "xdut.vddp"), ("pre_n", "xdut.xcore.pre_n"), ("sae", "xdut.xcore.sae")]
    inner += [(f"wbl{column}", f"xdut.xcore.xcol{column}.wbl") for column in range(8)]
    text = deck(title, sources, preload_gray, control(stop, f"{name}.dat", inner))
    case = {"data": f"{name}.dat", "period_ns": PERIOD, "readback_start_ns": back_start - 0.5,
            "undefined_before_ns": UNDEFINED_BEFORE, "undefined_after_ns": UNDEFINED_AFTER,
            "preload_gray": preload_gray, "stop_ns": stop}
    write(name, text, case)


def capture():
    # count 128 starts on a G edge placed GRAY_PHASE after the first RCLK edge a count past READY_BY
    cross, _, _ = sweep_start()
    events = [cross - COUNT / 2 + (word + 0.5) * COUNT / 16 for word in range(16)]

    # preload every word at least four bits away from both 127 and 128
    preload_gray = [to_gray(127) ^ 0xBF if word % 2 else to_gray(128) ^ 0xFF for word in range(16)]
    for gray in preload_gray:
        assert bin(gray ^ to_gray(127)).count("1") >= 4 and bin(gray ^ to_gray(128)).count("1") >= 4
    capture_run("capture", "capture bench of the Dongram macro", events, preload_gray=preload_gray)


def clock_pwl(stop):
    return f"PULSE(0 {{vdd}} {CLOCK0 - EDGE / 2:.4f}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE:.4f}n {PERIOD}n)"


# --------------------------------------------------------------------------
#  pattern: one-hot and one-cold codes written into every column
# --------------------------------------------------------------------------

def pattern():
    capture_gray = [1 << word for word in range(8)] + [0xFF ^ (1 << word) for word in range(8)]
    preload_gray = [0xFF ^ gray for gray in capture_gray]
    slot = 10.0
    start = CLOCK0 + PERIOD * round((READY_BY + PERIOD - CLOCK0) / PERIOD) + PERIOD / 2
    events = [start + slot * word + 3.0 for word in range(16)]
    # each word is read back while later words still capture, never inside its own undefined window
    back_start = CLOCK0 + PERIOD * (int((events[0] + UNDEFINED_BEFORE - CLOCK0) / PERIOD) + 1)
    stop = back_start + 16 * PERIOD + 1.0
    edges = clock_edges(stop)
    words = [int(round((edge - back_start) / PERIOD)) % 16 if edge >= back_start else 15 for edge in edges]

    # G moves 3 ns before each event and again 7 ns after it
    changes = {bit: [] for bit in range(8)}
    for word, gray in enumerate(capture_gray):
        for bit in range(8):
            changes[bit].append((start + slot * word, gray >> bit & 1))
    sources = {"EN": logic_pwl(0, [EN_RISE]), "RCLK": clock_pwl(stop)}
    for bit, items in address_changes(edges, words).items():
        sources[f"A{bit}"] = levels_pwl(items)
    for word in range(16):
        sources[f"EVT{word}"] = logic_pwl(0, [events[word], events[word] + 3.0])
    for bit in range(8):
        sources[f"G{bit}"] = levels_pwl(changes[bit])

    text = deck("pattern bench of the Dongram macro", sources, preload_gray,
                control(stop, "pattern.dat", [("vddp", "xdut.vddp")]))
    case = {"data": "pattern.dat", "period_ns": PERIOD, "readback_start_ns": back_start - 0.5,
            "capture_gray": capture_gray, "preload_gray": preload_gray, "stop_ns": stop}
    write("pattern", text, case)


# --------------------------------------------------------------------------
#  read: eight reads that move every Q bit both ways
# --------------------------------------------------------------------------

def read():
    # word 0 stores zero and is the only word with a low cell in column 0, so its reads keep
    # RBL high under fifteen leaking cells there; 0xAA and 0x55 alternate to move every bit
    values = {0: 0x00, 1: 0xAA, 2: 0x55, 3: 0xAA, 4: 0x55}
    sequence = [1, 2, 0, 3, 4, 0, 1, 2]
    preload_gray = [0xFF] * 16
    for word, value in values.items():
        preload_gray[word] = to_gray(value)
    assert all(preload_gray[word] & 1 for word in range(1, 16))
    first = CLOCK0 + PERIOD * round((READY_BY + PERIOD - CLOCK0) / PERIOD)
    stop = first + PERIOD * len(sequence) + 1.0
    edges = clock_edges(stop)
    words = [sequence[int(round((edge - first) / PERIOD))] if first <= edge < first + PERIOD * len(sequence) else 15
             for edge in edges]

    sources = {"EN": logic_pwl(0, [EN_RISE]), "RCLK": clock_pwl(stop)}
    for bit, items in address_changes(edges, words).items():
        sources[f"A{bit}"] = levels_pwl(items)
    for word in range(16):
        sources[f"EVT{word}"] = held(0)
    for bit in range(8):
        sources[f"G{bit}"] = held(0)

    text = deck("read bench of the Dongram macro", sources, preload_gray,
                control(stop, "read.dat", [("vddp", "xdut.vddp")]))
    case = {"data": "read.dat", "period_ns": PERIOD, "first_read_ns": first, "preload_gray": preload_gray,
            "reads": sequence, "stop_ns": stop}
    write("read", text, case)


# --------------------------------------------------------------------------
#  wake: a cold start to READY, and one read
# --------------------------------------------------------------------------

RELEASE_BY = 110.0       # latest ISO and RESET_N release after EN rises, with margin
ASLEEP_LONG = 150.0      # EN low for longer than the release delay
WAKE_INNER = ([("vddp", "xdut.vddp"), ("iso", "xdut.iso"), ("reset_n", "xdut.reset_n")]
              + [(f"c{bit}", f"xdut.c{bit}") for bit in range(32)])


def wake():
    preload_gray = [to_gray((37 * word + 11) % 256) for word in range(16)]
    stop = READY_BY + PERIOD + 1.0
    edges = clock_edges(stop)
    sources = {"EN": logic_pwl(0, [EN_RISE]), "RCLK": clock_pwl(stop)}
    for bit, items in address_changes(edges, [0] * len(edges)).items():
        sources[f"A{bit}"] = levels_pwl(items)
    for pin in [f"EVT{word}" for word in range(16)] + [f"G{bit}" for bit in range(8)]:
        sources[pin] = held(0)

    text = deck("wake bench of the Dongram macro", sources, preload_gray,
                control(stop, "wake.dat", WAKE_INNER), solver=WAKE_SOLVER)
    case = {"data": "wake.dat", "period_ns": PERIOD, "preload_gray": preload_gray, "full_wake_ups": 1,
            "releases": 1, "events": [], "min_reads": 1, "stop_ns": stop}
    write("wake", text, case)


# --------------------------------------------------------------------------
#  sequence: EN low pulses short and long, events around them, retention
# --------------------------------------------------------------------------

def sequence():
    preload_gray = [to_gray((37 * word + 11) % 256) for word in range(16)]
    first_reads = [0, 6]
    last_reads = [6, 5, 7, 1, 2, 3]

    # cold start with EN low for 2 ns across a strobe of the search and for 4 ns across an RCLK
    # edge after READY; two reads; an event just before EN falls; EN low for 20 ns, 50 ns and
    # longer than the release, each after the previous release; a last full wake-up and reads
    ready_one = CLOCK0 + PERIOD * round((READY_BY + PERIOD - CLOCK0) / PERIOD)
    strobe = CLOCK0 + PERIOD * 7
    after_ready = ready_one - PERIOD
    fall_one = ready_one + PERIOD * len(first_reads)
    rise_one = fall_one + 20.0
    fall_two = rise_one + RELEASE_BY
    rise_two = fall_two + 50.0
    fall_three = rise_two + RELEASE_BY
    rise_three = fall_three + ASLEEP_LONG
    ready_three = CLOCK0 + PERIOD * (int((rise_three + READY_BY - CLOCK0) / PERIOD) + 1)
    stop = ready_three + PERIOD * len(last_reads) + 1.0
    en = [EN_RISE, strobe - 1.0, strobe + 1.0, after_ready - 2.0, after_ready + 2.0,
          fall_one, rise_one, fall_two, rise_two, fall_three, rise_three]

    # word 7 sees an event during the first search, word 6 one 0.5 ns before EN falls and
    # word 5 one during the last search; only word 6's may write
    events = {7: EN_RISE + 0.6 * READY_BY, 6: fall_one - 0.5, 5: rise_three + 0.6 * READY_BY}

    edges = clock_edges(stop)
    words = []
    for edge in edges:
        if ready_one <= edge < ready_one + PERIOD * len(first_reads):
            words.append(first_reads[int(round((edge - ready_one) / PERIOD))])
        elif ready_three <= edge < ready_three + PERIOD * len(last_reads):
            words.append(last_reads[int(round((edge - ready_three) / PERIOD))])
        else:
            words.append(15)
    sources = {"EN": logic_pwl(0, en), "RCLK": clock_pwl(stop)}
    for bit, items in address_changes(edges, words).items():
        sources[f"A{bit}"] = levels_pwl(items)
    for word in range(16):
        sources[f"EVT{word}"] = logic_pwl(0, [events[word], events[word] + 3.0]) if word in events else held(0)
    windows = [(when - 3 * COUNT, when + 3 * COUNT) for when in events.values()]
    counter = gray_counter(0, GRAY_PHASE - COUNT + CLOCK0, stop, windows)
    for bit, (initial, toggles) in counter.items():
        sources[f"G{bit}"] = logic_pwl(initial, toggles)

    text = deck("wake sequence bench of the Dongram macro", sources, preload_gray,
                control(stop, "sequence.dat", WAKE_INNER))
    case = {"data": "sequence.dat", "period_ns": PERIOD, "preload_gray": preload_gray, "full_wake_ups": 2,
            "releases": 4, "events": [{"word": word} for word in sorted(events)],
            "min_reads": len(first_reads) + len(last_reads), "stop_ns": stop}
    write("sequence", text, case)


# --------------------------------------------------------------------------
#  pdown: asleep from the start, supply current and retention
# --------------------------------------------------------------------------

def pdown():
    preload_gray = [to_gray((53 * word + 29) % 256) for word in range(16)]
    stop = 260.0
    sources = {pin: held(0) for pin in PINS}
    cells = [storage(column, word, complement) for word in range(16) for column in range(8)
             for complement in (False, True)]
    saves = ["v(vdd)", "v(xdut.vddp)", "i(vdd)"] + [f"v({cell})" for cell in cells]
    control_text = (".control\n"
                    f"{wrap('save ' + ' '.join(saves))}\n"
                    f"tran 1n {stop:.1f}n 0 {MAX_STEP}n\n"
                    "let vddp = v(xdut.vddp)\n"
                    "set wr_singlescale\n"
                    "set wr_vecnames\n"
                    f"{wrap('wrdata pdown.dat v(vdd) vddp i(vdd) ' + ' '.join(f'v({cell})' for cell in cells))}\n"
                    ".endc")
    text = deck("power-down bench of the Dongram macro", sources, preload_gray, control_text)
    case = {"data": "pdown.dat", "window_ns": 200.0, "preload_gray": preload_gray, "stop_ns": stop}
    write("pdown", text, case)


# --------------------------------------------------------------------------
#  power: reads at 50 MHz and one capture per word every sixteen counts
# --------------------------------------------------------------------------

def power():
    preload_gray = [to_gray((71 * word + 5) % 256) for word in range(16)]
    # one full round of sixteen captures; the pattern repeats after it
    window = 16 * COUNT
    start = CLOCK0 + PERIOD * round((READY_BY + PERIOD - CLOCK0) / PERIOD)
    stop = start + window + 2.0
    edges = clock_edges(stop)
    words = [(index * 7) % 16 for index in range(len(edges))]

    # word w fires in count w of every sixteen, mid-count
    events = {word: [] for word in range(16)}
    count_start = start + GRAY_PHASE
    time, slot = count_start + COUNT / 2, 0
    while time < stop - 5.0:
        events[slot % 16].append(time)
        time += COUNT
        slot += 1
    sources = {"EN": logic_pwl(0, [EN_RISE]), "RCLK": clock_pwl(stop)}
    for bit, items in address_changes(edges, words).items():
        sources[f"A{bit}"] = levels_pwl(items)
    for word in range(16):
        sources[f"EVT{word}"] = logic_pwl(0, sorted(edge + shift for edge in events[word] for shift in (0.0, 3.0)))
    counter = gray_counter(0, GRAY_PHASE - COUNT + CLOCK0, stop)
    for bit, (initial, toggles) in counter.items():
        sources[f"G{bit}"] = logic_pwl(initial, toggles)

    text = deck("active power bench of the Dongram macro", sources, preload_gray,
                control(stop, "power.dat", [("vddp", "xdut.vddp")]).replace("save ", "save i(vdd) ", 1)
                .replace("wrdata power.dat ", "wrdata power.dat i(vdd) ", 1))
    case = {"data": "power.dat", "window_start_ns": start, "window_ns": window, "preload_gray": preload_gray,
            "stop_ns": stop}
    write("power", text, case)


# --------------------------------------------------------------------------
#  offset: the real search, then a successive approximation on each VPRE
# --------------------------------------------------------------------------

# Core and sequencer as the macro places them, shared by the offset and arm decks.
CORE_LINES = """Vdd VDD 0 {{vdd}}
Xcore VDD VDDP 0 A0 A1 A2 A3 RCLK RDYI {events}
+ {gray} ARM ISO CAL
+ {codes}
+ {complements}
+ {vpre} {latched} {binary} dg_core
Xpower EN RDYI QEN {binary} {data} READY ARM ISO RESET_N VDDP VDD 0 dg_power
"""

OFFSET_HEADER = """* offset bench of the Dongram macro
* Written by benches/gen_benches.py from its timing table; edit the generator, not this deck.

.include $ROOT/blocks/dg_core.spice
.include $ROOT/blocks/dg_power.spice
.include $ROOT/blocks/dg_trim_io.spice

* ==========================================================================
*  Core, sequencer and trim logic, as in the macro but with VPRE apart
* ==========================================================================

""" + CORE_LINES + """Xtrim RCLK RESET_N {latched} CAL RDYI QEN
+ {codes}
+ {complements} VDDP 0 dg_trim_io

{loads}

* ==========================================================================
*  Precharge instrument
* ==========================================================================

* Each VPRE follows VDDP, as the macro ties it, plus a step that the control loop sets.
{instrument}
"""

OFFSET_LSB = 0.5         # instrument step, mV
OFFSET_READS = 8
SUPPLY_STEP = READY_BY + 5.0  # supply step of the trim-then-read variants: after READY, 24 ns before the first read, ns
SUPPLY_RAMP = 1.0        # its ramp, ns


def offset(supply=None, name="offset"):
    """The offset bench; with supply = (trim, read) in volts, VDD moves from the first to the second after READY.

    The trim level is the run's {vdd}, so a variant is run with --at vdd set to it, and the measurement
    checks both levels against the case file.
    """
    preload_gray = [0x00] + [0xFF] * 15
    first = CLOCK0 + PERIOD * round((READY_BY + PERIOD - CLOCK0) / PERIOD)
    reads_at = [first + PERIOD * index for index in range(OFFSET_READS)]
    stop = reads_at[-1] + PERIOD + 1.0
    data_file = f"{name}.dat"

    # G runs with its edges in the sense window until the measuring reads, then holds still
    counter = gray_counter(0, GRAY_PHASE - COUNT + CLOCK0, first - PERIOD)
    sources = {"EN": logic_pwl(0, [EN_RISE]), "RCLK": clock_pwl(stop)}
    for bit in range(4):
        sources[f"A{bit}"] = held(0)
    for word in range(16):
        sources[f"EVT{word}"] = held(0)
    for bit, (initial, toggles) in counter.items():
        sources[f"G{bit}"] = logic_pwl(initial, toggles)

    instrument = ""
    for column in range(8):
        instrument += (f"Vtrim{column} TRIM{column} 0 dc 0\n"
                       f"Bvpre{column} VPRE{column}_in 0 V = v(VDDP) + v(TRIM{column})\n"
                       f"Rvpre{column} VPRE{column}_in VPRE{column} 1k\n")
    text = OFFSET_HEADER.format(
        events=" ".join(f"EVT{word}" for word in range(16)), gray=" ".join(f"G{bit}" for bit in range(8)),
        codes=" ".join(f"C{bit}" for bit in range(32)), complements=" ".join(f"CN{bit}" for bit in range(32)),
        vpre=" ".join(f"VPRE{column}" for column in range(8)), latched=" ".join(f"D{column}" for column in range(8)),
        binary=" ".join(f"B{column}" for column in range(8)), data=" ".join(f"Q{bit}" for bit in range(8)),
        loads="\n".join(f"Cl_{pin.lower()} {pin} 0 10f" for pin in OUTPUTS), instrument=instrument)
    if supply:
        trim, read = supply
        text = text.replace("* offset bench of the Dongram macro",
                            f"* offset bench of the Dongram macro, trimmed at {trim:.2f} V and read at {read:.2f} V", 1)
        text = text.replace("Vdd VDD 0 {vdd}\n",
                            f"* Run with --at vdd={trim:.2f}. VDD alone moves to {read:.2f} V after READY; every input\n"
                            "* keeps the trim level.\n"
                            f"Vdd VDD 0 PWL(0 {{vdd}} {SUPPLY_STEP:.1f}n {{vdd}} {SUPPLY_STEP + SUPPLY_RAMP:.1f}n {read:.2f})\n", 1)
    text += inputs(sources) + preload(preload_gray).replace("xdut.xcore.", "xcore.")
    text += ".ic v(VDDP)=0\n\n" + SOLVER + "\n"

    # control loop: centre on TM before the first read, then one bit per read for every column
    saved = (["v(VDD)", "v(VDDP)", "v(RCLK)", "v(READY)", "v(xcore.sae)", "v(xcore.t7)", "v(xcore.t8)"]
             + [f"v(VPRE{column})" for column in range(8)] + [f"v(D{column})" for column in range(8)]
             + [f"v(xcore.xcol{column}.tap)" for column in range(8)])
    lines = [".control", wrap("save " + " ".join(saved)), f"stop when time = {first - 15:.1f}n"]
    lines += [f"stop when time = {edge + 6:.1f}n" for edge in reads_at]
    lines += [f"tran 0.5n {stop:.1f}n 0 {MAX_STEP}n",
              "let last = length(time) - 1",
              "let half = v(VDD)[last] / 2",
              "let base = (v(xcore.t7)[last] + v(xcore.t8)[last]) / 2 - 64 * 0.5m"]
    for column in range(8):
        lines += [f"let code{column} = 128", f"alter vtrim{column} dc = base + 128 * 0.5m - v(VDDP)[last]"]
    lines += ["let bit = 128", "let step = 0", f"while step < {OFFSET_READS}", "  resume",
              "  let last = length(time) - 1"]
    for column in range(8):
        lines += [f"  if v(D{column})[last] < half", f"    let code{column} = code{column} - bit", "  end"]
    lines += ["  let bit = bit / 2", f"  if step < {OFFSET_READS - 1}"]
    for column in range(8):
        lines += [f"    let code{column} = code{column} + bit",
                  f"    alter vtrim{column} dc = base + code{column} * 0.5m - v(VDDP)[last]"]
    lines += ["  end", "  let step = step + 1", "end", "resume",
              "set wr_singlescale", "set wr_vecnames"]
    aliases = ([("sae", "xcore.sae"), ("t7", "xcore.t7"), ("t8", "xcore.t8")]
               + [(f"tap{column}", f"xcore.xcol{column}.tap") for column in range(8)])
    lines += [f"let {alias} = v({node})" for alias, node in aliases]
    written = (["v(VDD)", "v(VDDP)", "v(RCLK)", "v(READY)"] + [alias for alias, _ in aliases]
               + [f"v(VPRE{column})" for column in range(8)] + [f"v(D{column})" for column in range(8)])
    lines += [wrap(f"wrdata {data_file} " + " ".join(written)), ".endc"]
    text += "\n".join(lines) + "\n.end\n"
    case = {"data": data_file, "period_ns": PERIOD, "measure_start_ns": first - 1.0, "reads": OFFSET_READS,
            "lsb_mv": OFFSET_LSB, "preload_gray": preload_gray, "stop_ns": stop}
    if supply:
        case.update({"supply_step_ns": SUPPLY_STEP, "supply_trim_v": supply[0], "supply_read_v": supply[1]})
    write(name, text, case)


def offset_supply_up():
    offset((1.08, 1.32), "offset_supply_up")


def offset_supply_down():
    offset((1.32, 1.08), "offset_supply_down")


# --------------------------------------------------------------------------
#  arm: events stepped across READY, then sixteen at once
# --------------------------------------------------------------------------

ARM_HEADER = """* arm bench of the Dongram macro
* Written by benches/gen_benches.py from its timing table; edit the generator, not this deck.

.include $ROOT/blocks/dg_core.spice
.include $ROOT/blocks/dg_power.spice

* ==========================================================================
*  Core and sequencer, the trim logic replaced by held levels
* ==========================================================================

""" + CORE_LINES + """
{loads}

* ==========================================================================
*  Trim outputs, from kit inverters on VDDP as in dg_trim_io
* ==========================================================================

Vrdyi RDYI_B 0 {rdyi}
XRDYI RDYI RDYI_B VDDP 0 sg13g2_inv_1
XCAL  CAL  VDD    VDDP 0 sg13g2_inv_2
XQEN  QEN  VDD    VDDP 0 sg13g2_inv_1

* every column at code 8, the reset state, through 1 kOhm
{ties}

"""

# Storage nodes of the cells, the only place this bench and measure/arm.py name them.
ARM_STORAGE = "xcore.xcol{column}.{side}{word}"

ARM_RDYI = EN_RISE + 110.0   # RDYI rises after the latest release of ISO and RESET_N
ARM_STEP = 0.5               # spacing of the stepped events, ns
ARM_STEPS = range(-6, 10)    # stepped events at RDYI + k * ARM_STEP, enough for a READY delay up to 3.5 ns
ARM_COUNT_EDGE = 0.25        # a count boundary this long after RDYI, between two stepped events
ARM_COUNTS_TO_WAVE = 5       # the wavefront's count lies this many counts on, past anything a stepped word stores
ARM_WAVE_AFTER_EDGE = 0.25   # sixteen events this long after a G edge, so WBL moves while the wordlines open
ARM_PRELOAD = [0x3F, 0x38, 0x1C, 0x3B]



def arm():
    first_count = 124
    boundary = ARM_RDYI + ARM_COUNT_EDGE
    start = boundary - (127 - first_count + 1) * COUNT
    steps = {word: ARM_RDYI + k * ARM_STEP for word, k in enumerate(ARM_STEPS)}
    wave = boundary + ARM_COUNTS_TO_WAVE * COUNT + ARM_WAVE_AFTER_EDGE
    before_wave = wave - 2.0
    stop = wave + 6.0
    assert max(steps.values()) + 5.0 < before_wave

    # preload at least four bits from every code the counter shows within a count of an event
    preload_gray = [ARM_PRELOAD[word % len(ARM_PRELOAD)] for word in range(16)]
    shown = range(127 - 1 + int((min(steps.values()) - boundary) // COUNT),
                  128 + 1 + int((wave - boundary) // COUNT) + 1)
    for gray in preload_gray:
        assert all(bin(gray ^ to_gray(count % 256)).count("1") >= 4 for count in shown)

    sources = {"EN": logic_pwl(0, [EN_RISE]), "RCLK": held(0)}
    for bit in range(4):
        sources[f"A{bit}"] = held(0)
    for word in range(16):
        toggles = ([steps[word], steps[word] + 3.0] if word in steps else []) + [wave, wave + 3.0]
        sources[f"EVT{word}"] = logic_pwl(0, toggles)
    for bit, (initial, toggles) in gray_counter(first_count, start, stop).items():
        sources[f"G{bit}"] = logic_pwl(initial, toggles)

    ties = []
    for bit in range(32):
        high = bit % 4 == 3
        ties.append(f"Rc{bit} C{bit} {'VDDP' if high else '0'} 1k")
        ties.append(f"Rcn{bit} CN{bit} {'0' if high else 'VDDP'} 1k")
    text = ARM_HEADER.format(
        events=" ".join(f"EVT{word}" for word in range(16)), gray=" ".join(f"G{bit}" for bit in range(8)),
        codes=" ".join(f"C{bit}" for bit in range(32)), complements=" ".join(f"CN{bit}" for bit in range(32)),
        vpre=" ".join(["VDDP"] * 8), latched=" ".join(f"D{column}" for column in range(8)),
        binary=" ".join(f"B{column}" for column in range(8)), data=" ".join(f"Q{bit}" for bit in range(8)),
        loads="\n".join(f"Cl_{pin.lower()} {pin} 0 10f" for pin in OUTPUTS),
        rdyi=logic_pwl(1, [ARM_RDYI]), ties="\n".join(ties))
    text += inputs(sources)

    # stored pattern on the storage nodes
    for word, gray in enumerate(preload_gray):
        nodes = []
        for column in range(8):
            bit = gray >> column & 1
            nodes.append(f"v({ARM_STORAGE.format(column=column, word=word, side='s')})={'{vdd}' if bit else '0'}")
            nodes.append(f"v({ARM_STORAGE.format(column=column, word=word, side='sb')})={'0' if bit else '{vdd}'}")
        text += wrap(".ic " + " ".join(nodes)) + "\n"
    text += ".ic v(VDDP)=0\n\n" + SOLVER + "\n"

    storage = [ARM_STORAGE.format(column=column, word=word, side=side)
               for word in range(16) for column in range(8) for side in ("s", "sb")]
    written = (["v(vdd)", "v(vddp)", "v(rdyi)", "v(arm)", "v(ready)"] + [f"v(evt{word})" for word in range(16)]
               + [f"v(g{bit})" for bit in range(8)] + [f"v(xcore.wwl{word})" for word in range(16)]
               + [f"v({node})" for node in storage])
    text += "\n".join([".control", wrap("save " + " ".join(written)),
                       f"tran 0.5n {stop:.1f}n 0 {MAX_STEP}n",
                       "set wr_singlescale", "set wr_vecnames",
                       wrap("wrdata arm.dat " + " ".join(written)), ".endc"]) + "\n.end\n"

    case = {"data": "arm.dat", "storage": ARM_STORAGE, "preload_gray": preload_gray,
            "steps": [{"word": word, "at_ns": steps[word]} for word in sorted(steps)],
            "wave_ns": wave, "before_wave_ns": before_wave, "cover_ns": [-3.0, 1.0], "step_ns": ARM_STEP,
            "rail": 0.1, "stop_ns": stop}
    write("arm", text, case)


# --------------------------------------------------------------------------
#  blk_enpulse: EN low pulses of many widths on dg_power
# --------------------------------------------------------------------------

ENPULSE_HEADER = """* blk_enpulse: dg_power sleep decision over EN low pulses of many widths
* Written by benches/gen_benches.py; edit the generator, not this deck.

.include $ROOT/blocks/dg_power.spice
.include $ROOT/blocks/dg_oneshot.spice
.include $ROOT/blocks/dg_g2b.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==========================================================================
*  Sequencer, the periphery that its outputs drive, and supply
* ==========================================================================

Vdd VDD 0 {{vdd}}
Xdut EN RDYI QEN {binary} {data} READY ARM ISO RESET_N VDDP VDD 0 dg_power
Xg2b {latched} {binary} ISO VDDP 0 dg_g2b
{shots}
* the ARM and ISO gates of the other one-shots, and the wire to them
Cshots_arm ARM 0 {arm_ff}f
Cshots_iso ISO 0 {iso_ff}f

* ladder and periphery leakage on VDDP, and the trim logic not ready
Rload VDDP 0 30k
XRDYI RDYI VDD VDDP 0 sg13g2_inv_1
XQEN  QEN  VDD VDDP 0 sg13g2_inv_1
{latches}
{loads}

* ==========================================================================
*  EN through 1 kOhm with 50 ps edges, awake at the start
* ==========================================================================

Ven EN_in 0 {en}
Ren EN_in EN 1k

{solver}"""

ENPULSE_LONG_FALL = 10.0  # a full power-down first, the reference for every edge and the full delay, ns
ENPULSE_LONG = 150.0
ENPULSE_GAP = 100.0       # EN high after each pulse, past the slowest release
ENPULSE_SHOTS = 4         # one-shots simulated whole; the others are their gate load
ENPULSE_SHOT_ARM_FF = 1.0     # one one-shot's ARM input, the two switch diffusions, fF
ENPULSE_SHOT_ISO_FF = 6.0     # one one-shot's ISO input, the clamp and driver gates, fF
ENPULSE_WIRE_FF = 15.0        # ARM and ISO wires across the array, as in dg_core
# 1 to 25 ns, with 0.1 ns steps from 4 to 6.5 ns, where the corners decide
ENPULSE_WIDTHS = ([1.0, 2.0, 3.0] + [round(4.0 + 0.1 * step, 1) for step in range(26)]
                  + [7.0, 7.5, 8.0, 9.0, 10.0, 12.0, 15.0, 20.0, 25.0])


def blk_enpulse():
    rise_long = ENPULSE_LONG_FALL + ENPULSE_LONG
    toggles, pulses, time = [ENPULSE_LONG_FALL, rise_long], [], rise_long + ENPULSE_GAP
    for width in ENPULSE_WIDTHS:
        toggles += [time, time + width]
        pulses.append({"fall_ns": time, "width_ns": width})
        time += width + ENPULSE_GAP
    stop = time

    shots = "* whole one-shots, each wordline with the 6 fF wire of blk_oneshot's CWWL\n" + "".join(
        f"Xshot{word} 0 ARM ISO WWL{word} VDDP 0 dg_oneshot\nCwwl{word} WWL{word} 0 6f\n"
        for word in range(ENPULSE_SHOTS))
    others = 16 - ENPULSE_SHOTS
    latches = "".join(f"XD{bit} D{bit} VDD VDDP 0 sg13g2_inv_1\n" for bit in range(8))
    loads = "\n".join(f"Cl_{pin.lower()} {pin} 0 10f" for pin in OUTPUTS)
    text = ENPULSE_HEADER.format(binary=" ".join(f"B{bit}" for bit in range(8)),
                                 data=" ".join(f"Q{bit}" for bit in range(8)),
                                 latched=" ".join(f"D{bit}" for bit in range(8)),
                                 shots=shots, latches=latches, loads=loads, en=logic_pwl(1, toggles),
                                 arm_ff=f"{others * ENPULSE_SHOT_ARM_FF + ENPULSE_WIRE_FF:g}",
                                 iso_ff=f"{others * ENPULSE_SHOT_ISO_FF + ENPULSE_WIRE_FF:g}", solver=SOLVER)
    saved = ["v(vdd)", "v(en)", "v(iso)", "v(reset_n)", "v(vddp)", "v(xdut.sleep_ramp)", "v(xdut.release_ramp)"]
    text += "\n".join([".control", "save " + " ".join(saved), f"tran 0.1n {stop:.1f}n 0 {MAX_STEP}n",
                        "set wr_singlescale", "set wr_vecnames", "wrdata blk_enpulse.dat " + " ".join(saved),
                        ".endc", ".end"]) + "\n"
    case = {"data": "blk_enpulse.dat", "long_fall_ns": ENPULSE_LONG_FALL, "long_rise_ns": rise_long,
            "pulses": pulses, "stop_ns": stop}
    (OUT / "blk").mkdir(exist_ok=True)
    (OUT / "blk" / "blk_enpulse.sp").write_text(text)
    (OUT / "blk" / "blk_enpulse.json").write_text(json.dumps(case, indent=1) + "\n")


# --------------------------------------------------------------------------
#  sweep: the capture sweep run outside CI by make sweep
# --------------------------------------------------------------------------

def sweep():
    cross, start, _ = sweep_start()

    # 32 phases across one count, centred on the G edge into count 128, as two runs of sixteen
    for half, name in enumerate(("sweep_phase_even", "sweep_phase_odd")):
        events = [cross - COUNT / 2 + (2 * word + half + 0.5) * COUNT / 32 for word in range(16)]
        capture_run(name, f"capture sweep of the Dongram macro, {name[12:]} phases", events)

    # a flat wavefront: sixteen events at once, in the middle of count 127
    capture_run("sweep_burst", "capture sweep of the Dongram macro, sixteen events at once",
              [cross - COUNT / 2] * 16)

    # one event a count, at sixteen successive counts from 127, in the middle of each
    capture_run("sweep_counts", "capture sweep of the Dongram macro, sixteen successive counts",
              [cross - COUNT / 2 + word * COUNT for word in range(16)])

    # G edges slip 1 ns further from RCLK at every RCLK period, so sixteen periods step the
    # G-to-RCLK phase across the count and a half; one event a period, in the middle of a count
    slip = 1.0
    edges = phase_edges(start, cross + 40 * PERIOD, slip)
    first = next(index for index, edge in enumerate(edges) if edge >= cross)
    events = [(edges[index] + edges[index + 1]) / 2 for index in range(first, first + 32, 2)]
    capture_run("sweep_gphase", "capture sweep of the Dongram macro, G phase stepped", events, slip)


SWEEP_NAMES = ["sweep_phase_even", "sweep_phase_odd", "sweep_burst", "sweep_counts", "sweep_gphase"]


# --------------------------------------------------------------------------
#  entry
# --------------------------------------------------------------------------

BENCH_NAMES = ["capture", "pattern", "read", "wake", "sequence", "pdown", "power", "offset", "offset_supply_up",
               "offset_supply_down", "arm", "blk_enpulse"]

if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--out"]:
        OUT = Path(arguments[1])
        arguments = arguments[2:]
    for bench in arguments or BENCH_NAMES + ["sweep"]:
        globals()[bench]()
