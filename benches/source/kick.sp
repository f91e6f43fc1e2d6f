* lt_side kick: both code-64 sources steered from dump to node together

.param t_edge=100p
.param t0=5n
.param t_d=3.5n
.param t_fall=12n
.param t_stop=16n
.csparam t0={t0}
.csparam t_stop={t_stop}
.csparam t_win={t0+t_d}
.csparam t_win_end={t0+t_d+1n}
.csparam t_fall={t_fall}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

* code 64 on both sides, B02 dumping
* PH1 carries its level after t0 as dc, so the op is the settled state while the transient
* starts from the pulse's first value. The other side's D9 takes this side's lines, so both
* steer at the same instant, the worst case for VBP.
VD0 d0 0 0
VD6 d6 0 0
VD9 d9 0 {vdd}
VPB pb 0 0
VHOLD hold 0 0
VPH1 ph1 0 dc {vdd} PULSE(0 {vdd} {t0} {t_edge} {t_edge} {t_fall-t0-t_edge} 1)

* nodes held at 0 V, currents are I_hi
VX x 0 0
VX2 x2 0 0

xdut x x x2 hold ph1 pb ch1 dm1 ch1 dm1 d0 d6 d9 vbp vbpc vdd 0 lt_side

.control
op
let ihi_op = i(vx)
set ihi_settled = "$&ihi_op"

tran 10p $&t_stop 0 10p

* VBP against its level at the edge
meas tran vbp_t0 find v(vbp) at=$&t0
meas tran vbp_max max v(vbp) from=$&t0 to=$&t_win_end
meas tran vbp_min min v(vbp) from=$&t0 to=$&t_win_end
let vbp_kick_mv = 1000 * max(abs(vbp_max - vbp_t0), abs(vbp_min - vbp_t0))

* I_hi over the window after t_d
* avg would stop at the first time point past the window, so the mean comes from the charge
let charge = integ(i(vx))
meas tran charge_start find charge at=$&t_win
meas tran charge_end find charge at=$&t_win_end
let ihi_window = (charge_end - charge_start) / (t_win_end - t_win)
let ihi_err_pct = 100 * abs(ihi_window / $ihi_settled - 1)

* settling, up to the falling edge
let deviation = abs(i(vx) / $ihi_settled - 1)
meas tran deviation_end find deviation at=$&t_fall

* K over both edges
meas tran k_peak_v max v(xdut.xs9.k) from=$&t0 to=$&t_stop
let cascode_vsd = v(xdut.xs9.s) - v(xdut.xs9.k)
meas tran k_headroom_v min cascode_vsd from=$&t0 to=$&t_stop

print vbp_kick_mv ihi_err_pct
* A current that never settles prints no settle_ns, which fails its row and leaves the others read.
if deviation_end < 0.002
  meas tran t_out when deviation=0.002 cross=last from=$&t0 to=$&t_fall
  let settle_ns = 1e9 * (t_out - t0)
  print settle_ns
else
  echo "I_hi has not settled by the falling edge"
end
.endc

.end
