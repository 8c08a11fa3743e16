#!/usr/bin/env python3
"""mac_pair: two accumulated MACs, the second started when busy falls."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sahmac.bench import (  # noqa: E402
    NOMINAL_RING, OP_START, Macro, SimulationError, calibration, own_ring_check, planning,
    pulse_levels, write_plan)
from sahmac.measure import MeasureError, bin_centre, crossings, pulse_width, relative_error  # noqa: E402

PAIRS = {1: (2e-9, 1), 2: (12e-9, 4)}
FIRST_OP = OP_START
T2_DELAY = 10e-9
HOST_REACTION = 5e-9
LONGEST = 3e-6


def op_pulses(start, multiplicand, multiplier):
    return [(start, multiplicand)], [(start + T2_DELAY, multiplier)]


def settings():
    folder = Path(os.environ["SIGNOFF_DIR"])
    multiplicand, code = PAIRS[int(float(os.environ["SIGNOFF_PAIR"]))]
    return folder, multiplicand, code


def build(first, period):
    folder, multiplicand, code = settings()
    multiplier = bin_centre(first, period, code)

    # The second op starts HOST_REACTION after busy falls, through the host timer.
    pair = Macro(folder, "mac_pair")
    t1, t2 = op_pulses(FIRST_OP, multiplicand, multiplier)
    t1b, t2b = op_pulses(HOST_REACTION, multiplicand, multiplier)
    pair.steps["t1"] = pulse_levels(t1)
    pair.steps["t2"] = pulse_levels(t2)
    pair.after_busy = {"t1": t1b, "t2": t2b}
    pair.armed_after = FIRST_OP
    pair.clock_until = FIRST_OP + 2 * LONGEST
    pair.saved = pair.saved + ["ramp"]
    return pair


def main():
    folder, multiplicand, code = settings()
    if planning():
        write_plan(folder, build)
        return

    pair = build(*NOMINAL_RING)
    waves = pair.run(FIRST_OP + 2 * LONGEST,
                     stop_when=("busy", -1, f"v(ramp) > {(HOST_REACTION + 20e-9) * 1e8:.6g}"))
    first, period = calibration(folder)
    time = waves["time"]
    half = waves["vdd"][0] / 2
    starts = crossings(time, waves["ramp"], 0.1 * HOST_REACTION * 1e9, 1)
    if not starts.size:
        raise MeasureError("busy did not fall after the first op")
    second_op = starts[0]

    widths = [pulse_width(time, waves["t1"], half, after=start - 1e-9) for start in (FIRST_OP, second_op)]
    result = pulse_width(time, waves["out"], half, after=second_op)
    if crossings(time, waves["busy"], half, -1)[-1] < second_op:
        raise MeasureError("busy did not fall after the second op")
    error = relative_error(result, sum(widths), code)
    offsets = [own_ring_check(waves, start - 1e-9, code, period) for start in (FIRST_OP, second_op)]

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
    print(f"t2_bin_offset_ns = {max(offsets, key=abs) * 1e9:.4f}")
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
