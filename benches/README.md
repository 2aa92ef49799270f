# Benches

Each cell's ngspice decks live here, one file a bench, each with a title line: CELL_dc.sp, CELL_tlp.sp and CELL_headroom.sp. `signoff run` simulates them on the netlist that `signoff extract` writes, at every corner of the locked specification, and judges the figures they print as `name = number`.

No deck is written yet. The qg_string4 benches come next, and until then their specification rows are listed in signoff/pending.
