# headroom test case: two rows that read vsslink_dc.leak_na at different ground offsets
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "vsslink_leak_cold"
cell = "qg_vsslink"
figure = "vsslink_dc.leak_na"
max = 2
at = {voff = [-0.3, 0.3]}

[[spec]]
name = "vsslink_leak_hot"
cell = "qg_vsslink"
figure = "vsslink_dc.leak_na"
max = 1500
at = {voff = [-0.5, 0.5]}
