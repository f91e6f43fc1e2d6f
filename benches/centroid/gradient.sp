* I_B02's finger and D6's 16 fingers under a linear width gradient

.lib @MODELS@ tt
.temp 27
.options reltol=1e-5

VDD vdd 0 @VDD@
IBIAS vbp 0 @IBIAS@
XDIODE vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=@L@ W=@W@ nf=1
VB02 db02 0 @VD@
VD6 dd6 0 @VD@

@FINGERS@

.control
set numdgt=12
version -s
op
echo gradient begin
print i(vb02)
print i(vd6)
echo gradient end
.endc

.end
