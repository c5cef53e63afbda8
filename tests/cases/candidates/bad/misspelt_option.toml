# method spelt methd, which ngspice would take without a word
kit = "sky130hd"
description = "gear, misspelt"
options = "methd=gear"
