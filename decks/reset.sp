* ${key}: RESET_B ${kind} with its release ${release_ps} ps from the clock edge, clock ${clock_slew_ps} ps, RESET_B ${reset_slew_ps} ps
vclk${i} clk${i} 0 pwl(${clock_points})
vd${i} d${i} 0 pwl(${data_points})
vrb${i} rb${i} 0 pwl(${reset_points})
${cell_line}
cq${i} q${i} 0 ${load}
cqn${i} q_n${i} 0 ${load}
.meas tran tfirst${i} when v(q${i})=${half} rise=1 td=${watch_from}
.meas tran tlast${i} when v(q${i})=${half} cross=last
.meas tran tsettle${i} when v(q${i})=${band} cross=last
.meas tran vdead${i} find v(q${i}) at=${deadline}
.meas tran vworst${i} min v(q${i}) from=${deadline} to=${window_end}
.meas tran vend${i} find v(q${i}) at=${window_end}
.meas tran q_high${i} max v(q${i}) from=${watch_from} to=${window_end}
.meas tran qn_low${i} min v(q_n${i}) from=${watch_from} to=${window_end}
