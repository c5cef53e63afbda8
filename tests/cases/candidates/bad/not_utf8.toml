# A description in Latin-1.
kit = "sky130hd"
description = "threshold +20 mV at 25 °C"
options = "method=gear"
