* lt_side code change from 16 to 64 in mid-stream

.param t_edge=100p
.param t0=5n
.param t_stop=6u
.csparam t0={t0}
.csparam t_stop={t_stop}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

* D6 falls and D9 rises at t0 with both phases high, B02 dumping
* D6 and D9 carry their level after t0 as dc, so the op is the settled state while the
* transient starts from the pulse's first value.
VD0 d0 0 0
VD6 d6 0 dc 0 PULSE({vdd} 0 {t0} {t_edge} {t_edge} 1 2)
VD9 d9 0 dc {vdd} PULSE(0 {vdd} {t0} {t_edge} {t_edge} 1 2)
VPB pb 0 0
VHOLD hold 0 0
VPH1 ph1 0 {vdd}
VCH2 ch2 0 {vdd}
VDM2 dm2 0 0

* nodes held at 0 V, currents are I_hi
VX x 0 0
VX2 x2 0 0

xdut x x x2 hold ph1 pb ch1 dm1 ch2 dm2 d0 d6 d9 vbp vbpc vdd 0 lt_side

.control
op
let ihi_op = i(vx)
set ihi_settled = "$&ihi_op"

* VBP recovers over microseconds, so the step adapts up to 2 ns
tran 10p $&t_stop 0 2n

* VBP against its level at the edge
meas tran vbp_t0 find v(vbp) at=$&t0
meas tran vbp_max max v(vbp) from=$&t0 to=$&t_stop
meas tran vbp_min min v(vbp) from=$&t0 to=$&t_stop
let vbp_step_mv = 1000 * max(abs(vbp_max - vbp_t0), abs(vbp_min - vbp_t0))

* settling, to the end of the run
let deviation = abs(i(vx) / $ihi_settled - 1)
meas tran deviation_end find deviation at=$&t_stop
meas tran t_out when deviation=0.002 cross=last from=$&t0 to=$&t_stop
let settle_ns = 1e9 * (t_out - t0)

print vbp_step_mv
if deviation_end < 0.002
  print settle_ns
else
  echo "I_hi has not settled by the end of the run"
end
.endc

.end
