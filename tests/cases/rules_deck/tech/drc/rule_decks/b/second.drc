# Second deck file in sorted order

both_a_value = drc_rules['Both_a'].to_f
both_b_value = drc_rules["Both_b"].to_f / 2
count_a_value = drc_rules['Count_a'].to_i
dens_a_value = drc_rules['Dens_a'].to_f
message = "Min. density [%]: #{format_percent(dens_a_value)}"
