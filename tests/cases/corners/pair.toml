# comparison case: two typical corners and two rows
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "room"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 125
params = {vddio = 3.3}

[[spec]]
name = "hot_rows"
figure = "bench.figure"
max = 1
corners = ["hot"]
at = {temp = [25, 125]}

[[spec]]
name = "every_corner"
figure = "bench.figure"
max = 1
