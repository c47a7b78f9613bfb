"""Model of the trimmed channel: feedback network, closed loop, offset, noise and the search."""

from dataclasses import dataclass, field, replace

import numpy as np

from tia import spice

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

NOMINAL = 2.00e6
DRAWN = 250e-9
STEP = 0.500
RESET_CODE = 0b10000
BITS = (4, 3, 2, 1, 0)
HALF_PERIOD = 12.5e-6
METER = 1e9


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

    def __post_init__(self):
        if not (self.cin > 0 and self.cf > 0 and self.read_path > 0 and self.meter > 0):
            raise ValueError("capacitances and resistances must be positive")
        if not (np.isfinite(self.leakage) and np.isfinite(self.threshold) and self.decision_noise >= 0):
            raise ValueError("leakage and threshold must be finite")

    # closed loop

    def loop_gain_factor(self):
        return 1 / (1 + 1 / self.amplifier.a0)

    def transimpedance(self, code, search=False):
        """Low-frequency VOUT step over the current drawn out of IN."""
        return self.network.resistance(code, search) * self.loop_gain_factor()

    def output(self, code, current, search=False):
        """VOUT with the op-amp's offset and the leakage at IN carried by the network."""
        resistance = self.network.resistance(code, search)
        return self.vref + self.amplifier.vos + (current + self.leakage) * resistance * self.loop_gain_factor()

    def response(self, code, frequency):
        """Transimpedance against frequency with a one-pole op-amp of gain A0 and unity gain at GBW:
        Z = Zf / (1 + (1 + Zf Yin) / A), Zf = Rf || Cf, Yin = s Cin. Its two poles set the bandwidth.
        The output pole and the 2 pF load are left out."""
        s = 2j * np.pi * np.asarray(frequency, float)
        rf = self.network.resistance(code)
        zf = rf / (1 + s * rf * self.cf)
        amplifier = self.amplifier.a0 / (1 + s * self.amplifier.a0 / (2 * np.pi * self.amplifier.gbw))
        return zf / (1 + (1 + zf * s * self.cin) / amplifier)

    def bandwidth(self, code):
        """First frequency where |Z| falls to its low-frequency value over sqrt(2)."""
        frequency = np.logspace(2, 8, 6001)
        magnitude = np.abs(self.response(code, frequency))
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

    def input_noise(self, code, frequency, temp):
        """Input-referred current noise: 4kT/Rf and en times the admittance at IN, en (1/Zf + s Cin)."""
        s = 2j * np.pi * np.asarray(frequency, float)
        rf = self.network.resistance(code)
        admittance = 1 / rf + s * (self.cf + self.cin)
        thermal = 4 * BOLTZMANN * kelvin(temp) / rf
        return np.sqrt(thermal + (self.amplifier.noise_density(frequency) * np.abs(admittance)) ** 2)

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

    def __post_init__(self):
        if len(self.units) != 7 or min(self.units) < 1:
            raise ValueError("unit counts for Rbase, five segments and the half step expected")
        if min(self.sheet_sigma, self.unit_sigma, self.threshold_sigma) < 0:
            raise ValueError("a sigma can't be negative")


def draw_channels(channel, spread, draws, seed):
    """Fixed-seed draws of the channel. A series element of n units spreads as 1/sqrt(n) of a unit,
    and the half step, two units in parallel, as 1/sqrt(2)."""
    if draws < 1:
        raise ValueError("at least one draw")
    rng = np.random.default_rng(seed)
    units = np.asarray(spread.units, float)
    for _ in range(draws):
        sheet = 1 + spread.sheet_sigma * rng.standard_normal()
        factors = 1 + spread.unit_sigma / np.sqrt(units) * rng.standard_normal(7)
        threshold = channel.threshold + spread.threshold_sigma * rng.standard_normal()
        yield replace(channel, network=channel.network.scaled(sheet, factors), threshold=threshold)


def trim_yield(channel, spread, draws, seed, window=0.03):
    """Share of draws, in percent, whose post-trim transimpedance is within the window of 2.00 MOhm,
    with the errors of every draw."""
    decisions = np.random.default_rng([seed, 1])
    errors = np.array([drawn.trimmed(decisions)[1] / NOMINAL - 1
                       for drawn in draw_channels(channel, spread, draws, seed)])
    return 100.0 * np.mean(np.abs(errors) <= window), errors


def gain_error(channel, code, temp):
    """Transimpedance at a code over 2.00 MOhm, less one, in percent, with the network at temp."""
    moved = replace(channel, network=channel.network.at_temperature(temp))
    return 100 * (moved.transimpedance(code) / NOMINAL - 1)


def drift_after_trim(channel, temps, trim_temp=27.0):
    """Gain error across temperature of the code that a trim at trim_temp keeps, percent."""
    trimmed = replace(channel, network=channel.network.at_temperature(trim_temp))
    code = trimmed.search()
    return code, [(temp, gain_error(channel, code, temp)) for temp in temps]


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
