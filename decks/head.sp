${models}
.options num_threads=1
.temp ${temp}
.include ${netlist}
vsupply vdd 0 ${vdd}
