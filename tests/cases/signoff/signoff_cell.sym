v {xschem version=3.4.5 file_version=1.2
* Symbol of the sign-off test cell (tests/cases/signoff/signoff_cell.py).
* Its pin order (the B 5 boxes in file order) is the port order the LVS gate
* checks the .subckt line of signoff_cell.cdl against.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 20 -40 20 {}
L 7 40 0 60 0 {}
L 7 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VIN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=VOUT dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
T {VDD} -35 -26 0 0 0.15 0.15 {}
T {VIN} -35 14 0 0 0.15 0.15 {}
T {VOUT} 35 -6 0 1 0.15 0.15 {}
T {VSS} 4 30 0 0 0.15 0.15 {}
