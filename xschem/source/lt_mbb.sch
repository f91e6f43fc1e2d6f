v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_mbb: make-before-break driver of one steering pair.
GC = NAND(D, PH OR GD), GD = NAND(D, NOT PH OR GC).
Each half takes the other's gate back from c4 or d4, one stage ahead of the output.
The d half takes PH through PHN and PHB, which balances the window the node sees.} -360 -560 0 0 0.4 0.4 {}
N -160 -220 -80 -220 {lab=PHN}
N 80 -200 160 -200 {lab=c2}
N 320 -220 400 -220 {lab=c3}
N 560 -220 640 -220 {lab=c4}
N 80 200 160 200 {lab=d2}
N 320 180 400 180 {lab=d3}
N 560 180 640 180 {lab=d4}
C {gates/lt_inv_1.sym} -240 -220 0 0 {name=xi}
C {gates/lt_nand2_1.sym} 0 -200 0 0 {name=xc2}
C {gates/lt_nand2_1.sym} 240 -220 0 0 {name=xc3}
C {gates/lt_inv_1.sym} 480 -220 0 0 {name=xc4}
C {gates/lt_inv_4.sym} 720 -220 0 0 {name=xc5}
C {gates/lt_nand2_1.sym} 0 200 0 0 {name=xd2}
C {gates/lt_nand2_1.sym} 240 180 0 0 {name=xd3}
C {gates/lt_inv_4.sym} 480 180 0 0 {name=xd4}
C {gates/lt_inv_4.sym} 720 180 0 0 {name=xd5}
C {ipin.sym} 160 -240 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} -320 -220 0 0 {name=p2 lab=PH sim_pinnumber=2}
C {opin.sym} 800 -220 0 0 {name=p3 lab=GC sim_pinnumber=3}
C {opin.sym} 800 180 0 0 {name=p4 lab=GD sim_pinnumber=4}
C {iopin.sym} -320 -380 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} -320 -340 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {lab_pin.sym} -80 -180 0 0 {name=l1 sig_type=std_logic lab=d4}
C {lab_pin.sym} -80 180 0 0 {name=l2 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -80 220 0 0 {name=l3 sig_type=std_logic lab=c4}
C {lab_pin.sym} 160 160 0 0 {name=l4 sig_type=std_logic lab=D}
C {lab_pin.sym} -240 -300 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 -140 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -280 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -120 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -300 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -140 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -300 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -140 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -140 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 120 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 280 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 100 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 260 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 260 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -220 0 1 {name=l23 sig_type=std_logic lab=PHN}
C {lab_pin.sym} 80 -200 0 1 {name=l24 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 -220 0 1 {name=l25 sig_type=std_logic lab=c3}
C {lab_pin.sym} 560 -220 0 1 {name=l26 sig_type=std_logic lab=c4}
C {lab_pin.sym} 80 200 0 1 {name=l27 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 180 0 1 {name=l28 sig_type=std_logic lab=d3}
C {lab_pin.sym} 560 180 0 1 {name=l29 sig_type=std_logic lab=d4}
C {gates/lt_inv_1.sym} -560 -220 0 0 {name=xi2}
C {lab_pin.sym} -640 -220 0 0 {name=l30 sig_type=std_logic lab=PH}
C {lab_pin.sym} -480 -220 0 1 {name=l31 sig_type=std_logic lab=PHN}
C {lab_pin.sym} -560 -300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 -140 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {gates/lt_inv_1.sym} -560 20 0 0 {name=xi3}
C {lab_pin.sym} -640 20 0 0 {name=l34 sig_type=std_logic lab=PH}
C {lab_pin.sym} -480 20 0 1 {name=l35 sig_type=std_logic lab=PHN}
C {lab_pin.sym} -560 -60 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {gates/lt_inv_1.sym} -560 260 0 0 {name=xi4}
C {lab_pin.sym} -640 260 0 0 {name=l38 sig_type=std_logic lab=PH}
C {lab_pin.sym} -480 260 0 1 {name=l39 sig_type=std_logic lab=PHN}
C {lab_pin.sym} -560 180 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 340 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {gates/lt_inv_4.sym} -240 20 0 0 {name=xib}
C {lab_pin.sym} -320 20 0 0 {name=l42 sig_type=std_logic lab=PHN}
C {lab_pin.sym} -160 20 0 1 {name=l43 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -240 -60 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 100 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {gates/lt_inv_4.sym} -240 260 0 0 {name=xib2}
C {lab_pin.sym} -320 260 0 0 {name=l46 sig_type=std_logic lab=PHN}
C {lab_pin.sym} -160 260 0 1 {name=l47 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -240 180 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 340 0 0 {name=l49 sig_type=std_logic lab=VSS}
