* Two-corner library with cells, for the model subset tests

.lib tt
.include tt/corner.spice
.include devices.spice
.include cells.spice
.endl tt

.lib ff
.include ff/corner.spice
.include devices.spice
.include cells.spice
.endl ff
