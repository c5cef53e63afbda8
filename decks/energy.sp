* ${title}
${models}
.options num_threads=1
.temp ${temp}
.subckt drv in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=${wp} l=${length}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=${wn} l=${length}
.ends
vsupply vdd 0 ${vdd}
vin in 0 pulse(0 ${vdd} ${delay} ${edge} ${edge} ${width} ${period})
xdrv in out vdd drv
vload out load 0
cload load 0 ${load}
.tran ${print_step} ${stop} 0 ${step}
.meas tran supply integ i(vsupply) from=${window_start} to=${window_end}
.meas tran charged integ i(vload) from=${charge_start} to=${window_end}
.meas tran rise20 when v(out)=${low} rise=2
.meas tran rise80 when v(out)=${high} rise=2
.meas tran fall80 when v(out)=${high} fall=2
.meas tran fall20 when v(out)=${low} fall=2
.end
