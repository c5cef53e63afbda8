* Subset of tests/cases/library/subset.lib section tt for the inv cell, with vth0 of the nmodel.1 bin raised from 0.45 to 0.47 on purpose
.param corner_dvth=0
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
