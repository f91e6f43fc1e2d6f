* VBP kick of the code's sources on the sized bias cell and the full gate load

.lib @MODELS@ tt
.temp 27
.options reltol=@RELTOL@ method=gear

.param vdd=3.3
.param t_edge=@T_EDGE@
.param t_rise=100p

VDD vdd 0 {vdd}
IBIAS vbp 0 @IBIAS@
IPROBE 0 vbp dc 0 ac 1

* switch gates
* Each gate source carries its final level as its dc value, so the op before the transient is the
* settled state the readings are taken against.
@DRIVE@

* bias cell
@BIAS@

* fingers and cascodes outside the code
@IDLE@

* sources of the code
@SOURCES@

.save v(vbp) v(vbpc) v(s1) v(k1) v(s2) v(k2) i(vx1) i(vx2)

.control
set numdgt=8
op
let vbp_settled = v(vbp)
let vbpc_settled = v(vbpc)
let s_settled = v(s1)
let k_settled = v(k1)
let i_settled = i(vx1)
let i2_settled = i(vx2)
let gm_diode = @m.xd.m@PFET@[gm]
print vbp_settled vbpc_settled s_settled k_settled i_settled i2_settled gm_diode

* VBP's capacitance at the settled point, from its admittance well above the diode's pole
ac lin 1 10meg 10meg
let c_vbp = imag(1 / v(vbp)) / (2 * pi * 1e7)
print c_vbp

tran 1n @T_STOP@
write kick.raw v(vbp) v(vbpc) v(k1) v(s1) i(vx1) i(vx2)
meas tran vbp_before find v(vbp) at=@T_BEFORE@
meas tran vbp_min min v(vbp) from=@T_BEFORE@ to=@T_STOP@
meas tran vbp_max max v(vbp) from=@T_BEFORE@ to=@T_STOP@
meas tran vbp_td find v(vbp) at=@T_D@
meas tran vbp_early find v(vbp) at=@T_EARLY@
meas tran vbp_mid find v(vbp) at=@T_MID@
meas tran vbp_end find v(vbp) at=@T_STOP@
meas tran vbpc_before find v(vbpc) at=@T_BEFORE@
meas tran vbpc_min min v(vbpc) from=@T_BEFORE@ to=@T_STOP@
meas tran vbpc_max max v(vbpc) from=@T_BEFORE@ to=@T_STOP@
meas tran k_before find v(k1) at=@T_BEFORE@
meas tran k_max max v(k1) from=@T_BEFORE@ to=@T_STOP@
meas tran k_min min v(k1) from=@T_BEFORE@ to=@T_STOP@
meas tran k_end find v(k1) at=@T_STOP@
set wr_singlescale
wrdata currents.txt i(vx1) i(vx2)
quit 0
.endc

.end
