v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -60 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=D dir=in}
T {D} -35 -47 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=G dir=in}
T {G} -35 -27 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=GB dir=in}
T {GB} -35 -7 0 0 0.15 0.15 {}
L 4 60 20 40 20 {}
B 5 57.5 17.5 62.5 22.5 {name=Q dir=out}
T {Q} 15 13 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VDD dir=inout}
T {VDD} -35 33 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VSS dir=inout}
T {VSS} -35 53 0 0 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
