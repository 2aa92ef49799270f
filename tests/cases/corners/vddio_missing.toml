# corner reader case: params without vddio
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
params = {vcm = 0.6}
