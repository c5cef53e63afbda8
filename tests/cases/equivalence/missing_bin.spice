* Subset of tests/cases/library/subset.lib section tt for the inv cell, with the nmodel.1 bin that its mosn picks left out on purpose
.param corner_dvth=0
.subckt mosn d g s b l=0.15u w=0.84u nf=1
.param dvth={0.012*nf} sa=0
m1 d g s b nmodel l={l} w={w}
.model nmodel.2 nmos level=54 version=4.5
+ lmin=1u lmax=20u
+ wmin=0.36u wmax=5u
+ vth0=0.43
.ends mosn
.subckt mosp d g s b l=0.15u w=1.26u
m1 d g s b pmodel l={l} w={w}
.model pmodel pmos level=54 version=4.5 vth0=-0.52
.ends mosp
.param inv_ratio=2
.subckt inv a y vdd vss
xp y a vdd vdd mosp w={inv_ratio*0.42u}
xn y a vss vss mosn
.ends inv
