import math

import numpy as np
import pytest

from tresdac import post, stimulus
from tresdac.stimulus import PERIOD, rise

STEP = 20e-12


def staircase(levels, stop, settle=None):
    """A signal holding levels[c] from the rising edge of cycle c, with an optional settling shape."""
    time = np.arange(0.0, stop, STEP)
    signal = np.empty_like(time)
    for index, now in enumerate(time):
        cycle = min(max(int((now - stimulus.FIRST_RISE) // PERIOD), 0), len(levels) - 1)
        signal[index] = levels[cycle]
        if settle and cycle > 0:
            signal[index] = settle(now - rise(cycle), levels[cycle - 1], levels[cycle])
    return time, signal


def output_levels(codes, transfer):
    """Level in each cycle up to the end of the run: the code launched in the cycle before."""
    return [transfer(codes[max(cycle - 1, 0)]) for cycle in range(len(codes) + 1)]


def waves_from(codes, transfer, stop, current=lambda code: code * 4e-6, reference=64e-6):
    time, outp = staircase(output_levels(codes, transfer), stop)
    _, iload = staircase(output_levels(codes, current), stop)
    return {"time": time, "outp": outp, "outn": np.zeros_like(time), "iload": iload, "iload_p": iload,
            "vsupply": np.full_like(time, 1.8), "isupply": np.full_like(time, 1e-3), "iref": np.full_like(time, reference)}


def test_inl_finds_a_known_bow():
    plan = stimulus.schedule("inl")
    bow = lambda code: 2e-3 * (code + 0.5 * 4 * (code / 255) * (1 - code / 255))
    figures = post.inl(waves_from(plan.codes, bow, plan.stop))
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["inl_code"] == 128
    assert figures["lsb_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["full_scale_ma"] == pytest.approx(1.020, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("unit, reference, expected", [(4.2e-6, 64e-6, 5.0), (4e-6, 80e-6, -20.0), (2e-6, 64e-6, -50.0)])
def test_gain_error_against_the_reference(unit, reference, expected):
    plan = stimulus.schedule("inl")
    waves = waves_from(plan.codes, lambda code: 2e-3 * code, plan.stop, current=lambda code: code * unit, reference=reference)
    assert post.inl(waves)["gain_error_pct"] == pytest.approx(expected, rel=1e-6)


def test_inl_sign_of_the_bow_does_not_matter():
    plan = stimulus.schedule("inl")
    sag = lambda code: 2e-3 * (code - 0.3 * 4 * (code / 255) * (1 - code / 255))
    assert post.inl(waves_from(plan.codes, sag, plan.stop))["inl_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_function_error_and_power():
    plan = stimulus.schedule("function")
    kink = lambda code: 2e-3 * code + (1e-3 if code == max(stimulus.sine_codes()) else 0.0)
    figures = post.function(waves_from(plan.codes, kink, plan.stop))
    assert 0.3 < figures["error_lsb"] < 0.6
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)


def test_walk_compares_the_right_codes():
    plan = stimulus.schedule("walk")
    time = np.arange(0.0, plan.stop, STEP)
    # a walk state reaches the output two clocks after its launch, a code one clock after
    levels = []
    for cycle in range(len(plan.codes) + 1):
        launch = cycle - 2
        if launch >= 0 and plan.walk[launch] and plan.index[launch] < 19:
            low, high = stimulus.cell_pairs()[plan.index[launch]]
            levels.append((high - low) * 4e-6 * (1.05 if plan.index[launch] == 7 else 1.0))
        else:
            levels.append(plan.codes[cycle - 1] * 4e-6)
    _, current = staircase(levels, plan.stop)
    figures = post.walk({"time": time, "iload_p": current})
    assert figures["worst_cell"] == 7
    assert figures["error_lsb"] == pytest.approx(16 * 0.05, rel=0.01)


def test_step_settling_of_a_known_exponential():
    plan = stimulus.schedule("step")
    tau = 0.5e-9
    delay = 0.3e-9

    def settle(since, before, after):
        if since < delay:
            return before
        return after + (before - after) * math.exp(-(since - delay) / tau)

    levels = output_levels(plan.codes, lambda code: 2e-3 * code)
    time, outp = staircase(levels, plan.stop, settle)
    edge_time = lambda cycle: rise(cycle)
    gp = np.full_like(time, 1.8)
    gn = np.zeros_like(time)
    for cycle in (stimulus.RESET_CYCLES + 3, stimulus.RESET_CYCLES + 6, stimulus.RESET_CYCLES + 10):
        start = edge_time(cycle) + 0.4e-9
        falling = np.clip(1.8 - (time - start) / 0.1e-9 * 1.8, 0, 1.8)
        rising = np.clip((time - start - 0.05e-9) / 0.1e-9 * 1.8, 0, 1.8)
        span = (time >= edge_time(cycle)) & (time < edge_time(cycle) + PERIOD)
        gp[span], gn[span] = falling[span], rising[span]
        gp, gn = np.where(time >= edge_time(cycle) + PERIOD, gn, gp), np.where(time >= edge_time(cycle) + PERIOD, gp, gn)
    waves = {"time": time, "outp": outp, "outn": np.zeros_like(time), "cs": np.full_like(time, 0.5), "gp": gp, "gn": gn}
    figures = post.step(waves)
    expected = delay + tau * math.log(255 / 0.5) + post.CLOCK_EDGE_HALF * -1
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    # 1 LSB held for the delay, then the exponential tail of a 1 LSB step
    glitch = 2e-3 * (delay - post.CLOCK_EDGE_HALF) + 2e-3 * tau
    assert figures["glitch_pvs"] == pytest.approx(glitch * 1e12, rel=0.02)
    assert figures["cross_v"] == pytest.approx(0.45, abs=0.01)
    assert figures["cs_excursion_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("column", ["iload", "iref"])
def test_missing_column_fails(column):
    plan = stimulus.schedule("inl")
    waves = waves_from(plan.codes, lambda code: 2e-3 * code, plan.stop)
    del waves[column]
    with pytest.raises(KeyError):
        post.inl(waves)


def wake_record(recovery, short_recovery=None):
    """Outputs at mid-code, off from each power-down entry, back along recovery after each release."""
    plan = stimulus.schedule("wake")
    entries = [t for t, level in plan.pd_times if level == 1]
    releases = [t for t, level in plan.pd_times if level == 0]
    short_recovery = short_recovery or recovery
    time = np.arange(0.0, plan.stop, STEP)
    level = np.where(time < entries[0], 1.0, 0.0)
    for release, entry, shape in ((releases[0], entries[1], recovery), (releases[1], plan.stop, short_recovery)):
        after = (time >= release) & (time < entry)
        level[after] = shape(time[after] - release)
    waves = {"time": time}
    for output, current, full in (("outp", "iload_p", 0.128), ("outn", "iload_n", 0.127)):
        waves[output] = full * level
        waves[current] = np.full_like(time, full / 250)
    return waves


def delayed_exponential(delay, tau):
    return lambda since: np.where(since < delay, 0.0, 1 - np.exp(-np.clip(since - delay, 0, None) / tau))


def test_wake_of_a_known_recovery():
    tau, delay = 10e-9, 40e-9
    figures = post.wake(wake_record(delayed_exponential(delay, tau)))
    # a band of 4 uA times 250 ohm, 1 mV, against 128 mV
    expected = delay + tau * math.log(128) - post.CLOCK_EDGE_HALF
    assert figures["wake_outp_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    assert figures["wake_ns"] == figures["wake_outp_ns"] > figures["wake_outn_ns"]


@pytest.mark.parametrize("long_delay, short_delay", [(40e-9, 15e-9), (15e-9, 40e-9)])
def test_wake_after_the_short_pulse_is_its_own_figure(long_delay, short_delay):
    tau = 10e-9
    waves = wake_record(delayed_exponential(long_delay, tau), delayed_exponential(short_delay, tau))
    figures = post.wake(waves)
    settle = lambda delay: (delay + tau * math.log(128) - post.CLOCK_EDGE_HALF) * 1e9
    assert figures["wake_ns"] == pytest.approx(settle(long_delay), rel=0.01)
    assert figures["wake_short_ns"] == pytest.approx(settle(short_delay), rel=0.01)
    assert figures["wake_short_ns"] == figures["wake_short_outp_ns"] > figures["wake_short_outn_ns"]


def test_wake_that_never_returns_fails():
    with pytest.raises(post.measure.NotSettledError):
        post.wake(wake_record(lambda since: np.zeros_like(since)))


def probed_record(bench, transfer_p, transfer_n, load_p=250.0, load_n=260.0):
    """Outputs over a bench's schedule, then the probe current stepped into both loads."""
    plan = stimulus.schedule(bench)
    end = stimulus.probe_end(plan)
    time, outp = staircase(output_levels(plan.codes, transfer_p), end)
    _, outn = staircase(output_levels(plan.codes, transfer_n), end)
    probed = time >= stimulus.probe_start(plan)
    outp = outp + np.where(probed, load_p * stimulus.PROBE_CURRENT, 0.0)
    outn = outn + np.where(probed, load_n * stimulus.PROBE_CURRENT, 0.0)
    return {"time": time, "outp": outp, "outn": outn, "iref": np.full_like(time, 64e-6)}


def test_load_currents_from_the_probe():
    waves = probed_record("inl", lambda code: 250.0 * 4e-6 * code, lambda code: 260.0 * 4e-6 * (255 - code))
    record, loads = post.with_load_currents(waves, "inl")
    assert loads["load_p_ohm"] == pytest.approx(250.0, rel=1e-9)
    assert loads["load_n_ohm"] == pytest.approx(260.0, rel=1e-9)
    assert record["time"][-1] < stimulus.probe_start(stimulus.schedule("inl"))
    figures = post.inl(record)
    assert figures["full_scale_ma"] == pytest.approx(1.020, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_loads_in_both_orders():
    waves = probed_record("inl", lambda code: 0.0, lambda code: 0.0, load_p=300.0, load_n=200.0)
    _, loads = post.with_load_currents(waves, "inl")
    assert (loads["load_p_ohm"], loads["load_n_ohm"]) == (pytest.approx(300.0), pytest.approx(200.0))


def test_record_without_the_probe_fails():
    waves = probed_record("inl", lambda code: 2e-3 * code, lambda code: 0.0)
    cut = waves["time"] < stimulus.probe_start(stimulus.schedule("inl"))
    with pytest.raises(post.measure.MeasurementError):
        post.with_load_currents({name: values[cut] for name, values in waves.items()}, "inl")


def test_probe_of_the_wrong_sign_fails():
    waves = probed_record("walk", lambda code: 0.0, lambda code: 0.0, load_p=-250.0)
    with pytest.raises(post.measure.MeasurementError):
        post.with_load_currents(waves, "walk")


def test_probe_in_the_stimulus():
    text = stimulus.include("inl")
    plan = stimulus.schedule("inl")
    assert f".param tstop={stimulus.probe_end(plan) * 1e9:.1f}n" in text
    assert text.count("iprobe_") == 2
    assert "iprobe_" not in stimulus.include("step")

def test_wake_still_moving_at_the_short_pulse_fails():
    # the first wake must be over before the short pulse, so a slow one cannot pass as the record's tail
    with pytest.raises(post.measure.NotSettledError):
        post.wake(wake_record(delayed_exponential(100e-9, 30e-9), delayed_exponential(10e-9, 5e-9)))


def test_short_pulse_wake_that_never_returns_fails():
    with pytest.raises(post.measure.NotSettledError):
        post.wake(wake_record(delayed_exponential(40e-9, 10e-9), lambda since: np.zeros_like(since)))


def test_wake_with_a_missing_column_fails():
    waves = wake_record(delayed_exponential(40e-9, 10e-9))
    del waves["iload_n"]
    with pytest.raises(KeyError):
        post.wake(waves)


def test_wake_with_a_garbled_output_fails():
    waves = wake_record(delayed_exponential(40e-9, 10e-9))
    waves["outn"][len(waves["outn"]) // 2] = np.nan
    with pytest.raises(post.measure.MeasurementError):
        post.wake(waves)


def overshoot(delay, height, centre=60e-9, width=5e-9):
    """A recovery from below that settles, then a bump of height, in parts of the settled value."""
    settle = delayed_exponential(delay, 3e-9)
    return lambda since: settle(since) + height * np.exp(-(((since - centre) / width) ** 2))


def overshoot_record(shapes):
    """Wake record with a recovery of its own for each output after each release."""
    plan = stimulus.schedule("wake")
    entries = [t for t, level in plan.pd_times if level == 1]
    releases = [t for t, level in plan.pd_times if level == 0]
    time = np.arange(0.0, plan.stop, STEP)
    waves = {"time": time}
    for output, current, full in (("outp", "iload_p", 0.128), ("outn", "iload_n", 0.127)):
        level = np.where(time < entries[0], 1.0, 0.0)
        for release, entry, shape in zip(releases, (entries[1], plan.stop), shapes[output]):
            after = (time >= release) & (time < entry)
            level[after] = shape(time[after] - release)
        waves[output] = full * level
        waves[current] = np.full_like(time, full / 250)
    return waves


@pytest.mark.parametrize("high, low", [("outp", "outn"), ("outn", "outp")])
def test_wake_peak_of_each_output_and_the_worst(high, low):
    shapes = {high: (overshoot(10e-9, 0.66), overshoot(10e-9, 0.0)), low: (overshoot(10e-9, 0.3), overshoot(10e-9, 0.0))}
    figures = post.wake(overshoot_record(shapes))
    assert figures[f"wake_peak_{high}_pct"] == pytest.approx(166, abs=0.05)
    assert figures[f"wake_peak_{low}_pct"] == pytest.approx(130, abs=0.05)
    assert figures[f"wake_short_peak_{high}_pct"] == figures[f"wake_short_peak_{low}_pct"] == 100
    assert figures["peak_pct"] == pytest.approx(166, abs=0.05)


@pytest.mark.parametrize("long_height, short_height", [(0.2, 0.51), (0.51, 0.2)])
def test_wake_peak_after_each_release(long_height, short_height):
    shape = (overshoot(10e-9, long_height), overshoot(10e-9, short_height))
    figures = post.wake(overshoot_record({"outp": shape, "outn": shape}))
    assert figures["wake_peak_outp_pct"] == pytest.approx(100 * (1 + long_height), abs=0.05)
    assert figures["wake_short_peak_outp_pct"] == pytest.approx(100 * (1 + short_height), abs=0.05)
    assert figures["peak_pct"] == pytest.approx(151, abs=0.05)


def test_wake_peak_from_below_is_100():
    figures = post.wake(wake_record(delayed_exponential(40e-9, 10e-9)))
    assert all(figures[f"{name}_peak_{output}_pct"] == 100 for name in ("wake", "wake_short") for output in ("outp", "outn"))
    assert figures["peak_pct"] == 100


def test_wake_peak_stops_at_the_next_power_down_and_the_probe():
    plan = stimulus.schedule("wake")
    waves = overshoot_record({"outp": (overshoot(10e-9, 0.0),) * 2, "outn": (overshoot(10e-9, 0.0),) * 2})
    # spikes just after the power-down edge that ends the first window, and in the probe step
    entry = [t for t, level in plan.pd_times if level == 1][1]
    time = waves["time"]
    waves["outp"] = np.where((time > entry + 0.2e-9) & (time < entry + 1e-9), 0.5, waves["outp"])
    probe = stimulus.probe_start(plan)
    end = stimulus.probe_end(plan)
    extra = np.arange(time[-1] + STEP, end, STEP)
    for name in waves:
        waves[name] = np.concatenate((waves[name], np.full_like(extra, waves[name][-1])))
    waves["time"] = np.concatenate((time, extra))
    waves["outn"] = np.where(waves["time"] > probe, waves["outn"] + 260.0 * stimulus.PROBE_CURRENT, waves["outn"])
    waves["outp"] = np.where(waves["time"] > probe, waves["outp"] + 250.0 * stimulus.PROBE_CURRENT, waves["outp"])
    record, _ = post.with_load_currents(waves, "wake")
    figures = post.wake(record)
    assert figures["wake_peak_outp_pct"] == 100
    assert figures["peak_pct"] == 100
