* lt_side settling on the node after hold release, code 16

.param t_edge=100p
.param t0=5n
.param t_d=3.5n
.param t_stop=18n
.param i_code=80u
.csparam t0={t0}
.csparam t_stop={t_stop}
.csparam t_idd_start={t0-3n}
.csparam t_idd_end={t0-0.5n}
.csparam t_release={t0+t_d}
.csparam t_before={t0+t_d-1n}
.csparam v_href={0.2*vdd}
.csparam v_half={0.5*vdd}
.csparam i_code={i_code}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

* code 16, B02 dumping
VD0 d0 0 0
VD6 d6 0 {vdd}
VD9 d9 0 0
VPB pb 0 0
VPH2 ph2 0 0
VPH1 ph1 0 PULSE(0 {vdd} {t0} {t_edge} {t_edge} 1 2)
VHOLD hold 0 PULSE({vdd} 0 {t0+t_d} {t_edge} {t_edge} 1 2)

* node current through VXC, other side held at 0 V
VXC x xc 0
VX2 x2 0 0

xdut x xc x2 hold ph1 ph2 pb d0 d6 d9 vbp vbpc vdd 0 lt_side

.control
tran 5p $&t_stop 0 5p

* supply, settled before the edge
meas tran idd_mean avg i(vdd) from=$&t_idd_start to=$&t_idd_end
let idd_ua = -1e6 * idd_mean

* ramp at V_Href against its own late slope
let v_late = 0.9 * v_href
meas tran t_rel when v(hold)=$&v_half fall=1 from=$&t_before
meas tran t_late when v(x)=$&v_late rise=1 from=$&t_release
meas tran t_cross when v(x)=$&v_href rise=1 from=$&t_release
let slope = (v_href - v_late) / (t_cross - t_late)
let lag = t_cross - t_rel - v_href / slope
let lag_ps = 1e12 * abs(lag)
let excess_fc = 1e15 * abs(lag) * i_code

print idd_ua lag_ps excess_fc
.endc

.end
