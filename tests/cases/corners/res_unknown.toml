# corner reader case: a resistor corner that is not bcs or wcs
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
res = "max"
params = {vddio = 3.3}
