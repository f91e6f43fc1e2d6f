v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_inv_4: inverter, 4x, SKY130A 5 V thick-oxide devices, L = 0.5 um.
Y = not A. MN: W = 1.0 um, mult = 4. MP: W = 2.8 um, mult = 4.
mult sets m = 4: four parallel fingers in layout, nf = 1 each.
Bodies: PMOS on VDD, NMOS on VSS. Ports: A Y VDD VSS.} -180 -270 0 0 0.4 0.4 {}
N -20 -80 -20 0 {lab=A}
N -20 0 -20 80 {lab=A}
N -100 0 -20 0 {lab=A}
N 20 -50 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 120 0 {lab=Y}
N 20 -160 20 -110 {lab=VDD}
N 20 110 20 160 {lab=VSS}
N 20 -80 60 -80 {lab=VDD}
N 20 80 60 80 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=MN
W=1.0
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
C {lab_pin.sym} 60 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 80 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 120 0 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} 20 -160 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} 20 160 0 0 {name=p4 lab=VSS sim_pinnumber=4}
