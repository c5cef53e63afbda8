* ${key}: RESET_B low for ${width_ps} ps, RESET_B ${reset_slew_ps} ps
vclk${i} clk${i} 0 pwl(${clock_points})
vd${i} d${i} 0 pwl(${data_points})
vrb${i} rb${i} 0 pwl(${reset_points})
${cell_line}
cq${i} q${i} 0 ${load}
.meas tran tfirst${i} when v(q${i})=${half} fall=1 td=${watch_from}
.meas tran tlast${i} when v(q${i})=${half} cross=last
.meas tran tsettle${i} when v(q${i})=${band} cross=last
.meas tran vdead${i} find v(q${i}) at=${deadline}
.meas tran vworst${i} max v(q${i}) from=${deadline} to=${window_end}
.meas tran vend${i} find v(q${i}) at=${window_end}
