* lt_cpair capacitance of each node to VSS and between the nodes, from two ac points

* C of one node, for c_c_pct: C in designs/tda_g16/sizes.tcl
.param c_node=476.905f
.param f_ac=1meg
.csparam c_node={c_node}
.csparam f_ac={f_ac}

* Both nodes sit at 0 V; one of them carries the ac drive at a time.
VX1 x1 0 dc 0 ac 1
VX2 x2 0 dc 0 ac 0
VSS vss 0 0

xdut x1 x2 vss lt_cpair

.control
* X1 driven, X2 held
ac lin 1 $&f_ac $&f_ac
let w = 2 * pi * real(frequency)
let c11 = -imag(i(vx1)) / w
let c21 = imag(i(vx2)) / w

* X2 driven, X1 held
alter @vx1[acmag] = 0
alter @vx2[acmag] = 1
ac lin 1 $&f_ac $&f_ac
let w = 2 * pi * real(frequency)
let c22 = -imag(i(vx2)) / w
let c12 = imag(i(vx1)) / w

* The held node's current is the coupling's, whatever its sign.
let c1_ff = 1e15 * ac1.c11
let c2_ff = 1e15 * c22
let c_c_ff = 1e15 * (abs(ac1.c21) + abs(c12)) / 2
let c_c_pct = 100 * c_c_ff / (1e15 * c_node)
let c_diff_pct = 100 * abs(c1_ff - c2_ff) / ((c1_ff + c2_ff) / 2)
print c1_ff c2_ff c_c_ff c_c_pct c_diff_pct
.endc

.end
