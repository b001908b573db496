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
SINE_SAMPLES = 36
SEGMENT_CODES = [0, 1, 2, 4, 8] + [16 * k for k in range(1, 16)] + [255]
WALK_CELLS = 19

# benches that read the load currents, which a drawn load no longer shows, so one more clock at the
# end steps a bench current into each output and the loads are read from the voltage they add
PROBED_BENCHES = ("inl", "wake", "walk")
PROBE_CURRENT = 256e-6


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
    if bench == "inl":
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
    if bench == "walk":
        codes, walk, index = list(known), [0] * RESET_CYCLES, [31] * RESET_CYCLES
        codes += [0] * WALK_CELLS
        walk += [1] * WALK_CELLS
        index += list(range(WALK_CELLS))
        # a spare walk state, then four normal cycles while the synchroniser lets go
        codes += [0, 0, 0, 0, 0]
        walk += [1, 0, 0, 0, 0]
        index += [31, 31, 31, 31, 31]
        pairs = pair_codes()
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


def pair_codes() -> list[int]:
    """Codes that hold every cell pair in turn: each binary weight after a 0, then the unary
    multiples of 16 in a row, so each code and the one before it switch exactly one cell."""
    codes = []
    for low, high in cell_pairs()[:4]:
        codes += [low, high]
    codes += [16 * j for j in range(16)]
    return codes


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
