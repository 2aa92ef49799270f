# corner reader case: a corner without its temperature
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
params = {vddio = 3.3}
