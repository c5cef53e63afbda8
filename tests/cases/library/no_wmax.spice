* A binned card with no upper width
.subckt mosq d g s b l=0.15u w=0.84u
m1 d g s b qmodel l={l} w={w}
.model qmodel.1 nmos level=54
+ lmin=0.15u lmax=1u wmin=0.42u
.ends mosq
