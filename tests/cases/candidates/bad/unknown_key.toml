# A corner is chosen by the run, so a candidate may not name one.
kit = "sky130hd"
description = "gear integration at the tt corner"
corner = "tt"
options = "method=gear"
