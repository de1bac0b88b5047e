v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test cell for orvet.run: an rppd resistor over a diode-connected nmos, so VREF moves with corner and temperature} -200 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/opin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1e-6
l=40e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VREF}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=VREF}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 lab=VSS}
