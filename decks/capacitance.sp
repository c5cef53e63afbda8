* ${key}: charge into ${pin} over one rising and one falling ramp of ${slew_ps} ps
vclk${i} clk${i} 0 pwl(${clock_points})
vd${i} d${i} 0 pwl(${data_points})${extra}
${cell_line}
cq${i} q${i} 0 ${load}
.meas tran qrise${i} integ i(v${source}${i}) from=${rise_from} to=${rise_to}
.meas tran qfall${i} integ i(v${source}${i}) from=${fall_from} to=${fall_to}
