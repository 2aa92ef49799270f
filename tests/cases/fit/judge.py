# Curves for the LLCDS fit's inner-minimum judgement

import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "fit"))
import llcds_fit  # noqa: E402

GRID = llcds_fit.GRID


def dip(depth, centre, width=0.5):
    """A flat 10 nA curve with a dip of the given depth at centre (ohm), width in decades"""
    return [10e-9 * (1 - depth * math.exp(-(math.log10(r / centre) / width) ** 2)) for r in GRID]


def two_dips(first, second):
    return [min(a, b) for a, b in zip(dip(first, 1e5), dip(second, 1e7))]


CASES = {
    "falling": [1e-9 + 1e-3 / r for r in GRID],
    "rising": [1e-9 + 1e-18 * r for r in GRID],
    "dip_past_margin": dip(0.015, 1e6),
    "dip_short_of_margin": dip(0.008, 1e6),
    "deeper_first": two_dips(0.10, 0.05),
    "deeper_second": two_dips(0.05, 0.10),
}

# print each judgement as one JSON object a line, with the open floor at the last point
for name, leaks in CASES.items():
    result = llcds_fit.judge(list(zip(GRID, leaks, [0.0] * len(GRID))), [], leaks[-1])
    print(json.dumps(dict(result, case=name)))
