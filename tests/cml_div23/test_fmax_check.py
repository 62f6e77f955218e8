#!/usr/bin/env python3

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tests", "common"))
from spice_case import run_deck  # noqa: E402

CHECK = os.path.join(ROOT, "benches", "cml_div23_fmax_check.inc")
BUILD = os.path.join(ROOT, "build", "tests", "cml_div23_fmax_check")
F0 = 2.5e9
THOLD = 30e-9
SLOPE = 5e16
TCHECK = 20e-9
TSTOP = 80e-9              # the chirp reaches 5.0 GHz
EDGE = 10e-12
SWING = 0.45


def cycle_end(k):
    """Time at which the chirp has run k input cycles."""
    if k <= F0 * THOLD:
        return k / F0
    return THOLD + (-F0 + math.sqrt(F0 * F0 + 2 * SLOPE * (k - F0 * THOLD))) / SLOPE


def frequency(t):
    return (F0 + SLOPE * max(t - THOLD, 0.0)) / 1e9


def edges_for(rule):
    """Rising output edges at whole input cycles; rule(f_ghz, previous) gives the next ratio."""
    k = 10
    edges = [cycle_end(k)]
    previous = 0
    while edges[-1] < TSTOP - 1e-9:
        ratio = rule(frequency(edges[-1]), previous)
        k += ratio
        edges.append(cycle_end(k))
        previous = ratio
    return edges


def alternate(f, previous):
    return 3 if previous == 2 else 2


def output_points(edges, dip=False):
    """Differential output high for the first 40% of each period."""
    points = [(0.0, -SWING)]
    for j, t in enumerate(edges[:-1]):
        k_high = t + 0.4 * (edges[j + 1] - t)
        points += [(t - EDGE / 2, -SWING), (t + EDGE / 2, SWING)]
        if dip:
            # a shallow notch inside the high phase crosses zero but never arms an edge
            mid = (t + k_high) / 2
            points += [(mid - 3 * EDGE, SWING), (mid - EDGE, -0.05), (mid + EDGE, -0.05),
                       (mid + 3 * EDGE, SWING)]
        points += [(k_high - EDGE / 2, SWING), (k_high + EDGE / 2, -SWING)]
    return points + [(1.0, -SWING)]


def pwl(points, offset, sign):
    return " ".join(f"{t:.6e} {offset + sign * v / 2:.4f}" for t, v in points)


def run_case(name, points, outputs=("o1p", "o1n")):
    lines = [f"* cml_div23_fmax_check case {name}"]
    if points is not None:
        for net, sign in zip(outputs, (1, -1)):
            lines.append(f"V{net} {net} 0 pwl({pwl(points, 1.4, sign)})")
    lines += [f".csparam f0={F0:g} thold={THOLD:g} slope={SLOPE:g} tcheck={TCHECK:g}",
              ".control", "set num_threads=1", f"tran 4p {TSTOP:.6e}", ".endc",
              f".include {CHECK}", ".end"]
    figures, log = run_deck(BUILD, name, lines,
                            ("fmax_ghz", "fmax_periods2", "fmax_periods3", "fmax_reached"))
    figures["lower_bound"] = "lower bound" in log
    return figures


def first_wrong(at, kind):
    def rule(f, previous):
        if f >= at and not rule.done:
            rule.done = True
            return {"repeat": previous, "four": 4}[kind]
        return alternate(f, previous)
    rule.done = False
    return rule


def two_wrong(first_at, first_kind, second_at, second_kind):
    first, second = first_wrong(first_at, first_kind), first_wrong(second_at, second_kind)

    def rule(f, previous):
        if f >= first_at and not first.done:
            return first(f, previous)
        if f >= second_at and not second.done:
            return second(f, previous)
        return alternate(f, previous)
    return rule


def main():
    cases = []

    # NORMAL OPERATION
    # The first wrong period starts at the first edge at or above 4.0 GHz.
    edges = edges_for(first_wrong(4.0, "repeat"))
    expected = next(frequency(t) for t in edges if frequency(t) >= 4.0)
    cases.append(("repeat_at_4ghz", output_points(edges), {"fmax_ghz": (expected, 0.01),
                                                           "fmax_reached": (1, 0)}))
    edges = edges_for(first_wrong(4.0, "four"))
    cases.append(("four_at_4ghz", output_points(edges), {"fmax_ghz": (expected, 0.01),
                                                         "fmax_reached": (1, 0)}))

    # FIRST OF TWO, IN BOTH ORDERS
    for name, rule in (("repeat_then_four", two_wrong(3.5, "repeat", 4.5, "four")),
                       ("four_then_repeat", two_wrong(3.5, "four", 4.5, "repeat"))):
        edges = edges_for(rule)
        first = next(frequency(t) for t in edges if frequency(t) >= 3.5)
        cases.append((name, output_points(edges), {"fmax_ghz": (first, 0.01)}))

    # A CELL THAT ONLY DIVIDES BY 2
    edges = edges_for(lambda f, previous: 2)
    cases.append(("by_two_only", output_points(edges), {"fmax_ghz": (2.5, 0.01),
                                                        "fmax_reached": (1, 0)}))

    # NO WRONG PERIOD TO THE END
    edges = edges_for(alternate)
    last = frequency(edges[-2])
    cases.append(("never_wrong", output_points(edges), {"fmax_reached": (0, 0),
                                                        "fmax_ghz": (last, 0.15),
                                                        "lower_bound": (True, 0)}))

    # NOTCHES ABOUT ZERO
    edges = edges_for(first_wrong(4.0, "repeat"))
    cases.append(("notched_high_phase", output_points(edges, dip=True),
                  {"fmax_ghz": (expected, 0.01)}))

    # MISSING OR FLAT OUTPUT
    cases.append(("flat_output", [(0.0, -SWING), (1.0, -SWING)], {"fmax_ghz": (None, 0)}))
    cases.append(("missing_o1n", output_points(edges), {"fmax_ghz": (None, 0)}))

    failures = 0
    for name, points, expect in cases:
        outputs = ("o1p", "o1x") if name == "missing_o1n" else ("o1p", "o1n")
        figures = run_case(name, points, outputs)
        for key, (value, tolerance) in expect.items():
            got = figures[key]
            if value is None or isinstance(value, bool):
                good = got == value
            else:
                good = got is not None and abs(got - value) <= tolerance
            if good and key == "fmax_ghz" and value is not None and name != "by_two_only":
                good = (figures["fmax_periods2"] or 0) > 10 and (figures["fmax_periods3"] or 0) > 10
            print(f"{'ok  ' if good else 'FAIL'} {name}: {key} = {got} (expected {value})")
            failures += 0 if good else 1
    print(f"{len(cases)} cases, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
