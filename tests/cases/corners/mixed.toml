# corner reader case: only the [[corner]] tables are read
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"       # ss at -40 C
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
params = {vddio = 3.0, vcm = 0.6}

[library]
cells = [
  "first",
  "second#third",
]

[[spec]]
name = "skipped"
figure = "bench.figure"
max = 1x5
at = {dir = [-1, 1]}

[[corner]]
name = "hot"
process = "ff"
vdd = 0.01
temp = 125
params = {vddio = 3.6}
