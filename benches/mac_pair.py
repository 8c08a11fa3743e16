#!/usr/bin/env python3
"""mac_pair: two accumulated MACs, the second started when busy falls."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sahmac.bench import Macro, SimulationError, calibrate_ring, clock_levels, pulse_levels  # noqa: E402
from sahmac.measure import MeasureError, bin_centre, crossings, pulse_width, relative_error  # noqa: E402

PAIRS = {1: (2e-9, 1), 2: (12e-9, 4)}
FIRST_OP = 300e-9
T2_DELAY = 10e-9
HOST_REACTION = 5e-9
LONGEST = 3e-6


def op_pulses(start, multiplicand, multiplier):
    return [(start, multiplicand)], [(start + T2_DELAY, multiplier)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    multiplicand, code = PAIRS[int(float(os.environ["SIGNOFF_PAIR"]))]

    first, period = calibrate_ring(folder)
    multiplier = bin_centre(first, period, code)

    # first op alone, to find when busy falls
    alone = Macro(folder, "pair_first")
    t1, t2 = op_pulses(FIRST_OP, multiplicand, multiplier)
    alone.steps["t1"] = pulse_levels(t1)
    alone.steps["t2"] = pulse_levels(t2)
    alone.steps["clk"] = clock_levels(LONGEST)
    waves = alone.run(LONGEST, stop_when=("busy", FIRST_OP + 20e-9, -1))
    half = waves["vdd"][0] / 2
    falls = crossings(waves["time"], waves["busy"], half, -1)
    falls = falls[falls > FIRST_OP]
    if not falls.size:
        raise MeasureError("busy did not fall after the first op")
    second_op = falls[0] + HOST_REACTION

    # both ops
    pair = Macro(folder, "pair_both")
    t1b, t2b = op_pulses(second_op, multiplicand, multiplier)
    pair.steps["t1"] = pulse_levels(t1 + t1b)
    pair.steps["t2"] = pulse_levels(t2 + t2b)
    pair.steps["clk"] = clock_levels(second_op + LONGEST)
    waves = pair.run(second_op + LONGEST, stop_when=("busy", second_op + 20e-9, -1))
    time = waves["time"]

    widths = [pulse_width(time, waves["t1"], half, after=start - 1e-9) for start in (FIRST_OP, second_op)]
    result = pulse_width(time, waves["out"], half, after=second_op)
    error = relative_error(result, sum(widths), code)

    busy_rises = crossings(time, waves["busy"], half, 1)
    busy_falls = crossings(time, waves["busy"], half, -1)
    cycles = []
    for start in (FIRST_OP, second_op):
        rise = busy_rises[busy_rises > start - 1e-9]
        fall = busy_falls[busy_falls > start]
        if not rise.size or not fall.size:
            raise MeasureError("busy did not pulse once per op")
        cycles.append(fall[0] - start)

    print(f"ring_period_ns = {period * 1e9:.4f}")
    print(f"ideal_ns = {sum(widths) * code * 1e9:.4f}")
    print(f"out_ns = {result * 1e9:.4f}")
    print(f"signed_error_pct = {error * 100:.4f}")
    print(f"error_pct = {abs(error) * 100:.4f}")
    print(f"cycle_ns = {max(cycles) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError, ValueError) as error:
        print(f"mac_pair: {error}", file=sys.stderr)
        sys.exit(1)
