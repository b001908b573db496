import math

import numpy as np
import pytest

from tresdac import measure, post, stimulus
from tresdac.waves import WaveformError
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


def dc_record(transfer_p, transfer_n=lambda code: 0.0, codes=None, reference=64e-6, load_p=250.0, load_n=250.0):
    """States of the inl sweep as post reads them: each output's voltage and the reference current."""
    codes = stimulus.SEGMENT_CODES if codes is None else codes
    outp = np.array([transfer_p(code) for code in codes])
    outn = np.array([transfer_n(code) for code in codes])
    states = {"state": np.arange(len(codes), dtype=float), "outp": outp, "outn": outn,
              "iref": np.full(len(codes), reference)}
    states["iload_p"], states["iload_n"] = outp / load_p, outn / load_n
    return states


def test_inl_finds_a_known_bow():
    # 4 uA a code into 250 ohm, with a bow of half an LSB at mid-scale
    bow = lambda code: 1e-3 * (code + 0.5 * 4 * (code / 255) * (1 - code / 255))
    figures = post.inl(dc_record(bow))
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["inl_code"] == 128
    assert figures["lsb_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["full_scale_ma"] == pytest.approx(1.020, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("unit, reference, expected", [(4.2e-6, 64e-6, 5.0), (4e-6, 80e-6, -20.0), (2e-6, 64e-6, -50.0)])
def test_gain_error_against_the_reference(unit, reference, expected):
    states = dc_record(lambda code: 250.0 * unit * code, reference=reference)
    assert post.inl(states)["gain_error_pct"] == pytest.approx(expected, rel=1e-6)


def test_inl_sign_of_the_bow_does_not_matter():
    sag = lambda code: 2e-3 * (code - 0.3 * 4 * (code / 255) * (1 - code / 255))
    assert post.inl(dc_record(sag))["inl_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_full_scale_adds_both_loads():
    # full scale split over the two outputs, each with its own load
    states = dc_record(lambda code: 300.0 * 3e-6 * code, lambda code: 200.0 * 1e-6 * code, load_p=300.0, load_n=200.0)
    assert post.inl(states)["full_scale_ma"] == pytest.approx(1.020, rel=1e-9)


def write_dc_run(folder, bench, states, probe_lift=(0.064, 0.0655), columns=()):
    rows = ["v-sweep state outp outn " + " ".join(columns)]
    for index, state in enumerate(states):
        rows.append(" ".join(f"{value:.9e}" for value in [index, index, *state]))
    (folder / f"{bench}_states.txt").write_text("\n".join(rows) + "\n")
    last = len(states) - 1
    lifted = [states[-1][0] + probe_lift[0], states[-1][1] + probe_lift[1]]
    (folder / f"{bench}_probe.txt").write_text(f"v-sweep state outp outn\n{last} {last} {lifted[0]:.9e} {lifted[1]:.9e}\n")


def inl_states(unit=4e-6, load=250.0):
    return [(load * unit * code, load * unit * (255 - code), 64e-6) for code in stimulus.SEGMENT_CODES]


def test_dc_run_reads_its_loads(tmp_path):
    write_dc_run(tmp_path, "inl", inl_states(), probe_lift=(0.064, 0.0655), columns=["iref"])
    states, loads = post.dc_states(tmp_path, "inl", ["iref"])
    assert loads["load_p_ohm"] == pytest.approx(250.0, rel=1e-6)
    assert loads["load_n_ohm"] == pytest.approx(255.859, rel=1e-4)
    assert post.inl(states)["full_scale_ma"] == pytest.approx(1.020, rel=1e-6)


@pytest.mark.parametrize("trouble", ["short", "order", "probe_down", "garbled", "missing"])
def test_broken_dc_run_fails(tmp_path, trouble):
    states = inl_states()
    lift = (0.064, 0.064)
    if trouble == "short":
        states = states[:-1]
    if trouble == "probe_down":
        lift = (0.064, -0.001)
    write_dc_run(tmp_path, "inl", states, probe_lift=lift, columns=["iref"])
    text = (tmp_path / "inl_states.txt").read_text().splitlines()
    if trouble == "order":
        text[3], text[4] = text[4], text[3]
    if trouble == "garbled":
        text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "inl_states.txt").write_text("\n".join(text) + "\n")
    if trouble == "missing":
        (tmp_path / "inl_probe.txt").unlink()
    with pytest.raises((post.measure.MeasurementError, WaveformError)):
        post.dc_states(tmp_path, "inl", ["iref"])


def test_function_error_and_power():
    plan = stimulus.schedule("function")
    kink = lambda code: 2e-3 * code + (1e-3 if code == max(stimulus.sine_codes()) else 0.0)
    figures = post.function(waves_from(plan.codes, kink, plan.stop))
    assert 0.3 < figures["error_lsb"] < 0.6
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)


def walk_states(cell_error=None, error=0.05):
    """OUTP currents of the walk sweep: every walk state, then every pair code."""
    current = [(high - low) * 4e-6 for low, high in stimulus.cell_pairs()]
    if cell_error is not None:
        current[cell_error] *= 1 + error
    current += [code * 4e-6 for code in stimulus.pair_codes()]
    return {"iload_p": np.array(current)}


@pytest.mark.parametrize("cell, error", [(7, 0.05), (2, -0.5), (18, 0.02)])
def test_walk_compares_the_right_states(cell, error):
    low, high = stimulus.cell_pairs()[cell]
    figures = post.walk(walk_states(cell, error))
    assert figures["worst_cell"] == cell
    assert figures["error_lsb"] == pytest.approx((high - low) * abs(error), rel=1e-9)
    assert figures["walk_lsb_ua"] == pytest.approx(4.0, rel=1e-9)


def test_walk_picks_the_worst_in_both_orders():
    for first, second in ((3, 12), (12, 3)):
        states = walk_states()
        states["iload_p"][first] += 0.2 * 4e-6
        states["iload_p"][second] -= 0.4 * 4e-6
        assert post.walk(states)["worst_cell"] == second


def test_walk_states_match_the_sweep():
    assert len(walk_states()["iload_p"]) == len(stimulus.dc_states("walk"))


@pytest.mark.parametrize("bench, odd", [("walk_mode", 7), ("walk_mode_upper", 12)])
def test_walk_mode_compares_the_right_codes(bench, odd):
    plan = stimulus.schedule(bench)
    time = np.arange(0.0, plan.stop, STEP)
    # a walk state reaches the output two clocks after its launch, a code one clock after
    levels = []
    for cycle in range(len(plan.codes) + 1):
        launch = cycle - 2
        if launch >= 0 and plan.walk[launch] and plan.index[launch] < 19:
            low, high = stimulus.cell_pairs()[plan.index[launch]]
            levels.append((high - low) * 4e-6 * (1.05 if plan.index[launch] == odd else 1.0))
        else:
            levels.append(plan.codes[cycle - 1] * 4e-6)
    _, current = staircase(levels, plan.stop)
    figures = post.walk_mode({"time": time, "iload_p": current}, bench)
    assert figures["worst_cell"] == odd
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
    assert figures["mid_step_lsb"] == pytest.approx(1.0, abs=0.01)
    # 1 LSB held for the delay, then the exponential tail of a 1 LSB step
    glitch = 2e-3 * (delay - post.CLOCK_EDGE_HALF) + 2e-3 * tau
    assert figures["glitch_pvs"] == pytest.approx(glitch * 1e12, rel=0.02)
    assert figures["cross_v"] == pytest.approx(0.45, abs=0.01)
    assert figures["cs_excursion_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("column", ["iload_n", "iref"])
def test_missing_column_fails(column):
    states = dc_record(lambda code: 2e-3 * code)
    del states[column]
    with pytest.raises(KeyError):
        post.inl(states)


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
    waves = probed_record("walk_mode", lambda code: 250.0 * 4e-6 * code, lambda code: 260.0 * 4e-6 * (255 - code))
    record, loads = post.with_load_currents(waves, "walk_mode")
    assert loads["load_p_ohm"] == pytest.approx(250.0, rel=1e-9)
    assert loads["load_n_ohm"] == pytest.approx(260.0, rel=1e-9)
    assert record["time"][-1] < stimulus.probe_start(stimulus.schedule("walk_mode"))
    assert np.max(record["iload"]) == pytest.approx(1.020e-3, rel=1e-9)


def test_loads_in_both_orders():
    waves = probed_record("wake", lambda code: 0.0, lambda code: 0.0, load_p=300.0, load_n=200.0)
    _, loads = post.with_load_currents(waves, "wake")
    assert (loads["load_p_ohm"], loads["load_n_ohm"]) == (pytest.approx(300.0), pytest.approx(200.0))


def test_record_without_the_probe_fails():
    waves = probed_record("walk_mode", lambda code: 2e-3 * code, lambda code: 0.0)
    cut = waves["time"] < stimulus.probe_start(stimulus.schedule("walk_mode"))
    with pytest.raises(post.measure.MeasurementError):
        post.with_load_currents({name: values[cut] for name, values in waves.items()}, "walk_mode")


def test_probe_of_the_wrong_sign_fails():
    waves = probed_record("walk_mode", lambda code: 0.0, lambda code: 0.0, load_p=-250.0)
    with pytest.raises(post.measure.MeasurementError):
        post.with_load_currents(waves, "walk_mode")


def test_probe_in_the_stimulus():
    text = stimulus.include("walk_mode")
    plan = stimulus.schedule("walk_mode")
    assert f".param tstop={stimulus.probe_end(plan) * 1e9:.1f}n" in text
    assert text.count("iprobe_") == 2
    assert "iprobe_" not in stimulus.include("step")
    assert "iprobe_" not in stimulus.include("segments")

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



def skew_waves(level_of):
    """Every driver's gp and gn swapping over 0.2 ns, 1 ns after each skew edge, meeting at
    level_of(cell) volts; the rising output is shifted in time to set the level."""
    ramp = 0.2e-9
    time = np.arange(44e-9, 68e-9, 2e-12)
    first, second = (edge + 1e-9 for edge in post.SKEW_EDGES)
    waves = {"time": time}
    for cell in range(post.SKEW_CELLS):
        shift = ramp * (1 - level_of(cell) / 0.9)
        # gp falls at the first edge and gn at the second, the other output rising `shift` later
        waves[f"gp{cell}"] = np.interp(time, [first, first + ramp, second + shift, second + shift + ramp],
                                       [1.8, 0.0, 0.0, 1.8])
        waves[f"gn{cell}"] = np.interp(time, [first + shift, first + shift + ramp, second, second + ramp],
                                       [0.0, 1.8, 1.8, 0.0])
    return waves


def test_skew_reads_the_highest_crossing_of_any_driver():
    waves = skew_waves(lambda cell: 1.6 if cell == 7 else 0.01)
    assert post.skew(waves)["cross_v"] == pytest.approx(1.6, abs=0.01)


def test_skew_of_low_crossings():
    waves = skew_waves(lambda cell: 0.01 + 0.001 * cell)
    assert post.skew(waves)["cross_v"] == pytest.approx(0.028, abs=0.002)


def test_skew_without_a_crossing_fails():
    waves = skew_waves(lambda cell: 0.01)
    waves["gn5"] = np.zeros_like(waves["time"])
    waves["gp5"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(measure.MeasurementError):
        post.skew(waves)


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


def ideal_latch_row(aperture_setup, aperture_hold, clock_to_q=0.6e-9, supply=1.8):
    """Waves of eight ideal falling-edge latches on the latch_row schedule: D taken when it is past
    half supply at the falling edge plus the aperture of the test's kind."""
    offsets = stimulus.timing_offsets()
    stop = stimulus.fall(len(offsets)) + PERIOD - 1e-9
    time = np.arange(0.0, stop, 5e-12)
    phase = (time - stimulus.FIRST_RISE) % PERIOD
    waves = {"time": time, "clk": np.where((time >= stimulus.FIRST_RISE) & (phase < PERIOD / 2), supply, 0.0)}
    waves["clk_int"] = np.interp(time - 0.25e-9, time, waves["clk"])
    include = stimulus.timing_include().splitlines()
    for latch in range(8):
        body = include[2 + latch].split("pwl(")[1].rstrip(")").split()
        times = [float(value.rstrip("n")) * 1e-9 for value in body[0::2]]
        levels = [float(value.strip("{}").split("*")[0]) for value in body[1::2]]
        d = np.interp(time, times, levels)
        waves[f"d{latch}"] = d * supply
        aperture = aperture_setup if stimulus.timing_kind(latch).startswith("setup") else aperture_hold
        q = np.zeros_like(time)
        level = d[0]
        for edge in range(len(offsets) + 1):
            at = stimulus.fall(edge)
            level = float(np.interp(at + aperture, time, d) > 0.5)
            q[time >= at + clock_to_q] = level
        waves[f"q{latch}"] = q * supply
    return waves


@pytest.mark.parametrize("aperture", [0.22e-9, 0.41e-9])
def test_latch_row_finds_the_aperture(aperture):
    figures = post.latch_row(ideal_latch_row(aperture, aperture))
    step = stimulus.TIMING_STEP * 1e9
    assert -aperture * 1e9 - 0.01 <= figures["setup_ns"] <= -aperture * 1e9 + step
    assert aperture * 1e9 - 0.01 <= figures["hold_ns"] <= aperture * 1e9 + step
    assert figures["clk_q_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["clk_int_q_ns"] == pytest.approx(0.35, abs=0.01)


def test_latch_row_sweep_must_cross():
    with pytest.raises(measure.MeasurementError):
        post.latch_row(ideal_latch_row(2e-9, 2e-9))
