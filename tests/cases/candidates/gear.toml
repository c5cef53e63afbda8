# Gear integration in place of ngspice's default trapezoidal rule.
kit = "sky130hd"
description = "ngspice option method=gear"
options = "method=gear"
