import math

import numpy as np
import pytest

from khotsense import measure
from signals import step_response

KELVIN = 273.15
SWEEP = np.arange(0.0, 71.0)


def law(temperature, a=400.0, b=-0.46, curvature=0.0):
    return 1 / (a / (temperature + KELVIN) + b + curvature)


def uneven_time(stop, *dense):
    """A transient time axis, coarse everywhere and dense over each (start, stop) pair."""
    pieces = [np.linspace(0, stop, 2001)] + [np.linspace(low, high, 4001) for low, high in dense]
    return np.unique(np.concatenate(pieces))


# averaging and edges

def test_time_mean_weights_by_time():
    time = np.unique(np.concatenate([np.linspace(0, 0.3, 301), np.linspace(0.3, 1, 8)]))
    assert measure.time_mean(time, 2 * time + 1, 0.25, 0.9) == pytest.approx(2 * 0.575 + 1, rel=1e-12)


def test_time_mean_needs_covered_interval():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.time_mean(time, time, 0.5, 1.2)


def test_rising_edge_takes_upward_crossing_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([1.0, 0.0, 0.0, 1.0, 0.0, 1.0])
    assert measure.rising_edge(time, values, 0.25) == pytest.approx(2.25)
    assert measure.rising_edge(time, values, 0.25, after=3.0) == pytest.approx(4.25)
    assert measure.rising_edge(time, values, 0.25, after=4.5) is None


# fit residual

def test_residual_is_zero_on_the_exact_law():
    assert measure.fit_residual(SWEEP, law(SWEEP)) < 1e-9


@pytest.mark.parametrize("side", ["cold", "hot"])
def test_residual_of_known_curvature(side):
    # curvature zero between the trim points, so the fit keeps a and b
    if side == "cold":
        curvature = np.where(SWEEP < 10, -2e-5 * (10 - SWEEP) ** 2, 0.0)
        end = 0
    else:
        curvature = np.where(SWEEP > 60, 2e-5 * (SWEEP - 60) ** 2, 0.0)
        end = -1
    kelvin = SWEEP[end] + KELVIN
    expected = abs(400.0 / (400.0 / kelvin + curvature[end]) - kelvin)
    assert expected > 0.3
    assert measure.fit_residual(SWEEP, law(SWEEP, curvature=curvature)) == pytest.approx(expected, rel=1e-6)


def test_residual_needs_zero_to_seventy():
    with pytest.raises(ValueError):
        measure.fit_residual(SWEEP[:61], law(SWEEP[:61]))


# resolution

def test_resolution_of_a_straight_ratio():
    assert measure.resolution(SWEEP, 1 + 0.005 * SWEEP) == pytest.approx(1 / (256 * 0.005), rel=1e-9)


@pytest.mark.parametrize("curvature, interval", [(2e-5, (0, 1)), (-2e-5, (69, 70))])
def test_resolution_takes_the_least_slope(curvature, interval):
    ratio = 1 + 0.005 * SWEEP + curvature * SWEEP**2
    slope = 256 * (0.005 + curvature * sum(interval))
    assert measure.resolution(SWEEP, ratio) == pytest.approx(1 / slope, rel=1e-9)


@pytest.mark.parametrize("dip", [0.0, -1e-4])
def test_resolution_rejects_a_code_that_does_not_rise(dip):
    ratio = 1 + 0.005 * SWEEP
    ratio[41] = ratio[40] + dip
    with pytest.raises(ValueError):
        measure.resolution(SWEEP, ratio)


# supply shift

@pytest.mark.parametrize("high_first", [True, False])
def test_supply_shift_spans_max_and_min(high_first):
    vdd = np.round(np.arange(1.05, 1.5501, 0.01), 4)
    ratio = np.full(vdd.size, 1.15)
    ratio[[15, 35]] = (1.152, 1.149) if high_first else (1.149, 1.152)
    ratio[vdd < 1.1] = 2.0
    ratio[vdd > 1.5] = 0.5
    heat = np.arange(22.0, 33.0)
    slope = measure.ratio_slope(heat, 1.15 - 0.0015 * (heat - 27))
    assert slope == pytest.approx(-0.0015, rel=1e-9)
    assert measure.supply_shift(vdd, ratio, slope) == pytest.approx(2.0, rel=1e-9)


def test_supply_shift_needs_the_whole_supply_range():
    vdd = np.round(np.arange(1.1, 1.4001, 0.01), 4)
    with pytest.raises(ValueError):
        measure.supply_shift(vdd, np.full(vdd.size, 1.15), 0.003)


def test_ratio_slope_needs_a_temperature_dependence():
    with pytest.raises(ValueError):
        measure.ratio_slope(np.arange(22.0, 33.0), np.full(11, 1.15))


# loop currents

@pytest.mark.parametrize("values", [[3e-9, 5e-9, 8e-9], [8e-9, 5e-9, 3e-9]])
def test_least_current_in_both_orders(values):
    assert measure.least_current(np.array(values), "loop") == 3e-9


def test_least_current_rejects_a_dead_loop():
    with pytest.raises(ValueError):
        measure.least_current(np.array([100e-9, 0.5e-9, 100e-9]), "loop")


def test_nearest_picks_the_closest_point():
    sweep = np.arange(0.0, 71.0, 2.5)
    assert measure.nearest(sweep, sweep * 10, 27.0) == 275.0


def test_current_ratio_rejects_a_negative_current():
    with pytest.raises(ValueError):
        measure.current_ratio(np.array([1e-7, 1e-7]), np.array([1e-7, -1e-9]))


# overshoot

@pytest.mark.parametrize("delta", [10e-9, -10e-9])
def test_overshoot_of_a_second_order_step(delta):
    time = uneven_time(3e-3, (1e-3, 1.1e-3))
    current = step_response(time, 1e-3, 100e-9, delta, 0.456)
    expected = 100 * math.exp(-math.pi * 0.456 / math.sqrt(1 - 0.456**2))
    assert measure.overshoot(time, current, 1e-3, 3e-3) == pytest.approx(expected, rel=1e-3)


def test_overshoot_is_zero_when_overdamped():
    time = uneven_time(3e-3, (1e-3, 1.1e-3))
    current = 100e-9 - 10e-9 * np.where(time >= 1e-3, 1 - np.exp(-(time - 1e-3) / 20e-6), 0.0)
    assert measure.overshoot(time, current, 1e-3, 3e-3) == 0.0


def test_overshoot_rejects_a_step_too_small_to_judge():
    time = uneven_time(3e-3)
    current = step_response(time, 1e-3, 100e-9, 0.05e-9, 0.456)
    with pytest.raises(ValueError):
        measure.overshoot(time, current, 1e-3, 3e-3)


# settling

def settling(time, start, final, tau, above=False):
    after = time - start
    shape = 1 + 0.5 * np.exp(-after / tau) if above else 1 - np.exp(-after / tau)
    return np.where(time >= start, final * shape, 0.0)


@pytest.mark.parametrize("ptat_tau, ctat_tau, expected", [
    (20e-6, 10e-6, 20e-6 * math.log(50)),
    (10e-6, 30e-6, 30e-6 * math.log(25)),
])
def test_settle_time_takes_the_later_loop(ptat_tau, ctat_tau, expected):
    time = uneven_time(600e-6, (10e-6, 200e-6))
    currents = {
        "ptat_loop": settling(time, 10e-6, 100e-9, ptat_tau),
        "ctat_loop": settling(time, 10e-6, 80e-9, ctat_tau, above=True),
    }
    assert measure.settle_time(time, currents, 10e-6, 500e-6) == pytest.approx(expected, rel=1e-4)


def test_settle_time_of_a_current_that_never_settles_is_the_whole_window():
    time = uneven_time(600e-6)
    currents = {"ptat_loop": 100e-9 * time / 500e-6}
    assert measure.settle_time(time, currents, 10e-6, 500e-6) == pytest.approx(490e-6)


def test_release_time_finds_the_last_crossing():
    time = np.linspace(0, 600e-6, 6001)
    startup = np.where(time < 100e-6, 50e-9, 0.5e-9) + np.where((time > 200e-6) & (time < 250e-6), 3e-9, 0.0)
    assert measure.release_time(time, startup, 1e-9, 10e-6, 500e-6) == pytest.approx(240e-6, abs=0.2e-6)


@pytest.mark.parametrize("level, expected", [(1e-9, 490e-6), (1e-6, 0.0)])
def test_release_time_of_a_held_start_up(level, expected):
    time = np.linspace(0, 600e-6, 6001)
    assert measure.release_time(time, np.full(time.size, 23e-9), level, 10e-6, 500e-6) == pytest.approx(expected)


def test_final_current_rejects_a_loop_that_never_started():
    time = uneven_time(600e-6)
    with pytest.raises(ValueError):
        measure.final_current(time, np.full(time.size, 0.2e-9), 10e-6, 500e-6, "ptat_loop")


# conversion

def pulses(time, vdd, edges):
    """Piecewise-linear logic waveform with 10 ns edges, starting low, toggling at each edge."""
    knots, levels = [0.0], [0.0]
    for edge in edges:
        knots += [edge, edge + 10e-9]
        levels += [levels[-1], vdd - levels[-1]]
    return np.interp(time, knots, levels)


@pytest.mark.parametrize("vdd", [1.2, 1.5])
def test_conversion_window_uses_rising_edges_at_half_supply(vdd):
    time = np.unique(np.concatenate([np.linspace(0, 1e-3, 100001), [50e-6, 480e-6]]))
    start = pulses(time, vdd, [50e-6, 60e-6])
    done = pulses(time, vdd, [20e-6, 51e-6, 480e-6])
    begin, end = measure.conversion_window(time, start, done, vdd)
    assert begin == pytest.approx(50.005e-6, abs=1e-11)
    assert end == pytest.approx(480.005e-6, abs=1e-11)


def test_conversion_window_rejects_no_done_after_start():
    time = np.linspace(0, 1e-3, 10001)
    with pytest.raises(ValueError):
        measure.conversion_window(time, pulses(time, 1.2, [50e-6]), pulses(time, 1.2, [20e-6]), 1.2)


def test_conversion_window_rejects_no_start_edge():
    time = np.linspace(0, 1e-3, 10001)
    with pytest.raises(ValueError):
        measure.conversion_window(time, np.zeros(time.size), pulses(time, 1.2, [20e-6]), 1.2)


def test_count_windows_split_the_phases():
    time = np.linspace(0, 1e-3, 100001)
    start = pulses(time, 1.2, [50e-6, 60e-6])
    done = pulses(time, 1.2, [20e-6, 51e-6, 480e-6])
    sel = pulses(time, 1.2, [260e-6, 481e-6])
    run = pulses(time, 1.2, [60e-6, 260e-6, 264e-6, 481e-6])
    begin, end = measure.conversion_window(time, start, done, 1.2)
    ctat, ptat = measure.count_windows(time, sel, run, begin, end, 1.2)
    assert ctat == pytest.approx((60.005e-6, 260.005e-6), abs=1e-11)
    assert ptat == pytest.approx((264.005e-6, 480.005e-6), abs=1e-11)


def test_count_windows_reject_a_phase_switch_after_done():
    time = np.linspace(0, 1e-3, 100001)
    start = pulses(time, 1.2, [50e-6, 60e-6])
    done = pulses(time, 1.2, [20e-6, 51e-6, 480e-6])
    sel = pulses(time, 1.2, [490e-6])
    run = pulses(time, 1.2, [60e-6, 500e-6])
    begin, end = measure.conversion_window(time, start, done, 1.2)
    with pytest.raises(ValueError):
        measure.count_windows(time, sel, run, begin, end, 1.2)


def test_code_error_is_signed():
    assert measure.code_error(37, 32, 115e-9, 100e-9) == pytest.approx(0.2, abs=1e-9)
    assert measure.code_error(36, 32, 115e-9, 100e-9) == pytest.approx(-0.8, abs=1e-9)


def square(time, period, first, width=0.2e-6, level=1.2):
    return np.where((time >= first) & (np.mod(time - first, period) < width), level, 0.0)


def test_mean_period_of_a_known_pulse_train():
    time = np.linspace(0, 100e-6, 200001)
    pulses = square(time, 4e-6, 1e-6)
    assert measure.mean_period(time, pulses, 0.6, 0, 100e-6) == pytest.approx(4e-6, rel=1e-4)
    assert measure.mean_period(time, pulses, 0.6, 10e-6, 50e-6) == pytest.approx(4e-6, rel=1e-4)


def test_mean_period_takes_only_the_edges_in_its_window():
    time = np.linspace(0, 100e-6, 200001)
    pulses = np.where(time < 50e-6, square(time, 2e-6, 1e-6), square(time, 5e-6, 51e-6))
    assert measure.mean_period(time, pulses, 0.6, 0, 49.5e-6) == pytest.approx(2e-6, rel=1e-4)
    assert measure.mean_period(time, pulses, 0.6, 50.5e-6, 100e-6) == pytest.approx(5e-6, rel=1e-4)


def test_mean_period_needs_two_edges():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(ValueError, match="1 rising edge"):
        measure.mean_period(time, square(time, 20e-6, 1e-6), 0.6, 0, 10e-6)
    with pytest.raises(ValueError, match="0 rising edge"):
        measure.mean_period(time, np.zeros_like(time), 0.6, 0, 10e-6)


# bow of the oscillator's ratio factor

BOW_TEMPERATURES = np.array([0.0, 10.0, 20.0, 35.0, 50.0, 60.0, 70.0])


def test_ratio_bow_of_a_line_is_zero():
    departure, worst, _ = measure.ratio_bow(BOW_TEMPERATURES, 1.01 - 2e-4 * BOW_TEMPERATURES)
    assert np.max(np.abs(departure)) < 1e-12
    assert abs(worst) < 1e-12


def test_ratio_bow_known_parabola():
    # zero at 10 and 60 degC and -0.5% at 35 degC against the line through them
    factor = 0.98 * (1 + 0.005 * (BOW_TEMPERATURES - 10) * (BOW_TEMPERATURES - 60) / 625)
    departure, worst, at = measure.ratio_bow(BOW_TEMPERATURES, factor)
    assert worst == pytest.approx(-0.5, rel=1e-9)
    assert at == 35.0
    assert departure[0] == pytest.approx(100 * 0.005 * 600 / 625, rel=1e-9)


def test_ratio_bow_takes_the_larger_departure_in_either_order():
    base = np.ones_like(BOW_TEMPERATURES)
    first = base.copy()
    first[0], first[3] = 1.003, 0.998
    assert measure.ratio_bow(BOW_TEMPERATURES, first)[1:] == pytest.approx((0.3, 0.0))
    second = base.copy()
    second[0], second[3] = 1.002, 0.997
    assert measure.ratio_bow(BOW_TEMPERATURES, second)[1:] == pytest.approx((-0.3, 35.0))


def test_ratio_bow_needs_its_line_ends_and_five_points():
    with pytest.raises(ValueError):
        measure.ratio_bow(BOW_TEMPERATURES + 1, np.ones(7))
    with pytest.raises(ValueError):
        measure.ratio_bow(BOW_TEMPERATURES[:4], np.ones(4))


def test_ratio_bow_rejects_garbled_factors():
    factor = np.ones(7)
    factor[2] = np.nan
    with pytest.raises(ValueError):
        measure.ratio_bow(BOW_TEMPERATURES, factor)
    with pytest.raises(ValueError):
        measure.ratio_bow(BOW_TEMPERATURES, -np.ones(7))
    with pytest.raises(ValueError):
        measure.ratio_bow(BOW_TEMPERATURES[::-1], np.ones(7))
