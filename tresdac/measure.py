"""Figures of merit of the DAC, computed from simulated values and waveforms.

Quantities are in SI units unless a name says otherwise. A waveform is a time
array that never decreases and signal arrays of the same length. Equal
consecutive times, which ngspice writes at breakpoints, are allowed.
"""

import math
from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    """The input cannot give the figure asked for."""


class NotSettledError(MeasurementError):
    """The signal is still outside its band at the end of the record."""


class InlResult(NamedTuple):
    lsb: float
    inl: np.ndarray
    worst: float
    worst_code: int


class DnlResult(NamedTuple):
    lsb: float
    dnl: np.ndarray
    worst: float
    worst_code: int


class LineFit(NamedTuple):
    worst: float
    slope: float
    offset: float
    residuals: np.ndarray


# input checks

def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is {number}")
    return number


def _record(time, **signals):
    time = _vector("time", time)
    if time.size < 2:
        raise MeasurementError("a record needs at least 2 time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time decreases in the record")
    if time[-1] <= time[0]:
        raise MeasurementError("the record has zero duration")
    arrays = [time]
    for name, values in signals.items():
        array = _vector(name, values)
        if array.size != time.size:
            raise MeasurementError(f"{name} has {array.size} points, time has {time.size}")
        arrays.append(array)
    return arrays


def _window(time, signal, start, end):
    # allow one part in 1e9 of the record for rounding in start + window, then clamp
    slack = 1e-9 * (time[-1] - time[0])
    if min(start, end) < time[0] - slack or max(start, end) > time[-1] + slack:
        raise MeasurementError(
            f"window {start:g} s to {end:g} s is outside the record {time[0]:g} s to {time[-1]:g} s")
    if end <= start:
        raise MeasurementError(f"empty window {start:g} s to {end:g} s")
    start = max(start, time[0])
    end = min(end, time[-1])

    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_signal = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return window_time, window_signal


def _codes(codes, values):
    codes = _vector("codes", codes)
    values = _vector("values", values)
    if codes.size != values.size:
        raise MeasurementError(f"{codes.size} codes but {values.size} values")
    if codes.size < 3:
        raise MeasurementError(f"{codes.size} codes, at least 3 are needed")
    if np.any(codes != np.round(codes)):
        raise MeasurementError("codes must be integers")
    steps = np.diff(codes)
    if np.any(steps == 0):
        raise MeasurementError("duplicate codes")
    if np.any(steps < 0):
        raise MeasurementError("codes are not in increasing order")

    lsb = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if lsb == 0:
        raise MeasurementError("the end codes give the same value, so the LSB is zero")
    return codes.astype(int), values, float(lsb)


# static linearity

def lsb_and_inl(codes, values):
    """Untrimmed endpoint INL.

    The LSB is the slope of the straight line through the values at the first and
    last code, and INL(code) = (value - line(code)) / LSB. The codes must be
    distinct integers in increasing order but need not be consecutive (the 21
    segment codes 0, 1, 2, 4, 8, 16, 32, ..., 240, 255 are the usual input).

    The LSB keeps its sign. An output whose value falls with code has a negative
    LSB, so both outputs of a differential pair give INL of the same sign.

    Returns InlResult(lsb, inl, worst, worst_code), where inl is an array in LSB
    in the order of the codes, worst is the largest |INL| and worst_code the code
    at which it occurs (the lowest such code on a tie).
    """
    codes, values, lsb = _codes(codes, values)
    line = values[0] + lsb * (codes - codes[0])
    inl = (values - line) / lsb
    index = int(np.argmax(np.abs(inl)))
    return InlResult(lsb, inl, float(abs(inl[index])), int(codes[index]))


def dnl(codes, values):
    """DNL of consecutive codes against the endpoint LSB.

    The LSB is (last value - first value) / (last code - first code), and the DNL
    of the step from code k to code k + 1 is (value(k + 1) - value(k) - LSB) / LSB.
    The codes must be consecutive integers in increasing order.

    Returns DnlResult(lsb, dnl, worst, worst_code), where dnl[i] belongs to the
    step that ends at codes[i + 1], worst is the largest |DNL| and worst_code the
    upper code of that step (the lowest such code on a tie).
    """
    codes, values, lsb = _codes(codes, values)
    if np.any(np.diff(codes) != 1):
        raise MeasurementError("DNL needs consecutive codes")
    steps = (np.diff(values) - lsb) / lsb
    index = int(np.argmax(np.abs(steps)))
    return DnlResult(lsb, steps, float(abs(steps[index])), int(codes[index + 1]))


def settled_values(time, signal, sample_times):
    """Value of a signal at the given sample times, by linear interpolation.

    Every sample time must lie within the record. Returns an array in the order
    of sample_times.
    """
    time, signal = _record(time, signal=signal)
    samples = _vector("sample_times", sample_times)
    if samples.size and (samples.min() < time[0] or samples.max() > time[-1]):
        raise MeasurementError(
            f"sample times {samples.min():g} s to {samples.max():g} s leave the record "
            f"{time[0]:g} s to {time[-1]:g} s")
    return np.interp(samples, time, signal)


def probed_resistance(time, voltage, before, after, current):
    """Resistance to ground of a node from the voltage that a known current step adds to it.

    The node must be settled at both times; `current` is the step, in amperes, between them."""
    current = _scalar("current", current)
    if current == 0:
        raise MeasurementError("a probe current of zero gives no resistance")
    start, end = settled_values(time, voltage, [before, after])
    resistance = (end - start) / current
    if not resistance > 0:
        raise MeasurementError(f"the probe step moved the node by {(end - start) * 1e3:g} mV, the wrong way")
    return float(resistance)


def fit_line_error(reference_codes, measured_values):
    """Worst error of measured values against their own least-squares line.

    The line value = slope * code + offset is fitted to all points, and each
    residual is divided by the fitted slope, so it is in LSB of the fitted line.
    The codes need not be sorted or distinct (settled samples of a sine repeat
    codes), but they must not all be equal.

    Returns LineFit(worst, slope, offset, residuals), where worst is the largest
    |residual| in LSB and residuals is the array of residuals in LSB.
    """
    codes = _vector("reference_codes", reference_codes)
    values = _vector("measured_values", measured_values)
    if codes.size != values.size:
        raise MeasurementError(f"{codes.size} codes but {values.size} values")
    if codes.size < 3:
        raise MeasurementError(f"{codes.size} points, a line fit needs at least 3")

    code_mean = codes.mean()
    value_mean = values.mean()
    spread = np.sum((codes - code_mean) ** 2)
    if spread == 0:
        raise MeasurementError("every reference code is the same")
    slope = np.sum((codes - code_mean) * (values - value_mean)) / spread
    if slope == 0:
        raise MeasurementError("the fitted slope is zero")
    offset = value_mean - slope * code_mean

    residuals = (values - (slope * codes + offset)) / slope
    return LineFit(float(np.max(np.abs(residuals))), float(slope), float(offset), residuals)


# transients

def settling_time(time, signal, t_edge, final, band):
    """Time from t_edge after which the signal stays within band of final.

    The signal is inside when |signal - final| <= band. The result is the time
    from t_edge to the last moment the signal enters the band, interpolated
    between samples, and 0 when the signal is inside from t_edge on. A signal
    still outside at the end of the record raises NotSettledError.
    """
    time, signal = _record(time, signal=signal)
    t_edge = _scalar("t_edge", t_edge)
    final = _scalar("final", final)
    band = _scalar("band", band)
    if band <= 0:
        raise MeasurementError("band must be positive")

    window_time, window_signal = _window(time, signal, t_edge, time[-1])
    error = window_signal - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == error.size - 1:
        raise NotSettledError(
            f"still {abs(error[-1]):g} from {final:g} at the end of the record "
            f"({time[-1]:g} s), band {band:g}")

    # entry through the edge of the band on the side it comes from
    level = math.copysign(band, error[last])
    fraction = (error[last] - level) / (error[last] - error[last + 1])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(entry - t_edge)


def glitch_area(time, signal, t_edge, window, final):
    """Integral of |signal - final| over t_edge to t_edge + window, in V s.

    Both lobes of a glitch count, and so does the part of the ideal step before
    the output moves, so the figure is conservative for a 1 LSB transition. The
    signal is taken as linear between samples and the integral is exact for it.
    """
    time, signal = _record(time, signal=signal)
    t_edge = _scalar("t_edge", t_edge)
    window = _scalar("window", window)
    final = _scalar("final", final)
    if window <= 0:
        raise MeasurementError("window must be positive")

    window_time, window_signal = _window(time, signal, t_edge, t_edge + window)
    error = window_signal - final
    width = np.diff(window_time)
    before = error[:-1]
    after = error[1:]
    total = np.abs(before) + np.abs(after)

    # a segment that changes sign holds two triangles
    same_sign = before * after >= 0
    crossing = (before ** 2 + after ** 2) / (2 * np.where(total > 0, total, 1))
    area = np.where(same_sign, total / 2, crossing) * width
    return float(np.sum(area))


def first_crossing(time, signal, t_start, level):
    """First time at or after t_start at which the signal reaches level, interpolated."""
    time, signal = _record(time, signal=signal)
    t_start = _scalar("t_start", t_start)
    level = _scalar("level", level)
    window_time, window_signal = _window(time, signal, t_start, time[-1])
    side = np.sign(window_signal - level)
    if side[0] == 0:
        return float(window_time[0])
    reached = np.flatnonzero(side != side[0])
    if reached.size == 0:
        raise MeasurementError(f"the signal never reaches {level:g} after {t_start:g} s")
    last = int(reached[0])
    fraction = (level - window_signal[last - 1]) / (window_signal[last] - window_signal[last - 1])
    return float(window_time[last - 1] + fraction * (window_time[last] - window_time[last - 1]))


class StepFit(NamedTuple):
    delay: float
    tau: float


def step_fit(time, signal, t_edge, initial, final):
    """Delay and time constant of a step, as a delayed first-order response.

    The time constant is the 10 to 90 % rise time over ln 9, and the delay runs
    from t_edge to the 50 % point less tau ln 2, so a delayed exponential gives
    its own delay and tau back. The step may rise or fall.
    """
    initial = _scalar("initial", initial)
    final = _scalar("final", final)
    if final == initial:
        raise MeasurementError("the step has no height")
    times = [first_crossing(time, signal, t_edge, initial + share * (final - initial)) for share in (0.1, 0.5, 0.9)]
    tau = (times[2] - times[0]) / math.log(9)
    delay = times[1] - t_edge - tau * math.log(2)
    return StepFit(float(delay), float(tau))


def excess_area(time, signal, t_edge, window, initial, final, fit):
    """Integral of the signal less its fitted first-order step, over t_edge to t_edge + window, in V s.

    The reference is initial until t_edge + fit.delay and then approaches final
    with time constant fit.tau. The area is signed, so charge that a switching
    cell puts on an output shows with its own sign.
    """
    time, signal = _record(time, signal=signal)
    t_edge = _scalar("t_edge", t_edge)
    window = _scalar("window", window)
    initial = _scalar("initial", initial)
    final = _scalar("final", final)
    if window <= 0:
        raise MeasurementError("window must be positive")
    if fit.tau <= 0:
        raise MeasurementError("the time constant must be positive")
    window_time, window_signal = _window(time, signal, t_edge, t_edge + window)
    since = np.maximum(window_time - t_edge - fit.delay, 0.0)
    reference = final + (initial - final) * np.exp(-since / fit.tau)
    difference = window_signal - reference
    return float(np.sum(np.diff(window_time) * (difference[:-1] + difference[1:]) / 2))


def peak_percent(time, signal, t_start, t_end, final):
    """Highest value of the signal between t_start and t_end, in percent of final.

    A signal that stays at or below final gives exactly 100, so an approach from
    below reads as no overshoot and the figure is never under 100. The window ends
    are interpolated and must lie within the record, and final must be positive.
    """
    time, signal = _record(time, signal=signal)
    t_start = _scalar("t_start", t_start)
    t_end = _scalar("t_end", t_end)
    final = _scalar("final", final)
    if final <= 0:
        raise MeasurementError(f"the settled value {final:g} is not positive")
    _, window_signal = _window(time, signal, t_start, t_end)
    return float(100 * max(np.max(window_signal), final) / final)


# spectrum and power

def sfdr_dbc(samples, signal_bin):
    """Spurious-free dynamic range of a coherently sampled record, in dB.

    The record is transformed without a window into a single-sided power
    spectrum. The SFDR is the power in signal_bin over the power in the largest
    other bin, DC excluded. The carrier must lie above DC and below Nyquist.
    """
    samples = _vector("samples", samples)
    count = samples.size
    number = _scalar("signal_bin", signal_bin)
    if number != int(number):
        raise MeasurementError(f"signal bin {signal_bin} is not an integer")
    signal_bin = int(number)
    if signal_bin <= 0 or 2 * signal_bin >= count:
        raise MeasurementError(f"signal bin {signal_bin} is not between DC and Nyquist for {count} samples")

    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    carrier = power[signal_bin]
    others = np.delete(power, [0, signal_bin])
    if others.size == 0:
        raise MeasurementError(f"{count} samples leave no bin besides the carrier")
    spur = others.max()
    if carrier <= 0 or spur <= 0:
        raise MeasurementError("the carrier or every spur has zero power")
    return float(10 * math.log10(carrier / spur))


def average_power(time, voltage, current):
    """Mean of voltage * current over the record, in W.

    The product is integrated by the trapezoidal rule and divided by the
    duration. The current is positive when it flows into the circuit, so power
    drawn from a supply is positive. ngspice gives a source's branch current as
    flowing into its positive terminal, so a supply source vdd enters as
    current = -i(vdd).
    """
    time, voltage, current = _record(time, voltage=voltage, current=current)
    power = voltage * current
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(time))
    return float(energy / (time[-1] - time[0]))


# picking and levels

def worst(values_by_name):
    """Name and value of the entry with the largest absolute value.

    The value is returned with its sign. On a tie of absolute values the name
    first in sorted order wins, so the result never depends on the dict order.
    """
    if not values_by_name:
        raise MeasurementError("no values to choose from")
    checked = {name: _scalar(f"value of {name}", value) for name, value in values_by_name.items()}
    name = min(checked, key=lambda key: (-abs(checked[key]), key))
    return name, checked[name]


def crossing_level(time, a, b):
    """Voltage at each crossing of two complementary waveforms.

    A crossing is a change of sign of a - b, and its voltage is interpolated
    linearly between the samples around it (a sample where a equals b gives its
    own value). Returns the crossing voltages in time order, and raises when
    the waveforms never cross.
    """
    time, a, b = _record(time, a=a, b=b)
    difference = a - b
    nonzero = np.flatnonzero(difference != 0)
    before = nonzero[:-1]
    after = nonzero[1:]
    change = np.sign(difference[before]) != np.sign(difference[after])
    before = before[change]
    after = after[change]
    if before.size == 0:
        raise MeasurementError("the waveforms never cross")

    fraction = difference[before] / (difference[before] - difference[after])
    between = a[before] + fraction * (a[after] - a[before])
    levels = np.where(after == before + 1, between, a[before + 1])
    return [float(level) for level in levels]


def excursion(time, signal, t_start, t_end, reference):
    """Largest |signal - reference| between t_start and t_end.

    The window ends are interpolated, and the window must lie within the record.
    """
    time, signal = _record(time, signal=signal)
    t_start = _scalar("t_start", t_start)
    t_end = _scalar("t_end", t_end)
    reference = _scalar("reference", reference)
    _, window_signal = _window(time, signal, t_start, t_end)
    return float(np.max(np.abs(window_signal - reference)))
