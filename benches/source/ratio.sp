* lt_side ratio of the code-16 and code-64 sources to I_B02 over the node's swing

* The node follows VSWEEP from 0 to 1 scaled to V_Href, so the sweep needs no vdd inside .control.
.csparam vdd_level={vdd}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

VD0 d0 0 0
VD6 d6 0 {vdd}
VD9 d9 0 {vdd}
VPB pb 0 {vdd}
VPH1 ph1 0 0
VCH2 ch2 0 0
VDM2 dm2 0 {vdd}
VHOLD hold 0 0

VSWEEP sweep 0 0
EX xs 0 sweep 0 {0.2*vdd}
VX xs x 0
VX2 x2 0 0

xdut x x x2 hold ph1 pb ch1 dm1 ch2 dm2 d0 d6 d9 vbp vbpc vdd 0 lt_side

.control

* I_B02 alone, the code's sources dumping
dc vsweep 0 1 0.01
let i_b02 = -i(vx)

* I_16
alter vpb dc=0
alter vph1 dc=$&vdd_level
alter vd9 dc=0
dc vsweep 0 1 0.01
let i_16 = -i(vx)

* I_64
alter vd6 dc=0
alter vd9 dc=$&vdd_level
dc vsweep 0 1 0.01
let i_64 = -i(vx)

let error16 = abs(dc2.i_16 / dc1.i_b02 / 16 - 1)
let error64 = abs(i_64 / dc1.i_b02 / 64 - 1)
let ratio16_err_pct = 100 * vecmax(error16)
let ratio64_err_pct = 100 * vecmax(error64)
let ratio16 = dc2.i_16[50] / dc1.i_b02[50]
print ratio16_err_pct ratio64_err_pct ratio16
.endc

.end
