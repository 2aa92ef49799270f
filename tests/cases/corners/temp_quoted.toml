# corner reader case: a temperature given as a string
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = "25"
params = {vddio = 3.3}
