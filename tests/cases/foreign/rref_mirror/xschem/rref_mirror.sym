v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBIAS dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {VDD} 5 -38 0 0 0.15 0.15 {}
T {VBIAS} -56 -5 0 0 0.15 0.15 {}
T {IOUT} 30 -5 0 0 0.15 0.15 {}
T {VSS} 5 26 0 0 0.15 0.15 {}
