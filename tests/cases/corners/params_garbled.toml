# corner reader case: a parameter with a unit
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3V}
