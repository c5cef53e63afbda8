* Two-corner model library for the model set tests

.lib tt
.include tt/corner.spice
.include devices.spice
.endl tt

.lib ff
.include ff/corner.spice
.include devices.spice
.endl ff
