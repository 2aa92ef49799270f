# a row at a corner the file lacks
[[corner]]
name = "typ_25"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "slow_25"
process = "ss"
vdd = 1.08
temp = 25
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddio = 3.0}

[[spec]]
name = "link_peak"
cell = "qg_vsslink"
figure = "vsslink_tlp.vpeak_v"
max = 2.5
corners = ["hot_150"]
