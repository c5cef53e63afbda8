* Cells built from the library devices
.param inv_ratio=2

.subckt inv a y vdd vss
xp y a vdd vdd mosp w={inv_ratio*0.42u}
xn y a vss vss mosn
.ends inv

* Binned cards outside any subcircuit
.model hmodel.1 nmos level=54 version=4.5
+ lmin=0.15u lmax=1u wmin=0.42u wmax=7u
.model hmodel.2 nmos level=54 version=4.5
+ lmin=1u lmax=20u wmin=0.42u wmax=7u
