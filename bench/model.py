"""Model bench: the channel's blocks simulated at the corner, the model built from them, and the
search on transistors that the model is held to."""

import collections
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

from tia import model, spice  # noqa: E402

ROOT = spice.ROOT

# the comparator's spread, from a few fixed-seed samples of it alone
COMPARATOR_SEEDS = tuple(range(1, 9))
YIELD_DRAWS = 1000
YIELD_SEED = 20261223

# the kit's resistor corners, 1700 and 2300 ohm/sq about 2000, taken as 3 sigma of the body sheet
SHEET_SIGMA = 0.05

NETWORK_LEVELS = (0.7, 1.2)
SPOT_FREQUENCIES = (100e3, 1e6)
DRIFT_TEMPS = tuple(range(-40, 90, 5))
NOISE_SPOT = 1e3

# range 2's switches against range 1's by width, and the strings of units in its base and R16..R1
SEGMENT_SWITCHES = 9
TEE_SHARE = 2 / 10
RANGE2_STRINGS = ((5, 13), (2, 16), (1, 8), (1, 1, 4), (1, 1, 1, 1, 2), (1,) * 9)
STRINGS_TOLERANCE = 0.02

# the op-amp's offset: mismatch samples, and the temperatures of the drift with the code kept at 27 C.
# The corner's own temperature and 27 C take every sample, the others the first few for the
# mismatch's temperature law alone.
OFFSET_SEEDS = tuple(range(1, 9))
SCALE_SEEDS = OFFSET_SEEDS[:4]
OFFSET_TEMPS = (-40.0, 27.0, 85.0)
TRIM_TEMP = 27.0

# offset codes read on the nominal part at the corner, with OFSPHASE
OFFSET_CODES = ((32, 0), (31, 0), (33, 0), (32, 1), (0, 0), (63, 0))
STRING = re.compile(r"^(xr[ul][0-5h]|xrp[12]|xrbot)\s(.*)$", re.I | re.M)
STRING_TOLERANCE = 0.01

RESISTOR = re.compile(r"^x\S*\s.*\bsky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?\b(.*)$", re.I | re.M)
SWITCH_NODE = re.compile(r"\bxtrim[._]s([0-5])\b", re.I)
TRIM_INSTANCE = re.compile(r"^(x\S+)\s.*\btia_trim\s*$", re.I | re.M)


def corner():
    """The run's corner from signoff's environment."""
    name = os.environ["SIGNOFF_CORNER"]
    process = os.environ["SIGNOFF_PROCESS"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sheet = float(os.environ["SIGNOFF_XHIGH_RS"])
    res = min(spice.XHIGH_SHEET, key=lambda key: abs(spice.xhigh_rs(key, temp) - sheet))
    if abs(spice.xhigh_rs(res, temp) - sheet) > 0.5:
        raise ValueError(f"xhigh_rs {sheet} matches no resistor corner at {temp} C")
    return {"corner": name, "process": process, "temp": temp, "vdd": vdd, "res": res}


def includes():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", text)
    if not match:
        raise ValueError(f"{name} is not in the netlist")
    return match[0]


def core_text():
    return subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "tia_core")


def core_devices():
    """The core with the op-amp and trim network that its schematic instantiates; the extraction is flat."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = subcircuit(text, "tia_core")
    parts = [subcircuit(text, name) for name in ("tia_opamp", "tia_trim") if re.search(rf"(?im)\b{name}\s*$", core)]
    return "\n".join([core, *parts])


def switch_nodes():
    """Probe names of S5..S0 inside the core, as the netlist spells them (extracted or schematic)."""
    text = core_text()
    found = {}
    for match in SWITCH_NODE.finditer(text):
        found.setdefault(int(match[1]), match[0].lower())

    # the schematic keeps the trim network as its own instance, whose nodes are named through it
    instance = TRIM_INSTANCE.search(text)
    if not found and instance:
        found = {index: f"{instance[1].lower()}.s{index}" for index in range(6)}
    if sorted(found) != list(range(6)):
        raise ValueError(f"switch nodes S0..S5 not all found in tia_core: {sorted(found)}")
    return [f"xcore.{found[index]}" for index in range(5, -1, -1)]


def xhigh_size(line):
    """w and l of one res_xhigh_po instance, the width from the model's _NpNN name or from w=."""
    model_name = re.search(r"\bsky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?\b", line, re.I)
    width = re.search(r"\bw=([\d.]+)", line, re.I)
    length = re.search(r"\bl=([\d.]+)", line, re.I)
    if not model_name or not length or not (width or model_name[1]):
        raise ValueError(f"not one res_xhigh_po with its own w and l: {line.strip()}")
    size = float(f"{model_name[1]}.{model_name[2]}") if model_name[1] else float(width[1])
    return size, float(length[1])


def unit_area():
    """w l of the trim unit, the most common res_xhigh_po in the core, um^2."""
    sizes = [xhigh_size(match[0]) for match in RESISTOR.finditer(core_devices())]
    if not sizes:
        raise ValueError("no res_xhigh_po in tia_core")
    (width, length), _ = collections.Counter(sizes).most_common(1)[0]
    return width * length


def unit_mismatch():
    """One unit's relative sigma from the kit's mismatch coefficient, A / sqrt(w l)."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    path = re.search(r"^\.include\s+\"?(\S*models_global\.spice)\"?", header, re.M)
    if not path:
        raise ValueError("the header includes no models_global.spice")
    text = Path(path[1]).read_text()
    value = re.search(r"sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([-+\d.eE]+)", text)
    if not value:
        raise ValueError(f"no res_xhigh_po mismatch coefficient in {path[1]}")
    return float(value[1]) / np.sqrt(unit_area())


# network

PINS = """
* trim pins, SEARCH and HOLD1, driven through 1 k
VT4 T4S 0 0
VT3 T3S 0 0
VT2 T2S 0 0
VT1 T1S 0 0
VT0 T0S 0 0
VSEARCH SEARCHS 0 0
VHOLD1 HOLD1S 0 0
VRANGE RANGES 0 0
RT4 T4S TRIM4 1k
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k
RSEARCH SEARCHS SEARCH 1k
RHOLD1 HOLD1S HOLD1 1k
RRANGE RANGES RANGE 1k

* offset code at mid-scale
VOFS5 OFS5S 0 {vdd}
VOFSLOW OFSLOW 0 0
ROFS5 OFS5S OFS5 1k
ROFS4 OFSLOW OFS4 1k
ROFS3 OFSLOW OFS3 1k
ROFS2 OFSLOW OFS2 1k
ROFS1 OFSLOW OFS1 1k
ROFS0 OFSLOW OFS0 1k
ROFSPHASE OFSLOW OFSPHASE 1k
"""


def network_deck(nodes):
    low, high = NETWORK_LEVELS
    lines = ["feedback network of the core at every code, op-amp off", includes(), f"""
VSUP VDD 0 {{vdd}}
VREFS VREF 0 {low}
VPB PBIAS 0 {{vdd}}
VIN IN 0 dc {low} ac 1
VOUTF VOUT 0 dc {high} ac 0
RAOUT AOUT 0 10meg
XCORE VDD 0 VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE tia_core
{PINS}
.control
op
let supply = v(vdd)
set supply = "$&supply"
"""]
    for search in (0, 1):
        lines.append(f"alter vsearch dc = {'$supply' if search else 0}")
        for code in range(32):
            lines.append(code_pins(code))
            lines.append("op")
            lines.append(f"let current = i(vin)\necho i_{search}_{code} = $&current")
            for index, node in enumerate(nodes):
                lines.append(f"let level = v({node})\necho v_{search}_{code}_{index} = $&level")
    lines.append(f"""
* feedback admittance at code 16
alter vsearch dc = 0
{code_pins(16)}
""")
    for index, frequency in enumerate(SPOT_FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}\nlet yre = real(i(voutf))\nlet yim = imag(i(voutf))\n"
                     f"echo yf_re{index} = $&yre\necho yf_im{index} = $&yim")

    # range 2 at the terminals alone, because Magic names the extracted core's inner nets
    lines.append("\n* range 2, SEARCH low\nalter vrange dc = $supply")
    for code in range(32):
        lines.append(code_pins(code))
        lines.append(f"op\nlet current = i(vin)\necho i2_{code} = $&current")
    lines.append(code_pins(16))
    for index, frequency in enumerate(SPOT_FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}\nlet yre = real(i(voutf))\nlet yim = imag(i(voutf))\n"
                     f"echo y2_re{index} = $&yre\necho y2_im{index} = $&yim")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def code_pins(code):
    return "\n".join(f"alter vt{bit} dc = {'$supply' if code >> bit & 1 else 0}" for bit in model.BITS)


def measure_network(found, where):
    """Each element from the node voltages at every code: a segment where its bit is high, the
    segment with its gate across where the bit is low."""
    low, high = NETWORK_LEVELS
    totals, elements = {}, {"base": [], "segment": [[] for _ in range(5)], "shorted": [[] for _ in range(5)],
                            "half": [], "half_shorted": []}
    for search in (0, 1):
        for code in range(32):
            current = found[f"i_{search}_{code}"]
            if not current > 0:
                raise ValueError(f"no current through the network at code {code}: {current}")
            levels = [low] + [found[f"v_{search}_{code}_{index}"] for index in range(6)] + [high]
            if not all(a < b for a, b in zip(levels, levels[1:])):
                raise ValueError(f"node voltages along the network are not ordered at code {code}: {levels}")
            drops = np.diff(levels) / current
            totals[(code, bool(search))] = (high - low) / current
            elements["base"].append(drops[0])
            for position, bit in enumerate(model.BITS):
                key = "segment" if code >> bit & 1 else "shorted"
                elements[key][position].append(drops[1 + position])
            elements["half_shorted" if search else "half"].append(drops[6])
    segments = [float(np.mean(values)) for values in elements["segment"]]
    shorted = [float(np.mean(values)) for values in elements["shorted"]]
    half, half_shorted = float(np.mean(elements["half"])), float(np.mean(elements["half_shorted"]))
    network = model.Network(
        rbase=float(np.mean(elements["base"])), segments=tuple(segments), half=half,
        ron=tuple(1 / (1 / short - 1 / segment) for short, segment in zip(shorted, segments)),
        ron_half=1 / (1 / half_shorted - 1 / half), res=where["res"], temp=where["temp"])
    admittance = [complex(found[f"yf_re{index}"], found[f"yf_im{index}"]) for index in range(len(SPOT_FREQUENCIES))]
    return network, totals, admittance


def measure_second(found, network, where):
    """Range 2 from the conductance that RANGE adds at every code with IN and VOUT held, fitted as
    R(code) = R(0) plus a step for each high bit. A step is s^2 / (s + g) of its segment s and switch g.

    The terminals can't tell a segment from its own switch, nor the base from the tee. The switches are
    therefore taken from range 1's by width: a segment's switch at a ninth of range 1's, and the tee, two
    gates in series each ten times the half step's beside VOUT, at a fifth of ron_half."""
    low, high = NETWORK_LEVELS
    added = np.array([found[f"i2_{code}"] - found[f"i_0_{code}"] for code in range(32)])
    if not np.all(np.isfinite(added) & (added > 0)):
        raise ValueError(f"RANGE adds no conductance at some code: {added}")
    resistance = (high - low) / added
    bits = np.array([[code >> bit & 1 for bit in model.BITS] for code in range(32)], float)
    (start, *steps), *_ = np.linalg.lstsq(np.column_stack([np.ones(32), bits]), resistance, rcond=None)
    if min(steps) <= 0:
        raise ValueError(f"range 2 does not rise with every bit: steps {steps}")

    ron = [gate / SEGMENT_SWITCHES for gate in network.ron]
    segments = [(step + np.sqrt(step**2 + 4 * step * gate)) / 2 for step, gate in zip(steps, ron)]
    tee = TEE_SHARE * network.ron_half
    base = start - sum(model.parallel(segment, gate) for segment, gate in zip(segments, ron)) - tee

    # Cf2 from the admittance that RANGE adds at code 16, with the tee taken out
    added_ac = complex(found["y2_re0"], found["y2_im0"]) - complex(found["yf_re0"], found["yf_im0"])
    cf = (1 / (1 / added_ac - tee)).imag / (2 * np.pi * SPOT_FREQUENCIES[0])

    second = model.SecondPath(base=float(base), segments=tuple(float(value) for value in segments), ron=tuple(ron),
                              tee=tee, cf=float(cf), res=where["res"], temp=where["temp"])
    fit = max(abs(second.resistance(code) / value - 1) for code, value in enumerate(resistance))
    return second, fit


def check_strings(second, network):
    """Range 2's base and segments against the strings of units that the yield draws, with R1 as the unit."""
    unit = network.segments[-1]
    for name, value, strings in zip(["base", "R16", "R8", "R4", "R2", "R1"], [second.base, *second.segments],
                                    RANGE2_STRINGS):
        expected = unit / np.sum(1 / np.asarray(strings, float))
        if not abs(value / expected - 1) <= STRINGS_TOLERANCE:
            raise ValueError(f"range 2's {name} is {value:.1f} ohm, not the {expected:.1f} of strings {strings}")


# channel

def channel_deck():
    return "\n".join([
        "op-amp, mux and leakage in the channel at code 16", includes(),
        f".include {ROOT / 'circuit/tia_channel.spice'}",
        f".include {ROOT / 'bench/fixture.spice'}",
        f".include {ROOT / 'bench/start.spice'}",
        """
XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor, 10 pF of source and routing
IIN IN 0 dc 0 ac 0
CSRC IN 0 10p
RLEAK IN 0 100g

* KLU gives wrong noise results, so the Sparse solver is used
.option sparse reltol=1e-5

.control
op
let supply = v(vdd)
set supply = "$&supply"
alter vt4 dc = $supply
alter vtest dc = $supply
op
let level = v(in)
echo vin_zero = $&level
let level = v(vref)
echo vref_zero = $&level
let level = v(vout)
echo vout_zero = $&level
let level = v(pad_vout)
echo pad_zero = $&level
alter iin dc = 250n
op
let level = v(in)
echo vin_drawn = $&level
let level = v(vout)
echo vout_drawn = $&level
alter iin dc = 0

* the op-amp's voltage noise, referred to VREF's source
alter @vrefs[acmag] = 1
noise v(vout) vrefs dec 5 10 100k
setplot previous
wrdata en.txt inoise_spectrum
alter @vrefs[acmag] = 0

* open-loop gain from the loop itself, A = VOUT / (VREF - IN)
alter @iin[acmag] = 1
ac dec 20 1 100meg
let gain = mag(v(vout)/(v(vref) - v(in)))
let a_low = gain[0]
echo a_ac = $&a_low
meas ac gbw when gain=1 fall=1
echo gbw_hz = $&gbw
ac lin 1 1meg 1meg
let level = real(v(in))
echo in_re = $&level
let level = imag(v(in))
echo in_im = $&level
let level = real(v(vout))
echo out_re = $&level
let level = imag(v(vout))
echo out_im = $&level

* range 2 on the same code, 2.5 uA drawn
alter @iin[acmag] = 0
alter vrange dc = $supply
op
let level = v(in)
echo vin_zero2 = $&level
let level = v(vref)
echo vref_zero2 = $&level
let level = v(vout)
echo vout_zero2 = $&level
alter iin dc = %(drawn2)g
op
let level = v(in)
echo vin_drawn2 = $&level
let level = v(vout)
echo vout_drawn2 = $&level
alter iin dc = 0
alter @iin[acmag] = 1
ac dec 20 1 100meg
let gain = mag(v(vout)/(v(vref) - v(in)))
meas ac gbw2 when gain=1 fall=1
echo gbw2_hz = $&gbw2
ac lin 1 1meg 1meg
let level = real(v(in))
echo in_re2 = $&level
let level = imag(v(in))
echo in_im2 = $&level
let level = real(v(vout))
echo out_re2 = $&level
let level = imag(v(vout))
echo out_im2 = $&level
.endc
.end
""" % {"drawn2": trim.DRAWN2}])


def read_wrdata(path):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] < 2 or not len(rows):
        raise ValueError(f"{path} holds no data")
    return rows[:, 0], rows[:, 1]


def open_loop_gain(found, suffix=""):
    """VOUT's step over IN's, from zero to the drawn current, with IN checked at the reference."""
    for name in (f"vin_zero{suffix}", f"vin_drawn{suffix}"):
        if abs(found[name] - 0.7) > 0.05:
            raise ValueError(f"IN at {found[name]:.4f} V, not held at the reference ({name})")
    shift = found[f"vin_zero{suffix}"] - found[f"vin_drawn{suffix}"]
    if not shift > 0:
        raise ValueError(f"IN does not fall as VOUT rises: {shift:g} V")
    return (found[f"vout_drawn{suffix}"] - found[f"vout_zero{suffix}"]) / shift


def capacitance_at_in(found, admittance, suffix=""):
    """KCL at IN with 1 A drawn out of it at 1 MHz and the feedback admittance between IN and VOUT."""
    vin = complex(found[f"in_re{suffix}"], found[f"in_im{suffix}"])
    vout = complex(found[f"out_re{suffix}"], found[f"out_im{suffix}"])
    shunt = -(1 + (vin - vout) * admittance) / vin
    return shunt.imag / (2 * np.pi * SPOT_FREQUENCIES[1])


def measure_channel(folder, network, admittance, admittance2):
    found = spice.figures(spice.run(channel_deck(), folder, "channel"))
    resistance = network.resistance(model.RESET_CODE)
    frequency, density = read_wrdata(folder / "en.txt")
    white, flicker_corner, slope = model.fit_white_and_corner(frequency, density)
    noise = {"en_white": white, "flicker_corner": flicker_corner, "flicker_slope": slope}
    amplifier = model.Amplifier(a0=open_loop_gain(found), gbw=found["gbw_hz"],
                                vos=found["vin_zero"] - found["vref_zero"], **noise)

    # the op-amp's noise is its input pair's, which RANGE leaves alone
    amplifier2 = model.Amplifier(a0=open_loop_gain(found, "2"), gbw=found["gbw2_hz"],
                                 vos=found["vin_zero2"] - found["vref_zero2"], **noise)

    # Cf from the network alone
    cf = admittance[0].imag / (2 * np.pi * SPOT_FREQUENCIES[0])
    read_ratio = found["pad_zero"] / found["vout_zero"]
    return {
        "amplifier": amplifier, "cf": cf, "cin": capacitance_at_in(found, admittance[1]),
        "amplifier2": amplifier2, "cin2": capacitance_at_in(found, admittance2, "2"),
        "leakage": (found["vout_zero"] - found["vin_zero"]) / resistance,
        "read_path": model.METER * (1 / read_ratio - 1),
        "en_spot": float(np.interp(np.log(NOISE_SPOT), np.log(frequency), density)),
        "noise_curve": (frequency, density), "a_ac": found["a_ac"],
    }


# comparator

PERIOD = 4e-6
RAMP_START = 30e-6
RAMP_STEP = 0.2e-3
RAMP_DECISIONS = 32
TARGET = 1.2

# the offset search's level, ramped after the gain search's in the same run at half the decisions.
# The pad's 20 pF behind R_iso pulls VOUT back through the 10 k with about 4 us after the move from
# 1.2 V, which put the first decision 4.6 mV high with two periods to settle, so five are given.
OFFSET_TARGET = 0.70
OFFSET_RAMP_STEP = 0.4e-3
OFFSET_RAMP_DECISIONS = 16
OFFSET_SETTLE = 5 * PERIOD


def comparator_deck(header):
    rise = RAMP_START + RAMP_DECISIONS * PERIOD
    end = rise + RAMP_DECISIONS * PERIOD
    span = RAMP_STEP * RAMP_DECISIONS / 2
    decisions = "\n".join(
        f"meas tran comp{index} find v(comp) at={RAMP_START + index * PERIOD + 0.45 * PERIOD:g}\n"
        f"meas tran diff{index} find diff at={RAMP_START + index * PERIOD - 0.1 * PERIOD:g}\n"
        f"echo comp_{index} = $&comp{index}\necho diff_{index} = $&diff{index}"
        for index in range(2 * RAMP_DECISIONS + 1))

    # the move to 0.70 V waits for the last decision at 1.2 V, so that ramp's run is unchanged
    move = end + PERIOD
    start = move + OFFSET_SETTLE
    rise070 = start + OFFSET_RAMP_DECISIONS * PERIOD
    end070 = rise070 + OFFSET_RAMP_DECISIONS * PERIOD
    span070 = OFFSET_RAMP_STEP * OFFSET_RAMP_DECISIONS / 2
    low, high = OFFSET_TARGET - span070, OFFSET_TARGET + span070
    decisions += "\n" + "\n".join(
        f"meas tran lowcomp{index} find v(comp) at={start + index * PERIOD + 0.45 * PERIOD:g}\n"
        f"meas tran lowdiff{index} find diff at={start + index * PERIOD - 0.1 * PERIOD:g}\n"
        f"echo comp070_{index} = $&lowcomp{index}\necho diff070_{index} = $&lowdiff{index}"
        for index in range(2 * OFFSET_RAMP_DECISIONS + 1))
    ramp070 = f"{move + 1e-6:g} {low} {start:g} {low} {rise070:g} {high} {end070:g} {low}"
    return "\n".join([
        "comparator alone, threshold against a ramp on the channel's output load",
        f".include {header}\n.include {os.environ['SIGNOFF_NETLIST']}", f"""
.option reltol=1e-4

VSUP VDD 0 pwl(0 0 5u {{vdd}})
XBIAS VDD 0 PBIAS tia_bias
XMUX VDD 0 TEST VOUT PAD_VOUT PAD_TGT CMP_REF tia_mux
XCOMP VDD 0 CLK SEARCH VOUT CMP_REF COMP PBIAS tia_comp
CCOMP COMP 0 10f

* VOUT as the comparator sees it: the 2 pF load and the core's output, about 3.2 pF, behind the
* closed loop's output resistance, taken as 10 k
VRAMP RAMPS 0 pwl(0 {TARGET - span} {RAMP_START:g} {TARGET - span} {rise:g} {TARGET + span} {end:g} {TARGET - span}
+ {move:g} {TARGET - span} {ramp070})
RVOUT RAMPS VOUT 10k
CVOUT VOUT 0 3.2p

* tester side, TEST high and the target on PAD_TGT
VTEST TESTS 0 {{vdd}}
RTEST TESTS TEST 1k
CTEST TEST 0 1p
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g
VTGT TGTS 0 pwl(0 {TARGET} {move:g} {TARGET} {move + 1e-6:g} {OFFSET_TARGET})
RTGT TGTS PAD_TGT 1k
CPADT PAD_TGT 0 20p

* SEARCH from 10 us; CLK falls at 2 us and every 4 us after, in 1 ns pieces as in the comp bench
VSEARCH SEARCHS 0 pwl(0 0 10u 0 10.005u {{vdd}})
RSEARCH SEARCHS SEARCH 100
VCLK CLKS 0 pwl(0 {{vdd}} 2u {{vdd}} 2001n {{0.8*vdd}} 2002n {{0.6*vdd}} 2003n {{0.4*vdd}} 2004n {{0.2*vdd}} 2005n 0
+ 4u 0 4.005u {{vdd}} 6u {{vdd}}) r=2u
RCLK CLKS CLK 100

.control
* uic starts every node at zero, as at power-up, with no operating point at zero supply
tran 20n {end070 + PERIOD:g} 0 100n uic
let diff = v(vout) - v(pad_tgt)
let half = v(vdd)[length(time) - 1]/2
echo half = $&half
{decisions}
.endc
.end
"""])


def threshold(found, level="", decisions=RAMP_DECISIONS):
    """Mean of the crossing on the rising ramp and on the falling one; each ramp must flip once."""
    half = found["half"]
    levels = [found[f"comp{level}_{index}"] > half for index in range(2 * decisions + 1)]
    diffs = [found[f"diff{level}_{index}"] for index in range(2 * decisions + 1)]
    flips = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    if levels[0] or len(flips) != 2 or not (flips[0] <= decisions < flips[1]):
        raise ValueError(f"the comparator does not flip once on each ramp: decisions {levels}")
    return (diffs[flips[0]] + diffs[flips[1]]) / 2


def comparator_noise_deck(level=TARGET):
    """The preamplifier's noise at its outputs with the latch in reset (CLK high) and EN high. ngspice
    has no periodic noise analysis and its devices are silent in transient, so this .noise stands
    in for the noise of a decision, and the latch's own noise, divided by the preamplifier's gain, is
    left out."""
    return "\n".join([
        "comparator preamplifier noise, latch in reset", includes(), f"""
VSUP VDD 0 {{vdd}}
XBIAS VDD 0 PBIAS tia_bias
XMUX VDD 0 TEST VOUT PAD_VOUT PAD_TGT CMP_REF tia_mux
XCOMP VDD 0 CLK SEARCH VOUT CMP_REF COMP PBIAS tia_comp
CCOMP COMP 0 10f

* VOUT's own noise is the model's, so its stand-in resistance makes none here
VINP INPS 0 dc {level} ac 0
RVOUT INPS VOUT 10k noisy=0
CVOUT VOUT 0 3.2p
VTEST TEST 0 {{vdd}}
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g
VTGT TGTS 0 {level}
RTGT TGTS PAD_TGT 1k
CPADT PAD_TGT 0 20p
VSEARCH SEARCH 0 {{vdd}}
VCLK CLK 0 {{vdd}}

.option sparse
.control
op
let level = v(xcomp.pre_n) - v(xcomp.pre_p)
echo pre_split = $&level
alter @vinp[acmag] = 1
ac lin 1 1k 1k
let level = mag(v(xcomp.pre_n) - v(xcomp.pre_p))
echo pre_gain = $&level
noise v(xcomp.pre_n, xcomp.pre_p) vinp dec 10 1k 1g
let level = onoise_total
echo pre_noise = $&level
.endc
.end
"""])


def measure_comparator_noise(folder, level=TARGET, name="comp_noise"):
    """rms noise of the preamplifier referred to its input, V."""
    found = spice.figures(spice.run(comparator_noise_deck(level), folder, name))
    if not found["pre_gain"] > 1:
        raise ValueError(f"the preamplifier's gain is {found['pre_gain']:g}")
    return found["pre_noise"] / found["pre_gain"], found["pre_gain"]


def seeded(text, seed):
    """A header with mismatch switched on and its own seed."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise ValueError("the header's mismatch switch or seed line is not where it is expected")
    return text


def sample_header(seed):
    return seeded(Path(os.environ["SIGNOFF_HEADER"]).read_text(), seed)


def measure_comparator(folder):
    """Thresholds at 1.2 V and at 0.70 V, nominal and of each sample."""
    found = spice.figures(spice.run(comparator_deck(os.environ["SIGNOFF_HEADER"]), folder, "comp"))
    nominal = (threshold(found), threshold(found, "070", OFFSET_RAMP_DECISIONS))
    samples = []
    for seed in COMPARATOR_SEEDS:
        header = folder / f"header_seed{seed}.spice"
        header.write_text(sample_header(seed))
        found = spice.figures(spice.run(comparator_deck(header), folder, f"comp_seed{seed}"))
        samples.append((threshold(found), threshold(found, "070", OFFSET_RAMP_DECISIONS)))
    return nominal, samples


# offset trim

def opamp_text():
    """The op-amp as its schematic. Magic's extraction is flat and merges the string's series units,
    so an extracted run reads the schematic, which lvs holds the layout to."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if re.search(r"(?im)^\.subckt\s+tia_opamp\b", text):
        return subcircuit(text, "tia_opamp")
    return subcircuit((ROOT / "circuit/tia_opamp.spice").read_text(), "tia_opamp")


def string_squares(text):
    """Unit, branch and bottom of the offset string in squares of the res_xhigh_po body, which
    compare in resistance across widths: the tap's branch holds one unit of each weight above or
    below the tap, and the reference's branch must equal it.

    The heads are left out. A code change moves whole resistors with their heads across the tap,
    so the heads add six pairs to the 63 units moved between codes 0 and 63, under 0.05% of the mean
    step, and under 0.05% to either branch or the bottom."""
    squares = {}
    for match in STRING.finditer(text):
        name, rest = match[1].lower(), match[2]
        if name in squares:
            raise ValueError(f"{name} appears twice in the offset string")
        if re.search(r"\b(m|mult)=", rest, re.I):
            raise ValueError(f"{name} is multiplied: {rest.strip()}")
        squares[name] = spice.xhigh_squares(*xhigh_size(rest))

    upper = [f"xru{name}" for name in "543210h"]
    lower = [f"xrl{name}" for name in "543210h"]
    missing = [name for name in [*upper, *lower, "xrp1", "xrp2", "xrbot"] if name not in squares]
    if missing:
        raise ValueError(f"the offset string has no {', '.join(missing)}")

    # every bit its binary weight of XRU0
    unit = squares["xru0"]
    weights = [32, 16, 8, 4, 2, 1, 0.5]
    for side in (upper, lower):
        for name, weight in zip(side, weights):
            error = squares[name] / (weight * unit) - 1
            if abs(error) > STRING_TOLERANCE:
                raise ValueError(f"{name} is {squares[name]:.3f} squares, {100 * error:+.2f}% off {weight} "
                                 f"units of {unit:.3f}")

    branch = sum(squares[name] for name in upper)
    reference = squares["xrp1"] + squares["xrp2"]
    if abs(reference / branch - 1) > STRING_TOLERANCE:
        raise ValueError(f"the reference branch is {reference:.3f} squares against the tap's {branch:.3f}")
    return unit, branch, squares["xrbot"]


def header_at(text, temp, res):
    """A header at another temperature, with the body sheet of the resistor corner at it."""
    text, moved = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text)
    text, sheet = re.subn(r"(?m)^\.param xhigh_rs=\S+[ \t]*$", f".param xhigh_rs={spice.xhigh_rs(res, temp):.1f}",
                          text)
    if moved != 1 or sheet != 1:
        raise ValueError("the header's temperature or xhigh_rs line is not where it is expected")
    return text


def offset_deck(header, code, phase, transient=False):
    """The channel at zero input, TRIM at 10000 and TEST low, at one offset code, from an operating
    point or, with transient, from power-up as in the offset bench.

    Each code gets a deck of its own, because an operating point started from another code's was
    not safe: at -40 C one left VOUT 0.5 mV off with IN within 7 uV of a transient's, and another
    put IN at -0.44 V after a move from code 0 to 63. The codes are read at IN, where the op-amp's
    offset is, and VOUT only at mid-scale."""
    pins = "\n".join(f"alter vofs{bit} dc = {'$&supply' if code >> bit & 1 else 0}" for bit in range(6))
    start = "" if transient else f".include {ROOT / 'bench/start.spice'}"
    if transient:
        analysis = """tran 0.1u 200u 0 0.1u uic
meas tran early avg v(in) from=170u to=180u
meas tran late avg v(in) from=190u to=200u
meas tran reference avg v(vref) from=190u to=200u
meas tran output avg v(vout) from=190u to=200u
meas tran supplied avg i(vrefs) from=190u to=200u
let moving = abs(late - early)
echo in_moving = $&moving
let level = late
echo vin = $&level
let level = late - reference
echo in = $&level
let level = output - reference
echo out = $&level
let level = reference
echo vref = $&level
let level = -supplied
echo iref = $&level"""
    else:
        analysis = """op
let level = v(in)
echo vin = $&level
let level = v(in) - v(vref)
echo in = $&level
let level = v(vout) - v(vref)
echo out = $&level
let level = v(vref)
echo vref = $&level
let level = -i(vrefs)
echo iref = $&level"""
    return "\n".join([
        "op-amp offset in the channel at one offset code", f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuit/tia_channel.spice'}",
        f".include {ROOT / 'bench/fixture.spice'}", start, f"""
XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

.option sparse reltol=1e-5

.control
let supply = @vsup[dc]
alter vt4 dc = $&supply
{pins}
alter vofsphase dc = {'$&supply' if phase else 0}
{analysis}
.endc
.end
"""])


def offset_run(header, code, phase, folder, name):
    """One code's figures, with IN held at the reference. An operating point that fails or leaves IN
    off is repeated from power-up: a mismatch sample at 85 C overflowed res_xhigh_po's body in the
    direct iteration, which voids the run, and one at ff, 1.98 V and -40 C settled with IN at -2.9 V."""
    repeated = False
    try:
        found = spice.figures(spice.run(offset_deck(header, code, phase), folder, name))
    except RuntimeError:
        found = None
    if found is None or abs(found["vin"] - 0.7) > 0.05:
        repeated = True
        found = spice.figures(spice.run(offset_deck(header, code, phase, transient=True), folder, f"{name}_tran"))
        if found["in_moving"] > 20e-6:
            raise ValueError(f"IN still moves by {found['in_moving']:.3g} V at the end of {name}_tran")
    if abs(found["vin"] - 0.7) > 0.05:
        raise ValueError(f"IN at {found['vin']:.4f} V in {name}, not held at the reference")
    return found, repeated


def offset_figures(found):
    """From each code's figures: IN at the reference at every code, codes in order, and OFSPHASE
    lowering the offset by half a step. With mid-scale and the ends alone, the step and range."""
    for (code, phase), figures in found.items():
        if abs(figures["vin"] - 0.7) > 0.05:
            raise ValueError(f"IN at {figures['vin']:.4f} V at offset code {code}, not held at the reference")
    shift = {key: figures["in"] for key, figures in found.items()}
    codes = sorted(code for code, phase in shift if not phase)
    order = [shift[code, 0] for code in codes]
    if codes[0] != 0 or codes[-1] != 63 or 32 not in codes or not all(a < b for a, b in zip(order, order[1:])):
        raise ValueError(f"the op-amp's offset does not rise with the offset code: {dict(zip(codes, order))}")
    middle = found[32, 0]
    figures = {"vos": shift[32, 0], "untrimmed": middle["out"], "step": (shift[63, 0] - shift[0, 0]) / 63,
               "range_low": shift[32, 0] - shift[0, 0], "range_high": shift[63, 0] - shift[32, 0],
               "vref": middle["vref"], "iref": middle["iref"]}
    if (32, 1) in shift:
        figures["step_middle"] = (shift[33, 0] - shift[31, 0]) / 2
        figures["half"] = (shift[32, 0] - shift[32, 1]) / figures["step_middle"]
        if not 0.3 < figures["half"] < 0.7:
            raise ValueError(f"OFSPHASE moves the offset by {figures['half']:.3f} of a step, not half a step down")
    return figures


def measure_offset(folder, where):
    """The nominal part at OFFSET_CODES at the corner's temperature and at the ends and mid-scale
    at the other OFFSET_TEMPS, and the mismatch samples at mid-scale at every one, each temperature
    with its own header. Also the count of runs taken from power-up."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    nominal, samples, repeated = {}, {}, 0
    for temp in sorted({*OFFSET_TEMPS, where["temp"]}):
        label = f"{temp:g}".replace("-", "m")
        text = header_at(header, temp, where["res"])
        path = folder / f"header_{label}.spice"
        path.write_text(text)
        codes = OFFSET_CODES if temp == where["temp"] else ((32, 0), (0, 0), (63, 0))
        found = {}
        for code, phase in codes:
            found[code, phase], slow = offset_run(path, code, phase, folder, f"offset_{label}_{code}_{phase}")
            repeated += slow
        nominal[temp] = offset_figures(found)
        samples[temp] = []
        for seed in OFFSET_SEEDS if temp in (where["temp"], TRIM_TEMP) else SCALE_SEEDS:
            path = folder / f"header_{label}_seed{seed}.spice"
            path.write_text(seeded(text, seed))
            figures, slow = offset_run(path, 32, 0, folder, f"offset_{label}_seed{seed}")
            repeated += slow
            samples[temp].append(figures["in"])
    return nominal, samples, repeated


def mismatch_scales(nominal, samples, reference=TRIM_TEMP):
    """g(T) of each temperature: the samples' offsets less the nominal one, fitted through zero
    against the same samples' at the reference temperature."""
    scales = {}
    for temp, values in samples.items():
        moved = np.array(values) - nominal[temp]["vos"]
        base = np.array(samples[reference][:len(moved)]) - nominal[reference]["vos"]
        if len(base) < 2 or not np.any(base):
            raise ValueError("the mismatch scale needs two or more samples that move the offset")
        scales[temp] = float(base @ moved / (base @ base))
    return scales


# model and report

def build(folder, where):
    # the string first, so that a misdrawn one stops the bench before its simulations
    ratio = model.string_ratio(*string_squares(opamp_text()))

    found = spice.figures(spice.run(network_deck(switch_nodes()), folder, "network"))
    network, totals, admittance = measure_network(found, where)
    fit = max(abs(network.resistance(code, search) / total - 1) for (code, search), total in totals.items())
    second, fit2 = measure_second(found, network, where)
    check_strings(second, network)
    admittance2 = complex(found["y2_re1"], found["y2_im1"])
    parts = measure_channel(folder, network, admittance, admittance2)
    parts["network2_fit"] = fit2
    nominal, both = measure_comparator(folder)
    samples = [sample for sample, _ in both]
    parts["comparator_noise"], parts["preamplifier_gain"] = measure_comparator_noise(folder)
    channel = model.Channel(network=network, amplifier=parts["amplifier"], cin=parts["cin"], cf=parts["cf"],
                            leakage=parts["leakage"], read_path=parts["read_path"], threshold=nominal[0],
                            second=second, amplifier2=parts["amplifier2"], cin2=parts["cin2"])

    # one decision sees the preamplifier's noise and VOUT's, with the half step shorted at the reset code
    vout_noise = channel.output_noise(model.RESET_CODE, where["temp"])
    parts["vout_noise"] = vout_noise
    channel = dataclasses.replace(channel, decision_noise=float(np.hypot(parts["comparator_noise"], vout_noise)))

    # the offset search decides at 0.70 V, on the same reset code
    parts["comparator_noise070"], parts["preamplifier_gain070"] = measure_comparator_noise(
        folder, OFFSET_TARGET, "comp_noise070")
    parts["threshold070_samples"] = [sample for _, sample in both]
    parts["offset_nominal"], parts["offset_samples"], parts["offset_repeated"] = measure_offset(folder, where)
    here = parts["offset_nominal"][where["temp"]]

    # the gm ratio from the step measured over the range and the string's drawn ratio
    parts["string_ratio"] = ratio
    parts["gm_ratio"] = here["step"] / (here["vref"] * parts["string_ratio"])
    offset = model.OffsetTrim(untrimmed=here["untrimmed"],
                              step=model.offset_step(here["vref"], parts["string_ratio"], parts["gm_ratio"]),
                              threshold=nominal[1],
                              decision_noise=float(np.hypot(parts["comparator_noise070"], vout_noise)))
    channel = dataclasses.replace(channel, offset=offset)
    return channel, parts, fit, samples


def transistor_offset(result):
    """The kept offset code and the trimmed offset in mV of the search on transistors."""
    missing = [key for key in ("ofs", "offset_mv") if key not in result]
    if missing:
        raise RuntimeError(f"the search on transistors reports no {' or '.join(missing)}, so the offset "
                           "search can't be compared with the model")
    return int(result["ofs"]), float(result["offset_mv"])


def offset_report(channel, parts, spread, result, temp):
    """The offset search: the model's nominal code against the transistors', the trimmed offset over
    the draws, and a part with a 3 sigma op-amp offset at 27 C taken to -40 and 85 C on its code."""
    offset = channel.offset
    here = parts["offset_nominal"][temp]
    code, trimmed = offset.trimmed()
    ofs, offset_mv = transistor_offset(result)
    report = {
        "ofs": ofs, "ofs_model": code, "offset_mv": offset_mv,
        "offset_model_mv": 1e3 * trimmed, "offset_err_mv": 1e3 * trimmed - offset_mv,
        "offset_untrimmed_mv": 1e3 * offset.untrimmed, "offset_vos_mv": 1e3 * here["vos"],
        "offset_step_mv": 1e3 * offset.step, "offset_step_middle_mv": 1e3 * here["step_middle"],
        "offset_half_step": here["half"], "offset_range_low_mv": 1e3 * here["range_low"],
        "offset_range_high_mv": 1e3 * here["range_high"], "offset_unit_mv": 1e3 * here["vref"] * parts["string_ratio"],
        "offset_gm_ratio": parts["gm_ratio"], "vref_current_na": 1e9 * here["iref"],
        "threshold070_mv": 1e3 * offset.threshold, "threshold070_sigma_mv": 1e3 * spread.offset_threshold_sigma,
        "threshold070_samples_mean_mv": 1e3 * float(np.mean(parts["threshold070_samples"])),
        "comparator_noise070_uv": 1e6 * parts["comparator_noise070"],
        "offset_decision_noise_uv": 1e6 * offset.decision_noise, "vos_sigma_mv": 1e3 * spread.vos_sigma,
        "offset_runs_from_power_up": parts["offset_repeated"],
    }

    share, offsets = model.offset_yield(channel, spread, YIELD_DRAWS, YIELD_SEED)
    low, high = model.three_sigma_band(offsets)
    report.update({"offset_yield_pct": share, "offset3s_low_mv": 1e3 * low, "offset3s_high_mv": 1e3 * high,
                   "offset3s_mv": 1e3 * (low if abs(low) > abs(high) else high),
                   "offset_min_mv": 1e3 * float(offsets.min()), "offset_max_mv": 1e3 * float(offsets.max())})

    # drift of a part 3 sigma off in either direction, the comparator at its nominal threshold
    nominal, samples = parts["offset_nominal"], parts["offset_samples"]
    scales = mismatch_scales(nominal, samples)
    temps = tuple(sorted(nominal))
    drift = model.OffsetDrift(temps=temps, untrimmed=tuple(nominal[t]["untrimmed"] for t in temps),
                              steps=tuple(nominal[t]["step"] for t in temps), scales=tuple(scales[t] for t in temps))
    part = 3 * float(np.std(samples[TRIM_TEMP], ddof=1))
    parts_moved = [model.offset_drift_after_trim(drift, mismatch, offset.threshold, (-40.0, 85.0), TRIM_TEMP)
                   for mismatch in (-part, part)]
    for index, name in enumerate(("m40", "85")):
        value, kept = max(((moved[index][1], kept) for kept, moved in parts_moved), key=lambda item: abs(item[0]))
        report.update({f"offset_drift_{name}_mv": 1e3 * value, f"offset_drift_{name}_code": kept,
                       f"offset_scale_{name}": scales[(-40.0, 85.0)[index]]})
    report["offset_part_mv"] = 1e3 * part
    report["offset_drift_nominal"] = [[t, 1e3 * nominal[t]["untrimmed"], 1e3 * nominal[t]["step"]] for t in temps]
    return report


def units_of(network):
    """Units in each element, from its resistance over one unit's (R1)."""
    unit = network.segments[-1]
    counts = [network.rbase / unit, *(segment / unit for segment in network.segments), 4 * network.half / unit]
    return tuple(int(round(count)) for count in counts)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    where = corner()
    channel, parts, fit, samples = build(folder, where)

    code_model, z_model = channel.trimmed()
    result = trim.search(folder)
    if not result["done"]:
        raise RuntimeError("the search on transistors did not raise DONE")
    transistor_offset(result)
    z_err = 100 * (z_model / result["z"] - 1)
    z2_model = channel.transimpedance(code_model, range2=True)
    z2_err = 100 * (z2_model / result["z2"] - 1)

    temp = where["temp"]
    report = {
        "corner": where["corner"], "process": where["process"], "temp_c": temp, "vdd": where["vdd"],
        "code": result["code"], "code_model": code_model, "z_mohm": result["z"] / 1e6,
        "z_model_mohm": z_model / 1e6, "z_err_pct": z_err,
        "margin_mv": 1e3 * channel.decision_margin(),
        "pretrim_error_pct": model.gain_error(channel, model.RESET_CODE, temp),
        "posttrim_error_pct": model.gain_error(channel, code_model, temp),
        "bw_khz": channel.bandwidth(code_model) / 1e3,
        "noise_fa": 1e15 * float(channel.input_noise(code_model, NOISE_SPOT, temp)),
        "offset_na": 1e9 * channel.output_offset() / model.NOMINAL,
        "a0_db": 20 * np.log10(channel.amplifier.a0), "a_ac_db": 20 * np.log10(parts["a_ac"]),
        "gbw_mhz": channel.amplifier.gbw / 1e6, "cf_pf": channel.cf * 1e12, "cin_pf": channel.cin * 1e12,
        "vos_mv": 1e3 * channel.amplifier.vos, "leakage_pa": 1e12 * channel.leakage,
        "read_path_kohm": channel.read_path / 1e3, "en_nv": 1e9 * parts["en_spot"],
        "en_white_nv": 1e9 * channel.amplifier.en_white, "flicker_corner_hz": channel.amplifier.flicker_corner,
        "flicker_slope": channel.amplifier.flicker_slope,
        "threshold_mv": 1e3 * channel.threshold, "decision_noise_uv": 1e6 * channel.decision_noise,
        "comparator_noise_uv": 1e6 * parts["comparator_noise"], "vout_noise_uv": 1e6 * parts["vout_noise"],
        "preamplifier_gain": parts["preamplifier_gain"], "network_fit_pct": 100 * fit,
        "rbase_kohm": channel.network.rbase / 1e3, "unit_kohm": channel.network.segments[-1] / 1e3,
        "ron_max_kohm": max(channel.network.ron) / 1e3, "ron_half_kohm": channel.network.ron_half / 1e3,
    }

    second = channel.second
    report.update({
        "z2_mohm": result["z2"] / 1e6, "z2_model_mohm": z2_model / 1e6, "z2_err_pct": z2_err,
        "posttrim2_error_pct": model.gain_error(channel, code_model, temp, range2=True),
        "bw2_khz": channel.bandwidth(code_model, range2=True) / 1e3,
        "noise2_fa": 1e15 * float(channel.input_noise(code_model, NOISE_SPOT, temp, range2=True)),
        "a0_2_db": 20 * np.log10(channel.amplifier2.a0), "gbw2_mhz": channel.amplifier2.gbw / 1e6,
        "vos2_mv": 1e3 * channel.amplifier2.vos, "cin2_pf": channel.cin2 * 1e12, "cf2_pf": second.cf * 1e12,
        "base2_kohm": second.base / 1e3, "unit2_kohm": second.segments[-1] / 1e3,
        "ron2_max_ohm": max(second.ron), "tee_ohm": second.tee, "network2_fit_pct": 100 * parts["network2_fit"],
        "segments2_kohm": [segment / 1e3 for segment in second.segments], "ron2_ohm": list(second.ron),
    })

    report["pretrim_drift"] = [[t, model.gain_error(channel, model.RESET_CODE, t)] for t in DRIFT_TEMPS]
    drift_code, drift = model.drift_after_trim(channel, DRIFT_TEMPS)
    report["drift_code"] = drift_code
    report["drift"] = [[t, error] for t, error in drift]
    frequency = np.logspace(1, 5, 41)
    report["noise_density"] = [[float(f), 1e15 * float(n)] for f, n in
                               zip(frequency, channel.input_noise(code_model, frequency, temp))]

    # yield around the corner, the comparator centred on its nominal threshold with the samples' sigma.
    # The resistor corners are the sheet's own 3 sigma, so only tt draws the sheet.
    if len(samples) < 2:
        raise ValueError("the comparator's spread needs two or more samples")
    sheet_sigma = SHEET_SIGMA if where["res"] == "typ" else 0.0
    offset_samples = parts["offset_samples"]
    spread = model.Spread(sheet_sigma=sheet_sigma, unit_sigma=unit_mismatch(), units=units_of(channel.network),
                          threshold_sigma=float(np.std(samples, ddof=1)),
                          units2=tuple(model.effective_units(strings) for strings in RANGE2_STRINGS),
                          vos_sigma=float(np.std(offset_samples[temp], ddof=1)),
                          offset_threshold_sigma=float(np.std(parts["threshold070_samples"], ddof=1)))
    share, errors = model.trim_yield(channel, spread, YIELD_DRAWS, YIELD_SEED)
    report.update({"yield_pct": share, "draws": len(errors), "threshold_sigma_mv": 1e3 * spread.threshold_sigma,
                   "threshold_samples_mean_mv": 1e3 * float(np.mean(samples)), "sheet_sigma_pct": 100 * sheet_sigma,
                   "unit_sigma_pct": 100 * spread.unit_sigma, "error_min_pct": 100 * float(errors.min()),
                   "error_max_pct": 100 * float(errors.max()), "units": list(spread.units)})

    # range 2 on the same draws, each on the code that its range-1 search keeps
    share2, errors2 = model.trim_yield(channel, spread, YIELD_DRAWS, YIELD_SEED, range2=True)
    report.update({"yield2_pct": share2, "error2_min_pct": 100 * float(errors2.min()),
                   "error2_max_pct": 100 * float(errors2.max()), "units2": list(spread.units2)})

    report.update(offset_report(channel, parts, spread, result, temp))

    (folder / "model.json").write_text(json.dumps(report, indent=1))
    for name, value in report.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
