v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_nand2_4: two-input NAND, 4x, SKY130A 5 V thick-oxide devices, L = 0.5 um.
Y = not (A and B). Pull-down: MNB (gate B, on Y) over MNA (gate A, on VSS),
joined at N1. Pull-up: MPA, MPB in parallel.
W: NMOS 1.4 um, PMOS 2.8 um, mult = 4 each: four parallel fingers in layout,
every NMOS finger on the one node N1. Bodies: PMOS on VDD, NMOS on VSS.
Ports: A B Y VDD VSS.} -180 -380 0 0 0.4 0.4 {}
N 20 -180 20 -130 {lab=VDD}
N 260 -180 260 -130 {lab=VDD}
N 20 -180 260 -180 {lab=VDD}
N 260 -180 340 -180 {lab=VDD}
N 20 -70 20 -20 {lab=Y}
N 260 -70 260 -20 {lab=Y}
N 20 -20 140 -20 {lab=Y}
N 140 -20 260 -20 {lab=Y}
N 140 -20 140 50 {lab=Y}
N 260 -20 340 -20 {lab=Y}
N 140 110 140 140 {lab=N1}
N 140 140 140 170 {lab=N1}
N 140 140 180 140 {lab=N1}
N 140 230 140 280 {lab=VSS}
N -60 -100 -20 -100 {lab=A}
N 180 -100 220 -100 {lab=B}
N 60 80 100 80 {lab=B}
N 60 200 100 200 {lab=A}
N 20 -100 60 -100 {lab=VDD}
N 260 -100 300 -100 {lab=VDD}
N 140 80 180 80 {lab=VSS}
N 140 200 180 200 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPA
W=2.8
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -100 0 0 {name=MPB
W=2.8
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 80 0 0 {name=MNB
W=1.4
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 200 0 0 {name=MNA
W=1.4
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 140 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 60 80 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 200 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -100 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {ipin.sym} -60 -100 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} 180 -100 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} 340 -20 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {iopin.sym} 340 -180 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} 140 280 0 0 {name=p5 lab=VSS sim_pinnumber=5}
