# an integration method that ngspice does not have
kit = "sky130hd"
description = "an unknown method"
options = "method=euler"
