* lt_inv_1 bench: output levels, supply current and delays of one lt_inv_1
*
* XDUT is fed alone from VDUT, so i(VDUT) is its current; VSS is node 0.
* Its input is driven by an lt_inv_1 (XDRVA) from a 100 ps PWL edge; its
* output carries four lt_inv_1 (XLOAD1..4). Drivers and loads use VVDD.
*
* Time line, 20 ns a slot (A is the level at the DUT's pin):
*   slot  time/ns   A   Y   measured
*   0     0-20      0   1   y_0, idd_0
*   1     20-40     1   0   y_1, idd_1
*   2     40-60     0   1   tplh_a (A falls at 40 ns)
*   3     60-80     1   0   tphl_a (A rises at 60 ns)
* y_V is v(y) 1 ns before the end of vector V; idd_V is the mean of
* i(VDUT) over 15-19 ns of that slot. Delays run from the DUT's pin at
* vdd/2 to Y at vdd/2; tplh means Y rises.
*
* signoff supplies the models, .temp, vdd and the cells. For a run by hand,
* a wrapper deck loads the kit's models (sky130.lib.spice, tt) and the
* cells, then includes this file; benches/gates/gate_post.tcl turns the
* measures into figures.

.param vdd=3.3
.options reltol=1e-4

VDUT vdd_dut 0 {vdd}
VVDD vdd 0 {vdd}

* The driver inverts: a_src is the inverse of the level wanted at A.
VA a_src 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
XDRVA a_src a vdd 0 lt_inv_1

XDUT a y vdd_dut 0 lt_inv_1

XLOAD1 y load1_y vdd 0 lt_inv_1
XLOAD2 y load2_y vdd 0 lt_inv_1
XLOAD3 y load3_y vdd 0 lt_inv_1
XLOAD4 y load4_y vdd 0 lt_inv_1

.tran 5p 80n

.meas tran y_0 find v(y) at=19n
.meas tran y_1 find v(y) at=39n
.meas tran idd_0 avg i(VDUT) from=15n to=19n
.meas tran idd_1 avg i(VDUT) from=35n to=39n
.meas tran tplh_a trig v(a) val='0.5*vdd' fall=1 td=40n targ v(y) val='0.5*vdd' rise=1 td=40n
.meas tran tphl_a trig v(a) val='0.5*vdd' rise=1 td=60n targ v(y) val='0.5*vdd' fall=1 td=60n

.end
