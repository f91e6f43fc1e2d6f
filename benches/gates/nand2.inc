* The lt_nand2 bench around XDUT, which each deck instantiates (A, B, Y, its own supply, VSS)
*
* XDUT is fed alone from VDUT, so i(VDUT) is its current; VSS is node 0.
* Each input is driven by an lt_inv_1 (XDRVA, XDRVB) from a 100 ps PWL
* edge; the output carries four lt_inv_1 (XLOAD1..4). Drivers and loads
* use VVDD.
*
* Time line, 20 ns a slot (A and B are the levels at the DUT's pins):
*   slot  time/ns   A B   Y   measured
*   0     0-20      0 0   1   y_00, idd_00
*   1     20-40     0 1   1   y_01, idd_01
*   2     40-60     1 0   1   y_10, idd_10
*   3     60-80     1 1   0   y_11, idd_11
*   4     80-100    0 1   1   tplh_a (A falls at 80 ns, B at 1)
*   5     100-120   1 1   0   tphl_a (A rises at 100 ns)
*   6     120-140   1 0   1   tplh_b (B falls at 120 ns, A at 1)
*   7     140-160   1 1   0   tphl_b (B rises at 140 ns)
* y_AB is v(y) 1 ns before the end of vector AB; idd_AB is the mean of
* i(VDUT) over 15-19 ns of that slot. Delays run from the DUT's pin at
* vdd/2 to Y at vdd/2; tplh means Y rises.
*
* signoff supplies the models, .temp, vdd, the cells and $ROOT, the project's
* root; benches/gates/gate_post.tcl turns the measures into figures.

.param vdd=3.3
.options reltol=1e-4

VDUT vdd_dut 0 {vdd}
VVDD vdd 0 {vdd}

* The drivers invert: a_src and b_src are the inverse of the levels wanted.
VA a_src 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0)
VB b_src 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0)
XDRVA a_src a vdd 0 lt_inv_1
XDRVB b_src b vdd 0 lt_inv_1

XLOAD1 y load1_y vdd 0 lt_inv_1
XLOAD2 y load2_y vdd 0 lt_inv_1
XLOAD3 y load3_y vdd 0 lt_inv_1
XLOAD4 y load4_y vdd 0 lt_inv_1

.tran 5p 160n

.meas tran y_00 find v(y) at=19n
.meas tran y_01 find v(y) at=39n
.meas tran y_10 find v(y) at=59n
.meas tran y_11 find v(y) at=79n
.meas tran idd_00 avg i(VDUT) from=15n to=19n
.meas tran idd_01 avg i(VDUT) from=35n to=39n
.meas tran idd_10 avg i(VDUT) from=55n to=59n
.meas tran idd_11 avg i(VDUT) from=75n to=79n
.meas tran tplh_a trig v(a) val='0.5*vdd' fall=1 td=80n targ v(y) val='0.5*vdd' rise=1 td=80n
.meas tran tphl_a trig v(a) val='0.5*vdd' rise=1 td=100n targ v(y) val='0.5*vdd' fall=1 td=100n
.meas tran tplh_b trig v(b) val='0.5*vdd' fall=1 td=120n targ v(y) val='0.5*vdd' rise=1 td=120n
.meas tran tphl_b trig v(b) val='0.5*vdd' rise=1 td=140n targ v(y) val='0.5*vdd' fall=1 td=140n
