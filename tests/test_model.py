import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from tia import model, spice

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def network(unit=43.5e3, ron=1.0, rbase=1.4e6, res="typ", temp=27.0):
    return model.Network(rbase=rbase, segments=tuple(n * unit for n in (16, 8, 4, 2, 1)), half=unit / 2,
                         ron=(ron,) * 5, ron_half=ron, res=res, temp=temp)


def channel(**changes):
    amplifier = model.Amplifier(a0=1e9, gbw=1e9, vos=0.0, en_white=50e-9, flicker_corner=1e3)
    base = model.Channel(network=network(), amplifier=amplifier, cin=10e-12, cf=1e-12, leakage=0.0,
                         read_path=1.0, threshold=0.0)
    return dataclasses.replace(base, **changes)


def ninth(known, tee=0.0, cf=9e-12):
    """Range 2 as range 1 at a ninth, the half step folded into the base."""
    return model.SecondPath(base=(known.rbase + known.half) / 9, segments=tuple(r / 9 for r in known.segments),
                            ron=tuple(r / 9 for r in known.ron), tee=tee, cf=cf, res=known.res, temp=known.temp)


def with_range2(known, **changes):
    second = changes.pop("second", ninth(known.network))
    return dataclasses.replace(known, second=second, amplifier2=known.amplifier, cin2=known.cin, **changes)


# network

def test_code_resistance_by_hand():
    known = model.Network(rbase=1e6, segments=(16e3, 8e3, 4e3, 2e3, 1e3), half=500, ron=(1e3,) * 5, ron_half=500)
    # 10110: R16, R4 and R2 in; R8 and R1 each with 1 k across
    assert known.resistance(0b10110) == pytest.approx(1e6 + 16e3 + 4e3 + 2e3 + 8e3 / 9 + 500 + 500)
    assert known.resistance(0b10110, search=True) == pytest.approx(1e6 + 16e3 + 4e3 + 2e3 + 8e3 / 9 + 500 + 250)
    assert known.resistance(31) - known.resistance(30) == pytest.approx(1e3 - 500)


def test_code_out_of_range():
    with pytest.raises(ValueError):
        network().resistance(32)


@pytest.mark.parametrize("bad", [-1.0, 0.0, float("nan")])
def test_garbled_network_fails(bad):
    with pytest.raises(ValueError):
        network(rbase=bad)
    with pytest.raises(ValueError):
        network(ron=bad)


def test_temperature_law_follows_the_sheet():
    cold = network(ron=1e-3).at_temperature(-40)
    ratio = spice.xhigh_rs("typ", -40) / spice.xhigh_rs("typ", 27)
    assert cold.resistance(16) == pytest.approx(network(ron=1e-3).resistance(16) * ratio, rel=1e-6)
    assert ratio > 1.15


# search

def test_search_hand_count():
    # 250 nA x (1.4 M + code x 43.5 k) <= 0.5 V keeps code 13 (13.79 steps)
    assert channel().search() == 13


@pytest.mark.parametrize("vos", [-5e-3, 5e-3])
def test_search_cancels_the_op_amp_offset(vos):
    amplifier = dataclasses.replace(channel().amplifier, vos=vos)
    assert channel(amplifier=amplifier).search() == 13


@pytest.mark.parametrize("threshold, code", [(3e-3, 14), (-12e-3, 12)])
def test_search_follows_the_threshold_both_ways(threshold, code):
    # +3 mV: 2.012 M allows 14.07 steps; -12 mV: 1.952 M allows 12.69
    assert channel(threshold=threshold).search() == code


def test_meter_reads_zero_low():
    # 200 k into 1 G reads V0 0.14 mV low; into 10 M, 14 mV low, and the search keeps one code less
    zero_read, zero = channel(read_path=200e3).read_zero()
    assert zero - zero_read == pytest.approx(0.14e-3, rel=0.01)
    ten_meg = channel(read_path=200e3, meter=10e6)
    zero_read, zero = ten_meg.read_zero()
    assert zero - zero_read == pytest.approx(13.7e-3, rel=0.01)
    assert ten_meg.search() == 12


def test_finite_gain_lowers_the_transimpedance():
    amplifier = dataclasses.replace(channel().amplifier, a0=1e4)
    assert channel(amplifier=amplifier).transimpedance(13) / channel().transimpedance(13) == pytest.approx(1 / 1.0001)


# bandwidth and noise

def test_one_pole_bandwidth():
    # an ideal op-amp leaves 1/(2 pi Rf Cf) of Rf = 1.4 M + 16.5 x 43.5 k at code 16
    known = channel()
    rf = known.network.resistance(16)
    assert known.bandwidth(16) == pytest.approx(1 / (2 * math.pi * rf * 1e-12), rel=1e-3)


def test_two_pole_butterworth_bandwidth():
    # Cf negligible: D = 1 + s/wT + s^2 Rf Cin / wT, Butterworth when wT = w0 / sqrt(2), w0 = 1/(sqrt(2) Rf Cin)
    known = channel(network=network(unit=1.0, rbase=1e6), cf=1e-20, cin=1e-12)
    rf = known.network.resistance(0)
    w0 = 1 / (math.sqrt(2) * rf * 1e-12)
    amplifier = dataclasses.replace(known.amplifier, gbw=w0 / math.sqrt(2) / (2 * math.pi))
    assert dataclasses.replace(known, amplifier=amplifier).bandwidth(0) == pytest.approx(w0 / (2 * math.pi), rel=2e-3)


def test_noise_of_the_resistor_alone():
    quiet = dataclasses.replace(channel().amplifier, en_white=1e-15, flicker_corner=0.0)
    known = channel(amplifier=quiet)
    rf = known.network.resistance(13)
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 / rf)
    assert known.input_noise(13, 1e3, 27.0) == pytest.approx(expected, rel=1e-4, abs=0)


def test_noise_fit_known_answer():
    frequency = np.logspace(1, 5, 21)
    density = 60e-9 * np.sqrt(1 + (2e3 / frequency) ** 0.8)
    white, corner, slope = model.fit_white_and_corner(frequency, density)
    assert (white, corner, slope) == pytest.approx((60e-9, 2e3, 0.8), rel=0.01)


def test_noise_fit_garbled_fails():
    frequency = np.logspace(1, 5, 21)
    with pytest.raises(ValueError):
        model.fit_white_and_corner(frequency, np.full(21, np.nan))
    with pytest.raises(ValueError):
        model.fit_white_and_corner(frequency[:3], np.ones(3))


def test_amplifier_garbled_fails():
    with pytest.raises(ValueError):
        model.Amplifier(a0=0.5, gbw=1e6, vos=0.0, en_white=1e-8, flicker_corner=1e3)


# yield

def flat_channel():
    # segments of 1 ohm: the code moves nothing, so the post-trim error is the sheet's draw
    return channel(network=network(unit=1.0, rbase=2e6))


def test_yield_of_the_sheet_alone():
    # |N| <= 1.5 for a 2% sheet sigma in a 3% window: 86.6%
    spread = model.Spread(sheet_sigma=0.02, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0)
    share, errors = model.trim_yield(flat_channel(), spread, 1000, seed=1)
    assert len(errors) == 1000
    assert share == pytest.approx(86.6, abs=4)


@pytest.mark.parametrize("sigma, share", [(0.01, 99.7), (0.04, 54.7)])
def test_yield_catches_a_sigma_off_by_two(sigma, share):
    spread = model.Spread(sheet_sigma=sigma, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0)
    assert model.trim_yield(flat_channel(), spread, 1000, seed=1)[0] == pytest.approx(share, abs=4)


def test_unit_mismatch_spreads_as_root_n():
    spread = model.Spread(sheet_sigma=0.0, unit_sigma=0.01, units=(4, 1, 1, 1, 1, 1, 1), threshold_sigma=0.0)
    drawn = [item.network.rbase / 1.4e6 - 1 for item in model.draw_channels(channel(), spread, 2000, seed=3)]
    assert np.std(drawn) == pytest.approx(0.005, rel=0.1)


def test_threshold_draws_follow_their_sigma():
    spread = model.Spread(sheet_sigma=0.0, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.6e-3)
    drawn = [item.threshold for item in model.draw_channels(channel(), spread, 2000, seed=5)]
    assert np.std(drawn) == pytest.approx(0.6e-3, rel=0.1)


def test_draws_are_fixed_by_the_seed():
    spread = model.Spread(sheet_sigma=0.05, unit_sigma=0.007, units=(32, 16, 8, 4, 2, 1, 2), threshold_sigma=6e-4)
    first = model.trim_yield(channel(), spread, 50, seed=9)[1]
    assert np.array_equal(first, model.trim_yield(channel(), spread, 50, seed=9)[1])
    assert not np.array_equal(first, model.trim_yield(channel(), spread, 50, seed=10)[1])


def test_bench_draws_the_specified_count():
    assert load_bench().YIELD_DRAWS == 1000


def test_zero_draws_fail():
    spread = model.Spread(sheet_sigma=0.02, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0)
    with pytest.raises(ValueError):
        model.trim_yield(flat_channel(), spread, 0, seed=1)


# drift after a 27 C trim

def test_drift_follows_the_sheet():
    known = channel(network=network(ron=1e-3))
    code, drift = model.drift_after_trim(known, [27, 85])
    assert code == 13
    at_27 = known.transimpedance(13) / model.NOMINAL
    ratio = spice.xhigh_rs("typ", 85) / spice.xhigh_rs("typ", 27)
    assert drift[0][1] == pytest.approx(100 * (at_27 - 1), abs=1e-6)
    assert drift[1][1] == pytest.approx(100 * (at_27 * ratio - 1), abs=1e-3)


def test_gain_error_by_hand():
    # 2.1 M of poly at 27 C is 5% high; at 85 C the typical sheet's law, tc1 = -2.47e-3 and tc2 = 2.7e-6 about
    # 25 C, scales it by 0.86152 / 0.9950708
    known = channel(network=network(unit=1.0, rbase=2.1e6 - 0.5, ron=1e-6))
    assert model.gain_error(known, 0, 27.0) == pytest.approx(5.0, abs=1e-5)
    assert model.gain_error(known, 0, 85.0) == pytest.approx(100 * (1.05 * 0.86152 / 0.9950708 - 1), abs=1e-4)
    assert model.gain_error(known, 0, 85.0) == pytest.approx(-9.0923, abs=1e-3)


def test_gain_error_of_range2_by_hand():
    # 210 k in range 2 is 5% high against 200 k, and the sheet moves it as in range 1
    known = with_range2(channel(network=network(unit=1.0, rbase=2.1e6 - 0.5, ron=1e-6)))
    assert model.gain_error(known, 0, 27.0, range2=True) == pytest.approx(5.0, abs=1e-5)
    assert model.gain_error(known, 0, 85.0, range2=True) == pytest.approx(-9.0923, abs=1e-3)


# range 2

HAND = model.Network(rbase=1e6, segments=(16e3, 8e3, 4e3, 2e3, 1e3), half=500, ron=(1e3,) * 5, ron_half=500)


def test_range2_at_a_ninth_is_a_tenth():
    known = with_range2(channel(network=HAND), second=ninth(HAND))
    # 10110 as in range 1's hand count, 1,023,888.9 ohm, over ten
    assert known.feedback_resistance(0b10110, range2=True) == pytest.approx(102388.89, abs=0.01)
    for code in range(32):
        assert known.feedback_resistance(code, range2=True) == pytest.approx(HAND.resistance(code) / 10, rel=1e-12)


def test_tee_tilts_range2_by_hand():
    # with a tee of Z1/72 the path is Z1/9 + Z1/72 = Z1/8, and Z1 || Z1/8 = Z1/9 in place of Z1/10
    code = 0b10110
    z1 = HAND.resistance(code)
    known = with_range2(channel(network=HAND), second=ninth(HAND, tee=z1 / 72))
    assert known.feedback_resistance(code, range2=True) / z1 == pytest.approx(1 / 9, rel=1e-12)

    # a tee of 0.1% of the path, (1.001 / 9) / (1 + 1.001 / 9), lifts Z2/Z1 by 0.09%
    known = with_range2(channel(network=HAND), second=ninth(HAND, tee=1e-3 * z1 / 9))
    ratio = known.feedback_resistance(code, range2=True) / z1
    assert ratio == pytest.approx(1.001 / 10.001, rel=1e-12)
    assert ratio / 0.1 - 1 == pytest.approx(9.0e-4, abs=1e-6)


def test_range2_leaves_range1_alone():
    plain = channel()
    known = with_range2(plain)
    assert known.transimpedance(13) == plain.transimpedance(13)
    assert known.bandwidth(13) == plain.bandwidth(13)
    assert known.input_noise(13, 1e3, 27.0) == plain.input_noise(13, 1e3, 27.0)
    assert known.search() == plain.search() == 13


def test_range2_is_off_during_the_search():
    with pytest.raises(ValueError):
        with_range2(channel()).transimpedance(13, search=True, range2=True)


def test_channel_without_range2_refuses_it():
    with pytest.raises(ValueError):
        channel().transimpedance(13, range2=True)
    with pytest.raises(ValueError):
        channel(second=ninth(network()))


def test_range2_bandwidth_by_hand():
    # an ideal op-amp: Cf2 = 9 Cf keeps range 1's time constant, and a negligible Cf2 leaves Rf/10 with Cf
    known = with_range2(channel())
    rf = known.network.resistance(16)
    assert known.bandwidth(16, range2=True) == pytest.approx(1 / (2 * math.pi * rf * 1e-12), rel=1e-3)
    fast = dataclasses.replace(channel().amplifier, gbw=1e12)
    bare = with_range2(channel(amplifier=fast), second=ninth(network(), cf=1e-20))
    assert bare.bandwidth(16, range2=True) == pytest.approx(10 / (2 * math.pi * rf * 1e-12), rel=1e-3)


def test_range2_two_pole_butterworth_bandwidth():
    # as range 1's, with Rf/10, the op-amp of range 2 and its own Cin of 1 pF (range 1's is 5 pF)
    known = channel(network=network(unit=1.0, rbase=1e6), cf=1e-20, cin=5e-12)
    rf = known.network.resistance(0) / 10
    w0 = 1 / (math.sqrt(2) * rf * 1e-12)
    amplifier = dataclasses.replace(known.amplifier, gbw=w0 / math.sqrt(2) / (2 * math.pi))
    known = with_range2(known, second=ninth(known.network, cf=1e-20))
    known = dataclasses.replace(known, amplifier2=amplifier, cin2=1e-12)
    assert known.bandwidth(0, range2=True) == pytest.approx(w0 / (2 * math.pi), rel=2e-3)


def test_range2_noise_of_the_resistors_alone():
    # Rf and Rf/9 in parallel make 4kT 10/Rf
    quiet = dataclasses.replace(channel().amplifier, en_white=1e-15, flicker_corner=0.0)
    known = with_range2(channel(amplifier=quiet))
    rf = known.network.resistance(13)
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 * 10 / rf)
    assert known.input_noise(13, 1e3, 27.0, range2=True) == pytest.approx(expected, rel=1e-4, abs=0)


def test_range2_voltage_noise_by_hand():
    # at 0 K the resistors are silent, and at 1 Hz en sees 1/Rf + 9/Rf
    white = dataclasses.replace(channel().amplifier, flicker_corner=0.0)
    known = with_range2(channel(amplifier=white))
    rf = known.network.resistance(13)
    assert known.input_noise(13, 1.0, -273.15, range2=True) == pytest.approx(50e-9 * 10 / rf, rel=1e-6, abs=0)
    assert known.input_noise(13, 1.0, -273.15) == pytest.approx(50e-9 / rf, rel=1e-6, abs=0)


def test_range2_uses_its_own_op_amp():
    # A0 of 1000 under range 2's load lowers Z2 by 1/1.001 and leaves range 1 at A0 = 1e9
    plain = channel(network=HAND)
    known = with_range2(plain, second=ninth(HAND))
    known = dataclasses.replace(known, amplifier2=dataclasses.replace(plain.amplifier, a0=1e3))
    assert known.transimpedance(9, range2=True) == pytest.approx(HAND.resistance(9) / 10 / 1.001, rel=1e-9)
    assert known.transimpedance(9) == pytest.approx(HAND.resistance(9), rel=1e-8)


@pytest.mark.parametrize("changes", [{"base": float("nan")}, {"base": -1.0}, {"tee": -1.0}, {"cf": 0.0},
                                     {"segments": (1e3,) * 4}, {"ron": (1.0, 1.0, 1.0, 1.0, float("inf"))}])
def test_garbled_range2_fails(changes):
    with pytest.raises(ValueError):
        dataclasses.replace(ninth(network()), **changes)


def test_range2_temperature_follows_range1():
    known = with_range2(channel(network=network(ron=1e-3)), second=ninth(network(ron=1e-3)))
    warm = known.at_temperature(85.0)
    assert warm.transimpedance(13, range2=True) == pytest.approx(warm.transimpedance(13) / 10, rel=1e-6)

    # the tee is a pair of gates, so it follows mobility, T^1.5, and not the sheet
    warm = ninth(network(), tee=50.0).at_temperature(85.0)
    assert warm.tee == pytest.approx(50 * (358.15 / 300.15) ** 1.5, rel=1e-12)


@pytest.mark.parametrize("strings, units", [((5, 13), 390 / 43), ((2, 16), 48 / 19), ((1,) * 9, 9.0),
                                            ((1, 1), 2.0), ((7,), 7.0)])
def test_effective_units_by_hand(strings, units):
    # 5 || 13: shares 13/18 and 5/18, (13/18)^2/5 + (5/18)^2/13 = 43/390
    assert model.effective_units(strings) == pytest.approx(units, rel=1e-12)


@pytest.mark.parametrize("strings", [(), (0.5, 2), (float("nan"),)])
def test_effective_units_garbled_fail(strings):
    with pytest.raises(ValueError):
        model.effective_units(strings)


def flat_range2():
    flat = flat_channel()
    return with_range2(flat, second=ninth(flat.network))


def test_range2_yield_takes_range1_draws():
    # a flat network at a ninth with no mismatch: range 2's error is range 1's, draw for draw
    spread = model.Spread(sheet_sigma=0.02, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0, units2=(1,) * 6)
    share, errors = model.trim_yield(flat_range2(), spread, 300, seed=1)
    share2, errors2 = model.trim_yield(flat_range2(), spread, 300, seed=1, range2=True)
    assert np.allclose(errors2, errors, rtol=0, atol=1e-12)
    assert share2 == share


def test_range2_draws_leave_range1_draws_alone():
    spread = model.Spread(sheet_sigma=0.05, unit_sigma=0.007, units=(32, 16, 8, 4, 2, 1, 2), threshold_sigma=6e-4,
                          units2=(9.07, 2.53, 1.26, 2.51, 4.91, 9.0))
    alone = model.trim_yield(channel(), spread, 50, seed=9)[1]
    assert np.array_equal(alone, model.trim_yield(with_range2(channel()), spread, 50, seed=9)[1])


def test_range2_units_spread_as_root_n():
    spread = model.Spread(sheet_sigma=0.0, unit_sigma=0.01, units=(1,) * 7, threshold_sigma=0.0,
                          units2=(4.0, 1, 1, 1, 1, 1))
    known = with_range2(channel())
    drawn = [item.second.base / known.second.base - 1 for item in model.draw_channels(known, spread, 2000, seed=3)]
    assert np.std(drawn) == pytest.approx(0.005, rel=0.1)


def test_range2_draws_need_its_units():
    spread = model.Spread(sheet_sigma=0.02, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0)
    with pytest.raises(ValueError):
        model.trim_yield(flat_range2(), spread, 10, seed=1, range2=True)
    with pytest.raises(ValueError):
        model.Spread(sheet_sigma=0.02, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0, units2=(1,) * 5)


# the bench's range 2, read at the core's terminals

def terminal_figures(known, second, high_first=True):
    """What the network deck prints for a network and a second path, IN at 0.7 V and VOUT at 1.2 V."""
    found = {}
    for code in range(32):
        found[f"i_0_{code}"] = 0.5 / known.resistance(code)
        found[f"i2_{code}"] = found[f"i_0_{code}"] + 0.5 / second.resistance(code)
    frequency = 100e3
    first = 1 / known.resistance(16) + 2j * math.pi * frequency * 1e-12
    both = first + 1 / second.impedance(16, frequency)
    found.update({"yf_re0": first.real, "yf_im0": first.imag, "y2_re0": both.real, "y2_im0": both.imag})
    return found


def bench_second(known):
    """Range 2 with the switches that the bench assumes: a ninth of range 1's, and the tee a fifth of ron_half."""
    bench = load_bench()
    second = dataclasses.replace(ninth(known, tee=known.ron_half / 5, cf=5.4e-12),
                                 base=(known.rbase + known.half) / 9 - known.ron_half / 5 + 10.0)
    return bench, second


WHERE = {"res": "typ", "temp": 27.0}
MEASURED = model.Network(rbase=1.4e6, segments=tuple(n * 43.7e3 for n in (16, 8, 4, 2, 1)), half=21.85e3,
                         ron=(610.0, 614.0, 606.0, 590.0, 588.0), ron_half=589.0)


def test_bench_reads_range2_from_the_terminals():
    bench, second = bench_second(MEASURED)
    measured, fit = bench.measure_second(terminal_figures(MEASURED, second), MEASURED, WHERE)
    assert measured.base == pytest.approx(second.base, rel=1e-9)
    assert measured.segments == pytest.approx(second.segments, rel=1e-9)
    assert measured.ron == pytest.approx(second.ron, rel=1e-12)
    assert measured.tee == pytest.approx(117.8, rel=1e-12)
    assert measured.cf == pytest.approx(5.4e-12, rel=1e-6, abs=0)
    assert fit < 1e-12
    bench.check_strings(measured, MEASURED)


@pytest.mark.parametrize("first, second", [(2000.0, -500.0), (-500.0, 2000.0)])
def test_bench_range2_fit_is_the_worst_code(first, second):
    # codes 3 and 28 are complements: leverage 6/32 each and -4/32 between them, so a code moved by d
    # and its complement by e leave residuals of 26 d / 32 + 4 e / 32 and 26 e / 32 + 4 d / 32
    bench, path = bench_second(MEASURED)
    found = terminal_figures(MEASURED, path)
    moved = {3: path.resistance(3) + first, 28: path.resistance(28) + second}
    for code, value in moved.items():
        found[f"i2_{code}"] = found[f"i_0_{code}"] + 0.5 / value
    residuals = {3: (26 * first + 4 * second) / 32, 28: (26 * second + 4 * first) / 32}
    expected = max(abs(residuals[code]) / moved[code] for code in (3, 28))
    assert bench.measure_second(found, MEASURED, WHERE)[1] == pytest.approx(expected, rel=1e-6)


def test_bench_range2_missing_code_fails():
    bench, second = bench_second(MEASURED)
    found = terminal_figures(MEASURED, second)
    del found["i2_7"]
    with pytest.raises(KeyError):
        bench.measure_second(found, MEASURED, WHERE)
    found = terminal_figures(MEASURED, second)
    del found["y2_im0"]
    with pytest.raises(KeyError):
        bench.measure_second(found, MEASURED, WHERE)


@pytest.mark.parametrize("garble", ["equal", "below", "nan"])
def test_bench_range2_garbled_current_fails(garble):
    bench, second = bench_second(MEASURED)
    found = terminal_figures(MEASURED, second)
    found["i2_20"] = {"equal": found["i_0_20"], "below": 0.5 * found["i_0_20"], "nan": float("nan")}[garble]
    with pytest.raises(ValueError):
        bench.measure_second(found, MEASURED, WHERE)


def test_bench_range2_strings_catch_a_short_element():
    # R4 of 1 || 1 || 3 units is 3/7 of a unit, 3.6% under the 4/9 of 1 || 1 || 4
    bench, second = bench_second(MEASURED)
    segments = list(second.segments)
    segments[2] = MEASURED.segments[-1] * 3 / 7
    with pytest.raises(ValueError):
        bench.check_strings(dataclasses.replace(second, segments=tuple(segments)), MEASURED)


# the bench's probes of the core

CASES = ROOT / "tests" / "cases"


def test_bench_finds_the_trim_nodes_through_the_schematic(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_schematic.spice"))
    bench = load_bench()
    assert bench.switch_nodes() == [f"xcore.xtrim.s{index}" for index in range(5, -1, -1)]
    # the unit is the trim network's, not the bias's more numerous resistor, which is outside the core
    assert bench.unit_area() == pytest.approx(1.41 * 29.735, rel=1e-12)


def test_bench_finds_the_trim_nodes_of_a_flat_core(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_flat.spice"))
    bench = load_bench()
    assert bench.switch_nodes() == [f"xcore.xtrim.s{index}" for index in range(5, -1, -1)]
    assert bench.unit_area() == pytest.approx(1.41 * 29.735, rel=1e-12)


def test_bench_refuses_a_core_without_its_trim_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_without_trim.spice"))
    with pytest.raises(ValueError):
        load_bench().switch_nodes()


# the bench's comparator threshold

def figures(levels, diffs):
    found = {"half": 0.9}
    for index, (level, diff) in enumerate(zip(levels, diffs)):
        found[f"comp_{index}"] = 1.8 * level
        found[f"diff_{index}"] = diff
    return found


def ramp():
    up = [-3.2e-3 + 0.2e-3 * index for index in range(33)]
    return up + up[-2::-1]


def test_threshold_known_answer():
    bench = load_bench()
    diffs = ramp()
    levels = [int(diff > 0.25e-3) for diff in diffs[:33]] + [int(diff > -0.05e-3) for diff in diffs[33:]]
    # up at +0.4 mV, down at -0.2 mV
    assert bench.threshold(figures(levels, diffs)) == pytest.approx(0.1e-3, abs=1e-9)


def test_threshold_refuses_an_inverted_comparator():
    bench = load_bench()
    diffs = ramp()
    levels = [int(diff < 0) for diff in diffs]
    with pytest.raises(ValueError):
        bench.threshold(figures(levels, diffs))


def test_threshold_missing_decision_fails():
    bench = load_bench()
    found = figures([0] * 65, ramp())
    del found["comp_40"]
    with pytest.raises(KeyError):
        bench.threshold(found)


# decision noise

def test_output_noise_of_the_resistor_is_kt_over_cf():
    quiet = dataclasses.replace(channel().amplifier, en_white=1e-15, flicker_corner=0.0)
    known = channel(amplifier=quiet)
    assert known.output_noise(13, 27.0) == pytest.approx(math.sqrt(model.BOLTZMANN * 300.15 / 1e-12), rel=0.02)


def test_decision_noise_moves_codes_only_when_drawn():
    # trial 14 lies 2.3 mV above the target, so a 20 mV noise keeps other codes in some searches
    noisy = channel(decision_noise=20e-3)
    assert noisy.search() == 13
    rng = np.random.default_rng(4)
    codes = {noisy.search(rng=rng) for _ in range(200)}
    assert 13 in codes and len(codes) > 1
    quiet = channel(decision_noise=0.0)
    assert {quiet.search(rng=rng) for _ in range(20)} == {13}


def test_negative_decision_noise_fails():
    with pytest.raises(ValueError):
        channel(decision_noise=-1e-3)


# offset trim

def offset_trim(**changes):
    return dataclasses.replace(model.OffsetTrim(untrimmed=-1.74e-3, step=0.4e-3, threshold=0.0), **changes)


def test_string_ratio_by_hand():
    # a unit of 16.227 squares, branches of 1042.76 over a bottom of 4277.82: one unit is 1/591.51 of
    # VREF, 1.1834 mV, because each branch carries half the string's current
    ratio = model.string_ratio(16.227, 1042.76, 4277.82)
    assert ratio == pytest.approx(1 / 591.508, rel=1e-5)
    assert model.offset_step(0.7, ratio, 1 / 3) == pytest.approx(0.394472e-3, rel=1e-5)


def test_string_ratio_follows_the_bottom():
    # no bottom puts VREF across the branch; a bottom of half a branch halves the unit's share
    assert model.string_ratio(1.0, 100.0, 1e-9) == pytest.approx(1 / 100, rel=1e-9)
    assert model.string_ratio(1.0, 100.0, 50.0) == pytest.approx(1 / 200, rel=1e-12)


@pytest.mark.parametrize("squares", [(0.0, 1042.76, 4277.82), (16.227, float("nan"), 4277.82),
                                     (16.227, 1042.76, -1.0), (1100.0, 1042.76, 4277.82)])
def test_garbled_string_fails(squares):
    with pytest.raises(ValueError):
        model.string_ratio(*squares)


def test_offset_output_by_hand():
    trim = offset_trim()
    assert trim.output(32) == pytest.approx(-1.74e-3, abs=1e-12)
    assert trim.output(37) == pytest.approx(0.26e-3, abs=1e-12)
    assert trim.output(0) == pytest.approx(-14.54e-3, abs=1e-12)
    assert trim.output(37, phase=True) == pytest.approx(0.06e-3, abs=1e-12)


@pytest.mark.parametrize("untrimmed, code, trimmed", [
    (-1.74e-3, 36, -0.14e-3),     # 4.35 steps below the threshold rounds down to 4
    (-1.84e-3, 37, 0.16e-3),      # 4.6 steps rounds up to 5
    (2.0e-3, 27, 0.0),            # exactly five steps above
    (-20e-3, 63, -7.6e-3),        # past the range: the top code, 31 steps up
    (20e-3, 0, 7.2e-3),           # past the range the other way: 32 steps down
])
def test_kept_offset_code_by_hand(untrimmed, code, trimmed):
    kept, offset = offset_trim(untrimmed=untrimmed).trimmed()
    assert kept == code
    assert offset == pytest.approx(trimmed, abs=1e-12)


def test_kept_offset_code_rounds_everywhere():
    # floor(32.5 + (threshold - untrimmed) / step) within 0 to 63, so the trimmed offset is within half a step
    for untrimmed in np.linspace(-15e-3, 15e-3, 613) + 0.013e-3:
        trim = offset_trim(untrimmed=float(untrimmed), threshold=0.3e-3)
        expected = int(np.clip(np.floor(32.5 + (0.3e-3 - untrimmed) / 0.4e-3), 0, 63))
        assert trim.search() == expected
        if 0 < expected < 63:
            assert abs(trim.output(expected) - 0.3e-3) <= 0.2e-3 + 1e-12


def test_offset_search_follows_the_threshold():
    # a threshold 2 mV high keeps five codes more, and the trimmed offset sits on it
    low, high = offset_trim().trimmed(), offset_trim(threshold=2e-3).trimmed()
    assert high[0] - low[0] == 5
    assert high[1] - low[1] == pytest.approx(2e-3, abs=1e-12)


def test_offset_decision_noise_only_when_drawn():
    noisy = offset_trim(untrimmed=-1.6e-3, decision_noise=1e-3)
    assert noisy.search() == 36
    rng = np.random.default_rng(7)
    assert len({noisy.search(rng) for _ in range(200)}) > 1


@pytest.mark.parametrize("changes", [{"step": 0.0}, {"step": -0.4e-3}, {"step": float("nan")},
                                     {"untrimmed": float("inf")}, {"threshold": float("nan")},
                                     {"decision_noise": -1e-6}])
def test_garbled_offset_trim_fails(changes):
    with pytest.raises(ValueError):
        offset_trim(**changes)


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_offset_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        offset_trim().output(code)


def drift(untrimmed=(-1.4e-3, -1.74e-3, -1.95e-3), steps=(0.4e-3,) * 3, scales=(1.0, 1.0, 1.0)):
    return model.OffsetDrift(temps=(-40.0, 27.0, 85.0), untrimmed=untrimmed, steps=steps, scales=scales)


def test_offset_drift_by_hand():
    # -7 mV of mismatch: 27 C keeps code 54 (-8.74 mV, 21.85 steps), 22 steps up leave +0.06 mV
    code, moved = model.offset_drift_after_trim(drift(), -7e-3, 0.0, [27.0, -40.0, 85.0])
    assert code == 54
    assert [value for _, value in moved] == pytest.approx([0.06e-3, 0.40e-3, -0.15e-3], abs=1e-12)

    # a mismatch part 20% larger at 85 C moves it by 1.4 mV more, and a step 1% larger by 22 x 4 uV
    code, moved = model.offset_drift_after_trim(drift(scales=(1.0, 1.0, 1.2)), -7e-3, 0.0, [85.0])
    assert moved[0][1] == pytest.approx(-0.15e-3 - 1.4e-3, abs=1e-12)
    code, moved = model.offset_drift_after_trim(drift(steps=(0.4e-3, 0.4e-3, 0.404e-3)), -7e-3, 0.0, [85.0])
    assert moved[0][1] == pytest.approx(-0.15e-3 + 22 * 4e-6, abs=1e-12)


def test_offset_drift_interpolates():
    assert drift().at(56.0) == pytest.approx((-1.845e-3, 0.4e-3, 1.0), rel=1e-9)


@pytest.mark.parametrize("changes", [{"scales": (1.0, 1.0)}, {"steps": (0.4e-3, 0.0, 0.4e-3)},
                                     {"untrimmed": (float("nan"), 0.0, 0.0)}])
def test_garbled_offset_drift_fails(changes):
    with pytest.raises(ValueError):
        drift(**changes)
    with pytest.raises(ValueError):
        drift().at(100.0)


# offset yield

def test_share_within_by_hand():
    # made-up trimmed offsets: four of six within 2.5 mV, the edge counted in
    values = np.array([0.0, 2.5e-3, -2.49e-3, 1e-3, 2.51e-3, -3e-3])
    assert model.within_share(values, 2.5e-3) == pytest.approx(100 * 4 / 6)
    assert model.within_share(-values, 2.5e-3) == pytest.approx(100 * 4 / 6)


@pytest.mark.parametrize("values", [[], [0.0, float("nan")], [[0.0, 1.0]]])
def test_share_within_garbled_fails(values):
    with pytest.raises(ValueError):
        model.within_share(np.array(values), 2.5e-3)


def test_three_sigma_band_by_hand():
    # mean 1, sample sigma 1
    assert model.three_sigma_band([0.0, 1.0, 2.0]) == pytest.approx((-2.0, 4.0))
    with pytest.raises(ValueError):
        model.three_sigma_band([1.0])


def offset_channel(**changes):
    return channel(offset=offset_trim(untrimmed=0.0, step=0.2e-3, **changes))


@pytest.mark.parametrize("sigma, share", [(1e-3, 98.8), (2e-3, 78.9)])
def test_offset_yield_follows_the_threshold_sigma(sigma, share):
    # a fine step leaves the comparator's threshold, |N| within 2.5 and 1.25 sigma, and the range
    # of 6.4 mV is 3.2 sigma or more
    spread = model.Spread(sheet_sigma=0.0, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0,
                          offset_threshold_sigma=sigma)
    result, offsets = model.offset_yield(offset_channel(), spread, 1000, seed=1)
    assert len(offsets) == 1000
    assert result == pytest.approx(share, abs=2.5)
    assert np.std(offsets) == pytest.approx(sigma, rel=0.1)


def test_offset_yield_cancels_the_op_amp_offset():
    # 3 mV of op-amp sigma is trimmed out entirely, and 15 mV runs past the range
    spread = model.Spread(sheet_sigma=0.0, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0, vos_sigma=3e-3)
    wide = dataclasses.replace(offset_trim(), step=0.4e-3)
    result, offsets = model.offset_yield(channel(offset=wide), spread, 500, seed=2)
    assert result == 100.0
    assert np.max(np.abs(offsets)) <= 0.2e-3 + 1e-12
    spread = dataclasses.replace(spread, vos_sigma=15e-3)
    assert model.offset_yield(channel(offset=wide), spread, 500, seed=2)[0] < 99


def test_offset_draws_leave_the_gain_draws_alone():
    spread = model.Spread(sheet_sigma=0.05, unit_sigma=0.007, units=(32, 16, 8, 4, 2, 1, 2), threshold_sigma=6e-4,
                          vos_sigma=2e-3, offset_threshold_sigma=0.6e-3)
    alone = model.trim_yield(channel(), spread, 50, seed=9)[1]
    assert np.array_equal(alone, model.trim_yield(offset_channel(), spread, 50, seed=9)[1])


def test_offset_decision_noise_spreads_the_yield():
    # the last decisions near the threshold set the kept code, so the spread is about 0.7 of one
    # decision's noise, and it follows the noise
    spread = model.Spread(sheet_sigma=0.0, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0)
    offsets = model.offset_yield(offset_channel(decision_noise=1e-3), spread, 1000, seed=3)[1]
    assert 0.55e-3 < np.std(offsets) < 0.8e-3
    doubled = model.offset_yield(offset_channel(decision_noise=2e-3), spread, 1000, seed=3)[1]
    assert np.std(doubled) / np.std(offsets) == pytest.approx(2, rel=0.15)
    quiet = model.offset_yield(offset_channel(), spread, 100, seed=3)[1]
    assert np.ptp(quiet) == 0


def test_offset_yield_needs_the_offset_trim():
    spread = model.Spread(sheet_sigma=0.0, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0)
    with pytest.raises(ValueError):
        model.offset_yield(channel(), spread, 10, seed=1)
    with pytest.raises(ValueError):
        model.Spread(sheet_sigma=0.0, unit_sigma=0.0, units=(1,) * 7, threshold_sigma=0.0, vos_sigma=-1e-3)


# the bench's offset measurements

def test_bench_reads_the_string_through_the_schematic(monkeypatch):
    # the upper bits at w=1.41 and 0.69, the lower at 0.5, the reference and bottom at 0.35
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_schematic.spice"))
    bench = load_bench()
    assert bench.string_squares(bench.opamp_text()) == pytest.approx((20.0, 1270.0, 5000.0), rel=1e-9)
    assert model.string_ratio(*bench.string_squares(bench.opamp_text())) == pytest.approx(2 / 1127, rel=1e-9)


def test_bench_reads_the_string_of_the_schematic_for_a_flat_core(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_flat.spice"))
    bench = load_bench()
    own = bench.subcircuit((ROOT / "circuit/tia_opamp.spice").read_text(), "tia_opamp")
    assert bench.opamp_text() == own


@pytest.mark.parametrize("edit", [
    ("XRBOT", "XRBIT"),
    # XRU5 at 31.5 units, then at 16
    ("l=866.6192", "l=853.0792"), ("l=866.6192", "l=433.3392"),
    # XRU4's length kept at w=0.69, and XRL1's at w=1.41: read by length alone, either would pass
    ("w=1.41 l=433.3392", "w=0.69 l=433.3392"), ("w=0.5 l=17.30848", "w=1.41 l=17.30848"),
    # the reference branch 3% long
    ("l=168.17344", "l=178.5"),
    # a resistor with no width, of another kind, or multiplied
    ("XRL3 L3 L4 VSS sky130_fd_pr__res_xhigh_po w=0.5", "XRL3 L3 L4 VSS sky130_fd_pr__res_xhigh_po"),
    ("XRU2 U2 U1 VSS sky130_fd_pr__res_xhigh_po", "XRU2 U2 U1 VSS sky130_fd_pr__res_high_po"),
    ("l=1355.8192", "l=1355.8192 m=2"),
    # XRU0 twice
    ("XRUH UH", "XRU0 UH"),
])
def test_bench_refuses_a_garbled_string(edit):
    text = load_bench().subcircuit((CASES / "core_schematic.spice").read_text(), "tia_opamp")
    assert text.count(edit[0]) == 1
    with pytest.raises(ValueError):
        load_bench().string_squares(text.replace(*edit))


def test_bench_header_at_temperature():
    bench = load_bench()
    header = ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n.param xhigh_rs=1990.1\n"
    moved = bench.header_at(header, -40, "typ")
    assert ".temp -40\n" in moved and ".param xhigh_rs=2343.9\n" in moved
    assert ".param MC_MM_SWITCH=1" in bench.seeded(moved, 5) and ".option seed=5" in bench.seeded(moved, 5)
    with pytest.raises(ValueError):
        bench.header_at(header.replace(".temp 27\n", ""), -40, "typ")


def offset_found(shifts, half=0.5, out=-1.7e-3):
    """What each code's deck prints, from the op-amp's offset at each code."""
    found = {}
    for code, value in shifts.items():
        found[code, 0] = {"vin": 0.7 + value, "in": value, "out": out + value - shifts[32], "vref": 0.69993,
                          "iref": 73e-9}
    if 31 in shifts:
        value = shifts[32] - half * (shifts[33] - shifts[31]) / 2
        found[32, 1] = dict(found[32, 0], vin=0.7 + value, **{"in": value})
    return found


SHIFTS = {0: -14.19e-3, 31: -2.17e-3, 32: -1.74e-3, 33: -1.35e-3, 63: 10.34e-3}


def test_bench_offset_figures_by_hand():
    figures = load_bench().offset_figures(offset_found(SHIFTS))
    assert figures["step"] == pytest.approx(24.53e-3 / 63, rel=1e-9)
    assert figures["step_middle"] == pytest.approx(0.41e-3, rel=1e-9)
    assert figures["range_low"] == pytest.approx(12.45e-3, rel=1e-9)
    assert figures["range_high"] == pytest.approx(12.08e-3, rel=1e-9)
    assert figures["half"] == pytest.approx(0.5, rel=1e-9)
    assert figures["untrimmed"] == -1.7e-3


def test_bench_offset_figures_of_the_ends_alone():
    ends = {code: SHIFTS[code] for code in (0, 32, 63)}
    figures = load_bench().offset_figures(offset_found(ends))
    assert figures["step"] == pytest.approx(24.53e-3 / 63, rel=1e-9)
    assert "half" not in figures


@pytest.mark.parametrize("garble", ["reversed", "phase up", "phase full", "in low", "missing"])
def test_bench_offset_figures_garbled_fail(garble):
    bench = load_bench()
    shifts = {code: -value for code, value in SHIFTS.items()} if garble == "reversed" else SHIFTS
    half = {"phase up": -0.5, "phase full": 1.0}.get(garble, 0.5)
    found = offset_found(shifts, half)
    if garble == "in low":
        found[63, 0]["vin"] = 0.6
    if garble == "missing":
        del found[0, 0]
    with pytest.raises((ValueError, KeyError)):
        bench.offset_figures(found)


def test_bench_mismatch_scales_by_hand():
    # every sample 1.2 times its 27 C offset at 85 C, about a nominal that moves by itself
    bench = load_bench()
    base = [1e-3, -2e-3, 0.5e-3]
    nominal = {27.0: {"vos": -1.7e-3}, 85.0: {"vos": -2.3e-3}}
    samples = {27.0: [-1.7e-3 + value for value in base], 85.0: [-2.3e-3 + 1.2 * value for value in base]}
    assert bench.mismatch_scales(nominal, samples) == pytest.approx({27.0: 1.0, 85.0: 1.2}, rel=1e-9)
    with pytest.raises(ValueError):
        bench.mismatch_scales(nominal, {27.0: [-1.7e-3] * 3, 85.0: [-2.3e-3] * 3})

    # fewer samples at 85 C are fitted against the same samples at 27 C
    samples[85.0] = samples[85.0][:2]
    samples[27.0][2] = 0.5
    assert bench.mismatch_scales(nominal, samples)[85.0] == pytest.approx(1.2, rel=1e-9)


def test_bench_needs_the_offset_of_the_transistors():
    bench = load_bench()
    assert bench.transistor_offset({"code": 13, "ofs": 36, "offset_mv": 0.12}) == (36, 0.12)
    with pytest.raises(RuntimeError, match="offset_mv"):
        bench.transistor_offset({"code": 13, "ofs": 36})
    with pytest.raises(RuntimeError, match="ofs"):
        bench.transistor_offset({"code": 13, "done": 1})


def test_threshold_at_070_by_hand():
    # 16 decisions each way at 0.4 mV: up at +0.4 mV, down at -0.4 mV
    bench = load_bench()
    up = [-3.2e-3 + 0.4e-3 * index for index in range(17)]
    diffs = up + up[-2::-1]
    levels = [int(diff > 0.1e-3) for diff in diffs[:17]] + [int(diff > -0.3e-3) for diff in diffs[17:]]
    found = {"half": 0.9}
    for index, (level, diff) in enumerate(zip(levels, diffs)):
        found[f"comp070_{index}"] = 1.8 * level
        found[f"diff070_{index}"] = diff
    assert bench.threshold(found, "070", bench.OFFSET_RAMP_DECISIONS) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(KeyError):
        bench.threshold(found)
