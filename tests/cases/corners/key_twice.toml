# corner reader case: a key given twice
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
temp = 125
params = {vddio = 3.3}
