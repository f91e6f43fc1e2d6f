* lt_nand2_4 bench: output levels, supply current and delays of one lt_nand2_4

XDUT a b y vdd_dut 0 lt_nand2_4
.include $ROOT/benches/gates/nand2.inc

.end
