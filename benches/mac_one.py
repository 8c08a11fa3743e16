#!/usr/bin/env python3
"""Post script of mac_one: product error at the out pin against T1 x k at the t1 pin."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sahmac.measure import (  # noqa: E402
    MeasureError, bin_centre, crossings, pulse_width, read_wrdata, relative_error,
    ring_calibration)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code = int(float(os.environ["SIGNOFF_CODE"]))

    ring = read_wrdata(folder / "mac_one_ring.txt", ["t2", "ring", "vdd"])
    half = ring["vdd"][0] / 2
    t2_rise = crossings(ring["time"], ring["t2"], half, 1)[0]
    first, period = ring_calibration(crossings(ring["time"], ring["ring"], half, 1), t2_rise)

    waves = read_wrdata(folder / "mac_one.txt",
                        ["t1", "t2", "out", "busy", "code2", "code1", "code0", "vdd"])
    time = waves["time"]
    half = waves["vdd"][0] / 2
    multiplicand = pulse_width(time, waves["t1"], half)
    multiplier = pulse_width(time, waves["t2"], half)
    result = pulse_width(time, waves["out"], half)

    # the code pins hold the count of this op once out has fallen
    after = crossings(time, waves["out"], half, -1)[-1]
    at = min(time.searchsorted(after), time.size - 1)
    read = sum(int(waves[f"code{bit}"][at] > half) << bit for bit in range(3))

    error = relative_error(result, multiplicand, code)
    print(f"ring_first_ns = {first * 1e9:.4f}")
    print(f"ring_period_ns = {period * 1e9:.4f}")
    print(f"t2_bin_offset_ns = {(multiplier - bin_centre(first, period, code)) * 1e9:.4f}")
    print(f"t1_ns = {multiplicand * 1e9:.4f}")
    print(f"out_ns = {result * 1e9:.4f}")
    print(f"code_read = {read}")
    print(f"signed_error_pct = {error * 100:.4f}")
    print(f"error_pct = {abs(error) * 100:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"mac_one: {error}", file=sys.stderr)
        sys.exit(1)
