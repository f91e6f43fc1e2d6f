* 16:1 ratio of sized unit fingers under mismatch

.lib @MODELS@ tt_mm
.temp 27

VDD vdd 0 @VDD@
VBP vbp 0 @VBP@
VHI dhi 0 @VD@
VLO dlo 0 @VD@

@FINGERS@

.control
set numdgt=12
version -s
setseed @SEED@
echo ratio begin @SAMPLES@
repeat @SAMPLES@
  mc_source
  op
  echo sample
  print i(vhi) i(vlo)
  destroy all
end
echo ratio end
.endc

.end
