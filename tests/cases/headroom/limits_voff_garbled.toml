# headroom test case: a ground offset that is not a number
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "vsslink_leak_cold"
cell = "qg_vsslink"
figure = "vsslink_dc.leak_na"
max = 2
at = {voff = [-0.3, 0.3V]}
