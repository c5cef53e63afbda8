* ${key}: clock-to-Q at clock ${clock_slew_ps} ps, load ${load_ff} fF
vclk${i} clk${i} 0 pwl(${clock_points})
vd${i} d${i} 0 pwl(${data_points})
${cell_line}
cq${i} ${out} 0 ${load}
.meas tran tr50${i} when v(${out})=${half} rise=1 td=${rise_edge}
.meas tran tr20${i} when v(${out})=${low} rise=1 td=${rise_edge}
.meas tran tr80${i} when v(${out})=${high} rise=1 td=${rise_edge}
.meas tran tf50${i} when v(${out})=${half} fall=1 td=${fall_edge}
.meas tran tf80${i} when v(${out})=${high} fall=1 td=${fall_edge}
.meas tran tf20${i} when v(${out})=${low} fall=1 td=${fall_edge}
