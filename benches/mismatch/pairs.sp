* Fixed-seed Monte Carlo of matched pairs of one thick-oxide device

.lib @MODELS@ tt_mm
.temp 27

VD d 0 @VD@
VG g 0 @VG@

@PAIRS@

.control
* 12 digits, because the default 7 leave 1 uV steps in vth and ties between draws
set numdgt=12
version -s
* setseed, not .option seed, which re-seeds at every mc_source and so repeats one draw
setseed @SEED@
echo mismatch begin @DEVICE@ @DRAWS@
repeat @DRAWS@
  * every instance draws its threshold shift again
  mc_source
  op
  echo sample
@PRINTS@
  destroy all
end
echo mismatch end
.endc
.end
