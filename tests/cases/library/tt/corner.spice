* tt corner
.param corner_dvth=0
.include mosn_tt.spice
