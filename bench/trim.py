"""Trim bench: the whole channel searches its own offset and gain codes, then runs on the kept codes
as the product does."""

import os
import re
import sys
from pathlib import Path

from tia import measure, spice

ROOT = spice.ROOT

# clock at 40 kHz, rising edges at FIRST_EDGE + k * PERIOD; the comparator decides on the falling edge.
# CLK is high for 20 us of each period because a gain trial settles through R*Cf like an offset trial:
# at ss_cold half a period left 0.95 mV at the second gain decision, 20 us about 0.05 mV.
PERIOD = 25e-6
HIGH = 20e-6
FIRST_EDGE = 12.5e-6
OFFSET_BITS = 6
GAIN_BITS = 5
OFFSET_PERIODS = 2
DRAWN = 250e-9
DRAWN2 = 2.5e-6

# RST_N is released with START, MODE and TEST high, so the offset search starts at the next edge. The
# channel has come up and slewed the 10 pF source to the reference well before the first decision.
RELEASE_RESET = 50e-6

# tester steps after the offset search's DONE: START low, V0 read on the pad, then 250 nA, PAD_TGT,
# MODE low and START high together, so the gain search starts two edges after DONE
START_LOW = 5e-6
READ_ZERO = (22.5e-6, 32.5e-6)
GAIN_ARMED = 32.5e-6

# reads after the gain search's DONE, the kept codes applied on the static pins with TEST low
APPLY = 2.5e-6
READ_DRAWN = (37.5e-6, 47.5e-6)
READ_RELEASED = (82.5e-6, 92.5e-6)
READ_ZERO2 = (112.5e-6, 122.5e-6)
READ_DRAWN2 = (142.5e-6, 152.5e-6)

# VOUT a little before each decision and SPACING before and after it, for the error left at the decision
BEFORE_DECISION = 0.1e-6
MAX_STEP = 500e-9
SPACING = 4.9e-6

# TEST glitches of 200 ns at the pin, each cutting a search that restarts at the next edge with MODE
# read again, timed from the search's start: across the second offset decision, across the falling
# edge of the second gain decision, just before the third decision of the gain search restarted two
# periods in, and after the last decision of the one restarted five periods in. The offset search
# ends four periods late and the gain search ten.
OFFSET_GLITCHES = (3 * PERIOD + HIGH - 0.1e-6,)
OFFSET_GLITCH_DELAY = 4 * PERIOD
GAIN_GLITCHES = (PERIOD + HIGH - 0.1e-6, 4 * PERIOD + HIGH - 0.3e-6, 9 * PERIOD + HIGH + 1e-6)
GAIN_GLITCH_DELAY = 10 * PERIOD
GLITCH_WIDTH = 200e-9

# RANGE held high from power-up, with a sensor's dark current, through both searches; range 2 is
# read on the pad's side in test mode once DONE is high, then range 1 on the kept codes as in use
DARK = 3e-9
READ_TEST2 = (27.5e-6, 37.5e-6)
READ_TEST2_ZERO = (52.5e-6, 62.5e-6)
READ_HOLD_DRAWN = (92.5e-6, 102.5e-6)
READ_HOLD_RELEASED = (137.5e-6, 147.5e-6)

# a decision placed near its threshold at ss_cold: PAD_TGT is moved once, late in the second offset
# trial, to NEAR_MARGIN from VOUT's settled level on the side from which VOUT settles, so an unsettled
# VOUT would flip it
NEAR_TRIAL = 1
NEAR_READ = 1.3 * PERIOD
NEAR_MARGIN = 0.1e-3
NEAR_LIMIT = 0.2e-3

# a part given op-amp offset by a source in series with the reference, trimmed at 27 C and read at
# the ends of the temperature range with the kept code
DRIFT_OFFSET = -7e-3
DRIFT_TEMPS = (-40.0, 85.0)
DRIFT_SETTLE = (140e-6, 150e-6)

STIMULUS = """
* supply and reference
VRAMP VSUPPLY 0 pwl(0 0 5u {vdd})
RSUPPLY VSUPPLY VDD 1
VREFS VREFS 0 0.7
RREF VREFS VREF 1k
CREF VREF 0 10p
VPART VREF_CORE VREF %(part)g

* tester pins, each behind 1 k and 1 pF
* PAD_TGT follows the VREF pin, as a tester that senses it, plus VTGT
VTEST TESTS 0 %(test)s
VRST RSTS 0 pwl(0 0 %(release)g 0 %(release_edge)g {vdd})
VSTART STARTS 0 {vdd}
VMODE MODES 0 {vdd}
VCLK CLKS 0 pulse(0 {vdd} %(first_edge)g 5n 5n %(high)g %(period)g)
ETGT TGTE 0 VREF 0 1
VTGT TGTS TGTE 0
RTGT TGTS PAD_TGT 1k
CPADT PAD_TGT 0 20p
RCLK CLKS CLK 100
VRANGE RANGES 0 %(range)s
%(pins)s

* voltmeter on the output pad
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g

* sensor, 250 nA drawn out of IN once V0 is read
IIN IN 0 dc 0
IDARK IN 0 dc %(dark)g
CSRC IN 0 10p
RLEAK IN 0 100g

* channel, controller and loads
XCH VDD 0 IN VREF_CORE VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel
XCTL VDD 0 CLK RST_N TEST START MODE COMP SET4 SET3 SET2 SET1 SET0 OSET5 OSET4 OSET3 OSET2 OSET1 OSET0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 DONE SEARCH HOLD1 OFSPHASE tia_controller
CLOAD VOUT 0 2p
CDONE DONE 0 20f

* The default reltol moves a near-threshold decision of the comparator by millivolts. At tt, 1e-4
* with KLU gave the same codes as 1e-5 and every decision level within 2 uV.
* ngspice's trtol of 1 for XSPICE devices stays: raised to 2 or 3 it moved a gain trial's level
* by 6 or 11 uV, which the settling rows would read as error.
.option reltol=1e-4 klu
"""

PINS = ["TEST", "RST", "START", "MODE", "RANGE", *(f"SET{bit}" for bit in range(4, -1, -1)),
        *(f"OSET{bit}" for bit in range(5, -1, -1))]


def tester_pins():
    """Static tester sources for the code pins, and 1 k and 1 pF on every tester pin."""
    lines = [f"V{pin} {pin}S 0 0" for pin in PINS if pin.startswith(("SET", "OSET"))]
    for pin in PINS:
        node = "RST_N" if pin == "RST" else pin
        lines.append(f"R{pin} {pin}S {node} 1k")
        if pin != "RANGE":
            lines.append(f"C{pin} {node} 0 1p")
    return "\n".join(lines)


def edge(index):
    return FIRST_EDGE + index * PERIOD


def first_edge_after(time):
    index = 0
    while edge(index) <= time:
        index += 1
    return edge(index)


class Schedule:
    """Times of the tester's sequence, from the clock and the controller's cycle counts."""

    def __init__(self, offset_delay=0.0, gain_delay=0.0):
        self.offset_launch = first_edge_after(RELEASE_RESET)
        self.offset_done = self.offset_launch + OFFSET_BITS * OFFSET_PERIODS * PERIOD + offset_delay
        self.gain_launch = first_edge_after(self.offset_done + GAIN_ARMED)
        self.gain_done = self.gain_launch + GAIN_BITS * PERIOD + gain_delay

    def offset_decisions(self):
        """Decision times of the offset trials, when no glitch cut the search."""
        return [self.offset_launch + ((trial + 1) * OFFSET_PERIODS - 1) * PERIOD + HIGH - BEFORE_DECISION
                for trial in range(OFFSET_BITS)]

    def gain_decisions(self):
        return [self.gain_launch + trial * PERIOD + HIGH - BEFORE_DECISION for trial in range(GAIN_BITS)]


def test_source(glitches, low_at=None):
    """TEST pin source: held high, or pulled low for GLITCH_WIDTH at each glitch and for good at
    low_at, since alter cannot reach a pwl source."""
    if not glitches:
        return "{vdd}"
    points = ["0 {vdd}"]
    for start in glitches:
        points += [f"{start:g} {{vdd}}", f"{start + 5e-9:g} 0", f"{start + GLITCH_WIDTH:g} 0",
                   f"{start + GLITCH_WIDTH + 5e-9:g} {{vdd}}"]
    points += [f"{low_at:g} {{vdd}}", f"{low_at + 5e-9:g} 0"]
    return "pwl(" + " ".join(points) + ")"


def glitch_times(schedule):
    offset = [schedule.offset_launch + delay for delay in OFFSET_GLITCHES]
    gain = [schedule.gain_launch + delay for delay in GAIN_GLITCHES]
    return offset + gain


def stop(time):
    return f"stop when time > {time:g}\nresume"


def average(name, expression, window, shift):
    """A mean over a window; meas takes a vector, so a difference is made one first."""
    vector = expression
    lines = []
    if "-" in expression:
        vector = f"{name}_wave"
        lines.append(f"let {vector} = {expression}")
    lines.append(f"meas tran {name} avg {vector} from={window[0] + shift:g} to={window[1] + shift:g}")
    return "\n".join(lines)


def read_codes():
    """Kept codes off the controller's pins, driven back on the static pins (OFS_SET5 inverted)."""
    return """foreach bit 4 3 2 1 0
  let level = v(trim$bit)[length(time) - 1]
  echo trim_level$bit = $&level
  let drive = (level gt $supply/2)*$supply
  set drive = "$&drive"
  alter vset$bit dc = $drive
end
foreach bit 5 4 3 2 1 0
  let level = v(ofs$bit)[length(time) - 1]
  echo ofs_level$bit = $&level
  let drive = (level gt $supply/2)*$supply
  if $bit eq 5
    let drive = (level lt $supply/2)*$supply
  end
  set drive = "$&drive"
  alter voset$bit dc = $drive
end
let done_level = v(done)[length(time) - 1]
echo done_level = $&done_level"""


def settling_reads(schedule, kinds=("offset", "gain")):
    lines = []
    times = {"offset": schedule.offset_decisions(), "gain": schedule.gain_decisions()}
    for kind in kinds:
        for index, decided in enumerate(times[kind]):
            for name, shift in (("before", -SPACING), ("decided", 0), ("after", SPACING)):
                lines.append(f"meas tran {kind}_{name}{index} find v(vout) at={decided + shift:g}")
    return "\n".join(lines)


def offset_phase(schedule, near=False):
    """From power-up to the offset search's DONE, V0 read, and the gain search armed."""
    steps = []
    first = schedule.offset_done + START_LOW
    if near:
        trial_start = schedule.offset_launch + NEAR_TRIAL * OFFSET_PERIODS * PERIOD
        first = trial_start + NEAR_READ
    steps.append(f"""stop when time > {first:g}
* uic starts every node at zero, as at power-up, with no operating point at zero supply. There the
* solver had put the comparator's preamplifier load at 1.5 MV, where res_xhigh_po's body
* resistance is negative, in 4 of 30 comp samples at ss_cold. A largest step of 250 ns gave the same
* codes and levels within 1 uV as 100 ns at tt, in three quarters of the time, and with reltol 1e-4
* one of 500 ns gave the same codes and every decision level within 1 uV of 250 ns at tt.
tran 20n {schedule.end:g} 0 {MAX_STEP:g} uic
let supply = v(vdd)[length(time) - 1]
set supply = "$&supply"
echo supply = $supply""")
    if near:
        # the trial's step, and so VOUT's overshoot, is upward when the first decision kept OFS5
        steps.append(f"""let settled = v(vout)[length(time) - 1]
let pin = v(vref)[length(time) - 1]
let upward = v(ofs5)[length(time) - 1] gt $supply/2
let shift = settled - pin + {NEAR_MARGIN:g}*(2*upward - 1)
set shift = "$&shift"
alter vtgt dc = $shift
echo near_settled = $&settled
echo near_shift = $&shift
echo near_upward = $&upward
delete all
{stop(schedule.offset_done + START_LOW)}""")
    steps.append(f"""alter vstart dc = 0
delete all
{stop(schedule.offset_done + READ_ZERO[1])}
{average("zero", "v(pad_vout)", READ_ZERO, schedule.offset_done)}
{average("test_offset", "v(vout)-v(pad_tgt)", READ_ZERO, schedule.offset_done)}
foreach bit 5 4 3 2 1 0
  let level = v(ofs$bit)[length(time) - 1]
  echo search_ofs_level$bit = $&level
end""")
    return "\n".join(steps)


def gain_phase(schedule, drawn):
    return f"""let target = zero + 0.5 - v(vref)[length(time) - 1]
set target = "$&target"
alter vtgt dc = $target
alter iin dc = {drawn:g}
alter vmode dc = 0
alter vstart dc = $supply
delete all
{stop(schedule.gain_done + APPLY)}
{read_codes()}"""


def normal_reads(schedule):
    done = schedule.gain_done
    return f"""alter vtest dc = 0
delete all
{stop(done + READ_DRAWN[1])}
{average("drawn", "v(vout)", READ_DRAWN, done)}
alter iin dc = 0
delete all
{stop(done + READ_RELEASED[1])}
{average("released", "v(vout)", READ_RELEASED, done)}
{average("offset", "v(vout)-v(vref)", READ_RELEASED, done)}
alter vrange dc = $supply
delete all
{stop(done + READ_ZERO2[1])}
{average("zero2", "v(vout)", READ_ZERO2, done)}
{average("offset2", "v(vout)-v(vref)", READ_ZERO2, done)}
alter iin dc = {DRAWN2:g}
delete all
resume
{average("drawn2", "v(vout)", READ_DRAWN2, done)}"""


def hold_reads(schedule):
    done = schedule.gain_done
    return f"""* range 2 in test mode with RANGE still high
let hold_level = v(hold1)[length(time) - 1]
echo hold_level = $&hold_level
alter iin dc = {DRAWN2:g}
delete all
{stop(done + READ_TEST2[1])}
{average("test2", "v(vout)", READ_TEST2, done)}
alter iin dc = 0
delete all
{stop(done + READ_TEST2_ZERO[1])}
{average("test2_zero", "v(vout)", READ_TEST2_ZERO, done)}

* range 1 on the kept codes in use
alter vtest dc = 0
alter vrange dc = 0
alter iin dc = {DRAWN:g}
delete all
{stop(done + READ_HOLD_DRAWN[1])}
{average("drawn", "v(vout)", READ_HOLD_DRAWN, done)}
alter iin dc = 0
delete all
resume
{average("released", "v(vout)", READ_HOLD_RELEASED, done)}
{average("offset", "v(vout)-v(vref)", READ_HOLD_RELEASED, done)}"""


def controller(folder):
    design = ROOT / "build/cosim/tia_search_cosim.vvp"
    if not design.exists():
        raise RuntimeError(f"{design} is missing; build it with rtl/build_cosim.sh")
    root = str(ROOT)
    if root != root.lower():
        raise RuntimeError(f"the project's path {root} has capitals, which ngspice's d_cosim loses")
    text = (ROOT / "bench/controller.spice").read_text().replace("$ROOT", root)
    (folder / "controller.spice").write_text(text)
    (folder / "kit_cells.spice").write_text(spice.kit_cell("sky130_fd_sc_hd__buf_2"))


def header_at(temp):
    """The corner's header at another temperature, res_xhigh_po's sheet moved by the kit's law."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    sheet = re.search(r"^\.param xhigh_rs=(\S+)$", text, re.M)
    corner_temp = re.search(r"^\.temp (\S+)$", text, re.M)
    if not sheet or not corner_temp:
        raise RuntimeError("the corner's header sets no .temp or xhigh_rs")
    res = min(spice.XHIGH_SHEET, key=lambda key: abs(spice.xhigh_rs(key, float(corner_temp[1])) - float(sheet[1])))
    if abs(spice.xhigh_rs(res, float(corner_temp[1])) - float(sheet[1])) > 0.5:
        raise RuntimeError(f"xhigh_rs {sheet[1]} matches no resistor corner")
    text = text.replace(sheet[0], f".param xhigh_rs={spice.xhigh_rs(res, temp):.1f}")
    return text.replace(corner_temp[0], f".temp {temp:g}")


def deck(folder, header, stimulus, control, title="trim search of the whole channel"):
    controller(folder)
    return "\n".join([
        title,
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuit/tia_channel.spice'}",
        ".include kit_cells.spice",
        ".include controller.spice",
        stimulus,
        ".control",
        control,
        ".endc",
        ".end",
    ])


def stimulus(glitches=(), hold=False, part=0.0, low_at=None):
    return STIMULUS % {"release": RELEASE_RESET, "release_edge": RELEASE_RESET + 5e-9,
                       "first_edge": FIRST_EDGE, "high": HIGH - 5e-9, "period": PERIOD,
                       "test": test_source(glitches, low_at), "range": "{vdd}" if hold else 0,
                       "dark": DARK if hold else 0, "part": part, "pins": tester_pins()}


def run_search(folder, kind="normal", part=0.0):
    glitched = kind == "glitches"
    schedule = Schedule(OFFSET_GLITCH_DELAY, GAIN_GLITCH_DELAY) if glitched else Schedule()
    # the delayed schedule starts the offset search on time and the gain search late, where the
    # gain glitches must fall
    glitches = tuple(glitch_times(schedule)) if glitched else ()
    hold = kind == "hold"
    near = kind == "near"
    if near or kind == "drift":
        schedule.end = schedule.offset_done + READ_ZERO[1] + 1e-6
        body = [offset_phase(schedule, near)]
    else:
        reads = hold_reads(schedule) if hold else normal_reads(schedule)
        last = READ_HOLD_RELEASED[1] if hold else READ_DRAWN2[1]
        schedule.end = schedule.gain_done + last
        body = [offset_phase(schedule), gain_phase(schedule, DRAWN), reads]
    if glitched:
        body.append("\n".join(f"meas tran search_before{index} find v(search) at={start - 1e-6:g}\n"
                              f"meas tran search_after{index} find v(search) at={start + GLITCH_WIDTH:g}"
                              for index, start in enumerate(glitches)))
    elif not hold:
        body.append(settling_reads(schedule, ("offset",) if near or kind == "drift" else ("offset", "gain")))
    body.append("echo zero_volts = $&zero")
    pins = stimulus(glitches, hold, part, schedule.gain_done + APPLY)
    text = deck(folder, os.environ["SIGNOFF_HEADER"], pins, "\n".join(body))
    return spice.figures(spice.run(text, folder, "trim" if kind == "normal" else kind)), glitches


def offset_code(found, supply, prefix="ofs_level"):
    return measure.code_from_levels([found[f"{prefix}{bit}"] for bit in range(5, -1, -1)], supply, bits=6)


def settling(found, kinds=("offset", "gain")):
    errors = {}
    for kind in kinds:
        count = OFFSET_BITS if kind == "offset" else GAIN_BITS
        errors[kind] = max(measure.settling_error(*(found[f"{kind}_{name}{index}"]
                                                    for name in ("before", "decided", "after")))
                           for index in range(count))
    return errors


def search(folder, glitches=False, hold=False):
    """The tester's sequence on the whole channel: offset search, V0, gain search, then both kept
    codes on the static pins with TEST low, range 1 and range 2 read. With hold, RANGE is high until
    range 1 is read, and range 2 is read in test mode after DONE."""
    kind = "glitches" if glitches else "hold" if hold else "normal"
    found, times = run_search(folder, kind)
    supply = found["supply"]
    result = {"code": measure.code_from_levels([found[f"trim_level{bit}"] for bit in range(4, -1, -1)], supply),
              "ofs": offset_code(found, supply), "done": int(found["done_level"] > supply / 2),
              "v0": found["zero_volts"], "z": measure.transimpedance(found["drawn"], found["released"], DRAWN),
              "offset_mv": 1e3 * found["offset"], "test_offset_mv": 1e3 * found["test_offset"]}
    if offset_code(found, supply, "search_ofs_level") != result["ofs"]:
        raise RuntimeError("OFS changed between the offset search's DONE and the end of the gain search")
    if hold:
        result["hold1"] = int(found["hold_level"] > supply / 2)
        result["z2"] = measure.transimpedance(found["test2"], found["test2_zero"], DRAWN2)
    else:
        result["z2"] = measure.transimpedance(found["drawn2"], found["zero2"], DRAWN2)
        result["offset2_na"] = 1e3 * found["offset2"] / 0.2
    if glitches:
        before = [found[f"search_before{index}"] for index in range(len(times))]
        after = [found[f"search_after{index}"] for index in range(len(times))]
        result["cuts"] = measure.cut_searches(before, after, supply)
    elif not hold:
        errors = settling(found)
        result["settle_offset_mv"] = 1e3 * errors["offset"]
        result["settle_gain_mv"] = 1e3 * errors["gain"]
        result["settle_mv"] = max(result["settle_offset_mv"], result["settle_gain_mv"])
    return result


def near(folder):
    """The offset search with its second decision placed NEAR_MARGIN from VOUT's settled level."""
    found, _ = run_search(folder, "near")
    supply = found["supply"]
    target = found["near_settled"] + NEAR_MARGIN * (2 * found["near_upward"] - 1)
    margin = found[f"offset_after{NEAR_TRIAL}"] - target
    if abs(margin) > NEAR_LIMIT:
        raise RuntimeError(f"the near decision sits {1e3 * margin:.3f} mV from PAD_TGT, not within "
                           f"{1e3 * NEAR_LIMIT:g} mV")
    return {"ofs": offset_code(found, supply, "search_ofs_level"), "margin_mv": 1e3 * margin,
            "settle_mv": 1e3 * settling(found, ("offset",))["offset"], "error_mv": 1e3 * found["test_offset"]}


def drift(folder):
    """A part with DRIFT_OFFSET trimmed at the corner's temperature, then read with the kept code on
    the static pins and TEST low, at that temperature and at DRIFT_TEMPS."""
    found, _ = run_search(folder, "drift", DRIFT_OFFSET)
    supply = found["supply"]
    kept = offset_code(found, supply, "search_ofs_level")
    result = {"ofs": kept, "test_offset_mv": 1e3 * found["test_offset"]}
    levels = {f"OSET{bit}": (kept >> bit) & 1 for bit in range(6)}
    levels["OSET5"] ^= 1
    text = stimulus(part=DRIFT_OFFSET).replace("VTEST TESTS 0 {vdd}", "VTEST TESTS 0 0")
    for pin, level in levels.items():
        text = text.replace(f"V{pin} {pin}S 0 0", f"V{pin} {pin}S 0 {{{level}*vdd}}")
    control = f"""tran 20n {DRIFT_SETTLE[1]:g} 0 {MAX_STEP:g} uic
let read_wave = v(vout)-v(vref)
meas tran read avg read_wave from={DRIFT_SETTLE[0]:g} to={DRIFT_SETTLE[1]:g}"""
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    for temp in (corner_temp, *DRIFT_TEMPS):
        header = folder / f"header_{temp:g}.spice"
        header.write_text(header_at(temp))
        read = spice.figures(spice.run(deck(folder, header, text, control, "offset of a trimmed part"),
                                       folder, f"drift_{temp:g}"))
        result[temp] = 1e3 * read["read"]
    result["trimmed_mv"] = result.pop(corner_temp)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    options = sys.argv[1:]
    if options not in ([], ["--glitches"], ["--hold"], ["--near"], ["--drift"]):
        raise ValueError(f"unknown arguments {options}")
    if options == ["--near"]:
        result = near(folder)
        print(f"ofs = {result['ofs']}")
        print(f"margin_mv = {result['margin_mv']:.4f}")
        print(f"settle_mv = {result['settle_mv']:.4f}")
        print(f"error_mv = {result['error_mv']:.4f}")
    elif options == ["--drift"]:
        result = drift(folder)
        print(f"ofs = {result['ofs']}")
        print(f"test_offset_mv = {result['test_offset_mv']:.4f}")
        print(f"trimmed_mv = {result['trimmed_mv']:.4f}")
        for temp in DRIFT_TEMPS:
            name = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
            print(f"offset_{name}_mv = {result[temp]:.4f}")
    else:
        result = search(folder, options == ["--glitches"], options == ["--hold"])
        print(f"code = {result['code']}")
        print(f"ofs = {result['ofs']}")
        print(f"done = {result['done']}")
        if "hold1" in result:
            print(f"hold1 = {result['hold1']}")
        print(f"v0_volts = {result['v0']:.6f}")
        print(f"z_mohm = {result['z'] / 1e6:.5f}")
        print(f"z2_mohm = {result['z2'] / 1e6:.6f}")
        print(f"offset_mv = {result['offset_mv']:.4f}")
        print(f"test_offset_mv = {result['test_offset_mv']:.4f}")
        if "offset2_na" in result:
            print(f"offset2_na = {result['offset2_na']:.3f}")
        if "cuts" in result:
            print(f"cuts = {result['cuts']}")
        if "settle_mv" in result:
            print(f"settle_offset_mv = {result['settle_offset_mv']:.4f}")
            print(f"settle_gain_mv = {result['settle_gain_mv']:.4f}")
            print(f"settle_mv = {result['settle_mv']:.4f}")
    usage = os.times()
    print(f"cpu_s = {usage.children_user + usage.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
