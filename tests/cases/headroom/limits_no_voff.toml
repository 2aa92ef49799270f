# headroom test case: a row that reads vsslink_dc.leak_na without its ground offsets
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "vsslink_leak_cold"
cell = "qg_vsslink"
figure = "vsslink_dc.leak_na"
max = 2
corners = ["typ_25"]
