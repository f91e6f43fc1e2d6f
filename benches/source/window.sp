* lt_side window: charge each source delivers to the node over one phase pulse, against t_off

.param t_edge=200p
.param t_off=350p
.param t_d=3.5n
.param t0=1n
.param t_tail=3n
.param t_stop={t0+t_d+t_off+t_tail}
.csparam t_off={t_off}
.csparam t_d={t_d}
.csparam t_stop={t_stop}
.csparam t_end={t_stop-50p}
.csparam t_start={t0-0.1n}
.csparam t_settled={t0+t_d+t_off-0.1n}
.csparam t_rise={t0+t_edge/2}
.csparam t_fall={t0+t_d+t_off+t_edge/2}
.csparam v_supply={vdd}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

* one source at a time, B02 dumping, hold off
VD0 d0 0 0
VD6 d6 0 0
VD9 d9 0 0
VPB pb 0 0
VHOLD hold 0 0
VCH2 ch2 0 0
VDM2 dm2 0 {vdd}

* PH1 high for t_d + t_off between its midpoints, as the lagging side's phase in the block.
* A lone 350 ps pulse never lets the dump go, because lt_mbb's make-before-break loop is longer
* than that, so the pulse is stretched by t_d and t_d is taken off again.
* The dc level is the charge position, for the op.
VPH1 ph1 0 dc {vdd} PULSE(0 {vdd} {t0} {t_edge} {t_edge} {t_d+t_off-t_edge} 1)

* node held mid-swing (V_Href is 0.2 VDD), other side at 0 V
VX x 0 {0.1*vdd}
VX2 x2 0 0

xdut x x x2 hold ph1 pb ch1 dm1 ch2 dm2 d0 d6 d9 vbp vbpc vdd 0 lt_side

.control
set units = ( 1 16 64 )
foreach source d0 d6 d9
  alter vd0 dc = 0
  alter vd6 dc = 0
  alter vd9 dc = 0
  alter v$source dc = $&v_supply

  * settled current in the charge position
  op
  let i_on = i(vx)
  set i_on_text = "$&i_on"

  * The step is held to 10 ps, because the charge is read from every point.
  tran 10p $&t_stop 0 10p

  * leakage into the node with the source in the dump, taken off the whole run
  let i_leak = i(vx)[0]
  let charge = integ(i(vx) - i_leak)
  meas tran q_start find charge at=$&t_start
  meas tran q_settled find charge at=$&t_settled
  meas tran q_end find charge at=$&t_end
  meas tran i_settled find i(vx) at=$&t_settled

  * each edge's delay to the node, as the instant an ideal step of I_on would give the same charge
  let open_ps = 1e12 * (t_settled - (q_settled - q_start) / $i_on_text - t_rise)
  let close_ps = 1e12 * (t_settled + (q_end - q_settled) / $i_on_text - t_fall)
  let window_ps = 1e12 * ((q_end - q_start) / $i_on_text - t_d)
  let window_ratio = window_ps / (1e12 * t_off)
  let settled_err_pct = 100 * (i_settled / $i_on_text - 1)

  set n = $units[1]
  shift units
  let open_ps_$n = open_ps
  let close_ps_$n = close_ps
  let window_ps_$n = window_ps
  let window_ratio_$n = window_ratio
  let settled_err_pct_$n = settled_err_pct
  print open_ps_$n close_ps_$n window_ps_$n window_ratio_$n settled_err_pct_$n
end
.endc

.end
