#!/usr/bin/env python3

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tests", "common"))
from spice_case import run_deck  # noqa: E402

CHECK = os.path.join(ROOT, "benches", "mmd_check.inc")
BUILD = os.path.join(ROOT, "build", "tests", "mmd_check")
PATTERN = [22, 28, 22, 28, 21, 29, 16, 31]
TIN = 1 / 2.9e9
VDD = 1.8
EDGE = 50e-12
FIRST = 2
COUNT = 10


def pwl(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def clock_points(edges):
    points = [(0.0, 0.0)]
    for t in edges:
        high = 8 * TIN
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, VDD),
                   (t + high - EDGE / 2, VDD), (t + high + EDGE / 2, 0.0)]
    return points + [(1.0, 0.0)]


def bit_points(changes, bit):
    level = lambda ratio: VDD if ((ratio - 16) >> bit) & 1 else 0.0
    points = [(0.0, level(changes[0][1]))]
    for t, ratio in changes[1:]:
        previous = points[-1][1]
        points += [(t - EDGE / 2, previous), (t + EDGE / 2, level(ratio))]
    return points + [(1.0, points[-1][1])]


def waveforms(periods, register):
    # periods[j] is period j+1, from edge j+1 to j+2; register[j] is read at edge j+1
    edges = [5e-9]
    for n in periods:
        edges.append(edges[-1] + n * TIN)
    changes = [(0.0, register[0])]
    for j in range(1, len(register)):
        changes.append((edges[j - 1] + 3e-9, register[j]))
    return edges, changes


def run_case(name, edges, changes, tstop, tin=TIN):
    bits = range(4) if changes else []
    lines = [f"* mmd_check case {name}",
             f"Vclk clkdiv 0 pwl({pwl(clock_points(edges))})"]
    for bit in bits:
        lines.append(f"Vq{bit} q{bit} 0 pwl({pwl(bit_points(changes, bit))})")
    lines += [".control", "set num_threads=1", f"tran 10p {tstop:.6e}",
              f"let tin = {tin:.9e}", f"let first = {FIRST}", f"let count = {COUNT}",
              ".endc", f".include {CHECK}", ".end"]
    figures, _ = run_deck(BUILD, name, lines, ("mmd_errors", "mmd_periods"))
    return figures


def main():
    played = [PATTERN[j % 8] for j in range(14)]
    cases = []

    # NORMAL OPERATION
    edges, changes = waveforms(played, played)
    cases.append(("good", edges, changes, edges[-1] + 2e-9, None, 0, COUNT))

    # A MIXED LOAD, 30 IN PLACE OF 28
    periods = list(played)
    periods[FIRST + 1] = 30
    edges, changes = waveforms(periods, played)
    cases.append(("mixed_load", edges, changes, edges[-1] + 2e-9, None, 1, COUNT - 1))

    # WAVEFORM ENDS AFTER SIX CHECKED PERIODS
    edges, changes = waveforms(played, played)
    cases.append(("short", edges, changes, edges[FIRST + 5] + 1e-9, None, COUNT - 6, 6))

    # REGISTER STUCK AT 22, THE DIVIDER FOLLOWING IT
    stuck = [22] * 14
    edges, changes = waveforms(stuck, stuck)
    cases.append(("stuck_register", edges, changes, edges[-1] + 2e-9, None, COUNT - 1, 1))

    # MMD USES THE REGISTER ONE CYCLE EARLY
    early = played[1:] + [played[0]]
    edges, changes = waveforms(early, played)
    cases.append(("one_cycle_early", edges, changes, edges[-1] + 2e-9, None, COUNT, 0))

    # INPUT PERIOD TWICE THE ONE THE DECK STATES
    edges, changes = waveforms(played, played)
    cases.append(("double_period", edges, changes, edges[-1] + 2e-9, TIN / 2, COUNT, 0))

    # NO REGISTER NODES
    edges, changes = waveforms(played, played)
    cases.append(("no_register", edges, [], edges[-1] + 2e-9, None, COUNT, 0))

    # NO CLOCK AT ALL
    changes = [(0.0, 22)]
    cases.append(("no_clock", [], changes, 100e-9, None, COUNT, 0))

    failures = 0
    for name, edges, changes, tstop, tin, errors, periods in cases:
        figures = run_case(name, edges, changes, tstop, tin if tin else TIN)
        good = figures["mmd_errors"] == errors and figures["mmd_periods"] == periods
        print(f"{'PASS' if good else 'FAIL'} {name}: mmd_errors = {figures['mmd_errors']} "
              f"(want {errors}), mmd_periods = {figures['mmd_periods']} (want {periods})")
        failures += 0 if good else 1
    print(f"{len(cases) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
