* lt_array ratio of each source to I_B02, all drains at one voltage

* VBP from a diode of two unit fingers on a 10 uA sink, as lt_bias makes it. The drains sit
* V_SD below VDD, swept over 0.9 V to 1.25 V, the span the cascodes give them in lt_side.
VDD vdd 0 {vdd}
IBIAS vbp 0 10u
XDIODE vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.97 l=4 mult=2 m=2

VSD vdd s 0.9
V0 s s0 0
V1 s s1 0
V2 s s2 0
V3 s s3 0
V4 s s4 0
V5 s s5 0
V6 s s6 0
V7 s s7 0
V8 s s8 0
V9 s s9 0
V10 s s10 0
V11 s s11 0
VB s sb 0

xdut s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 sb vbp vdd lt_array

.control
dc vsd 0.9 1.25 0.05
let ib = i(vb)
let e0 = abs(i(v0) / ib - 1)
let e1 = abs(i(v1) / ib - 1)
let e2 = abs(i(v2) / ib - 1)
let e3 = abs(i(v3) / (4 * ib) - 1)
let e4 = abs(i(v4) / (4 * ib) - 1)
let e5 = abs(i(v5) / (4 * ib) - 1)
let e6 = abs(i(v6) / (16 * ib) - 1)
let e7 = abs(i(v7) / (16 * ib) - 1)
let e8 = abs(i(v8) / (16 * ib) - 1)
let e9 = abs(i(v9) / (64 * ib) - 1)
let e10 = abs(i(v10) / (64 * ib) - 1)
let e11 = abs(i(v11) / (64 * ib) - 1)
let worst = vecmax(e0)
foreach e e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11
  if vecmax($e) > worst
    let worst = vecmax($e)
  end
end
let ratio_err_pct = 100 * worst
let ratio16 = i(v6)[0] / ib[0]
let ratio64 = i(v9)[0] / ib[0]
let ib02_ua = abs(ib[0]) * 1e6
print ratio_err_pct ratio16 ratio64 ib02_ua
.endc

.end
