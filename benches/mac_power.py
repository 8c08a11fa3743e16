#!/usr/bin/env python3
"""mac_power: analog supply power at 100 kOp/s from one op of 12 ns by code 4 and an idle stretch."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sahmac.bench import (  # noqa: E402
    NOMINAL_RING, OP_START, Macro, SimulationError, planning, pulse_levels, write_plan)
from sahmac.measure import MeasureError, bin_centre, crossings  # noqa: E402

START = OP_START
T2_DELAY = 20e-9
MULTIPLICAND = 12e-9
CODE = 4
CLOCK_UNTIL = START + 1.4e-6
IDLE = (START + 2.0e-6, START + 2.6e-6)
RATE = 100e3


def build(first, period):
    # The host stops the clock once the op is over, so the idle stretch draws only bias and leakage.
    macro = Macro(Path(os.environ["SIGNOFF_DIR"]), "mac_power")
    macro.steps["t1"] = pulse_levels([(START, MULTIPLICAND)])
    macro.steps["t2"] = pulse_levels([(START + T2_DELAY, bin_centre(first, period, CODE))])
    macro.clock_until = CLOCK_UNTIL
    return macro


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if planning():
        write_plan(folder, build)
        return

    waves = build(*NOMINAL_RING).run(IDLE[1], tmax=2e-9, measure_supply=True)
    time = waves["time"]
    vdd = waves["vdd"][0]
    current = -waves["supply"]
    falls = crossings(time, waves["busy"], vdd / 2, -1)
    falls = falls[falls > START]
    if not falls.size or falls[0] > CLOCK_UNTIL - 100e-9:
        raise MeasureError("busy did not fall before the clock stopped")

    idle = (time >= IDLE[0]) & (time <= IDLE[1])
    if np.count_nonzero(idle) < 3:
        raise MeasureError("too few points in the idle stretch")
    idle_current = np.trapezoid(current[idle], time[idle]) / (time[idle][-1] - time[idle][0])

    window = (time >= START - 20e-9) & (time <= falls[0] + 100e-9)
    energy = vdd * np.trapezoid(current[window] - idle_current, time[window])
    power = energy * RATE + vdd * idle_current

    print(f"op_energy_pj = {energy * 1e12:.3f}")
    print(f"idle_ua = {idle_current * 1e6:.4f}")
    print(f"analog_power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError, ValueError) as error:
        print(f"mac_power: {error}", file=sys.stderr)
        sys.exit(1)
