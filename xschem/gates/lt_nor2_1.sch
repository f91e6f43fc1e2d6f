v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_nor2_1: two-input NOR, SKY130A 5 V thick-oxide devices, L = 0.5 um.
Y = not (A or B). Pull-up: two series stacks in parallel, drawn as the layout
draws them: MPA1 over MPB1 (joined at N1), MPA2 over MPB2 (joined at N2).
Pull-down: MNA, MNB in parallel, each W = 0.65 um, mult = 2.
W: PMOS 2.8 um. Bodies: PMOS on VDD, NMOS on VSS.
Ports: A B Y VDD VSS.} -180 -500 0 0 0.4 0.4 {}
N 20 -280 20 -230 {lab=VDD}
N 260 -280 260 -230 {lab=VDD}
N 20 -280 260 -280 {lab=VDD}
N 260 -280 340 -280 {lab=VDD}
N 20 -170 20 -140 {lab=N1}
N 20 -140 20 -110 {lab=N1}
N 20 -140 60 -140 {lab=N1}
N 260 -170 260 -140 {lab=N2}
N 260 -140 260 -110 {lab=N2}
N 260 -140 300 -140 {lab=N2}
N 20 -50 20 0 {lab=Y}
N 260 -50 260 0 {lab=Y}
N 20 0 260 0 {lab=Y}
N 20 0 20 70 {lab=Y}
N 260 0 260 70 {lab=Y}
N 260 0 340 0 {lab=Y}
N 20 130 20 180 {lab=VSS}
N 260 130 260 180 {lab=VSS}
N 20 180 260 180 {lab=VSS}
N 260 180 340 180 {lab=VSS}
N -60 -200 -20 -200 {lab=A}
N -60 -80 -20 -80 {lab=B}
N 180 -200 220 -200 {lab=A}
N 180 -80 220 -80 {lab=B}
N -60 100 -20 100 {lab=A}
N 180 100 220 100 {lab=B}
N 20 -200 60 -200 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 260 -200 300 -200 {lab=VDD}
N 260 -80 300 -80 {lab=VDD}
N 20 100 60 100 {lab=VSS}
N 260 100 300 100 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPA1
W=2.8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MPB1
W=2.8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -200 0 0 {name=MPA2
W=2.8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -80 0 0 {name=MPB2
W=2.8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNA
W=0.65
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 100 0 0 {name=MNB
W=0.65
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -140 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 300 -140 0 1 {name=l2 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -80 0 0 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} -60 100 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -80 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {ipin.sym} -60 -200 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} -60 -80 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} 340 0 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {iopin.sym} 340 -280 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} 340 180 0 0 {name=p5 lab=VSS sim_pinnumber=5}
