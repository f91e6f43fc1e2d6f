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
.csparam t_mid={t0+t_d+t_edge/2}
.csparam v_href={0.2*vdd}
.csparam i_code={i_code}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

* code 16, B02 dumping
VD0 d0 0 0
VD6 d6 0 {vdd}
VD9 d9 0 0
VPB pb 0 0
VCH2 ch2 0 0
VDM2 dm2 0 {vdd}
VPH1 ph1 0 PULSE(0 {vdd} {t0} {t_edge} {t_edge} 1 2)
VHOLD hold 0 PULSE({vdd} 0 {t0+t_d} {t_edge} {t_edge} 1 2)

* Reference: an ideal switch that holds the node at VSS and lets go at the release's midpoint,
* with no charge of its own. It is open in the first run, where the cell's hold works alone.
VREF ref 0 PULSE(0 0 {t0+t_d} 1p 1p 1 2)
SREF x 0 ref 0 ideal
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15

* node current through VXC, other side held at 0 V
VXC x xc 0
VX2 x2 0 0

xdut x xc x2 hold ph1 pb ch1 dm1 ch2 dm2 d0 d6 d9 vbp vbpc vdd 0 lt_side

.control
tran 10p $&t_stop 0 10p

* supply, settled before the edge
meas tran idd_mean avg i(vdd) from=$&t_idd_start to=$&t_idd_end
let idd_ua = -1e6 * idd_mean
meas tran t_cross when v(x)=$&v_href rise=1 from=$&t_release
set idd_text = "$&idd_ua"
set t_cross_text = "$&t_cross"

* the same edge with the cell's hold off and the ideal switch doing its work
alter @vhold[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @vref[pulse] = [ 1 0 $&t_mid 1p 1p 1 2 ]
tran 10p $&t_stop 0 10p
meas tran t_ideal when v(x)=$&v_href rise=1 from=$&t_release

* charge the hold leaves on the node, as time at I_16, against the ideal release
let idd_ua = $idd_text
let lag = $t_cross_text - t_ideal
let lag_ps = 1e12 * abs(lag)
let excess_fc = -1e15 * lag * i_code

print idd_ua lag_ps excess_fc
.endc

.end
