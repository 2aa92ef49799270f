# First deck file in sorted order

ratio_a_value = drc_rules['Ratio_a'].to_f
errors = antenna_check(gate, poly, ratio_a_value)
both_a_value = drc_rules['Both_a'].to_f
wide = metal.width(both_a_value.um, euclidian)
area_a_value = drc_rules['Area_a'].to_f
small = diode.with_area(0, area_a_value)
