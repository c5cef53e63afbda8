* ${key}: RESET_B falls in ${reset_slew_ps} ps with ${load_ff} fF on ${pin}
vclk${i} clk${i} 0 pwl(${clock_points})
vd${i} d${i} 0 pwl(${data_points})
vrb${i} rb${i} 0 pwl(${reset_points})
${cell_line}
cq${i} ${out} 0 ${load}
.meas tran t50${i} when v(${out})=${half} ${sense}=1 td=${edge}
.meas tran t20${i} when v(${out})=${low} ${sense}=1 td=${edge}
.meas tran t80${i} when v(${out})=${high} ${sense}=1 td=${edge}
