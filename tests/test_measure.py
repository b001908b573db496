import math

import numpy as np
import pytest

from tresdac import measure
from tresdac.measure import (
    MeasurementError,
    NotSettledError,
    average_power,
    crossing_level,
    dnl,
    excess_area,
    excursion,
    first_crossing,
    fit_line_error,
    glitch_area,
    lsb_and_inl,
    peak_percent,
    settled_values,
    settling_time,
    sfdr_dbc,
    step_fit,
    worst,
)
from tresdac.measure import StepFit

SEGMENT_CODES = [0, 1, 2, 4, 8] + list(range(16, 256, 16)) + [255]
LSB = 1e-3


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


# inl

def planted_inl(bow):
    codes = np.array(SEGMENT_CODES)
    return codes, 0.05 + LSB * (codes + bow(codes))


def test_inl_known_bow():
    codes, values = planted_inl(lambda code: 0.8 * np.sin(np.pi * code / 255) * code / 255)
    lsb, inl, worst_inl, worst_code = lsb_and_inl(codes, values)
    assert close(lsb, LSB, 1e-12)
    assert len(SEGMENT_CODES) == 21 and inl.size == 21
    assert close(inl[SEGMENT_CODES.index(128)], 0.8 * np.sin(np.pi * 128 / 255) * 128 / 255, 1e-9)

    # the bow peaks near code 165, and 160 is the nearer segment code
    assert worst_code == 160
    assert close(worst_inl, 0.8 * np.sin(np.pi * 160 / 255) * 160 / 255, 1e-9)


def test_inl_sign_and_order():
    codes, values = planted_inl(lambda code: np.where(code == 64, 0.5, 0) + np.where(code == 192, -0.7, 0))
    result = lsb_and_inl(codes, values)
    assert result.worst_code == 192 and close(result.worst, 0.7, 1e-9)
    assert close(result.inl[SEGMENT_CODES.index(64)], 0.5, 1e-9)

    codes, values = planted_inl(lambda code: np.where(code == 64, -0.7, 0) + np.where(code == 192, 0.5, 0))
    result = lsb_and_inl(codes, values)
    assert result.worst_code == 64
    assert close(result.inl[SEGMENT_CODES.index(64)], -0.7, 1e-9)


def test_inl_falling_output_keeps_sign():
    codes, values = planted_inl(lambda code: np.where(code == 96, 0.4, 0))
    rising = lsb_and_inl(codes, values)
    falling = lsb_and_inl(codes, 0.3 - values)
    assert close(falling.lsb, -LSB, 1e-12)
    assert np.allclose(falling.inl, rising.inl)


def test_inl_rejects():
    codes, values = planted_inl(lambda code: 0 * code)
    with pytest.raises(MeasurementError, match="at least 3"):
        lsb_and_inl(codes[:2], values[:2])
    with pytest.raises(MeasurementError, match="duplicate"):
        lsb_and_inl([0, 4, 4, 8], [0, 1, 1, 2])
    with pytest.raises(MeasurementError, match="increasing"):
        lsb_and_inl([0, 8, 4, 16], [0, 2, 1, 4])
    with pytest.raises(MeasurementError, match="NaN"):
        lsb_and_inl([0, 1, 2], [0, math.nan, 2])
    with pytest.raises(MeasurementError, match="4 codes but 3 values"):
        lsb_and_inl([0, 1, 2, 3], [0, 1, 2])
    with pytest.raises(MeasurementError, match="LSB is zero"):
        lsb_and_inl([0, 1, 2], [0.1, 0.2, 0.1])
    with pytest.raises(MeasurementError, match="integers"):
        lsb_and_inl([0, 1.5, 2], [0, 1, 2])


# dnl

def planted_steps(errors):
    steps = LSB * (1 + np.array(errors))
    return np.arange(len(errors) + 1), np.concatenate(([0.02], 0.02 + np.cumsum(steps)))


def test_dnl_known_steps_both_orders():
    errors = np.zeros(15)
    errors[[4, 8, 11]] = [0.3, -0.5, 0.2]
    lsb, steps, worst_dnl, worst_code = dnl(*planted_steps(errors))
    assert close(lsb, LSB, 1e-12)
    assert np.allclose(steps, errors)
    assert worst_code == 9 and close(worst_dnl, 0.5, 1e-9)

    errors[[4, 8, 11]] = [0.5, -0.3, -0.2]
    result = dnl(*planted_steps(errors))
    assert result.worst_code == 5 and close(result.worst, 0.5, 1e-9)


def test_dnl_rejects():
    with pytest.raises(MeasurementError, match="consecutive"):
        dnl(SEGMENT_CODES, np.array(SEGMENT_CODES) * LSB)
    with pytest.raises(MeasurementError, match="at least 3"):
        dnl([3, 4], [0, LSB])
    with pytest.raises(MeasurementError, match="not numeric"):
        dnl([0, 1, 2], ["0", "x", "2"])


# settled values and line fit

def test_settled_values():
    time = np.linspace(0, 1e-6, 11)
    signal = 1 + 2e6 * time
    assert np.allclose(settled_values(time, signal, [0.25e-6, 0.5e-6, 1e-6]), [1.5, 2.0, 3.0])
    with pytest.raises(MeasurementError, match="leave the record"):
        settled_values(time, signal, [0.5e-6, 1.1e-6])
    with pytest.raises(MeasurementError, match="time decreases"):
        settled_values(time[::-1], signal, [0.5e-6])
    with pytest.raises(MeasurementError, match="10 points, time has 11"):
        settled_values(time, signal[1:], [0.5e-6])


def test_fit_line_error_known_residuals():
    codes = np.arange(7)
    residuals = 0.05 * ((codes - 3) ** 2 - 4)
    values = 0.128 + LSB * (codes + residuals)
    fit = fit_line_error(codes, values)
    assert close(fit.slope, LSB, 1e-12)
    assert close(fit.offset, 0.128, 1e-12)
    assert close(fit.worst, 0.25, 1e-9)
    assert np.allclose(fit.residuals, residuals)

    # sine samples repeat codes and come in any order
    order = [5, 3, 0, 6, 1, 2, 4, 4, 2, 1, 6, 0, 3, 5]
    shuffled = fit_line_error(codes[order], values[order])
    assert close(shuffled.worst, 0.25, 1e-9)

    falling = fit_line_error(codes, 0.5 - values)
    assert close(falling.slope, -LSB, 1e-12) and close(falling.worst, 0.25, 1e-9)


def test_fit_line_error_rejects():
    with pytest.raises(MeasurementError, match="same"):
        fit_line_error([4, 4, 4], [1, 2, 3])
    with pytest.raises(MeasurementError, match="at least 3"):
        fit_line_error([0, 1], [0, 1])
    with pytest.raises(MeasurementError, match="3 codes but 2 values"):
        fit_line_error([0, 1, 2], [0, 1])
    with pytest.raises(MeasurementError, match="slope is zero"):
        fit_line_error([0, 1, 2], [1, 1, 1])


# settling

def test_settling_exponential():
    tau = 0.3e-9
    step = 255 * LSB
    band = 0.5 * LSB
    time = np.linspace(0, 20e-9, 4001)
    after = np.clip(time - 5e-9, 0, None)
    rising = step - step * np.exp(-after / tau)
    expected = tau * math.log(step / band)
    assert close(settling_time(time, rising, 5e-9, step, band), expected, 0.01 * expected)

    falling = step * np.exp(-after / tau)
    assert close(settling_time(time, falling, 5e-9, 0, band), expected, 0.01 * expected)


def test_settling_last_entry_on_either_side():
    # enters the band at 0.9 ns, leaves again and comes back at 2.667 ns
    time = np.array([0, 1, 2, 3, 5]) * 1e-9
    for sign in (1, -1):
        signal = 0.4 + sign * np.array([1.0, 0.0, 0.3, 0.0, 0.0])
        assert close(settling_time(time, signal, 0, 0.4, 0.1), 2e-9 + 2e-9 / 3, 1e-15)
        assert close(settling_time(time, signal, 0.5e-9, 0.4, 0.1), 1.5e-9 + 2e-9 / 3, 1e-15)


def test_settling_inside_and_outside():
    time = np.linspace(0, 10e-9, 101)
    assert settling_time(time, 0.2 + 1e-5 * np.sin(time * 1e9), 2e-9, 0.2, 1e-4) == 0.0
    with pytest.raises(NotSettledError):
        settling_time(time, 0.2 * (1 - np.exp(-time / 3e-9)), 1e-9, 0.2, 1e-4)
    with pytest.raises(MeasurementError, match="outside the record"):
        settling_time(time, time, 11e-9, 0.2, 1e-4)
    with pytest.raises(MeasurementError, match="band"):
        settling_time(time, time, 1e-9, 0.2, 0)


# glitch

def test_glitch_triangle():
    time = np.array([0, 10, 10.1, 10.2, 30]) * 1e-9
    signal = 0.1 + np.array([0, 0, 5e-3, 0, 0])
    assert close(glitch_area(time, signal, 9e-9, 10e-9, 0.1), 0.5 * 5e-3 * 0.2e-9, 1e-18)


def test_glitch_counts_both_lobes():
    time = np.array([0, 10, 10.1, 10.2, 10.3, 10.4, 30]) * 1e-9
    signal = 0.1 + np.array([0, 0, 5e-3, 0, -2.5e-3, 0, 0])
    assert close(glitch_area(time, signal, 9e-9, 10e-9, 0.1), 0.75e-12, 1e-18)

    # one segment from +1 mV to -1 mV holds two triangles of 0.25 pV s
    time = np.array([0, 1, 2, 3]) * 1e-9
    signal = np.array([1e-3, 1e-3, -1e-3, -1e-3])
    assert close(glitch_area(time, signal, 1e-9, 1e-9, 0), 0.5e-12, 1e-18)


def test_glitch_counts_the_delay():
    time = np.array([0, 5, 5.3, 5.4, 20]) * 1e-9
    signal = np.array([0.127, 0.127, 0.127, 0.128, 0.128])
    assert close(glitch_area(time, signal, 5e-9, 5e-9, 0.128), 1e-3 * 0.3e-9 + 0.5 * 1e-3 * 0.1e-9, 1e-18)


def test_glitch_rejects():
    time = np.linspace(0, 20e-9, 21)
    with pytest.raises(MeasurementError, match="outside the record"):
        glitch_area(time, time, 15e-9, 10e-9, 0)
    with pytest.raises(MeasurementError, match="positive"):
        glitch_area(time, time, 5e-9, 0, 0)


# spectrum

def tone_record(count, carrier_bin, spurs):
    index = np.arange(count)
    record = 0.3 + 0.5 * np.sin(2 * np.pi * carrier_bin * index / count)
    for spur_bin, dbc in spurs:
        record += 0.5 * 10 ** (-dbc / 20) * np.sin(2 * np.pi * spur_bin * index / count + 0.4)
    return record


def test_sfdr_third_harmonic():
    assert close(sfdr_dbc(tone_record(1024, 31, [(93, 54)]), 31), 54, 0.1)


def test_sfdr_largest_spur_both_orders():
    assert close(sfdr_dbc(tone_record(1024, 31, [(62, 57), (93, 54)]), 31), 54, 0.1)
    assert close(sfdr_dbc(tone_record(1024, 31, [(62, 54), (93, 57)]), 31), 54, 0.1)


def test_sfdr_spur_at_nyquist():
    # samples of +-0.01 carry 1e-4 of power against 0.5 for the unit sine, because the Nyquist bin has no mirror
    index = np.arange(64)
    record = np.sin(2 * np.pi * 5 * index / 64) + 0.01 * np.cos(np.pi * index)
    assert close(sfdr_dbc(record, 5), 10 * math.log10(0.5 / 1e-4), 0.01)


def test_sfdr_rejects():
    record = tone_record(64, 5, [(15, 50)])
    for bad_bin in (0, 32, 40, -3, 2.5):
        with pytest.raises(MeasurementError, match="signal bin"):
            sfdr_dbc(record, bad_bin)
    with pytest.raises(MeasurementError, match="NaN"):
        sfdr_dbc(np.concatenate((record, [math.nan])), 5)
    with pytest.raises(MeasurementError, match="zero power"):
        sfdr_dbc(np.zeros(64), 5)


# power

def test_average_power():
    time = np.linspace(0, 1e-6, 101)
    assert close(average_power(time, np.full(101, 1.8), np.full(101, 1e-3)), 1.8e-3, 1e-12)

    # uneven steps, so a plain mean of the samples would be five times too high
    time = np.array([0, 0.5, 1, 10]) * 1e-9
    current = np.array([0, 2e-3, 0, 0])
    assert close(average_power(time, np.ones(4), current), 0.1e-3, 1e-12)
    assert close(average_power(time, np.ones(4), -current), -0.1e-3, 1e-12)

    time = np.linspace(0, 3e-6, 3001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    assert close(average_power(time, 2 * wave, 1e-3 * wave), 1e-3, 1e-8)


def test_average_power_rejects():
    with pytest.raises(MeasurementError, match="3 points, time has 4"):
        average_power([0, 1, 2, 3], [1, 1, 1, 1], [1, 1, 1])
    with pytest.raises(MeasurementError, match="zero duration"):
        average_power([1, 1, 1], [1, 1, 1], [1, 1, 1])


# worst

def test_worst_both_orders():
    assert worst({"cell_a": 0.3, "cell_b": -0.5}) == ("cell_b", -0.5)
    assert worst({"cell_b": -0.5, "cell_a": 0.3}) == ("cell_b", -0.5)
    assert worst({"cell_a": -0.5, "cell_b": 0.3}) == ("cell_a", -0.5)
    assert worst({"cell_b": 0.3, "cell_a": -0.5}) == ("cell_a", -0.5)
    assert worst({"cell_b": 0.4, "cell_a": -0.4}) == ("cell_a", -0.4)


def test_worst_rejects():
    with pytest.raises(MeasurementError, match="no values"):
        worst({})
    with pytest.raises(MeasurementError, match="cell_b"):
        worst({"cell_a": 0.3, "cell_b": math.nan})
    with pytest.raises(MeasurementError, match="cell_b"):
        worst({"cell_a": 0.3, "cell_b": "high"})


# crossing and excursion

def test_crossing_low_and_high():
    time = np.linspace(0, 2, 201) * 1e-9
    rise_late = np.clip(1.8 * (time * 1e9 - 0.5), 0, 1.8)
    fall_early = np.clip(1.8 * (1 - time * 1e9), 0, 1.8)
    assert np.allclose(crossing_level(time, rise_late, fall_early), [0.45])

    rise_early = np.clip(1.8 * time * 1e9, 0, 1.8)
    fall_late = np.clip(1.8 * (1.5 - time * 1e9), 0, 1.8)
    assert np.allclose(crossing_level(time, rise_early, fall_late), [1.35])
    assert np.allclose(crossing_level(time, fall_late, rise_early), [1.35])


def test_crossing_every_edge():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    a = np.array([0, 1.8, 1.8, 1.8, 0, 0])
    b = np.array([1.8, 0.6, 0.0, 0.0, 0.9, 1.8])
    assert np.allclose(crossing_level(time, a, b), [1.08, 0.6])
    assert np.allclose(crossing_level(time[:3], [0, 0.9, 1.8], [1.8, 0.9, 0]), [0.9])

    with pytest.raises(MeasurementError, match="never cross"):
        crossing_level(time, a + 2, b)


def test_excursion():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    signal = 0.9 + np.array([0, 0.2, 0, -0.3, 0, 0.8, 0])
    assert close(excursion(time, signal, 0, 4e-9, 0.9), 0.3, 1e-12)
    assert close(excursion(time, -signal, 0, 4e-9, -0.9), 0.3, 1e-12)
    assert close(excursion(time, signal, 0, 2.5e-9, 0.9), 0.2, 1e-12)
    assert close(excursion(time, signal, 4.5e-9, 6e-9, 0.9), 0.8, 1e-12)
    with pytest.raises(MeasurementError, match="outside the record"):
        excursion(time, signal, 4e-9, 7e-9, 0.9)
    with pytest.raises(MeasurementError, match="empty window"):
        excursion(time, signal, 3e-9, 2e-9, 0.9)


# step fit and excess area

def delayed_step(initial, final, edge, delay, tau, stop=20e-9, points=20001):
    time = np.linspace(0, stop, points)
    since = np.maximum(time - edge - delay, 0)
    return time, final + (initial - final) * np.exp(-since / tau)


def test_first_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0])
    assert close(first_crossing(time, signal, 0.5, 0.25), 1.25, 1e-12)
    assert close(first_crossing(time, -signal, 0.5, -0.75), 1.75, 1e-12)
    with pytest.raises(MeasurementError, match="never reaches"):
        first_crossing(time, signal, 0.5, 2.0)


def test_step_fit_known_delay_and_tau_both_directions():
    for initial, final in ((0.0, 0.25), (0.25, 0.0)):
        time, signal = delayed_step(initial, final, 2e-9, 0.6e-9, 0.3e-9)
        fit = step_fit(time, signal, 2e-9, initial, final)
        assert close(fit.delay, 0.6e-9, 2e-12)
        assert close(fit.tau, 0.3e-9, 2e-12)


def test_step_fit_tells_delay_from_tau():
    time, signal = delayed_step(0.0, 1.0, 0.0, 1.2e-9, 0.15e-9)
    fit = step_fit(time, signal, 0.0, 0.0, 1.0)
    assert close(fit.delay, 1.2e-9, 2e-12) and close(fit.tau, 0.15e-9, 2e-12)


def test_excess_area_of_added_charge_keeps_its_sign():
    fit = StepFit(0.5e-9, 0.25e-9)
    time, signal = delayed_step(0.0, 0.1, 1e-9, fit.delay, fit.tau)
    assert abs(excess_area(time, signal, 1e-9, 15e-9, 0.0, 0.1, fit)) < 1e-16
    # a kick of 2 mV at the switch that decays with tau holds 2 mV x tau = 0.5 pV s
    for kick in (2e-3, -2e-3):
        since = np.maximum(time - 1e-9 - fit.delay, 0)
        kicked = signal + np.where(time >= 1e-9 + fit.delay, kick * np.exp(-since / fit.tau), 0)
        assert close(excess_area(time, kicked, 1e-9, 15e-9, 0.0, 0.1, fit), kick * fit.tau, 1e-15)


def test_step_fit_and_area_reject():
    time, signal = delayed_step(0.0, 1.0, 0.0, 1e-9, 0.2e-9)
    with pytest.raises(MeasurementError, match="no height"):
        step_fit(time, signal, 0.0, 1.0, 1.0)
    with pytest.raises(MeasurementError, match="never reaches"):
        step_fit(time, signal, 0.0, 0.0, 2.0)
    with pytest.raises(MeasurementError, match="outside the record"):
        excess_area(time, signal, 0.0, 1e-6, 0.0, 1.0, StepFit(1e-9, 0.2e-9))
    with pytest.raises(MeasurementError, match="time constant"):
        excess_area(time, signal, 0.0, 5e-9, 0.0, 1.0, StepFit(1e-9, 0.0))
    with pytest.raises(MeasurementError, match="NaN"):
        step_fit(np.append(time, 21e-9), np.append(signal, math.nan), 0.0, 0.0, 1.0)


def test_probed_resistance_of_a_known_step():
    time = np.linspace(0, 20e-9, 2001)
    voltage = 0.1 + np.where(time > 5e-9, 250.0 * 256e-6 * (1 - np.exp(-(time - 5e-9) / 0.3e-9)), 0.0)
    assert measure.probed_resistance(time, voltage, 4e-9, 19e-9, 256e-6) == pytest.approx(250.0, rel=1e-6)
    assert measure.probed_resistance(time, voltage, 4e-9, 19e-9, 128e-6) == pytest.approx(500.0, rel=1e-6)


@pytest.mark.parametrize("current, before, after", [(0.0, 4e-9, 19e-9), (256e-6, 19e-9, 4e-9), (256e-6, 4e-9, 30e-9),
                                                    (float("nan"), 4e-9, 19e-9)])
def test_probed_resistance_refuses_bad_input(current, before, after):
    time = np.linspace(0, 20e-9, 2001)
    voltage = np.where(time > 5e-9, 0.064, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.probed_resistance(time, voltage, before, after, current)


# peak in percent of the settled value

def bumped(final, bumps, stop=100e-9, points=10001):
    """final plus Gaussian bumps of 2 ns width, each given as (time, height in percent of final)."""
    time = np.linspace(0, stop, points)
    signal = np.full_like(time, final)
    for centre, height in bumps:
        signal += final * height / 100 * np.exp(-(((time - centre) / 2e-9) ** 2))
    return time, signal


def test_peak_of_a_known_overshoot():
    time, signal = bumped(0.128, [(40e-9, 30)])
    assert close(peak_percent(time, signal, 20e-9, 80e-9, 0.128), 130, 0.01)
    time, signal = bumped(0.05, [(40e-9, 66)])
    assert close(peak_percent(time, signal, 20e-9, 80e-9, 0.05), 166, 0.01)


def test_peak_from_below_is_100():
    time = np.linspace(0, 100e-9, 1001)
    rising = 0.128 * (1 - np.exp(-time / 10e-9))
    assert peak_percent(time, rising, 0, 100e-9, 0.128) == 100
    dip = 0.128 * (1 - 0.5 * np.exp(-(((time - 50e-9) / 5e-9) ** 2)))
    assert peak_percent(time, dip, 0, 100e-9, 0.128) == 100


def test_peak_only_inside_its_window():
    time, signal = bumped(0.128, [(10e-9, 50), (50e-9, 20), (90e-9, 40)])
    assert close(peak_percent(time, signal, 30e-9, 70e-9, 0.128), 120, 0.01)
    assert close(peak_percent(time, signal, 0, 30e-9, 0.128), 150, 0.01)
    assert close(peak_percent(time, signal, 70e-9, 100e-9, 0.128), 140, 0.01)


def test_peak_picks_the_higher_bump_in_both_orders():
    time, signal = bumped(0.128, [(30e-9, 20), (60e-9, 45)])
    assert close(peak_percent(time, signal, 0, 100e-9, 0.128), 145, 0.01)
    time, signal = bumped(0.128, [(30e-9, 45), (60e-9, 20)])
    assert close(peak_percent(time, signal, 0, 100e-9, 0.128), 145, 0.01)


def test_peak_rejects():
    time, signal = bumped(0.128, [(40e-9, 30)])
    with pytest.raises(MeasurementError, match="not positive"):
        peak_percent(time, signal, 20e-9, 80e-9, 0)
    with pytest.raises(MeasurementError, match="not positive"):
        peak_percent(time, -signal, 20e-9, 80e-9, -0.128)
    with pytest.raises(MeasurementError, match="final"):
        peak_percent(time, signal, 20e-9, 80e-9, math.nan)
    with pytest.raises(MeasurementError, match="empty window"):
        peak_percent(time, signal, 80e-9, 20e-9, 0.128)
    with pytest.raises(MeasurementError, match="outside the record"):
        peak_percent(time, signal, 20e-9, 120e-9, 0.128)
    with pytest.raises(MeasurementError, match="points"):
        peak_percent(time, signal[:-1], 20e-9, 80e-9, 0.128)
    garbled = signal.copy()
    garbled[5000] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        peak_percent(time, garbled, 20e-9, 80e-9, 0.128)
    with pytest.raises(MeasurementError, match="not numeric"):
        peak_percent(time, ["high"] * time.size, 20e-9, 80e-9, 0.128)
