# A model drop whose library is not in the kit.
kit = "sky130hd"
description = "sky130 combined library, section ff"

[library]
section = "ff"
path = "$PDK_ROOT/sky130A/libs.tech/combined/sky130_ff.lib.spice"
