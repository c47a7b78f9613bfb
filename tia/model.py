"""Model of the trimmed channel: feedback network, closed loop, offset, noise and the search."""

from dataclasses import dataclass, field, replace

import numpy as np

from tia import spice

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

NOMINAL = 2.00e6
NOMINAL2 = 200e3
DRAWN = 250e-9
STEP = 0.500
RESET_CODE = 0b10000
BITS = (4, 3, 2, 1, 0)
HALF_PERIOD = 12.5e-6
METER = 1e9

OFFSET_BITS = (5, 4, 3, 2, 1, 0)
OFFSET_MID = 0b100000
OFFSET_WINDOW = 2.5e-3


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def parallel(first, second):
    return first * second / (first + second)


@dataclass(frozen=True)
class Network:
    """Rbase, the binary segments R16..R1 and the half step, each shorted by a transmission gate."""

    rbase: float
    segments: tuple          # R16, R8, R4, R2, R1, ohm
    half: float
    ron: tuple               # gate across each segment, R16 first, ohm
    ron_half: float
    res: str = "typ"         # resistor corner, for the sheet's temperature law
    temp: float = 27.0       # temperature at which the values hold, C

    def __post_init__(self):
        values = [self.rbase, self.half, self.ron_half, *self.segments, *self.ron]
        if len(self.segments) != 5 or len(self.ron) != 5:
            raise ValueError("five segments and five gates expected")
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"every resistance must be finite and positive: {values}")

    def resistance(self, code, search=False):
        """IN to VOUT: a high bit inserts its segment, a low one leaves its gate across it."""
        if not 0 <= code <= 31:
            raise ValueError(f"code {code} is outside 0 to 31")
        total = self.rbase
        for bit, segment, gate in zip(BITS, self.segments, self.ron):
            total += segment if code >> bit & 1 else parallel(segment, gate)
        total += parallel(self.half, self.ron_half) if search else self.half
        return total

    def at_temperature(self, temp):
        """Poly follows the body sheet's law of the resistor corner; the gates follow mobility, T^1.5.

        The heads (0.3% of a unit) are taken with the body's law, which moves R by under 0.05% over
        the range. The gate law leaves out the threshold's drift, so it is an estimate."""
        sheet = spice.xhigh_rs(self.res, temp) / spice.xhigh_rs(self.res, self.temp)
        mobility = (kelvin(temp) / kelvin(self.temp)) ** 1.5
        return replace(self, rbase=self.rbase * sheet, segments=tuple(r * sheet for r in self.segments),
                       half=self.half * sheet, ron=tuple(r * mobility for r in self.ron),
                       ron_half=self.ron_half * mobility, temp=temp)

    def scaled(self, sheet=1.0, units=None):
        """Poly scaled by a sheet ratio and, optionally, each element by its own factor (mismatch)."""
        factors = np.ones(7) if units is None else np.asarray(units, float)
        return replace(self, rbase=self.rbase * sheet * factors[0],
                       segments=tuple(r * sheet * f for r, f in zip(self.segments, factors[1:6])),
                       half=self.half * sheet * factors[6])


@dataclass(frozen=True)
class SecondPath:
    """Range 2: the base and R16..R1 at a ninth, each segment shorted by its own switch on the shared
    code, Cf2 across them, and the tee RANGE switch in series from Q0 to VOUT. The half step is part
    of the base, since the search never runs in range 2."""

    base: float
    segments: tuple          # R16, R8, R4, R2, R1 over nine, ohm
    ron: tuple               # gate across each segment, R16 first, ohm
    tee: float               # both gates of the tee in series, ohm
    cf: float                # Cf2, F
    res: str = "typ"
    temp: float = 27.0

    def __post_init__(self):
        values = [self.base, self.cf, *self.segments, *self.ron]
        if len(self.segments) != 5 or len(self.ron) != 5:
            raise ValueError("five segments and five gates expected")
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"every element of range 2 must be finite and positive: {values}")
        if not (np.isfinite(self.tee) and self.tee >= 0):
            raise ValueError(f"the tee's resistance must be finite and not negative: {self.tee}")

    def network_resistance(self, code):
        """IN to Q0, with the segments shorted as in range 1."""
        if not 0 <= code <= 31:
            raise ValueError(f"code {code} is outside 0 to 31")
        total = self.base
        for bit, segment, gate in zip(BITS, self.segments, self.ron):
            total += segment if code >> bit & 1 else parallel(segment, gate)
        return total

    def resistance(self, code):
        return self.network_resistance(code) + self.tee

    def impedance(self, code, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        network = self.network_resistance(code)
        return network / (1 + s * network * self.cf) + self.tee

    def at_temperature(self, temp):
        """The laws of range 1: poly follows the sheet, the gates and the tee follow mobility."""
        sheet = spice.xhigh_rs(self.res, temp) / spice.xhigh_rs(self.res, self.temp)
        mobility = (kelvin(temp) / kelvin(self.temp)) ** 1.5
        return replace(self, base=self.base * sheet, segments=tuple(r * sheet for r in self.segments),
                       ron=tuple(r * mobility for r in self.ron), tee=self.tee * mobility, temp=temp)

    def scaled(self, sheet=1.0, units=None):
        factors = np.ones(6) if units is None else np.asarray(units, float)
        return replace(self, base=self.base * sheet * factors[0],
                       segments=tuple(r * sheet * f for r, f in zip(self.segments, factors[1:6])))


@dataclass(frozen=True)
class Amplifier:
    a0: float                # open-loop gain at dc
    gbw: float               # unity-gain frequency, Hz
    vos: float               # input offset, V (IN minus VREF with no input current)
    en_white: float          # voltage noise density above the flicker corner, V/rtHz
    flicker_corner: float    # Hz
    flicker_slope: float = 1.0   # en^2 falls as 1/f^slope below the corner

    def __post_init__(self):
        if not (self.a0 > 1 and self.gbw > 0 and self.en_white > 0 and self.flicker_corner >= 0):
            raise ValueError(f"amplifier parameters out of range: {self}")

    def noise_density(self, frequency):
        return self.en_white * np.sqrt(1 + (self.flicker_corner / np.asarray(frequency, float)) ** self.flicker_slope)


# offset trim

def string_ratio(unit, branch, bottom):
    """Share of VREF across one unit of the offset string. The tap's branch and the reference's,
    each of resistance `branch`, are in parallel above `bottom` to VSS. Each branch carries half the
    string's current, so the share is unit / (branch + 2 bottom). The three are given in any one
    measure of resistance, such as squares of one sheet."""
    values = (unit, branch, bottom)
    if not all(np.isfinite(values)) or min(values) <= 0 or unit > branch:
        raise ValueError(f"string resistances out of range: unit {unit}, branch {branch}, bottom {bottom}")
    return unit / (branch + 2 * bottom)


def offset_step(vref, ratio, gm_ratio):
    """VOUT per code: one unit of the string, VREF times its ratio, moves the input by the offset
    pair's gm over the input pair's."""
    return vref * ratio * gm_ratio


@dataclass(frozen=True)
class OffsetTrim:
    """The six-bit offset search. VOUT at zero input moves by one step a code from its untrimmed value
    at mid-scale, and OFSPHASE lowers it by half a step while the search runs. A trial is kept unless
    VOUT is above VREF by more than the comparator's threshold, so the kept code is
    floor(32.5 + (threshold - untrimmed) / step) within 0 to 63, the rounded one."""

    untrimmed: float         # VOUT less VREF at zero input and mid-scale, systematic and mismatch, V
    step: float              # VOUT per code, V
    threshold: float         # comparator threshold at 0.70 V, V
    decision_noise: float = 0.0   # rms noise of one decision referred to VOUT, V

    def __post_init__(self):
        values = (self.untrimmed, self.step, self.threshold, self.decision_noise)
        if not all(np.isfinite(values)) or self.step <= 0 or self.decision_noise < 0:
            raise ValueError(f"offset trim parameters out of range: {self}")

    def output(self, code, phase=False):
        """VOUT less VREF at zero input. The steps are taken as equal, so the pair's compression
        near the end codes is left out."""
        if code not in range(1 << len(OFFSET_BITS)):
            raise ValueError(f"offset code {code} is outside 0 to 63")
        return self.untrimmed + (code - OFFSET_MID - 0.5 * phase) * self.step

    def search(self, rng=None):
        """MSB first with OFSPHASE high; with rng, each decision draws its own noise."""
        code = 0
        for bit in OFFSET_BITS:
            trial = code | 1 << bit
            noise = self.decision_noise * rng.standard_normal() if rng is not None else 0.0
            if self.output(trial, phase=True) + noise <= self.threshold:
                code = trial
        return code

    def trimmed(self, rng=None):
        code = self.search(rng)
        return code, self.output(code)


@dataclass(frozen=True)
class OffsetDrift:
    """The trimmed offset over temperature, linear between the temperatures where it was measured:

        VOUT - VREF = untrimmed(T) + g(T) m + (code - 32) step(T)

    untrimmed and step are the nominal part's, and m is a part's op-amp offset from mismatch at 27 C,
    where g is one. The step is VREF times a ratio of like resistors and a gm ratio of two pairs at one
    current density, so it is expected to stay nearly flat. The mismatch offset is taken to scale by
    one factor g(T) in every part, which the mismatch samples fit."""

    temps: tuple             # C, rising
    untrimmed: tuple         # V
    steps: tuple             # V per code
    scales: tuple            # g(T)

    def __post_init__(self):
        columns = (self.temps, self.untrimmed, self.steps, self.scales)
        if len({len(column) for column in columns}) != 1 or len(self.temps) < 2:
            raise ValueError("two or more temperatures, each with an offset, a step and a scale, expected")
        if not all(np.all(np.isfinite(column)) for column in columns) or min(self.steps) <= 0 \
                or not np.all(np.diff(self.temps) > 0):
            raise ValueError(f"offset drift out of range: {self}")

    def at(self, temp):
        """Untrimmed offset, step and mismatch scale at temp."""
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise ValueError(f"{temp} C is outside the measured {self.temps[0]} to {self.temps[-1]} C")
        return tuple(float(np.interp(temp, self.temps, column)) for column in (self.untrimmed, self.steps, self.scales))

    def offset(self, code, mismatch, temp):
        untrimmed, step, scale = self.at(temp)
        return OffsetTrim(untrimmed=untrimmed + scale * mismatch, step=step, threshold=0.0).output(code)

    def trim(self, mismatch, threshold, temp):
        untrimmed, step, scale = self.at(temp)
        return OffsetTrim(untrimmed=untrimmed + scale * mismatch, step=step, threshold=threshold)


def offset_drift_after_trim(drift, mismatch, threshold, temps, trim_temp=27.0):
    """Trimmed offset across temperature of a part with a mismatch offset m, on the code that a
    noiseless search at trim_temp keeps."""
    code = drift.trim(mismatch, threshold, trim_temp).search()
    return code, [(temp, drift.offset(code, mismatch, temp)) for temp in temps]


@dataclass(frozen=True)
class Channel:
    network: Network
    amplifier: Amplifier
    cin: float               # capacitance at IN to ground, source included, F
    cf: float                # feedback capacitance, F
    leakage: float           # current drawn out of IN with no input, A
    read_path: float         # R_iso and the mux gate between VOUT and PAD_VOUT, ohm
    threshold: float         # comparator threshold referred to VOUT's crossing, V
    decision_noise: float = 0.0   # rms noise of one decision referred to VOUT, V
    vref: float = 0.70
    meter: float = METER
    second: SecondPath | None = None      # range 2's path, beside the network while RANGE is high
    amplifier2: Amplifier | None = None   # the op-amp under range 2's load
    cin2: float | None = None             # capacitance at IN with RANGE high, F
    offset: OffsetTrim | None = None    # the offset search at VOUT = VREF

    def __post_init__(self):
        if not (self.cin > 0 and self.cf > 0 and self.read_path > 0 and self.meter > 0):
            raise ValueError("capacitances and resistances must be positive")
        if not (np.isfinite(self.leakage) and np.isfinite(self.threshold) and self.decision_noise >= 0):
            raise ValueError("leakage and threshold must be finite")
        parts = (self.second, self.amplifier2, self.cin2)
        if any(part is None for part in parts) and any(part is not None for part in parts):
            raise ValueError("range 2 needs its path, its op-amp and its capacitance at IN together")
        if self.cin2 is not None and not self.cin2 > 0:
            raise ValueError(f"capacitance at IN in range 2 must be positive: {self.cin2}")

    def range_parts(self, range2):
        """The op-amp and the capacitance at IN of the selected range."""
        if not range2:
            return self.amplifier, self.cin
        if self.second is None:
            raise ValueError("the channel has no range 2")
        return self.amplifier2, self.cin2

    def at_temperature(self, temp):
        second = None if self.second is None else self.second.at_temperature(temp)
        return replace(self, network=self.network.at_temperature(temp), second=second)

    # closed loop

    def loop_gain_factor(self, range2=False):
        return 1 / (1 + 1 / self.range_parts(range2)[0].a0)

    def feedback_resistance(self, code, search=False, range2=False):
        """The network, and in range 2 the second path beside it: Rf1 || (R2 + Rtee)."""
        resistance = self.network.resistance(code, search)
        if not range2:
            return resistance
        if search:
            raise ValueError("range 2 is off while SEARCH is high")
        if self.second is None:
            raise ValueError("the channel has no range 2")
        return parallel(resistance, self.second.resistance(code))

    def transimpedance(self, code, search=False, range2=False):
        """Low-frequency VOUT step over the current drawn out of IN."""
        return self.feedback_resistance(code, search, range2) * self.loop_gain_factor(range2)

    def output(self, code, current, search=False, range2=False):
        """VOUT with the op-amp's offset and the leakage at IN carried by the network."""
        resistance = self.feedback_resistance(code, search, range2)
        vos = self.range_parts(range2)[0].vos
        return self.vref + vos + (current + self.leakage) * resistance * self.loop_gain_factor(range2)

    def response(self, code, frequency, range2=False):
        """Transimpedance against frequency with a one-pole op-amp of gain A0 and unity gain at GBW:
        Z = Zf / (1 + (1 + Zf Yin) / A), Zf = Rf || Cf, Yin = s Cin. Its two poles set the bandwidth.
        In range 2, Zf also has the second path beside it, (R2 || Cf2) + Rtee. The output pole and
        the 2 pF load are left out."""
        s = 2j * np.pi * np.asarray(frequency, float)
        amplifier, cin = self.range_parts(range2)
        rf = self.network.resistance(code)
        zf = rf / (1 + s * rf * self.cf)
        if range2:
            zf = parallel(zf, self.second.impedance(code, frequency))
        gain = amplifier.a0 / (1 + s * amplifier.a0 / (2 * np.pi * amplifier.gbw))
        return zf / (1 + (1 + zf * s * cin) / gain)

    def bandwidth(self, code, range2=False):
        """First frequency where |Z| falls to its low-frequency value over sqrt(2)."""
        frequency = np.logspace(2, 8, 6001)
        magnitude = np.abs(self.response(code, frequency, range2))
        below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
        if not below.size:
            raise ValueError("the response does not fall by 3 dB below 100 MHz")
        first = below[0]
        level = np.log(magnitude[0] / np.sqrt(2))
        low, high = np.log(magnitude[first - 1]), np.log(magnitude[first])
        share = (low - level) / (low - high)
        return float(frequency[first - 1] * (frequency[first] / frequency[first - 1]) ** share)

    def settling_time_constant(self, code):
        return 1 / (2 * np.pi * self.bandwidth(code))

    # offset and noise

    def output_offset(self, code=RESET_CODE):
        return self.output(code, 0.0) - self.vref

    def input_noise(self, code, frequency, temp, range2=False):
        """Input-referred current noise: 4kT/Rf and en times the admittance at IN, en (1/Zf + s Cin).
        In range 2 the second path adds 4kT Re(Y2) and its admittance Y2 = 1 / ((R2 || Cf2) + Rtee)."""
        s = 2j * np.pi * np.asarray(frequency, float)
        amplifier, cin = self.range_parts(range2)
        rf = self.network.resistance(code)
        admittance = 1 / rf + s * (self.cf + cin)
        thermal = 4 * BOLTZMANN * kelvin(temp) / rf
        if range2:
            second = 1 / self.second.impedance(code, frequency)
            admittance = admittance + second
            thermal = thermal + 4 * BOLTZMANN * kelvin(temp) * second.real
        return np.sqrt(thermal + (amplifier.noise_density(frequency) * np.abs(admittance)) ** 2)

    # trim

    def read_zero(self):
        """V0 as the tester's meter reads it at PAD_VOUT, before the search, at the reset code."""
        zero = self.output(RESET_CODE, 0.0)
        return zero * self.meter / (self.meter + self.read_path), zero

    def search(self, current=DRAWN, trace=None, rng=None):
        """MSB first, with the half step shorted: a trial is kept unless VOUT is above the target
        V0 + 0.500 V (as read) by more than the comparator's threshold. Each trial settles for half a
        period from the one before. With rng, each decision also draws its own noise. Returns the
        kept code."""
        zero_read, _ = self.read_zero()
        target = zero_read + STEP + self.threshold
        tau = self.settling_time_constant(RESET_CODE)
        code, previous = 0, self.output(RESET_CODE, current, search=True)
        for bit in BITS:
            trial = code | 1 << bit
            final = self.output(trial, current, search=True)
            settled = final + (previous - final) * np.exp(-HALF_PERIOD / tau)
            noise = self.decision_noise * rng.standard_normal() if rng is not None else 0.0
            if trace is not None:
                trace.append((trial, settled - target))
            if settled + noise <= target:
                code = trial
            previous = settled
        return code

    def decision_margin(self, current=DRAWN):
        """Smallest distance of a trial's VOUT from the target over the search, V."""
        trace = []
        self.search(current, trace)
        return min(abs(distance) for _, distance in trace)

    def trimmed(self, rng=None):
        code = self.search(rng=rng)
        return code, self.transimpedance(code)

    def output_noise(self, code, temp, frequency=np.logspace(0, 8, 801)):
        """rms noise at VOUT: the input-referred current noise through Z, integrated over frequency."""
        density = self.input_noise(code, frequency, temp) * np.abs(self.response(code, frequency))
        return float(np.sqrt(np.trapezoid(density**2, frequency)))


@dataclass(frozen=True)
class Spread:
    """Draws around a corner: the body sheet (process), each unit (mismatch) and the comparator."""

    sheet_sigma: float       # relative, one sigma
    unit_sigma: float        # relative, one sigma of one unit
    units: tuple             # units in Rbase, R16..R1 and the half step (in parallel)
    threshold_sigma: float   # V
    units2: tuple = ()       # units that range 2's base and R16..R1 each spread as, see effective_units
    vos_sigma: float = 0.0               # op-amp offset at VOUT, V
    offset_threshold_sigma: float = 0.0  # comparator threshold at 0.70 V, V

    def __post_init__(self):
        if len(self.units) != 7 or min(self.units) < 1:
            raise ValueError("unit counts for Rbase, five segments and the half step expected")
        sigmas = (self.sheet_sigma, self.unit_sigma, self.threshold_sigma, self.vos_sigma, self.offset_threshold_sigma)
        if not all(np.isfinite(sigmas)) or min(sigmas) < 0:
            raise ValueError(f"a sigma must be finite and not negative: {sigmas}")
        if self.units2 and (len(self.units2) != 6 or not all(np.isfinite(self.units2)) or min(self.units2) <= 0):
            raise ValueError(f"range 2 needs a positive unit count for its base and five segments: {self.units2}")


def effective_units(strings):
    """Units that an element of parallel strings of n_k units in series spreads as, one over
    sum (G_k / G)^2 / n_k, so a single string of n units gives n."""
    counts = np.asarray(strings, float)
    if counts.ndim != 1 or not len(counts) or not np.all(counts >= 1):
        raise ValueError(f"strings of one or more units expected: {strings}")
    shares = (1 / counts) / np.sum(1 / counts)
    return float(1 / np.sum(shares**2 / counts))


def draw_channels(channel, spread, draws, seed):
    """Fixed-seed draws of the channel. A series element of n units spreads as 1/sqrt(n) of a unit,
    and the half step, two units in parallel, as 1/sqrt(2). Range 2's units and the offset search's
    op-amp offset and threshold come from streams of their own, so range 1's draws are the same
    with or without them."""
    if draws < 1:
        raise ValueError("at least one draw")
    if channel.second is not None and not spread.units2:
        raise ValueError("a channel with range 2 needs the units of range 2 to be drawn")
    rng = np.random.default_rng(seed)
    second_rng = np.random.default_rng([seed, 2])
    offset_rng = np.random.default_rng([seed, 3])
    units = np.asarray(spread.units, float)
    for _ in range(draws):
        sheet = 1 + spread.sheet_sigma * rng.standard_normal()
        factors = 1 + spread.unit_sigma / np.sqrt(units) * rng.standard_normal(7)
        threshold = channel.threshold + spread.threshold_sigma * rng.standard_normal()
        drawn = replace(channel, network=channel.network.scaled(sheet, factors), threshold=threshold)
        if channel.second is not None:
            factors2 = 1 + spread.unit_sigma / np.sqrt(spread.units2) * second_rng.standard_normal(6)
            drawn = replace(drawn, second=channel.second.scaled(sheet, factors2))
        if channel.offset is not None:
            vos, threshold = offset_rng.standard_normal(2)
            drawn = replace(drawn, offset=replace(
                channel.offset, untrimmed=channel.offset.untrimmed + spread.vos_sigma * vos,
                threshold=channel.offset.threshold + spread.offset_threshold_sigma * threshold))
        yield drawn


def trim_yield(channel, spread, draws, seed, window=0.03, range2=False):
    """Share of draws, in percent, whose post-trim transimpedance is within the window of 2.00 MOhm
    (200 kOhm in range 2, on the code that range 1's search keeps), with the errors of every draw."""
    decisions = np.random.default_rng([seed, 1])
    nominal = NOMINAL2 if range2 else NOMINAL
    errors = np.array([drawn.transimpedance(drawn.search(rng=decisions), range2=range2) / nominal - 1
                       for drawn in draw_channels(channel, spread, draws, seed)])
    return 100.0 * np.mean(np.abs(errors) <= window), errors


def gain_error(channel, code, temp, range2=False):
    """Transimpedance at a code over 2.00 MOhm (200 kOhm in range 2), less one, in percent, with the
    network at temp."""
    nominal = NOMINAL2 if range2 else NOMINAL
    return 100 * (channel.at_temperature(temp).transimpedance(code, range2=range2) / nominal - 1)


def drift_after_trim(channel, temps, trim_temp=27.0):
    """Gain error across temperature of the code that a trim at trim_temp keeps, percent."""
    trimmed = replace(channel, network=channel.network.at_temperature(trim_temp))
    code = trimmed.search()
    return code, [(temp, gain_error(channel, code, temp)) for temp in temps]


def within_share(values, window):
    """Share of values, in percent, within +-window."""
    values = np.asarray(values, float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)) or not window > 0:
        raise ValueError("finite values and a positive window expected")
    return 100.0 * float(np.mean(np.abs(values) <= window))


def three_sigma_band(values):
    """Mean less and plus three sample sigmas."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("two or more finite values expected")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma


def offset_yield(channel, spread, draws, seed, window=OFFSET_WINDOW):
    """Share of draws, in percent, whose trimmed offset is within the window of VREF, with the
    trimmed offset of every draw."""
    if channel.offset is None:
        raise ValueError("the channel has no offset trim")
    decisions = np.random.default_rng([seed, 4])
    offsets = np.array([drawn.offset.trimmed(decisions)[1] for drawn in draw_channels(channel, spread, draws, seed)])
    return within_share(offsets, window), offsets


def fit_white_and_corner(frequency, density, slopes=np.linspace(0.5, 1.5, 101)):
    """en^2 = ew^2 (1 + (fc/f)^alpha), least squares in relative terms for each alpha of the grid;
    returns ew, fc and alpha of the best fit."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or len(frequency) < 4 or not np.all(np.isfinite(density)) \
            or not np.all(density > 0) or not np.all(frequency > 0):
        raise ValueError("four or more finite, positive noise points expected")
    best = None
    for alpha in slopes:
        # relative errors, so the white floor is not lost under the 1/f part
        design = np.column_stack([np.ones_like(frequency), frequency**-alpha]) / density[:, None] ** 2
        (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
        if white <= 0 or flicker < 0:
            continue
        error = np.sum((design @ [white, flicker] - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, white, flicker, alpha)
    if best is None:
        raise ValueError("the noise does not follow a white floor and a 1/f part")
    _, white, flicker, alpha = best
    return float(np.sqrt(white)), float((flicker / white) ** (1 / alpha)), float(alpha)
