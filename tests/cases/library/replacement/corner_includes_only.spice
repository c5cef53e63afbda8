* tt corner with its parameter dropped, so this file gives no statement of its own
.include mosn_tt.spice
