# corner reader case: two corners of one name
kind = "cells"

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
