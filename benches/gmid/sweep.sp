* gm/ID sweep: one thick-oxide device at one corner, every temperature and L in one run
*
* A template: lib/lumtas/gmid.tcl (`lumtas gmid`) replaces each @NAME@ and writes the deck into
* the run's own folder, build/gmid/runs/DEVICE_CORNER/sweep.sp, beside a .spiceinit that holds
* ngspice to one thread. One ngspice start a device and corner (the LUMTAS design review, DR6):
* the temperatures and lengths loop inside .control.
*
*   name        what                                       example (nfet)   (pfet)
*   @MODELS@    the kit's combined library                 $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
*   @CORNER@    its section                                tt ss ff sf fs
*   @DEVICE@    the kit's subcircuit                       sky130_fd_pr__nfet_g5v0d10v5
*   @W@         width, um (the kit's scale is 1 um)        10
*   @L0@        the first length, um                       0.5
*   @LENGTHS@   lengths, um                                0.5 0.8 1 2 4
*   @TEMPS@     temperatures, C                            -40 27 125
*   @VDS@       drain voltage of the VGS sweep, V          1.65             -1.65
*   @VGS_STOP@ @VGS_STEP@         the VGS sweep from 0, V  3.6 0.01         -3.6 -0.01
*   @VDS_START@ @VDS_STOP@ @VDS_STEP@   the VDS sweeps, V  0.025 3.6 0.025  (negated)
*   @VGSD_START@ @VGSD_STOP@ @VGSD_STEP@  their VGS, V     1 3 0.5          (negated)
*
* Source, bulk and node 0 are one node: VGS = v(g), VDS = v(d). The PMOS is swept with negative
* gate and drain voltages; the tool keeps magnitudes.
*
* Each (temperature, L) writes two files with wrdata, a header line of vector names and then one
* row a point: vgs_tT_lL.txt (the VGS sweep) and vds_tT_lL.txt (the VDS sweeps, one block a VGS).
* The quantities are the BSIM4 instance's own, read from the model device inside the kit's
* subcircuit, m.xm1.m@DEVICE@: id, gm, gds, vdsat, cgg, vth.

.lib @MODELS@ @CORNER@

.param lpar=@L0@
VD d 0 @VDS@
VG g 0 0
XM1 d g 0 0 @DEVICE@ L={lpar} W=@W@ nf=1

.save v(g) v(d)
+ @m.xm1.m@DEVICE@[id] @m.xm1.m@DEVICE@[gm] @m.xm1.m@DEVICE@[gds]
+ @m.xm1.m@DEVICE@[vdsat] @m.xm1.m@DEVICE@[cgg] @m.xm1.m@DEVICE@[vth]

.control
set wr_singlescale
set wr_vecnames
foreach l @LENGTHS@
  alterparam lpar=$l
  reset
  foreach t @TEMPS@
    option temp=$t
    dc VG 0 @VGS_STOP@ @VGS_STEP@
    wrdata vgs_t{$t}_l{$l}.txt v(g) v(d) @m.xm1.m@DEVICE@[id] @m.xm1.m@DEVICE@[gm] @m.xm1.m@DEVICE@[gds] @m.xm1.m@DEVICE@[vdsat] @m.xm1.m@DEVICE@[cgg] @m.xm1.m@DEVICE@[vth]
    dc VD @VDS_START@ @VDS_STOP@ @VDS_STEP@ VG @VGSD_START@ @VGSD_STOP@ @VGSD_STEP@
    wrdata vds_t{$t}_l{$l}.txt v(g) v(d) @m.xm1.m@DEVICE@[id] @m.xm1.m@DEVICE@[gm] @m.xm1.m@DEVICE@[gds] @m.xm1.m@DEVICE@[vdsat] @m.xm1.m@DEVICE@[cgg] @m.xm1.m@DEVICE@[vth]
    destroy all
  end
end
echo "gmid sweep done"
quit 0
.endc

.end
