* Lines of lt_side as Magic extracted it: nine MOS fingers, one MIM unit and four capacitances
.subckt lt_side X XC X2 HOLD PH1 PH2 PB D0 D6 D9 VBP VBPC VDD VSS
X0 VDD VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3855 pd=2.87 as=677.28003 ps=5.09406k w=2.57 l=0.5
X1 xt9_xmbb_c3 xt9_xmbb_c2 xt9_xmbb_xc3_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.413 pd=3.39 as=0.21 ps=1.7 w=1.4 l=0.5
X2 VDD VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3855 pd=2.87 as=0 ps=0 w=2.57 l=0.5
X4 VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3255 pd=2.47 as=0 ps=0 w=2.17 l=4
X5 VDD VBP xt9_s VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3255 pd=2.47 as=0.3255 ps=2.47 w=2.17 l=4
X7 xt9_s VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3255 pd=2.47 as=0.3255 ps=2.47 w=2.17 l=4
X10 VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3255 pd=2.47 as=0 ps=0 w=2.17 l=4
X14 xt9_s VBPC xt9_k VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3855 pd=2.87 as=0.3855 ps=2.87 w=2.57 l=0.5
X27 xt9_s VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3255 pd=2.47 as=0.64015 ps=4.93 w=2.17 l=4
X338 XC VSS sky130_fd_pr__cap_mim_m3_1 l=6.51 w=6.51
Cw5 D0 VBP 3.942e-17
Cw30 D6 VBP 4.899e-17
Cw55 D9 VBP 9.798e-17
Cw198 VBP xt9_s 1.90954e-14
.ends lt_side
