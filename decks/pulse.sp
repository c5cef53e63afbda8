* ${key}: clock ${level} pulse of ${width_ps} ps, clock ${clock_slew_ps} ps, Q ${sense}
vbase${i} base${i} 0 pwl(${base_points})
vlead${i} lead${i} 0 pwl(0 0 ${lead_start} 0 ${lead_end} ${vdd})
vtrail${i} trail${i} 0 pwl(0 ${vdd} ${trail_start} ${vdd} ${trail_end} 0)
bclk${i} clk${i} 0 v=max(0, min(${vdd}, v(base${i}) ${pulse_sign} (v(lead${i}) + v(trail${i}) - ${vdd})))
vd${i} d${i} 0 pwl(${data_points})
${cell_line}
cq${i} q${i} 0 ${load}
.meas tran tfirst${i} when v(q${i})=${half} ${sense}=1 td=${watch_from}
.meas tran tlast${i} when v(q${i})=${half} cross=last
.meas tran tsettle${i} when v(q${i})=${band} cross=last
.meas tran vdead${i} find v(q${i}) at=${deadline}
.meas tran vworst${i} ${worst} v(q${i}) from=${deadline} to=${window_end}
.meas tran vend${i} find v(q${i}) at=${window_end}
