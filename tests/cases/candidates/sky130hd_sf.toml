# A model drop: the sf corner of the same sky130 library.
kit = "sky130hd"
description = "sky130 combined library, section sf"

[library]
path = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
section = "sf"
