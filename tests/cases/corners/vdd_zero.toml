# corner reader case: a rail of zero
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 0
temp = 25
params = {vddio = 3.3}
