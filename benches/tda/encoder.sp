* lt_encoder: every code 0 to 255 in one transient, each enable against the thermometer table

.param tcode=4n
.param tedge=100p
* reltol 3e-4 reads every count as 1e-4 does, and settle_ns within 0.04 ns, in three quarters of
* the time; at 1e-3 settle_ns moved by 0.16 ns at ss, -40 C, 3.0 V (runs/2026-12-22-cost.md)
.options reltol=3e-4
.csparam tcode={tcode}
.csparam vdd_level={vdd}

VDD vdd 0 {vdd}

* Bi is a square wave of period 2^(i+1) tcode, so the code counts up by one every tcode.
* Every edge starts at a multiple of tcode.
VB0 b0 0 PULSE(0 {vdd} {tcode} {tedge} {tedge} {tcode - tedge} {2 * tcode})
VB1 b1 0 PULSE(0 {vdd} {2 * tcode} {tedge} {tedge} {2 * tcode - tedge} {4 * tcode})
VB2 b2 0 PULSE(0 {vdd} {4 * tcode} {tedge} {tedge} {4 * tcode - tedge} {8 * tcode})
VB3 b3 0 PULSE(0 {vdd} {8 * tcode} {tedge} {tedge} {8 * tcode - tedge} {16 * tcode})
VB4 b4 0 PULSE(0 {vdd} {16 * tcode} {tedge} {tedge} {16 * tcode - tedge} {32 * tcode})
VB5 b5 0 PULSE(0 {vdd} {32 * tcode} {tedge} {tedge} {32 * tcode - tedge} {64 * tcode})
VB6 b6 0 PULSE(0 {vdd} {64 * tcode} {tedge} {tedge} {64 * tcode - tedge} {128 * tcode})
VB7 b7 0 PULSE(0 {vdd} {128 * tcode} {tedge} {tedge} {128 * tcode - tedge} {256 * tcode})

xdut b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 vdd 0 lt_encoder

* Each enable drives the D pin of one steered source on either side: its select's two gates and
* the A inputs of its two NAND2 gates, which the 64-unit sources have four of. A capacitor
* stands in for both pins and the wire, because gates as the load doubled the run's time. The
* deck refuses it if it is lighter than twice the charge that xref, the D pin of one 64-unit
* source, draws from VREF on its edges before the first code.
.param cload=160f
.csparam cload={cload}
cload0 d0 0 {cload}
cload1 d1 0 {cload}
cload2 d2 0 {cload}
cload3 d3 0 {cload}
cload4 d4 0 {cload}
cload5 d5 0 {cload}
cload6 d6 0 {cload}
cload7 d7 0 {cload}
cload8 d8 0 {cload}
cload9 d9 0 {cload}
cload10 d10 0 {cload}
cload11 d11 0 {cload}

* The reference source is off: VBP at VDD, its phases low, X at VSS.
.include $ROOT/build/cells/lt_src_64.spice
VREF ref 0 PWL(0 0 1n 0 {1n + tedge} {vdd} 2.5n {vdd} {2.5n + tedge} 0)
VBPC vbpc 0 {vdd / 3}
xref ref 0 0 0 vdd vbpc vdd 0 lt_src_64

.control
* The reference's charge comes first, on a fine fixed step, because on the main run's coarse
* steps the integral read a third high. The main run's step adapts up to 1 ns between edges,
* and the 20 ps grid is only where linearize reads.
tran 5p 3.9n
meas tran charge_rise integ i(VREF) from=0.9n to=2.5n
meas tran charge_fall integ i(VREF) from=2.5n to=3.9n
let load_ff = 1e15 * abs(charge_rise) / vdd_level
if abs(charge_fall) gt abs(charge_rise)
  let load_ff = 1e15 * abs(charge_fall) / vdd_level
end

* each tran and linearize makes a new plot, so the figure crosses over as text
set load_text = "$&load_ff"
tran 20p 1.024u 0 1n
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
let load_ff = $load_text

* Every grid point belongs to one code's window, from its edges to the next code's. The
* enables are sampled at the window's last point, and once more halfway, to show the margin.
let step = 20p
let per_code = floor(tcode / step + 0.5)
let index = vector(length(v(d0)))
let code = floor((index + 0.5) / per_code)
let phase = index - code * per_code + 1
let inside = code lt 256
let sampled = phase eq per_code
let half = phase eq floor(per_code / 2)
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

* the table, from the code's bits
let b0 = code - 2 * floor(code / 2)
let b1 = floor(code / 2) - 2 * floor(code / 4)
let b2 = floor(code / 4) - 2 * floor(code / 8)
let b3 = floor(code / 8) - 2 * floor(code / 16)
let b4 = floor(code / 16) - 2 * floor(code / 32)
let b5 = floor(code / 32) - 2 * floor(code / 64)
let b6 = floor(code / 64) - 2 * floor(code / 128)
let b7 = floor(code / 128) - 2 * floor(code / 256)
let want0 = b1 + b0 - b1 * b0
let want1 = b1
let want2 = b1 * b0
let want3 = b3 + b2 - b3 * b2
let want4 = b3
let want5 = b3 * b2
let want6 = b5 + b4 - b5 * b4
let want7 = b5
let want8 = b5 * b4
let want9 = b7 + b6 - b7 * b6
let want10 = b7
let want11 = b7 * b6

* An enable is wrong while it is outside the tenth of the supply at its wanted rail. settle is
* the latest point after a code's edges at which one still is. The grid's very last point
* already belongs to a code 256 and is left out.
let errors = 0
let errors_at_half = 0
let settle = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11
  let want = want$j
  let wrong = inside * (want * (v(d$j) lt high) + (1 - want) * (v(d$j) gt low))
  let errors = errors + floor(length(code) * mean(wrong * sampled) + 0.5)
  let errors_at_half = errors_at_half + floor(length(code) * mean(wrong * half) + 0.5)
  let late = vecmax(phase * wrong)
  if late gt settle
    let settle = late
  end
end

* The codes' count and the last sample's code prove that the run reached code 255.
let codes = floor(length(code) * mean(sampled) + 0.5)
let last_code = vecmax(code * sampled)
let settle_ns = settle * step * 1e9
print load_ff
print codes
print last_code
print errors_at_half
print settle_ns
* errors stays unprinted, so that the row fails, when the run is not what it claims
if 2 * load_ff gt 1e15 * cload
  echo "encoder: the stand-in load is lighter than two D pins of a 64-unit source"
else
  if codes ne 256
    echo "encoder: the run did not sample all 256 codes"
  else
    print errors
  end
end
.endc

.end
