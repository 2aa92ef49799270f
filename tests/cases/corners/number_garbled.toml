# corner reader case: a rail that is not a number
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2.0
temp = 25
params = {vddio = 3.3}
