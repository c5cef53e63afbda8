# A description and nothing else.
kit = "sky130hd"
description = "the tt corner as the kit has it"
