* ${title}
${models}
.options num_threads=1
.temp ${temp}
vsupply vdd 0 ${vdd}
* The gate sweeps |V_GS|: an NMOS gate sits on g, a PMOS gate on gp = vdd - g.
vg g 0 0
egp vdd gp g 0 1
${devices}
.control
set numdgt=12
set width=${width}
set nobreak
dc vg 0 ${vdd} ${step}
print ${currents}
.endc
.end
