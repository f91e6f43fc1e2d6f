* device capacitance on a held node: charge switch drains and the hold switch

.lib @MODELS@ tt
.temp 27

VDD vdd 0 @VDD@
VK k 0 @VK@
IX 0 x @I@

@DEVICES@

.tran 0.1n @TSTOP@
.ic v(x)=0
.meas tran t_top when v(x)=@VTOP@ rise=1

.control
run
echo "node done"
quit 0
.endc

.end
