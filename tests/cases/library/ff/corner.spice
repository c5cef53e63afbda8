* ff corner
.param corner_dvth=-0.03
.include mosn_ff.spice
