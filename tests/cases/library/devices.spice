* Devices common to both corners
.subckt mosp d g s b l=0.15u w=1.26u
m1 d g s b pmodel l={l} w={w}
.model pmodel pmos level=54 version=4.5 vth0=-0.52
.ends mosp

.subckt res_poly p m b w=0.35u l=2u
r1 p m r={48*l/w}
.ends res_poly
