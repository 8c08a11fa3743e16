#!/usr/bin/env python3
"""mac_modes: the special cases of an op at the pins, one case a run, each checked."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sahmac.bench import (  # noqa: E402
    NOMINAL_RING, OP_START, Macro, SimulationError, planning, pulse_levels, write_plan)
from sahmac.measure import MeasureError, bin_centre, crossings, pulses  # noqa: E402

START = OP_START
POWER_DOWN = 200e-9
GAP = 1.3e-6          # second op, well after busy of the first has fallen at tt
T2_DELAY = 10e-9
TOLERANCE = 0.05


def level_at(waves, node, time):
    index = min(waves["time"].searchsorted(time), waves["time"].size - 1)
    return int(waves[node][index] > waves["vdd"][0] / 2)


def code_at(waves, time):
    return sum(level_at(waves, f"code{bit}", time) << bit for bit in range(3))


def out_width(waves, after):
    found = pulses(waves["time"], waves["out"], waves["vdd"][0] / 2, after)
    return found[0][1] - found[0][0] if found else 0.0


def build_case(first, period):
    """The case's macro, its stop time and what it must show."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    case = int(float(os.environ["SIGNOFF_CASE"]))

    def centre(code):
        return bin_centre(first, period, code)

    second = START + GAP
    macro = Macro(folder, f"mode_{case}")
    t1, t2, clear, expect = [], [], [], {}
    stop = second + 2.2e-6

    if case == 1:    # clear on a non-empty sum
        t1 = [(START, 4e-9), (second, 2e-9)]
        t2 = [(START + T2_DELAY, centre(1)), (second + T2_DELAY, centre(2))]
        clear = [(second - 20e-9, 60e-9)]
        expect = {"out": 4e-9, "code": 2, "overflow": 0}
    elif case == 2:  # code 0 leaves the sum as it was
        t1 = [(START, 4e-9), (second, 8e-9)]
        t2 = [(START + T2_DELAY, centre(1)), (second + T2_DELAY, first / 2)]
        expect = {"out": 4e-9, "code": 0, "overflow": 0}
    elif case == 3:  # code above 4 is clipped and flagged
        t1 = [(START, 4e-9)]
        t2 = [(START + T2_DELAY, centre(6))]
        expect = {"out": 16e-9, "code": 4, "overflow": 1}
        stop = START + 2.2e-6
    elif case == 4:  # t2 on a bin edge gives either neighbour, consistently
        t1 = [(START, 4e-9)]
        t2 = [(START + T2_DELAY, first + 2 * period)]
        expect = {"out": None, "code": (2, 3), "overflow": 0}
        stop = START + 2.2e-6
    elif case == 5:  # missing t2 drops the op, the next op is clean
        t1 = [(START, 8e-9), (START + 2.6e-6, 4e-9)]
        t2 = [(START + 2.6e-6 + T2_DELAY, centre(1))]
        second = START + 2.6e-6
        expect = {"out": 4e-9, "code": 1, "overflow": 1, "dropped_by": START + 2.4e-6}
        stop = second + 2.2e-6
    elif case == 6:  # a repeated t1 is ignored and flagged
        t1 = [(START, 4e-9), (START + 40e-9, 8e-9)]
        t2 = [(START + 80e-9, centre(1))]
        expect = {"out": 4e-9, "code": 1, "overflow": 1}
        stop = START + 2.2e-6
    elif case == 7:  # t2 500 ns after t1
        t1 = [(START, 4e-9)]
        t2 = [(START + 500e-9, centre(2))]
        expect = {"out": 8e-9, "code": 2, "overflow": 0}
        stop = START + 2e-6
    elif case == 8:  # an op right after wake
        wake = START + POWER_DOWN
        macro.steps["pd"] = [(START, 1.0), (wake, 0.0)]
        second = wake + 1.7e-6
        t1 = [(second, 4e-9)]
        t2 = [(second + T2_DELAY, centre(2))]
        expect = {"out": 8e-9, "code": 2, "overflow": 0, "wake": wake, "busy_until": wake + 1e-6}
        stop = second + 2.2e-6
    elif case == 9:  # a full Y on an empty sum gives no out pulse
        t1 = [(START, 4e-9)]
        t2 = [(START + T2_DELAY, first / 2)]
        clear = [(START - 20e-9, 120e-9)]
        expect = {"out": 0.0, "code": 0, "overflow": 0}
        stop = START + 2.2e-6
    else:
        raise ValueError(f"no case {case}")

    macro.steps["t1"] = pulse_levels(t1)
    macro.steps["t2"] = pulse_levels(t2)
    macro.steps["clear"] = pulse_levels(clear)
    macro.clock_until = stop
    return macro, stop, expect


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    case = int(float(os.environ["SIGNOFF_CASE"]))
    if planning():
        write_plan(folder, lambda first, period: build_case(first, period)[0])
        return

    macro, stop, expect = build_case(*NOMINAL_RING)
    last = max(time for time, level in macro.steps["t1"] + macro.steps["t2"] if level)
    waves = macro.run(stop, stop_when=("busy", -1, f"time > {last + 20e-9:.6g}"))

    half = waves["vdd"][0] / 2
    end = waves["time"][-1]
    misses = []
    falls = crossings(waves["time"], waves["busy"], half, -1)
    if not falls.size or falls[-1] < last:
        misses.append("busy did not fall after the last pulse")
    code = code_at(waves, end)
    overflow = level_at(waves, "overflow", end)
    width = out_width(waves, last)

    allowed = expect["code"] if isinstance(expect["code"], tuple) else (expect["code"],)
    if code not in allowed:
        misses.append(f"code {code}, expected {expect['code']}")
    if overflow != expect["overflow"]:
        misses.append(f"overflow {overflow}, expected {expect['overflow']}")
    target = expect["out"] if expect["out"] is not None else 4e-9 * code
    if target == 0.0 and width > 0.0:
        misses.append(f"out {width * 1e9:.3f} ns, expected no pulse")
    elif abs(width - target) > TOLERANCE * target:
        misses.append(f"out {width * 1e9:.3f} ns, expected {target * 1e9:.3f} ns")
    if "dropped_by" in expect and not any(START < fall < expect["dropped_by"] for fall in falls):
        misses.append("the op with no t2 was not dropped in time")
    if "busy_until" in expect:
        rises = crossings(waves["time"], waves["busy"], half, 1)
        early = [fall for fall in falls if expect["wake"] < fall < expect["busy_until"]]
        if early or not rises.size:
            misses.append("busy fell before the bias had settled")

    for miss in misses:
        print(f"mac_modes case {case}: {miss}", file=sys.stderr)
    print(f"out_ns = {width * 1e9:.4f}")
    print(f"code_read = {code}")
    print(f"overflow_read = {overflow}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError, ValueError) as error:
        print(f"mac_modes: {error}", file=sys.stderr)
        sys.exit(1)
