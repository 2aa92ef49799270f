# Planted faults

Each planted fault is a patch for `patch -p1`, applied by `signoff run` to a copy of the project and never to the product. Its first lines say that it is a deliberate test bug, and signoff/quellgen.toml holds a `[[fault]]` entry for it that names the check which must catch it.

| Patch | Planted in | Caught by |
|---|---|---|
| spacing_cut.patch | the rule table writer: Mn_e is written 0.04 um under the deck's value, so Metal2 straps stand 0.20 um apart | signoff drc of qg_string4 (M2.b) |
| stage_dropped.patch | the string floorplan: stage 3 is left out of the plan, so its devices are never drawn | signoff lvs of qg_string4 |
| nx_changed.patch | the layout's devices: XQS2_8 is drawn as the PCell with Nx = 2 | signoff lvs of qg_string4 (stage 2 has 142 emitters against 150), and tests/faults.test, which checks that the change exceeds LVS's 1% in every merged group at the schematics' sizes |
| reverse_le.patch | the layout's devices: reverse diode XQR2 is drawn as the npn13G2V PCell with a 2.5 um emitter in place of 5 um, with the same Nx | signoff lvs of qg_string4 (the reverse diodes split into two sizes) |
| corners_swapped.patch | the reading of the locked corners: typ_25 and typ_125 exchange temperatures | tests/corners.test, which compares each corner's temperature with the locked file, with signoff's header and with SIGNOFF_TEMP in a bench run |
| picker_greatest.patch | the least-leakage picker of the R sweep: qg::picker::least keeps the greatest leakage, so every curve is judged flat and every floor onset falls on the first point | tests/picker.test, whose cases of unequal values in both orders (picker-2.8, picker-4.3) fail with it |
