#!/usr/bin/env python3
"""mac_one: one MAC at the pins, T2 at the centre of its code bin from the run's own ring calibration."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sahmac.bench import (  # noqa: E402
    NOMINAL_RING, OP_START, Macro, SimulationError, calibration, own_ring_check, planning,
    pulse_levels, write_plan)
from sahmac.measure import MeasureError, bin_centre, crossings, pulse_width, relative_error  # noqa: E402

LONGEST = 1.4e-6


def settings():
    folder = Path(os.environ["SIGNOFF_DIR"])
    multiplicand = float(os.environ["SIGNOFF_MULTIPLICAND_NS"]) * 1e-9
    code = int(float(os.environ["SIGNOFF_CODE"]))
    wait = float(os.environ.get("SIGNOFF_WAIT_NS", "5")) * 1e-9
    return folder, multiplicand, code, wait


def build(first, period):
    folder, multiplicand, code, wait = settings()
    t2_start = OP_START + multiplicand + wait
    macro = Macro(folder, "mac_one")
    macro.steps["t1"] = pulse_levels([(OP_START, multiplicand)])
    macro.steps["t2"] = pulse_levels([(t2_start, bin_centre(first, period, code))])
    macro.clock_until = t2_start + LONGEST
    return macro


def main():
    folder, multiplicand, code, wait = settings()
    if planning():
        write_plan(folder, build)
        return

    # t2 rises `wait` after t1 falls, and the run ends when Y starts its last flush
    t2_start = OP_START + multiplicand + wait
    macro = build(*NOMINAL_RING)
    waves = macro.run(t2_start + LONGEST, stop_when=("xdut.y_flush", 1, f"time > {t2_start:.6g}"))
    first, period = calibration(folder)

    time = waves["time"]
    half = waves["vdd"][0] / 2
    measured_t1 = pulse_width(time, waves["t1"], half, after=OP_START - 1e-9)
    offset = own_ring_check(waves, OP_START, code, period)
    result = pulse_width(time, waves["out"], half, after=t2_start)

    # the code pins hold the count of this op once out has fallen
    after = crossings(time, waves["out"], half, -1)[-1]
    at = min(time.searchsorted(after), time.size - 1)
    read = sum(int(waves[f"code{bit}"][at] > half) << bit for bit in range(3))
    if read != code:
        raise MeasureError(f"the code pins read {read}, code {code} was intended")

    error = relative_error(result, measured_t1, code)
    print(f"ring_first_ns = {first * 1e9:.4f}")
    print(f"ring_period_ns = {period * 1e9:.4f}")
    print(f"t2_bin_offset_ns = {offset * 1e9:.4f}")
    print(f"t1_ns = {measured_t1 * 1e9:.4f}")
    print(f"out_ns = {result * 1e9:.4f}")
    print(f"code_read = {read}")
    print(f"signed_error_pct = {error * 100:.4f}")
    print(f"error_pct = {abs(error) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError, ValueError) as error:
        print(f"mac_one: {error}", file=sys.stderr)
        sys.exit(1)
