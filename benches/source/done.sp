* lt_side done: the charge a code's switches put on the free node at DONE, in the block's sequence

.param t_edge=200p
.param t_hold=100p
.param t_off=350p
.param t_d=3.5n
.param t0=1n
.param t_tail=3n
.param t_slope=500p
.param t_done={t0+t_edge/2+t_d+t_off}
.param t_stop={t_done+t_tail}
.csparam t_off={t_off}
.csparam t_hold={t_hold}
.csparam t_slope={t_slope}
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
VD6 d6 0 0
VD9 d9 0 0
VPB pb 0 0
VCH2 ch2 0 0
VDM2 dm2 0 {vdd}

* PH1 rises with the hold on and falls at DONE. The hold lets the node go t_off before the dump
* line rises, as a hold path balanced against the generator would; the first run finds that
* instant. The node is free from then on, on its own capacitor.
VPH1 ph1 0 PULSE(0 {vdd} {t0} {t_edge} {t_edge} {t_done-t0-t_edge} 1)
VHOLD hold 0 PULSE({vdd} 0 {t_done} {t_hold} {t_hold} 1 2)
VX x xc 0

xdut x xc x2 hold ph1 pb ch1 dm1 ch2 dm2 d0 d6 d9 vbp vbpc vdd 0 lt_side
VX2 x2 0 0

.control
* the dump line's delay from DONE, with the hold on throughout
alter @vhold[pulse] = [ $&v_supply 0 $&t_stop $&t_hold $&t_hold 1 2 ]
tran 10p $&t_stop 0 10p
meas tran t_dm0 when v(dm1)=$&v_mid rise=1 from=$&t_done
let t_release = t_dm0 - t_off
let t_fall = t_release - t_hold / 2
let t_pre = t_fall - 20p
let t_open = t_done - t_slope - t_hold
let t_a = t_open + t_hold + 150p
let t_b = t_done - 20p
set t_fall_text = "$&t_fall"
set t_pre_text = "$&t_pre"
set t_open_text = "$&t_open"
set t_a_text = "$&t_a"
set t_b_text = "$&t_b"

* Each code's slope is read in runs of its own, whose phase never falls and whose hold lets go
* t_slope before DONE, so that no line moves while the node is read and the node spans about
* the voltages it has at DONE. Code 0's run is the reference for the hold's own step.
alter @vph1[pulse] = [ 0 $&v_supply $&t0 $&t_edge $&t_edge 1 2 ]
alter @vhold[pulse] = [ $&v_supply 0 $t_open_text $&t_hold $&t_hold 1 2 ]
set codes = ( 0 16 1 64 )
set enables = ( -1 6 0 9 )
set slopes = ( )
foreach j $enables
  alter vd0 dc = 0
  alter vd6 dc = 0
  alter vd9 dc = 0
  if $j >= 0
    alter vd$j dc = $&v_supply
  end
  set n = $codes[1]
  shift codes
  tran 10p $&t_done 0 10p
  meas tran v_a find v(x) at=$t_a_text
  meas tran v_b find v(x) at=$t_b_text
  if $n = 0
    set drift_0 = "$&v_b - $&v_a"
  else
    let slope = (v_b - v_a - ($drift_0)) / ($t_b_text - $t_a_text)
    set slopes = ( $slopes $&slope )
  end
end

* The node's whole rise from the hold's last instant to the end, against code 0's, is the
* charge of t_off at the code's current plus its charge at DONE. Reading the node before the
* hold lets go and long after the edges keeps the lines' passing coupling out of the figure.
* code -1 is the run without a phase pulse
alter @vhold[pulse] = [ $&v_supply 0 $t_fall_text $&t_hold $&t_hold 1 2 ]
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

  tran 10p $&t_stop 0 10p

  meas tran v_pre find v(x) at=$t_pre_text
  meas tran v_end find v(x) at=$&t_end
  if $n < 0
    set rise_quiet = "$&v_end - $&v_pre"
  end
  if $n = 0
    set rise_0 = "$&v_end - $&v_pre"
  end
  if $n > 0
    set slope = $slopes[1]
    shift slopes
    if $n = 16
      set slope_16 = $slope
    end
    let done_ps_$n = 1e12 * ((v_end - v_pre - ($rise_0)) / $slope - $&t_off)
    print done_ps_$n
    let done_value = done_ps_$n
    set done_$n = "$&done_value"
  end
end

* the charge at DONE at code 0, against the run without a phase pulse
let done_ps_0 = 1e12 * ($rise_0 - ($rise_quiet)) / $slope_16
let done_spread_1 = $done_1 - $done_16
let done_spread_64 = $done_64 - $done_16
print done_ps_0 done_spread_1 done_spread_64
.endc

.end
