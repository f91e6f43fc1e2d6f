v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 60 -110 80 -110 {}
L 4 60 -90 80 -90 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
L 4 60 90 80 90 {}
L 4 60 110 80 110 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=B0 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=B1 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=B2 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B3 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=B4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=B5 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=B6 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=B7 dir=in}
B 5 77.5 -112.5 82.5 -107.5 {name=D0 dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=D1 dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=D2 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=D3 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=D4 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=D5 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=D6 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=D7 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=D8 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=D9 dir=out}
B 5 77.5 87.5 82.5 92.5 {name=D10 dir=out}
B 5 77.5 107.5 82.5 112.5 {name=D11 dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {B0} -55 -76 0 0 0.2 0.2 {}
T {B1} -55 -56 0 0 0.2 0.2 {}
T {B2} -55 -36 0 0 0.2 0.2 {}
T {B3} -55 -16 0 0 0.2 0.2 {}
T {B4} -55 4 0 0 0.2 0.2 {}
T {B5} -55 24 0 0 0.2 0.2 {}
T {B6} -55 44 0 0 0.2 0.2 {}
T {B7} -55 64 0 0 0.2 0.2 {}
T {D0} 55 -116 0 1 0.2 0.2 {}
T {D1} 55 -96 0 1 0.2 0.2 {}
T {D2} 55 -76 0 1 0.2 0.2 {}
T {D3} 55 -56 0 1 0.2 0.2 {}
T {D4} 55 -36 0 1 0.2 0.2 {}
T {D5} 55 -16 0 1 0.2 0.2 {}
T {D6} 55 4 0 1 0.2 0.2 {}
T {D7} 55 24 0 1 0.2 0.2 {}
T {D8} 55 44 0 1 0.2 0.2 {}
T {D9} 55 64 0 1 0.2 0.2 {}
T {D10} 55 84 0 1 0.2 0.2 {}
T {D11} 55 104 0 1 0.2 0.2 {}
T {VDD} 0 -137 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 125 0 0 0.2 0.2 {hcenter=true}
T {ENC} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@symname} 65 145 0 0 0.25 0.25 {}
T {@name} 65 -160 0 0 0.25 0.25 {}
