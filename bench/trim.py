"""Trim bench: the whole channel searches its own code, then runs on the kept code as the product does."""

import os
import sys
from pathlib import Path

from tia import measure, spice

ROOT = spice.ROOT

# tester sequence, seconds
# PAD_VOUT settles behind R_iso and the pad (about 6 us at ss_cold) only after the op-amp has
# slewed the 10 pF source up to the reference, so V0 is read late
READ_ZERO = (90e-6, 100e-6)
RELEASE_RESET = 150e-6
SEARCH_OVER = 295e-6
READ_DRAWN = (325e-6, 335e-6)
READ_RELEASED = (370e-6, 380e-6)
DRAWN = 250e-9

# range 2 on the kept code, RANGE raised as range 1's last read ends
READ_ZERO2 = (400e-6, 410e-6)
READ_DRAWN2 = (430e-6, 440e-6)
DRAWN2 = 2.5e-6

# TEST glitches of 200 ns at the pin, each cutting a search that restarts at the next edge:
# across the falling edge of the second decision, just before the third decision of the
# restarted search, and after the last decision of the next one. The fourth search runs to
# its end, ten periods later than an undisturbed one.
GLITCHES = (199.9e-6, 274.7e-6, 402e-6)
GLITCH_WIDTH = 200e-9
GLITCH_DELAY = 250e-6

# RANGE held high from power-up, with a sensor's dark current, through the same search; range 2 is
# read on the pad's side in test mode once DONE is high, then range 1 on the kept code as in use
DARK = 3e-9
READ_TEST2 = (315e-6, 325e-6)
READ_TEST2_ZERO = (340e-6, 350e-6)
READ_HOLD_DRAWN = (380e-6, 390e-6)
READ_HOLD_RELEASED = (425e-6, 435e-6)

STIMULUS = """
* supply and reference
VRAMP VSUPPLY 0 pwl(0 0 5u {vdd})
RSUPPLY VSUPPLY VDD 1
VREFS VREFS 0 0.7
RREF VREFS VREF 1k
CREF VREF 0 10p

* tester pins, each behind 1 k and 1 pF
VTEST TESTS 0 %(test)s
VRST RSTS 0 pwl(0 0 %(release)g 0 %(release_edge)g {vdd})
VSTART STARTS 0 pwl(0 0 10u 0 10.005u {vdd})
VCLK CLKS 0 pulse(0 {vdd} 12.5u 5n 5n 12.495u 25u)
VSET4 SET4S 0 0
VSET3 SET3S 0 0
VSET2 SET2S 0 0
VSET1 SET1S 0 0
VSET0 SET0S 0 0
VTGT TGTS 0 0
RTEST TESTS TEST 1k
VRANGE RANGES 0 %(range)s
RRANGE RANGES RANGE 1k
RRST RSTS RST_N 1k
RSTART STARTS START 1k
RCLK CLKS CLK 100
RSET4 SET4S SET4 1k
RSET3 SET3S SET3 1k
RSET2 SET2S SET2 1k
RSET1 SET1S SET1 1k
RSET0 SET0S SET0 1k
RTGT TGTS PAD_TGT 1k
CTEST TEST 0 1p
CRST RST_N 0 1p
CSTART START 0 1p
CSET4 SET4 0 1p
CSET3 SET3 0 1p
CSET2 SET2 0 1p
CSET1 SET1 0 1p
CSET0 SET0 0 1p
CPADT PAD_TGT 0 20p

* voltmeter on the output pad
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g

* sensor, 250 nA drawn out of IN once V0 is read
IIN IN 0 dc 0
IDARK IN 0 dc %(dark)g
CSRC IN 0 10p
RLEAK IN 0 100g

* channel, controller and loads
XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel
XCTL VDD 0 CLK RST_N TEST START COMP SET4 SET3 SET2 SET1 SET0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE SEARCH HOLD1 tia_controller
CLOAD VOUT 0 2p
CDONE DONE 0 20f

* the default reltol moves a near-threshold decision of the comparator by millivolts
.option reltol=1e-5
"""

CONTROL = """
.control
stop when time > %(zero_end)g
* uic starts every node at zero, as at power-up, with no operating point at zero supply. There the
* solver had put the comparator's preamplifier load at 1.5 MV, where res_xhigh_po's body
* resistance is negative, in 4 of 30 comp samples at ss_cold
tran 20n %(end)g 0 100n uic
meas tran zero avg v(pad_vout) from=%(zero_start)g to=%(zero_end)g
let target = zero + 0.5
set target = "$&target"
let supply = v(vdd)[length(time) - 1]
set supply = "$&supply"
alter vtgt dc = $target
alter iin dc = %(drawn)g
delete all

stop when time > %(search_over)g
resume
foreach bit 4 3 2 1 0
  let level = v(trim$bit)[length(time) - 1]
  echo trim_level$bit = $&level
  let drive = (level gt $supply/2)*$supply
  set drive = "$&drive"
  alter vset$bit dc = $drive
end
let done_level = v(done)[length(time) - 1]
echo done_level = $&done_level
echo supply = $supply
alter vtest dc = 0
delete all

stop when time > %(drawn_end)g
resume
meas tran drawn avg v(vout) from=%(drawn_start)g to=%(drawn_end)g
alter iin dc = 0
delete all
stop when time > %(released_end)g
resume
meas tran released avg v(vout) from=%(released_start)g to=%(released_end)g
alter vrange dc = $supply
delete all

stop when time > %(zero2_end)g
resume
meas tran zero2 avg v(vout) from=%(zero2_start)g to=%(zero2_end)g
alter iin dc = %(drawn2)g
delete all
resume
meas tran drawn2 avg v(vout) from=%(drawn2_start)g to=%(drawn2_end)g
echo zero_volts = $&zero
%(checks)s
.endc
.end
"""


HOLD_CONTROL = """
.control
stop when time > %(zero_end)g
tran 20n %(end)g 0 100n uic
meas tran zero avg v(pad_vout) from=%(zero_start)g to=%(zero_end)g
let target = zero + 0.5
set target = "$&target"
let supply = v(vdd)[length(time) - 1]
set supply = "$&supply"
alter vtgt dc = $target
alter iin dc = %(drawn)g
delete all

* DONE, then range 2 in test mode with RANGE still high
stop when time > %(search_over)g
resume
foreach bit 4 3 2 1 0
  let level = v(trim$bit)[length(time) - 1]
  echo trim_level$bit = $&level
  let drive = (level gt $supply/2)*$supply
  set drive = "$&drive"
  alter vset$bit dc = $drive
end
let done_level = v(done)[length(time) - 1]
echo done_level = $&done_level
let hold_level = v(hold1)[length(time) - 1]
echo hold_level = $&hold_level
echo supply = $supply
alter iin dc = %(drawn2)g
delete all

stop when time > %(test2_end)g
resume
meas tran test2 avg v(vout) from=%(test2_start)g to=%(test2_end)g
alter iin dc = 0
delete all
stop when time > %(test2_zero_end)g
resume
meas tran test2_zero avg v(vout) from=%(test2_zero_start)g to=%(test2_zero_end)g

* range 1 on the kept code in use
alter vtest dc = 0
alter vrange dc = 0
alter iin dc = %(drawn)g
delete all
stop when time > %(drawn_end)g
resume
meas tran drawn avg v(vout) from=%(drawn_start)g to=%(drawn_end)g
alter iin dc = 0
delete all
resume
meas tran released avg v(vout) from=%(released_start)g to=%(released_end)g
echo zero_volts = $&zero
.endc
.end
"""


def test_source(glitches):
    """TEST pin source: held high, or pulled low for GLITCH_WIDTH at each glitch."""
    if not glitches:
        return "{vdd}"
    points = ["0 {vdd}"]
    for start in glitches:
        points += [f"{start:g} {{vdd}}", f"{start + 5e-9:g} 0", f"{start + GLITCH_WIDTH:g} 0",
                   f"{start + GLITCH_WIDTH + 5e-9:g} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def glitch_checks(glitches):
    """Measures of SEARCH 1 us before each glitch and at its end."""
    lines = []
    for index, start in enumerate(glitches):
        lines.append(f"meas tran search_before{index} find v(search) at={start - 1e-6:g}")
        lines.append(f"meas tran search_after{index} find v(search) at={start + GLITCH_WIDTH:g}")
    return "\n".join(lines)


def deck(folder, glitches=(), hold=False):
    design = ROOT / "build/cosim/tia_search_cosim.vvp"
    if not design.exists():
        raise RuntimeError(f"{design} is missing; build it with rtl/build_cosim.sh")
    root = str(ROOT)
    if root != root.lower():
        raise RuntimeError(f"the project's path {root} has capitals, which ngspice's d_cosim loses")
    controller = (ROOT / "bench/controller.spice").read_text().replace("$ROOT", root)
    (folder / "controller.spice").write_text(controller)
    (folder / "kit_cells.spice").write_text(spice.kit_cell("sky130_fd_sc_hd__buf_2"))
    delay = GLITCH_DELAY if glitches else 0
    times = {"release": RELEASE_RESET, "release_edge": RELEASE_RESET + 5e-9, "zero_start": READ_ZERO[0],
             "zero_end": READ_ZERO[1], "search_over": SEARCH_OVER + delay,
             "drawn_start": READ_DRAWN[0] + delay, "drawn_end": READ_DRAWN[1] + delay,
             "released_start": READ_RELEASED[0] + delay, "released_end": READ_RELEASED[1] + delay,
             "zero2_start": READ_ZERO2[0] + delay, "zero2_end": READ_ZERO2[1] + delay,
             "drawn2_start": READ_DRAWN2[0] + delay, "drawn2_end": READ_DRAWN2[1] + delay,
             "end": READ_DRAWN2[1] + delay, "drawn": DRAWN, "drawn2": DRAWN2, "test": test_source(glitches),
             "checks": glitch_checks(glitches), "range": 0, "dark": 0}
    control = CONTROL
    if hold:
        times.update({"range": "{vdd}", "dark": DARK, "test2_start": READ_TEST2[0], "test2_end": READ_TEST2[1],
                      "test2_zero_start": READ_TEST2_ZERO[0], "test2_zero_end": READ_TEST2_ZERO[1],
                      "drawn_start": READ_HOLD_DRAWN[0], "drawn_end": READ_HOLD_DRAWN[1],
                      "released_start": READ_HOLD_RELEASED[0], "released_end": READ_HOLD_RELEASED[1],
                      "end": READ_HOLD_RELEASED[1]})
        control = HOLD_CONTROL
    return "\n".join([
        "trim search of the whole channel",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuit/tia_channel.spice'}",
        ".include kit_cells.spice",
        ".include controller.spice",
        STIMULUS % times,
        control % times,
    ])


def search(folder, glitches=(), hold=False):
    """The tester's sequence on the whole channel: kept code, DONE, V0 and post-trim transimpedance in
    range 1, then in range 2 on the same code. With hold, RANGE is high until range 1 is read, and
    range 2 is read in test mode after DONE."""
    found = spice.figures(spice.run(deck(folder, glitches, hold), folder, "trim"))
    supply = found["supply"]
    result = {"code": measure.code_from_levels([found[f"trim_level{bit}"] for bit in range(4, -1, -1)], supply),
              "done": int(found["done_level"] > supply / 2), "v0": found["zero_volts"],
              "z": measure.transimpedance(found["drawn"], found["released"], DRAWN)}
    if hold:
        result["hold1"] = int(found["hold_level"] > supply / 2)
        result["z2"] = measure.transimpedance(found["test2"], found["test2_zero"], DRAWN2)
    else:
        result["z2"] = measure.transimpedance(found["drawn2"], found["zero2"], DRAWN2)
    if glitches:
        before = [found[f"search_before{index}"] for index in range(len(glitches))]
        after = [found[f"search_after{index}"] for index in range(len(glitches))]
        result["cuts"] = measure.cut_searches(before, after, supply)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if sys.argv[1:] not in ([], ["--glitches"], ["--hold"]):
        raise ValueError(f"unknown arguments {sys.argv[1:]}")
    glitches = GLITCHES if sys.argv[1:] == ["--glitches"] else ()
    hold = sys.argv[1:] == ["--hold"]
    result = search(folder, glitches, hold)
    print(f"code = {result['code']}")
    print(f"done = {result['done']}")
    if hold:
        print(f"hold1 = {result['hold1']}")
    print(f"v0_volts = {result['v0']:.6f}")
    print(f"z_mohm = {result['z'] / 1e6:.5f}")
    print(f"z2_mohm = {result['z2'] / 1e6:.6f}")
    if glitches:
        print(f"cuts = {result['cuts']}")
    usage = os.times()
    print(f"cpu_s = {usage.children_user + usage.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
