* Ideal TDA core, the second simulation of the equation layer

* parameters (SI), set to the TDA paper's operating point
.param C=1p
.param V_Href=0.7
.param t_off=640p
.param I_B01=94u
.param I_B02=19.6u
.param I_B03=227.3u
.param Cc=0
.param dt=130p
.param td=0
* hold_short 1 shorts a held node to VSS, 0 leaves it floating
.param hold_short=1
.param t0=10n
* Edges are 1 fs wide and centred on their instant, so a switched current carries the
* charge of an ideal step.
.param tedge=1f
* side 2's I_lo, I_hi and C over side 1's, for the offset from mismatch
.param lo2=1
.param hi2=1
.param c2=1

.param I_hi={I_B01+I_B03}
.param I_lo={I_B02}
.param t1={t0+dt}
.param t2={t0+dt+td+t_off}
.param tstop={t2+2*V_Href*(C+Cc)/I_lo}

.options reltol=1e-5

* inputs, holds and DONE (0 and 1 V)
VIN01 IN01 0 PWL(0 0 {t0-tedge/2} 0 {t0+tedge/2} 1)
VIN02 IN02 0 PWL(0 0 {t1-tedge/2} 0 {t1+tedge/2} 1)
VHOLD01 HOLD01 0 PWL(0 1 {t0+td-tedge/2} 1 {t0+td+tedge/2} 0)
VHOLD02 HOLD02 0 PWL(0 1 {t1+td-tedge/2} 1 {t1+td+tedge/2} 0)
VDONE DONE 0 PWL(0 0 {t2-tedge/2} 0 {t2+tedge/2} 1)
VHREF VHREF 0 {V_Href}
BPH01 PH01 0 V=V(IN01)*(1-V(DONE))
BPH02 PH02 0 V=V(IN02)*(1-V(DONE))

* the nodes
C01 X01 0 {C}
C02 X02 0 {C*c2}
CC X01 X02 {Cc}

* hold switches
BSH01 SH01 0 V=V(HOLD01)*hold_short
BSH02 SH02 0 V=V(HOLD02)*hold_short
SHOLD01 X01 0 SH01 0 swhold
SHOLD02 X02 0 SH02 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1m roff=1e15

* charging currents, I_hi while PH and released, I_lo from DONE to FIRED
BHI01 0 X01 I=I_hi*V(PH01)*(1-V(HOLD01))
BHI02 0 X02 I=I_hi*hi2*V(PH02)*(1-V(HOLD02))
BLO01 0 X01 I=I_lo*V(DONE)*(1-V(FIRED01))
BLO02 0 X02 I=I_lo*lo2*V(DONE)*(1-V(FIRED02))

* Each comparator fires 10 uV above V_Href, 0.5 ps at I_B02's slope on 1 pF, so the crossing
* is measured on the node itself at full slope. FIM holds the latch for 10 ps, longer than any
* time step, and clears while the input is low.
BFIRED01 FIRED01 0 V=((V(X01) >= V(VHREF)+10u || V(FIM01) > 0.5) && V(IN01) > 0.5) ? 1 : 0
RFIM01 FIRED01 FIM01 1k
CFIM01 FIM01 0 10f
BFIRED02 FIRED02 0 V=((V(X02) >= V(VHREF)+10u || V(FIM02) > 0.5) && V(IN02) > 0.5) ? 1 : 0
RFIM02 FIRED02 FIM02 1k
CFIM02 FIM02 0 10f

* 1 ps steps, so the edges, the crossings and the latches all see them
.tran 1p {tstop} 0 1p

* measures, read by name in core.tcl
.meas tran t3 when v(X01)=V_Href rise=1
.meas tran t4 when v(X02)=V_Href rise=1
.meas tran v1_t2 find v(X01) at={t2}
.meas tran tin01 when v(IN01)=0.5 rise=1
.meas tran tin02 when v(IN02)=0.5 rise=1
.meas tran i_hi param='I_B01+I_B03'
.meas tran c_node param='C'
.meas tran v_href param='V_Href'

.end
