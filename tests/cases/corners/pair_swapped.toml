# comparison case: the corners of pair.toml with their temperatures exchanged
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "room"
process = "tt"
vdd = 1.2
temp = 125
params = {vddio = 3.3}

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
