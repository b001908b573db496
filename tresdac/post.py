"""Bench figures from the waveforms that each deck writes into its run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tresdac import measure, stimulus
from tresdac.stimulus import PERIOD, RESET_CYCLES, rise
from tresdac.waves import read_table, read_wrdata

CLOCK_EDGE_HALF = 50e-12
SETTLED_BEFORE_EDGE = 1e-9
UNIT_CURRENT = 4e-6
FULL_SCALE_UNITS = 255
# two synchroniser flops on the falling edges after the launch, then the driver's register
WALK_LATENCY = 2
# the 64 uA reference stands for 16 units
REFERENCE_UNITS = 16


def clock_edge(cycle: int) -> float:
    """Mid-swing of the bench clock source on the rising edge of `cycle`."""
    return rise(cycle) + CLOCK_EDGE_HALF


def sample_end(waves, cycle: int, name: str) -> float:
    """Settled value just before the rising edge that closes `cycle`."""
    return float(measure.settled_values(waves["time"], waves[name], [rise(cycle + 1) - SETTLED_BEFORE_EDGE])[0])


def differential(waves):
    return waves["outp"] - waves["outn"]


def with_load_currents(waves, bench: str):
    """The record up to the probe clock, with each load's current from its probed resistance.

    The kit's res_high_po has no voltage coefficient, so a load's current is its voltage over the
    resistance that the probe step reads."""
    plan = stimulus.schedule(bench)
    start, end = stimulus.probe_start(plan), stimulus.probe_end(plan)
    kept = waves["time"] < start - CLOCK_EDGE_HALF
    record = {name: values[kept] for name, values in waves.items()}
    loads = {}
    for output, current in (("outp", "iload_p"), ("outn", "iload_n")):
        loads[output] = measure.probed_resistance(waves["time"], waves[output], start - SETTLED_BEFORE_EDGE,
                                                  end - SETTLED_BEFORE_EDGE, stimulus.PROBE_CURRENT)
        record[current] = record[output] / loads[output]
    record["iload"] = record["iload_p"] + record["iload_n"]
    return record, {"load_p_ohm": loads["outp"], "load_n_ohm": loads["outn"]}


def read_waves(folder: Path, bench: str):
    """A bench's record as post reads it, with the figures that come from reading it."""
    waves = read_wrdata(folder / f"{bench}.txt")
    if bench in stimulus.PROBED_BENCHES:
        return with_load_currents(waves, bench)
    return waves, {}


def function(waves) -> dict:
    codes = stimulus.sine_codes()
    first = RESET_CYCLES
    times = [rise(first + k + 2) - SETTLED_BEFORE_EDGE for k in range(len(codes))]
    values = measure.settled_values(waves["time"], differential(waves), times)
    fit = measure.fit_line_error(codes, values)
    start, stop = rise(first + 1), rise(first + 1 + len(codes))
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    power = measure.average_power(waves["time"][inside], waves["vsupply"][inside], waves["isupply"][inside])
    return {"error_lsb": fit.worst, "power_mw": power * 1e3, "lsb_mv": fit.slope * 1e3}


def segment_values(waves):
    """Settled differential output at each segment code of the segments schedule."""
    codes = stimulus.SEGMENT_CODES
    times = [rise(RESET_CYCLES + k + 2) - SETTLED_BEFORE_EDGE for k in range(len(codes))]
    return codes, measure.settled_values(waves["time"], differential(waves), times)


def dc_states(folder: Path, bench: str, columns: list[str]):
    """The states of a DC bench, in sweep order, and each load read from the bench current that
    the last sweep point adds to it."""
    count = len(stimulus.dc_states(bench))
    states = read_table(folder / f"{bench}_states.txt", ["state", "outp", "outn"] + columns, rows=count)
    probe = read_table(folder / f"{bench}_probe.txt", ["state", "outp", "outn"], rows=1)
    if np.any(np.abs(states["state"] - np.arange(count)) > 1e-6) or abs(probe["state"][0] - (count - 1)) > 1e-6:
        raise measure.MeasurementError(f"the {bench} run did not sweep its {count} states in order")
    loads = {}
    for output in ("outp", "outn"):
        load = (probe[output][0] - states[output][-1]) / stimulus.PROBE_CURRENT
        if not load > 0:
            raise measure.MeasurementError(f"the bench current did not lift {output} in the {bench} run")
        loads[output] = load
    states["iload_p"] = states["outp"] / loads["outp"]
    states["iload_n"] = states["outn"] / loads["outn"]
    return states, {"load_p_ohm": loads["outp"], "load_n_ohm": loads["outn"]}


def inl(states) -> dict:
    codes = stimulus.SEGMENT_CODES
    result = measure.lsb_and_inl(codes, states["outp"] - states["outn"])
    full_scale = states["iload_p"][-1] + states["iload_n"][-1]
    reference = states["iref"][-1]
    gain_error = full_scale / (FULL_SCALE_UNITS / REFERENCE_UNITS * reference) - 1
    return {"inl_lsb": result.worst, "inl_code": result.worst_code, "lsb_mv": result.lsb * 1e3,
            "full_scale_ma": full_scale * 1e3, "gain_error_pct": gain_error * 100}


def step(waves) -> dict:
    time, out = waves["time"], differential(waves)
    low = sample_end(waves, RESET_CYCLES + 2, "outp") - sample_end(waves, RESET_CYCLES + 2, "outn")
    high = sample_end(waves, RESET_CYCLES + 5, "outp") - sample_end(waves, RESET_CYCLES + 5, "outn")
    lsb = (high - low) / 255
    settle = []
    for cycle, final in ((RESET_CYCLES + 3, high), (RESET_CYCLES + 6, low)):
        held = time < rise(cycle + 1)
        settle.append(measure.settling_time(time[held], out[held], clock_edge(cycle), final, 0.5 * abs(lsb)))

    # mid-code transition 127 to 128, launched two cycles after the down step
    mid_cycle = RESET_CYCLES + 10
    edge = clock_edge(mid_cycle)
    final = float(measure.settled_values(time, out, [rise(mid_cycle + 1) - SETTLED_BEFORE_EDGE])[0])
    start = float(measure.settled_values(time, out, [edge - SETTLED_BEFORE_EDGE])[0])
    window = PERIOD - 2 * SETTLED_BEFORE_EDGE
    glitch = measure.glitch_area(time, out, edge, window, final)
    before = float(measure.settled_values(time, waves["cs"], [edge - SETTLED_BEFORE_EDGE])[0])
    swing = measure.excursion(time, waves["cs"], edge, edge + window, before)
    inside = (time >= edge) & (time <= edge + window)
    rise_above = float(np.max(waves["cs"][inside]) - before)
    crossings = []
    for cycle in (RESET_CYCLES + 3, RESET_CYCLES + 6, mid_cycle):
        inside = (time >= clock_edge(cycle)) & (time <= clock_edge(cycle) + window)
        crossings += measure.crossing_level(time[inside], waves["gp"][inside], waves["gn"][inside])
    return {"settle_ns": max(settle) * 1e9, "glitch_pvs": glitch * 1e12, "cs_excursion_mv": swing * 1e3, "cs_rise_mv": rise_above * 1e3,
            "cross_v": max(crossings), "lsb_mv": lsb * 1e3, "mid_step_lsb": (final - start) / lsb}


def wake(waves) -> dict:
    """Each output against its own settled mid-code value before the first power-down.

    The value after release cannot serve: with VBP stuck high the outputs sit at zero from release
    to the end of the record, which would read as an instant wake. The first wake must be over
    before the short pulse starts, and the short pulse's wake before the record ends. The peak of
    each wake is read up to the next power-down edge, and after the short pulse up to the probe
    step, whose current would read as overshoot."""
    time = waves["time"]
    plan = stimulus.schedule("wake")
    entries = [t for t, level in plan.pd_times if level == 1]
    releases = [t + CLOCK_EDGE_HALF for t, level in plan.pd_times if level == 0]
    windows = {"wake": (releases[0], entries[1]), "wake_short": (releases[1], time[-1])}
    peak_ends = {"wake": entries[1], "wake_short": min(stimulus.probe_start(plan), time[-1])}
    before = entries[0] - SETTLED_BEFORE_EDGE
    figures = {}
    for output, current in (("outp", "iload_p"), ("outn", "iload_n")):
        final, drawn = measure.settled_values(time, waves[output], [before])[0], measure.settled_values(time, waves[current], [before])[0]
        # 0.5 LSB is 4 uA times this output's own load
        band = UNIT_CURRENT * final / drawn
        for name, (release, end) in windows.items():
            held = time <= end
            figures[f"{name}_{output}_ns"] = measure.settling_time(time[held], waves[output][held], release, final, band) * 1e9
            figures[f"{name}_peak_{output}_pct"] = measure.peak_percent(time, waves[output], release, peak_ends[name], final)
    for name in windows:
        figures[f"{name}_ns"] = max(figures[f"{name}_outp_ns"], figures[f"{name}_outn_ns"])
    figures["peak_pct"] = max(figures[f"{name}_peak_{output}_pct"] for name in windows for output in ("outp", "outn"))
    return figures


def pd(waves) -> dict:
    time = waves["time"]
    tail = time >= time[-1] - 50e-9
    current = measure.average_power(time[tail], np.ones(tail.sum()), waves["isupply"][tail])
    return {"idd_ua": current * 1e6}


def walk_errors(walk_current: dict, step_current: dict) -> dict:
    units = sum(high - low for cell, (low, high) in enumerate(stimulus.cell_pairs()) if cell in step_current)
    lsb = sum(step_current.values()) / units
    errors = {f"cell{cell}": (walk_current[cell] - step_current[cell]) / lsb for cell in walk_current}
    name, error = measure.worst(errors)
    return {"error_lsb": abs(error), "worst_cell": int(name[4:]), "walk_lsb_ua": lsb * 1e6}


def walk(states) -> dict:
    """Each walk state's OUTP current against the step of the code pair that switches only its cell."""
    current = states["iload_p"]
    pairs_start = stimulus.WALK_CELLS
    codes = stimulus.pair_codes()
    walk_current, step_current = {}, {}
    for cell, (low, high) in enumerate(stimulus.cell_pairs()):
        walk_current[cell] = current[cell]
        point = pairs_start + max(index for index, code in enumerate(codes) if code == high)
        assert codes[point - pairs_start - 1] == low
        step_current[cell] = current[point] - current[point - 1]
    return walk_errors(walk_current, step_current)


def walk_mode(waves, bench: str = "walk_mode") -> dict:
    """The same comparison through the decoder and drivers, each state read before the clock that ends it."""
    first = RESET_CYCLES
    plan = stimulus.schedule(bench)
    cells = stimulus.WALK_GROUPS[bench]
    walk_current, step_current = {}, {}
    for offset, cell in enumerate(cells):
        launch = first + offset
        assert plan.walk[launch] and plan.index[launch] == cell
        walk_current[cell] = sample_end(waves, launch + WALK_LATENCY, "iload_p")
    pairs = stimulus.pair_codes(cells)
    pairs_start = len(plan.codes) - len(pairs)
    launches = {code: pairs_start + offset for offset, code in enumerate(pairs) if offset}
    for cell in cells:
        low, high = stimulus.cell_pairs()[cell]
        launch = launches[high]
        assert plan.codes[launch - 1] == low and plan.codes[launch] == high and not plan.walk[launch - 1]
        step_current[cell] = sample_end(waves, launch + 1, "iload_p") - sample_end(waves, launch, "iload_p")
    return walk_errors(walk_current, step_current)


# driver_row's skew bench (benches/blocks/driver_row.sp): its two switching clock edges, and how long
# after each its record is read
SKEW_EDGES = (45e-9, 65e-9)
SKEW_WINDOW = (0.35e-9, 3.0e-9)
SKEW_CELLS = 19


def skew(waves) -> dict:
    """Highest voltage at which any driver's gp and gn cross, over the two edges that switch every driver."""
    time = waves["time"]
    crossings = []
    for edge in SKEW_EDGES:
        inside = (time >= edge + SKEW_WINDOW[0]) & (time <= edge + SKEW_WINDOW[1])
        for cell in range(SKEW_CELLS):
            crossings += measure.crossing_level(time[inside], waves[f"gp{cell}"][inside], waves[f"gn{cell}"][inside])
    return {"cross_v": max(crossings)}


# latch row timing: a set-up test's Q may come at most 10 % later than with D 5 ns ahead, and a hold
# test's Q must stay within 10 % of the supply of its old level from before the edge to the next one
CLOCK_TO_Q_MARGIN = 1.1
LEVEL_BAND = 0.1
SETUP_READ = 9e-9
HOLD_WINDOW = (-2e-9, 19e-9)


def timing_tests(waves, latch: int):
    """Each test of one latch: D's offset from the clock source, the measured offset at the pins,
    and whether it passed, with the CLK-to-Q and clk_int-to-Q delays of its reference test."""
    time, supply = waves["time"], float(np.max(waves["clk"]))
    half = supply / 2
    kind = stimulus.timing_kind(latch)
    old = 0.0 if kind.endswith("rise") else supply
    new = supply - old
    d, q = waves[f"d{latch}"], waves[f"q{latch}"]
    tests, reference, inner = [], None, None
    for test, offset in enumerate(stimulus.timing_offsets()):
        if not stimulus.timing_test(latch, test):
            continue
        edge = stimulus.fall(test + 1)
        clock = measure.first_crossing(time, waves["clk"], edge - 0.5e-9, half)
        data = measure.first_crossing(time, d, edge + offset - 0.5e-9, half)
        if kind.startswith("setup"):
            before = float(np.interp(edge - 0.2e-9, time, q))
            after = float(np.interp(edge + SETUP_READ, time, q))
            if abs(before - old) > LEVEL_BAND * supply:
                raise measure.MeasurementError(f"latch {latch} lost its old level before the edge at {edge:g} s")
            taken = abs(after - new) < LEVEL_BAND * supply
            delay = measure.first_crossing(time, q, edge - 0.5e-9, half) - clock if taken else math.inf
            if reference is None:
                if not taken:
                    raise measure.MeasurementError(f"latch {latch} missed D that came 5 ns ahead")
                reference = delay
                inner = delay + clock - measure.first_crossing(time, waves["clk_int"], edge - 0.5e-9, half)
            passed = taken and delay <= CLOCK_TO_Q_MARGIN * reference
        else:
            inside = (time >= edge + HOLD_WINDOW[0]) & (time <= edge + HOLD_WINDOW[1])
            passed = bool(np.max(np.abs(q[inside] - old)) < LEVEL_BAND * supply)
            if reference is None:
                if passed:
                    raise measure.MeasurementError(f"latch {latch} kept its old level with D 5 ns ahead")
                reference = 0.0
                continue
        if offset != stimulus.TIMING_REFERENCE:
            tests.append((offset, data - clock, passed))
    return tests, reference, inner


def timing_limit(tests, kind: str) -> float:
    """Set-up: how far D is ahead at the latest offset that passes with every earlier one; hold: the delay
    at the earliest offset that passes with every later one. The sweep must hold both outcomes."""
    ordered = sorted(tests) if kind.startswith("setup") else sorted(tests, reverse=True)
    if not ordered[0][2] or ordered[-1][2]:
        raise measure.MeasurementError(f"the {kind} sweep does not cross from pass to fail")
    last = None
    for offset, measured, passed in ordered:
        if not passed:
            break
        last = measured
    return -last if kind.startswith("setup") else last


def latch_row(waves) -> dict:
    figures, by_kind, delays = {}, {kind: [] for kind in stimulus.TIMING_KINDS}, []
    for latch in range(8):
        tests, reference, inner = timing_tests(waves, latch)
        by_kind[stimulus.timing_kind(latch)] += tests
        if stimulus.timing_kind(latch).startswith("setup"):
            delays.append((reference, inner))
    for kind, tests in by_kind.items():
        figures[f"{kind}_ns"] = timing_limit(tests, kind) * 1e9
    figures["setup_ns"] = max(figures["setup_rise_ns"], figures["setup_fall_ns"])
    figures["hold_ns"] = max(figures["hold_rise_ns"], figures["hold_fall_ns"])
    figures["clk_q_ns"] = max(delay for delay, _ in delays) * 1e9
    figures["clk_int_q_ns"] = max(inner for _, inner in delays) * 1e9
    figures["resolution_ps"] = stimulus.TIMING_STEP * 1e12
    return figures


BENCHES = {"function": function, "inl": inl, "step": step, "wake": wake, "pd": pd, "walk": walk, "walk_mode": walk_mode,
           "walk_mode_upper": lambda waves: walk_mode(waves, "walk_mode_upper"), "skew": skew, "latch_row": latch_row}
DC_COLUMNS = {"inl": ["iref"], "walk": []}


def main() -> None:
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench in stimulus.DC_BENCHES:
        waves, figures = dc_states(folder, bench, DC_COLUMNS[bench])
    else:
        waves, figures = read_waves(folder, bench)
    figures.update(BENCHES[bench](waves))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
