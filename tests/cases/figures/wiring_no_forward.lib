* qg_string4 wiring resistance, a test case whose typ section has no wire_forward

.lib typ
.param wire_reverse = 0.6440
.endl typ

.lib wcs
.param wire_forward = 2.3138
.param wire_reverse = 0.9553
.endl wcs
