* pairs.sp: fixed-seed Monte Carlo of matched pairs of one SKY130A thick-oxide device
*
* A template: lib/lumtas/mismatch.tcl writes one deck a device from it into that run's folder
* (build/gmid/runs/mismatch_DEVICE/pairs.sp) and replaces each placeholder, a NAME between two
* at signs (written here without them, as the writer replaces every one):
*
*   MODELS   the kit's combined library, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
*   DEVICE   the device, e.g. nfet_g5v0d10v5
*   VD VG    drain and gate against source and body (node 0), in V: +1.65 and +1.2 for the
*            nfet, -1.65 and -1.6 for the pfet (saturation, strong inversion)
*   PAIRS    the pair instances, XSssPpA and XSssPpB: size ss, pair p, sides A and B
*   SEED     the seed of ngspice's random generator
*   DRAWS    the number of draws
*   PRINTS   one print line an instance: its vth, id and gm
*
* Section tt_mm sets MC_MM_SWITCH = 1: every instance of the kit's subcircuit adds its own
* threshold shift, sw_mm_vth0 AGAUSS(0,1,1)/sqrt(l w mult), to delvto. Every instance shares the
* drain node and the gate node, so the instances of a size differ only by their draws.
*
* The loop: mc_source reads this deck again and every instance draws again; setseed fixes the
* sequence of draws before the loop. No `.option seed` here: it re-seeds the generator at each
* mc_source, and every draw comes out the same. After each draw, `op` and one block of prints,
* headed by the line `sample`; the run ends with the line `mismatch end`.

.lib @MODELS@ tt_mm
.temp 27

VD d 0 @VD@
VG g 0 @VG@

@PAIRS@

.control
* print 12 digits: the default 7 leave 1 uV steps in vth, and ties between draws
set numdgt=12
version -s
setseed @SEED@
echo mismatch begin @DEVICE@ @DRAWS@
repeat @DRAWS@
  mc_source
  op
  echo sample
@PRINTS@
  destroy all
end
echo mismatch end
.endc
.end
