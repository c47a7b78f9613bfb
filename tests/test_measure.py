import math

import numpy as np
import pytest

from tia import measure


def test_transimpedance_sign_and_size():
    assert measure.transimpedance(1.2, 0.7, 250e-9) == pytest.approx(2.0e6)
    assert measure.transimpedance(0.7, 1.2, 250e-9) == pytest.approx(-2.0e6)
    with pytest.raises(ValueError):
        measure.transimpedance(1.2, 0.7, 0)


def test_inl_of_a_line_is_zero():
    current = np.linspace(-250e-9, 250e-9, 11)
    assert measure.inl_percent(current, 0.7 - 2e6 * current) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_bow():
    current = np.linspace(-1, 1, 201)
    voltage = current + 0.01 * current**2
    # best line leaves the parabola's ends and middle at 2/3 and 1/3 of its height
    assert measure.inl_percent(current, voltage) == pytest.approx(100 * 0.01 * 2 / 3 / 2, rel=0.02)


def test_inl_needs_a_sweep():
    with pytest.raises(ValueError):
        measure.inl_percent([0, 1], [0, 1])
    with pytest.raises(ValueError):
        measure.inl_percent([0, 1, 2], [0, float("nan"), 2])
    with pytest.raises(ValueError):
        measure.inl_percent([0, 1, 2], [1, 1, 1])


def test_code_from_levels_msb_first():
    assert measure.code_from_levels([1.8, 0, 0, 0, 0], 1.8) == 16
    assert measure.code_from_levels([0, 0, 0, 0, 1.8], 1.8) == 1
    assert measure.code_from_levels([0, 1.8, 1.8, 0, 1.8], 1.8) == 13


def test_code_from_levels_rejects_a_pin_between_rails():
    with pytest.raises(ValueError):
        measure.code_from_levels([0.9, 0, 0, 0, 0], 1.8)
    with pytest.raises(ValueError):
        measure.code_from_levels([0, 0, 0, 0], 1.8)


def test_code_from_levels_six_offset_pins():
    assert measure.code_from_levels([1.8, 0, 0, 0, 0, 0], 1.8, bits=6) == 32
    assert measure.code_from_levels([0, 1.8, 1.8, 1.8, 1.8, 1.8], 1.8, bits=6) == 31
    with pytest.raises(ValueError):
        measure.code_from_levels([1.8, 0, 0, 0, 0], 1.8, bits=6)


def test_settling_error_of_an_exponential():
    # 1 mV left at the decision, tau 2.5 us, samples 4.9 us apart, either direction
    def level(time):
        return 1.2 + 1e-3 * math.exp(-time / 2.5e-6)
    assert measure.settling_error(level(-4.9e-6), level(0), level(4.9e-6)) == pytest.approx(1e-3, rel=1e-6)
    assert measure.settling_error(2.4 - level(-4.9e-6), 2.4 - level(0), 2.4 - level(4.9e-6)) == pytest.approx(
        1e-3, rel=1e-6)


def test_settling_error_without_decay_is_the_larger_step():
    assert measure.settling_error(0.7, 0.7001, 0.7) == pytest.approx(1e-4)
    assert measure.settling_error(0.7, 0.7, 0.7003) == pytest.approx(3e-4)
    assert measure.settling_error(0.7, 0.7, 0.7) == 0


def test_settling_error_of_a_creep():
    # a drift of 0.2 uV is the solver's, not a decay to extrapolate
    assert measure.settling_error(0.7047553, 0.7047552, 0.7047550) == pytest.approx(2e-7, rel=1e-3)
    # a slow decay of 10 uV steps is taken at the slowest ratio, ten times the later step
    assert measure.settling_error(0.70002, 0.70001, 0.700000001) == pytest.approx(1e-4, rel=1e-3)


def test_settling_error_needs_numbers():
    with pytest.raises(ValueError):
        measure.settling_error(float("nan"), 0.7, 0.7)
    with pytest.raises(ValueError):
        measure.settling_error(0.7, None, 0.7)


def test_cut_searches_counts_only_a_fall():
    assert measure.cut_searches([1.8, 1.8, 1.8], [0, 0, 0], 1.8) == 3
    assert measure.cut_searches([1.8, 0, 1.8], [0, 0, 1.8], 1.8) == 1
    # a rise across the glitch is no cut, in either order
    assert measure.cut_searches([0, 1.8], [1.8, 0], 1.8) == 1
    assert measure.cut_searches([1.8, 0], [0, 1.8], 1.8) == 1


def test_cut_searches_rejects_bad_levels():
    with pytest.raises(ValueError):
        measure.cut_searches([1.8], [0.9], 1.8)
    with pytest.raises(ValueError):
        measure.cut_searches([1.8, 1.8], [0], 1.8)
    with pytest.raises(ValueError):
        measure.cut_searches([], [], 1.8)


def test_virtual_ground_held_passes():
    measure.check_virtual_ground([-1e-7, 0, 1e-7], [0.69, 0.7, 0.74])


def test_virtual_ground_false_point_fails_at_either_end():
    with pytest.raises(ValueError, match="the first at 1e-07"):
        measure.check_virtual_ground([-1e-7, 0, 1e-7], [0.7, 0.7, -0.9])
    with pytest.raises(ValueError, match="the first at -1e-07"):
        measure.check_virtual_ground([-1e-7, 0, 1e-7], [2.54, 0.7, 0.7])
    with pytest.raises(ValueError):
        measure.check_virtual_ground([0, 1e-7], [0.7, float("nan")])


def test_output_impedance_of_a_known_network():
    frequency = np.logspace(2, 8, 241)
    impedance = measure.impedance_model(frequency, 97, 3e-3, 11.8e3, 3.38e-12)
    fitted = measure.output_impedance(frequency, impedance)
    assert fitted == pytest.approx((97, 3e-3, 11.8e3, 3.38e-12), rel=1e-6)


def test_output_impedance_model_ends():
    # R0 at dc, then R0 + Rhf in parallel with C
    low, high = measure.impedance_model([1e-3, 1e9], 100, 1e-3, 10e3, 1e-12)
    assert low == pytest.approx(100, rel=1e-6)
    assert high == pytest.approx(1 / (1 / 10.1e3 + 2j * np.pi * 1e9 * 1e-12), rel=1e-3)


def test_output_impedance_refuses_a_capacitive_low_end():
    frequency = np.logspace(2, 8, 241)
    impedance = measure.impedance_model(frequency, 97, 3e-3, 11.8e3, 3.38e-12)
    with pytest.raises(ValueError):
        measure.output_impedance(frequency, np.conj(impedance))


def test_output_impedance_needs_a_sweep():
    with pytest.raises(ValueError):
        measure.output_impedance([1e2, 1e3], [100, 100 + 20j])
    frequency = np.logspace(2, 8, 20)
    with pytest.raises(ValueError):
        measure.output_impedance(frequency[::-1], np.full(20, 100 + 1j))
    impedance = measure.impedance_model(frequency, 97, 3e-3, 11.8e3, 3.38e-12)
    impedance[5] = np.nan
    with pytest.raises(ValueError):
        measure.output_impedance(frequency, impedance)
