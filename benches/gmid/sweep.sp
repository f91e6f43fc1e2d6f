* gm/ID sweep of one thick-oxide device at one corner

.lib @MODELS@ @CORNER@

* source, bulk and node 0 are one node
.param lpar=@L0@
VD d 0 @VDS@
VG g 0 0
XM1 d g 0 0 @DEVICE@ L={lpar} W=@W@ nf=1

.save v(g) v(d)
+ @m.xm1.m@DEVICE@[id] @m.xm1.m@DEVICE@[gm] @m.xm1.m@DEVICE@[gds]
+ @m.xm1.m@DEVICE@[vdsat] @m.xm1.m@DEVICE@[cgg] @m.xm1.m@DEVICE@[vth]

.control
* every L and temperature in this one run
set wr_singlescale
set wr_vecnames
foreach l @LENGTHS@
  * alterparam takes effect only at the next reset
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
