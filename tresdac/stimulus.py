"""Input schedules of the benches, written as PWL sources for an ngspice include file."""

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 20e-9
FIRST_RISE = 10e-9
LAUNCH = 2e-9
EDGE = 100e-12
RESET_CYCLES = 2

SAMPLE_RATE = 1 / PERIOD
SINE_FREQUENCY = 4.9e6
# the shortest record of this sine that reaches both code 0 and code 255
SINE_SAMPLES = 24
SEGMENT_CODES = [0, 1, 2, 4, 8] + [16 * k for k in range(1, 16)] + [255]
WALK_CELLS = 19
# cell-walk mode through the decoder in two records that run side by side, the binary cells with unary
# cells 1 to 5, and unary cells 6 to 15
WALK_GROUPS = {"walk_mode": list(range(0, 9)), "walk_mode_upper": list(range(9, WALK_CELLS))}

# benches that read the load currents, which a drawn load no longer shows, so one more clock at the
# end steps a bench current into each output and the loads are read from the voltage they add
PROBED_BENCHES = ("wake", "walk_mode", "walk_mode_upper")
PROBE_CURRENT = 256e-6

# benches of the analog path at DC, one switch state a sweep point
DC_BENCHES = ("inl", "walk")

# latch row timing: each latch tests one kind of D edge on alternate falling edges, two latches a kind,
# first with D 5 ns ahead for the CLK-to-Q reference, then at offsets stepped across the edge
TIMING_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
TIMING_REFERENCE = -5e-9
TIMING_FIRST = -0.3e-9
TIMING_STEP = 50e-12
TIMING_STEPS = 29


def rise(cycle: int) -> float:
    """Time of the rising clock edge that opens cycle `cycle` (cycle 0 rises at FIRST_RISE)."""
    return FIRST_RISE + cycle * PERIOD


def update_edge(cycle: int) -> float:
    """Rising edge at which a code launched in `cycle` reaches the output."""
    return rise(cycle + 1)


def sine_codes(samples: int = SINE_SAMPLES, frequency: float = SINE_FREQUENCY) -> list[int]:
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * frequency * k / SAMPLE_RATE)) for k in range(samples)]


@dataclass
class Schedule:
    """Per-cycle input levels; each list holds one value per clock cycle."""
    codes: list[int]
    pd: list[int] = field(default_factory=list)
    walk: list[int] = field(default_factory=list)
    index: list[int] = field(default_factory=list)
    stop: float = 0.0
    pd_times: list[tuple[float, int]] = field(default_factory=list)

    def __post_init__(self):
        cycles = len(self.codes)
        self.pd = self.pd or [0] * cycles
        self.walk = self.walk or [0] * cycles
        self.index = self.index or [31] * cycles
        self.stop = self.stop or rise(cycles + 1)

    @property
    def reset(self) -> list[int]:
        return [0 if k < RESET_CYCLES else 1 for k in range(len(self.codes))]


def schedule(bench: str) -> Schedule:
    known = [0] * RESET_CYCLES
    if bench == "function":
        return Schedule(known + sine_codes() + [128, 128])
    if bench == "segments":
        return Schedule(known + SEGMENT_CODES + [0])
    if bench == "step":
        return Schedule(known + [0, 0, 255, 255, 255, 0, 0, 127, 127, 128, 128])
    if bench == "pd":
        # power-down held over the idle window
        return Schedule(known + [128] * 28, pd_times=[(rise(6) + 5e-9, 1)], stop=rise(20))
    if bench == "wake":
        # a long power-down, then a 20 ns pulse once the outputs have settled from its release
        times = [(rise(6) + 5e-9, 1), (rise(12) + 5e-9, 0), (rise(19) + 5e-9, 1), (rise(20) + 5e-9, 0)]
        codes = known + [128] * 26
        return Schedule(codes, pd_times=times, stop=rise(len(codes)))
    if bench in WALK_GROUPS:
        cells = WALK_GROUPS[bench]
        codes, walk, index = list(known), [0] * RESET_CYCLES, [31] * RESET_CYCLES
        codes += [0] * len(cells)
        walk += [1] * len(cells)
        index += cells
        # a spare walk state, then four normal cycles while the synchroniser lets go
        codes += [0, 0, 0, 0, 0]
        walk += [1, 0, 0, 0, 0]
        index += [31, 31, 31, 31, 31]
        pairs = pair_codes(cells)
        codes += pairs
        walk += [0] * len(pairs)
        index += [31] * len(pairs)
        return Schedule(codes, walk=walk, index=index)
    raise ValueError(f"no schedule for bench {bench}")


def cell_pairs() -> list[tuple[int, int]]:
    """The code pair that switches only cell k, in cell order."""
    pairs = [(0, 1 << k) for k in range(4)]
    pairs += [(16 * (j - 1), 16 * j) for j in range(1, 16)]
    return pairs


def pair_codes(cells=range(WALK_CELLS)) -> list[int]:
    """Codes that hold the cell pairs of the given cells in turn: each binary weight after a 0, then
    the unary multiples of 16 in a row, so each code and the one before it switch exactly one cell."""
    codes = []
    for cell in cells:
        low, high = cell_pairs()[cell]
        if not codes or codes[-1] != low:
            codes.append(low)
        codes.append(high)
    return codes


def cells_on(code: int, walk: bool = False, index: int = 31) -> list[int]:
    """Which cells steer to OUTP, as the decoder sets them: binary weights of the low nibble and a
    thermometer of the high one, or in cell-walk mode the indexed cell alone."""
    if walk:
        return [int(cell == index) for cell in range(WALK_CELLS)]
    binary = [(code >> bit) & 1 for bit in range(4)]
    unary = [int(code >> 4 >= j) for j in range(1, 16)]
    return binary + unary


def dc_states(bench: str) -> list[list[int]]:
    """The switch states that a DC bench sweeps, each a list of the 19 cells' levels."""
    if bench == "inl":
        return [cells_on(code) for code in SEGMENT_CODES]
    if bench == "walk":
        walk = [cells_on(0, walk=True, index=cell) for cell in range(WALK_CELLS)]
        return walk + [cells_on(code) for code in pair_codes()]
    raise ValueError(f"no DC states for bench {bench}")


def state_windows(states: list[int]) -> str:
    """A behavioural condition on v(state) that is true at each listed sweep point."""
    runs, start = [], None
    for point in range(len(states) + 1):
        on = point < len(states) and states[point]
        if on and start is None:
            start = point
        if not on and start is not None:
            runs.append(f"((v(state) > {start - 0.5}) && (v(state) < {point - 0.5}))")
            start = None
    return " || ".join(runs) or "0"


def fall(cycle: int) -> float:
    """Start of the falling clock edge in cycle `cycle`, half a period after its rise."""
    return rise(cycle) + PERIOD / 2


def timing_offsets() -> list[float]:
    """D edge against the bench clock's falling edge, one entry a test, in the order they run."""
    return [TIMING_REFERENCE] * 2 + [TIMING_FIRST + step * TIMING_STEP for step in range(TIMING_STEPS)]


def timing_test(latch: int, test: int) -> bool:
    """Latches 0 to 3 test at odd falling edges and 4 to 7 at even ones; test n sits on edge n + 1."""
    return test % 2 == latch // 4


def timing_kind(latch: int) -> str:
    return TIMING_KINDS[latch % 4]


def timing_include() -> str:
    """D of each latch rests at its kind's old level, moves to the new one at the test's offset from
    the falling edge and returns half a period after that edge, ready for the next test."""
    offsets = timing_offsets()
    stop = fall(len(offsets)) + PERIOD - 1e-9
    lines = ["* generated by tresdac/stimulus.py for the latch_row bench", f".param tstop={stop * 1e9:.1f}n"]
    for latch in range(8):
        old = 0 if timing_kind(latch).endswith("rise") else 1
        events = []
        for test, offset in enumerate(offsets):
            if timing_test(latch, test):
                edge = fall(test + 1)
                events += [(edge + offset, 1 - old), (edge + PERIOD / 2, old)]
        points = [(0.0, old)]
        for time, level in events:
            points += [(time, 1 - level), (time + EDGE, level)]
        lines.append(pwl_source(f"d{latch}", f"d{latch}_src", points))
    return "\n".join(lines) + "\n"


def dc_include(bench: str) -> str:
    """Select levels for the inverters that drive the switch gates, one sweep point a state."""
    states = dc_states(bench)
    lines = [f"* generated by tresdac/stimulus.py for the {bench} bench", f"* {len(states)} states, swept by vstate from 0 to {len(states) - 1}",
             "vstate state 0 0"]
    for cell in range(WALK_CELLS):
        condition = state_windows([state[cell] for state in states])
        lines.append(f"bsel{cell} sel{cell} 0 v = {{vdd}} * ({condition} ? 1 : 0)")
        lines.append(f"bselb{cell} selb{cell} 0 v = {{vdd}} * ({condition} ? 0 : 1)")
    return "\n".join(lines) + "\n"


def pwl_points(levels: list[int], launch: float) -> list[tuple[float, int]]:
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = rise(cycle) + launch
            points += [(start, levels[cycle - 1]), (start + EDGE, levels[cycle])]
    return points


def pwl_source(name: str, node: str, points: list[tuple[float, int]]) -> str:
    body = " ".join(f"{time * 1e9:.4f}n {{{level}*vdda}}" for time, level in points)
    return f"v{name} {node} 0 pwl({body})"


def event_points(events: list[tuple[float, int]]) -> list[tuple[float, int]]:
    points = [(0.0, 0)]
    level = 0
    for time, new in events:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def probe_start(plan: Schedule) -> float:
    return plan.stop + LAUNCH


def probe_end(plan: Schedule) -> float:
    return plan.stop + PERIOD


def include(bench: str) -> str:
    if bench == "latch_row":
        return timing_include()
    if bench in DC_BENCHES:
        return dc_include(bench)
    plan = schedule(bench)
    stop = probe_end(plan) if bench in PROBED_BENCHES else plan.stop
    lines = [f"* generated by tresdac/stimulus.py for the {bench} bench", f".param tstop={stop * 1e9:.1f}n"]
    for bit in range(8):
        lines.append(pwl_source(f"d{bit}", f"d{bit}_src", pwl_points([(c >> bit) & 1 for c in plan.codes], LAUNCH)))
    lines.append(pwl_source("rst_n", "rst_n_src", pwl_points(plan.reset, LAUNCH)))
    lines.append(pwl_source("walk", "walk_src", pwl_points(plan.walk, LAUNCH)))
    for bit in range(5):
        lines.append(pwl_source(f"widx{bit}", f"widx{bit}_src", pwl_points([(i >> bit) & 1 for i in plan.index], LAUNCH)))
    lines.append(pwl_source("pd", "pd_src", event_points(plan.pd_times)))
    if bench in PROBED_BENCHES:
        start = probe_start(plan)
        for output in ("outp", "outn"):
            lines.append(f"iprobe_{output} 0 {output} pwl(0 0 {start * 1e9:.4f}n 0 {(start + EDGE) * 1e9:.4f}n {PROBE_CURRENT:g})")
    return "\n".join(lines) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(include(args.bench))


if __name__ == "__main__":
    main()
