# corner reader case: a key that no corner has
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
voltage = 1.2
params = {vddio = 3.3}
