* Direct operating point of one thick-oxide device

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
