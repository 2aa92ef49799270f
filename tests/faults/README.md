# Planted faults

Each planted fault is a patch for `patch -p1`, applied by `signoff run` to a copy of the project and never to the product. Its first lines say that it is a deliberate test bug, and signoff/quellgen.toml holds a `[[fault]]` entry for it that names the check which must catch it.

The plan's five faults are not planted yet. They are listed in signoff/pending under `plan:fault`.
