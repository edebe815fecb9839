v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 -80 80 -60 80 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=WWL dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RWL dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=WBL dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=WBLB dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=RBL dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {WWL} -55 -87 0 0 0.15 0.15 {}
T {RWL} -55 -67 0 0 0.15 0.15 {}
T {WBL} 25 -87 0 0 0.15 0.15 {}
T {WBLB} 20 -67 0 0 0.15 0.15 {}
T {RBL} 25 -47 0 0 0.15 0.15 {}
T {Q} 40 -7 0 0 0.15 0.15 {}
T {QB} 35 13 0 0 0.15 0.15 {}
T {VDD} -55 53 0 0 0.15 0.15 {}
T {VSS} -55 73 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} -30 0 0 0 0.2 0.2 {}
