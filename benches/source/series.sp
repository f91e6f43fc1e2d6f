* lt_side kick with both code-64 sources starting from off, as series switches would

.param t_edge=100p
.param t0=5n
.param t_d=3.5n
.param t_stop=10n
.csparam t0={t0}
.csparam t_stop={t_stop}
.csparam t_win={t0+t_d}
.csparam t_win_end={t0+t_d+1n}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

* D9 and PH1 rise together at t0, B02 dumping; the other side's D9 takes this side's lines
* Each source carries its level after t0 as dc, so the op is the settled state while the
* transient starts from the pulse's first value.
VD0 d0 0 0
VD6 d6 0 0
VD9 d9 0 dc {vdd} PULSE(0 {vdd} {t0} {t_edge} {t_edge} 1 2)
VPB pb 0 0
VHOLD hold 0 0
VPH1 ph1 0 dc {vdd} PULSE(0 {vdd} {t0} {t_edge} {t_edge} 1 2)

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

* I_hi over the window after t_d, signed
* avg would stop at the first time point past the window, so the mean comes from the charge
let charge = integ(i(vx))
meas tran charge_start find charge at=$&t_win
meas tran charge_end find charge at=$&t_win_end
let ihi_window = (charge_end - charge_start) / (t_win_end - t_win)
let ihi_err_pct = 100 * (ihi_window / $ihi_settled - 1)

print vbp_kick_mv ihi_err_pct
.endc

.end
