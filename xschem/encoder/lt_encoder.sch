v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_encoder: gain code B7..B0 to the switch enables D11..D0.
Group k takes B[2k+1] B[2k] through the 2-bit thermometer:
D[3k] = B[2k+1] OR B[2k], D[3k+1] = B[2k+1], D[3k+2] = B[2k+1] AND B[2k].} -240 -320 0 0 0.4 0.4 {}
N 80 0 160 0 {lab=nor0}
N -160 -20 -80 -20 {lab=B1}
N -160 20 -80 20 {lab=B0}
N 80 200 160 200 {lab=b1n}
N -160 200 -80 200 {lab=B1}
N 80 400 160 400 {lab=nand0}
N -160 380 -80 380 {lab=B1}
N -160 420 -80 420 {lab=B0}
N 800 0 880 0 {lab=nor1}
N 560 -20 640 -20 {lab=B3}
N 560 20 640 20 {lab=B2}
N 800 200 880 200 {lab=b3n}
N 560 200 640 200 {lab=B3}
N 800 400 880 400 {lab=nand1}
N 560 380 640 380 {lab=B3}
N 560 420 640 420 {lab=B2}
N 1520 0 1600 0 {lab=nor2}
N 1280 -20 1360 -20 {lab=B5}
N 1280 20 1360 20 {lab=B4}
N 1520 200 1600 200 {lab=b5n}
N 1280 200 1360 200 {lab=B5}
N 1520 400 1600 400 {lab=nand2}
N 1280 380 1360 380 {lab=B5}
N 1280 420 1360 420 {lab=B4}
N 2240 0 2320 0 {lab=nor3}
N 2000 -20 2080 -20 {lab=B7}
N 2000 20 2080 20 {lab=B6}
N 2240 200 2320 200 {lab=b7n}
N 2000 200 2080 200 {lab=B7}
N 2240 400 2320 400 {lab=nand3}
N 2000 380 2080 380 {lab=B7}
N 2000 420 2080 420 {lab=B6}
C {gates/lt_nor2_1.sym} 0 0 0 0 {name=xnor0}
C {gates/lt_inv_1.sym} 240 0 0 0 {name=xd0}
C {gates/lt_inv_1.sym} 0 200 0 0 {name=xb1}
C {gates/lt_inv_1.sym} 240 200 0 0 {name=xd1}
C {gates/lt_nand2_1.sym} 0 400 0 0 {name=xnand0}
C {gates/lt_inv_1.sym} 240 400 0 0 {name=xd2}
C {gates/lt_nor2_1.sym} 720 0 0 0 {name=xnor1}
C {gates/lt_inv_1.sym} 960 0 0 0 {name=xd3}
C {gates/lt_inv_1.sym} 720 200 0 0 {name=xb3}
C {gates/lt_inv_1.sym} 960 200 0 0 {name=xd4}
C {gates/lt_nand2_1.sym} 720 400 0 0 {name=xnand1}
C {gates/lt_inv_1.sym} 960 400 0 0 {name=xd5}
C {gates/lt_nor2_1.sym} 1440 0 0 0 {name=xnor2}
C {gates/lt_inv_1.sym} 1680 0 0 0 {name=xd6}
C {gates/lt_inv_1.sym} 1440 200 0 0 {name=xb5}
C {gates/lt_inv_1.sym} 1680 200 0 0 {name=xd7}
C {gates/lt_nand2_1.sym} 1440 400 0 0 {name=xnand2}
C {gates/lt_inv_1.sym} 1680 400 0 0 {name=xd8}
C {gates/lt_nor2_1.sym} 2160 0 0 0 {name=xnor3}
C {gates/lt_inv_1.sym} 2400 0 0 0 {name=xd9}
C {gates/lt_inv_1.sym} 2160 200 0 0 {name=xb7}
C {gates/lt_inv_1.sym} 2400 200 0 0 {name=xd10}
C {gates/lt_nand2_1.sym} 2160 400 0 0 {name=xnand3}
C {gates/lt_inv_1.sym} 2400 400 0 0 {name=xd11}
C {ipin.sym} -160 20 0 0 {name=p1 lab=B0 sim_pinnumber=1}
C {ipin.sym} -160 -20 0 0 {name=p2 lab=B1 sim_pinnumber=2}
C {ipin.sym} 560 20 0 0 {name=p3 lab=B2 sim_pinnumber=3}
C {ipin.sym} 560 -20 0 0 {name=p4 lab=B3 sim_pinnumber=4}
C {ipin.sym} 1280 20 0 0 {name=p5 lab=B4 sim_pinnumber=5}
C {ipin.sym} 1280 -20 0 0 {name=p6 lab=B5 sim_pinnumber=6}
C {ipin.sym} 2000 20 0 0 {name=p7 lab=B6 sim_pinnumber=7}
C {ipin.sym} 2000 -20 0 0 {name=p8 lab=B7 sim_pinnumber=8}
C {opin.sym} 320 0 0 0 {name=p9 lab=D0 sim_pinnumber=9}
C {opin.sym} 320 200 0 0 {name=p10 lab=D1 sim_pinnumber=10}
C {opin.sym} 320 400 0 0 {name=p11 lab=D2 sim_pinnumber=11}
C {opin.sym} 1040 0 0 0 {name=p12 lab=D3 sim_pinnumber=12}
C {opin.sym} 1040 200 0 0 {name=p13 lab=D4 sim_pinnumber=13}
C {opin.sym} 1040 400 0 0 {name=p14 lab=D5 sim_pinnumber=14}
C {opin.sym} 1760 0 0 0 {name=p15 lab=D6 sim_pinnumber=15}
C {opin.sym} 1760 200 0 0 {name=p16 lab=D7 sim_pinnumber=16}
C {opin.sym} 1760 400 0 0 {name=p17 lab=D8 sim_pinnumber=17}
C {opin.sym} 2480 0 0 0 {name=p18 lab=D9 sim_pinnumber=18}
C {opin.sym} 2480 200 0 0 {name=p19 lab=D10 sim_pinnumber=19}
C {opin.sym} 2480 400 0 0 {name=p20 lab=D11 sim_pinnumber=20}
C {iopin.sym} -240 -240 0 0 {name=p21 lab=VDD sim_pinnumber=21}
C {iopin.sym} -240 -200 0 0 {name=p22 lab=VSS sim_pinnumber=22}
C {lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -80 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 0 120 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 280 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 280 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 200 0 1 {name=l10 sig_type=std_logic lab=b1n}
C {lab_pin.sym} -160 200 0 0 {name=l11 sig_type=std_logic lab=B1}
C {lab_pin.sym} 0 320 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 480 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 320 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 480 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 400 0 1 {name=l16 sig_type=std_logic lab=nand0}
C {lab_pin.sym} -160 380 0 0 {name=l17 sig_type=std_logic lab=B1}
C {lab_pin.sym} -160 420 0 0 {name=l18 sig_type=std_logic lab=B0}
C {lab_pin.sym} 720 -80 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 80 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -80 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 80 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l23 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 720 120 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 280 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 120 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 280 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l28 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 560 200 0 0 {name=l29 sig_type=std_logic lab=B3}
C {lab_pin.sym} 720 320 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 480 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 320 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 480 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l34 sig_type=std_logic lab=nand1}
C {lab_pin.sym} 560 380 0 0 {name=l35 sig_type=std_logic lab=B3}
C {lab_pin.sym} 560 420 0 0 {name=l36 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1440 -80 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 80 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -80 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 80 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l41 sig_type=std_logic lab=nor2}
C {lab_pin.sym} 1440 120 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 280 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 120 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 280 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l46 sig_type=std_logic lab=b5n}
C {lab_pin.sym} 1280 200 0 0 {name=l47 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1440 320 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 480 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 320 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 480 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l52 sig_type=std_logic lab=nand2}
C {lab_pin.sym} 1280 380 0 0 {name=l53 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1280 420 0 0 {name=l54 sig_type=std_logic lab=B4}
C {lab_pin.sym} 2160 -80 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 80 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -80 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 80 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 0 0 1 {name=l59 sig_type=std_logic lab=nor3}
C {lab_pin.sym} 2160 120 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 280 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 120 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 280 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 200 0 1 {name=l64 sig_type=std_logic lab=b7n}
C {lab_pin.sym} 2000 200 0 0 {name=l65 sig_type=std_logic lab=B7}
C {lab_pin.sym} 2160 320 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 480 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 320 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 480 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 400 0 1 {name=l70 sig_type=std_logic lab=nand3}
C {lab_pin.sym} 2000 380 0 0 {name=l71 sig_type=std_logic lab=B7}
C {lab_pin.sym} 2000 420 0 0 {name=l72 sig_type=std_logic lab=B6}
