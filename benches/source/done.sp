* lt_side done: the charge a code's switches put on the free node at DONE, in the block's sequence

.param t_edge=200p
.param t_hold=100p
.param t_off=350p
.param t_d=3.5n
.param t0=1n
.param t_tail=3n
.param t_done={t0+t_edge/2+t_d+t_off}
.param t_stop={t_done+t_tail}
.csparam t_off={t_off}
.csparam t_hold={t_hold}
.csparam t_done={t_done}
.csparam t_stop={t_stop}
.csparam t_end={t_stop-50p}
.csparam t0={t0}
.csparam t_edge={t_edge}
.csparam t_width={t_done-t0-t_edge}
.csparam v_mid={vdd/2}
.csparam v_supply={vdd}

VDD vdd 0 {vdd}
IBIAS vbp 0 10u

VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 0
VD7 d7 0 0
VD8 d8 0 0
VD9 d9 0 0
VD10 d10 0 0
VD11 d11 0 0
VPB pb 0 0
VPH2 ph2 0 0

* PH1 rises with the hold on and falls at DONE. The hold lets the node go t_off before the dump
* line rises, as a hold path balanced against the generator would; the first run finds that
* instant. The node is free from then on, on its own capacitor.
VPH1 ph1 0 PULSE(0 {vdd} {t0} {t_edge} {t_edge} {t_done-t0-t_edge} 1)
VHOLD hold 0 PULSE({vdd} 0 {t_done} {t_hold} {t_hold} 1 2)
VX x xc 0

xdut x xc x2 hold ph1 ph2 pb d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 vbp vbpc vdd 0 lt_side
VX2 x2 0 0

.control
* the dump line's delay from DONE, with the hold on throughout
alter @vhold[pulse] = [ $&v_supply 0 $&t_stop $&t_hold $&t_hold 1 2 ]
tran 10p $&t_stop 0 10p
meas tran t_dm0 when v(xdut.dm1)=$&v_mid rise=1 from=$&t_done
let t_release = t_dm0 - t_off
let t_fall = t_release - t_hold / 2
let t_a = t_release + 120p
let t_b = t_dm0 - 30p
set t_fall_text = "$&t_fall"
set t_a_text = "$&t_a"
set t_b_text = "$&t_b"
set t_dm_text = "$&t_dm0"
alter @vhold[pulse] = [ $&v_supply 0 $t_fall_text $&t_hold $&t_hold 1 2 ]

* The hold's release moves the free node by a few millivolts with no source on, and so may the
* phase lines. The first run has no phase pulse, the second none of the code's sources; each
* code's slope is read against the first and its charge at DONE against the second. Code 0's
* charge is taken as time at code 16's slope.
* code -1 is the run without a phase pulse
set codes = ( -1 0 16 1 64 )
set enables = ( -1 -1 6 0 9 )
foreach j $enables
  alter vd0 dc = 0
  alter vd6 dc = 0
  alter vd9 dc = 0
  if $j >= 0
    alter vd$j dc = $&v_supply
  end
  set n = $codes[1]
  shift codes
  if $n < 0
    alter @vph1[pulse] = [ 0 0 $&t_stop $&t_edge $&t_edge 1 2 ]
  else
    alter @vph1[pulse] = [ 0 $&v_supply $&t0 $&t_edge $&t_edge $&t_width 1 ]
  end

  * The step is held to 10 ps, because the node is read at the dump line's crossing.
  tran 10p $&t_stop 0 10p

  meas tran v_a find v(x) at=$t_a_text
  meas tran v_b find v(x) at=$t_b_text
  meas tran v_dm find v(x) at=$t_dm_text
  meas tran v_end find v(x) at=$&t_end
  if $n < 0
    set rise_quiet = "$&v_b - $&v_a"
    set after_quiet = "$&v_end - $&v_dm"
  end
  if $n = 0
    set after_0 = "$&v_end - $&v_dm"
  end
  if $n > 0
    let slope = (v_b - v_a - ($rise_quiet)) / ($t_b_text - $t_a_text)
    let done_ps_$n = 1e12 * (v_end - v_dm - ($after_0)) / slope
    print done_ps_$n
    let done_value = done_ps_$n
    set done_$n = "$&done_value"
    if $n = 16
      set slope_16 = "$&slope"
    end
  end
end

* the charge at DONE at code 0, against the run without a phase pulse
let done_ps_0 = 1e12 * ($after_0 - ($after_quiet)) / $slope_16
let done_spread_1 = $done_1 - $done_16
let done_spread_64 = $done_64 - $done_16
print done_ps_0 done_spread_1 done_spread_64
.endc

.end
