* Direct operating point of one thick-oxide device: the second simulation of the gm/ID tables
*
* A template: lumtas::gmid::operating_point (lib/lumtas/gmid.tcl) replaces each @NAME@ and runs
* the deck in a folder of its own beside a .spiceinit holding ngspice to one thread. One .op, no
* sweep, no loop: the temperature is set by .temp, L and W on the instance. tests/gmid.test
* compares the ID it prints with the one interpolated from a table at the same VGS.
*
*   name       what                                    example
*   @MODELS@   the kit's combined library              $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
*   @CORNER@   its section                             tt
*   @DEVICE@   the kit's subcircuit                    sky130_fd_pr__nfet_g5v0d10v5
*   @TEMP@     temperature, C                          27
*   @L@ @W@    length and width, um                    1 10
*   @VGS@      gate voltage, V (negative for a PMOS)   0.9287
*   @VDS@      drain voltage, V (negative for a PMOS)  1.65
*
* Source, bulk and node 0 are one node. The quantities are the BSIM4 instance's own, read from the
* model device inside the kit's subcircuit, m.xm1.m@DEVICE@.

.lib @MODELS@ @CORNER@
.temp @TEMP@

VD d 0 @VDS@
VG g 0 @VGS@
XM1 d g 0 0 @DEVICE@ L=@L@ W=@W@ nf=1

.control
op
print @m.xm1.m@DEVICE@[id]
print @m.xm1.m@DEVICE@[gm]
print @m.xm1.m@DEVICE@[gds]
print @m.xm1.m@DEVICE@[vdsat]
print @m.xm1.m@DEVICE@[vth]
print @m.xm1.m@DEVICE@[cgg]
echo "gmid op done"
quit 0
.endc

.end
