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
B 5 -82.5 -82.5 -77.5 -77.5 {name=WWE dir=in}
T {WWE} -55 -87 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=PL dir=in}
T {PL} -55 -67 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PH dir=in}
T {PH} -55 -47 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=VWWL dir=inout}
T {VWWL} 55 -87 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=WWL dir=out}
T {WWL} 55 -67 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
T {VDD} 55 -47 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
T {VSS} 55 -27 0 1 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -30 10 0 0 0.2 0.2 {}
