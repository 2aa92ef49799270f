# corner reader case: a process that is not a kit corner
kind = "cells"

[[corner]]
name = "typ_25"
process = "xx"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
