# The fit's region rule and holding ranges at their edges

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "fit"))
import llcds_fit  # noqa: E402

# print the regions of V_BE and V_BC a hair either side of zero
pairs = [(1e-12, 0.0), (1e-12, 1e-12), (0.0, 0.0), (0.0, 1e-12), (-1e-12, -1e-12), (1e-12, -1e-12)]
print(" ".join(llcds_fit.region(vbe, vbc) for vbe, vbc in pairs))

# print the ranges of none, the first point only, two separate runs and every point
count = len(llcds_fit.GRID)
flags = [
    [False] * count,
    [True] + [False] * (count - 1),
    [False, True, True, True, False, True] + [False] * (count - 6),
    [True] * count,
]
print(" ".join("{%s}" % " ".join("{%.7g %.7g}" % (low, high) for low, high in llcds_fit.spans(flag))
                for flag in flags))
