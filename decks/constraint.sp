* ${key}: D ${edge} at s = ${s_ps} ps, h = ${h_ps} ps, clock ${clock_slew_ps} ps, data ${data_slew_ps} ps
vclk${i} clk${i} 0 pwl(${clock_points})
vlead${i} lead${i} 0 pwl(0 ${lead_from} ${lead_start} ${lead_from} ${lead_end} ${lead_to})
vtrail${i} trail${i} 0 pwl(0 ${trail_from} ${trail_start} ${trail_from} ${trail_end} ${trail_to})
bd${i} d${i} 0 v=max(0, min(${vdd}, v(lead${i}) + v(trail${i}) - ${offset}))
${cell_line}
cq${i} q${i} 0 ${load}
.meas tran tfirst${i} when v(q${i})=${half} ${sense}=1 td=${watch_from}
.meas tran tlast${i} when v(q${i})=${half} cross=last
.meas tran tsettle${i} when v(q${i})=${band} cross=last
.meas tran vdead${i} find v(q${i}) at=${deadline}
.meas tran vworst${i} ${worst} v(q${i}) from=${deadline} to=${window_end}
.meas tran vend${i} find v(q${i}) at=${window_end}
