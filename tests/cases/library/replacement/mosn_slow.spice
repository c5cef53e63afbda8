* mosn, tt cards with vth0 raised by 20 mV
.subckt mosn d g s b l=0.15u w=0.84u nf=1
.param dvth={0.012*nf} sa=0
m1 d g s b nmodel l={l} w={w}
.model nmodel.1 nmos level=54 version=4.5
+ lmin=0.15u lmax=1u
+ wmin=0.42u wmax=7u
+ vth0=0.47
.model nmodel.2 nmos level=54 version=4.5
+ lmin=1u lmax=20u
+ wmin=0.36u wmax=5u
+ vth0=0.45
.ends mosn
