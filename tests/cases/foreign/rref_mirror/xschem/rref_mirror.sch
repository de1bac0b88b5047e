v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rref_mirror: an rppd reference resistor from VDD feeds the diode-connected nmos M1; M2 (m=2) mirrors twice that current into IOUT} -300 -260 0 0 0.3 0.3 {}
T {Iref = (VDD - VBIAS) / R1, about 55 uA at 1.2 V; IOUT about 110 uA with IOUT held at 0.6 V (mos_tt, 27 C)} -300 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} -260 -140 0 0 {name=p1 lab=VDD}
C {devices/opin.sym} -260 -100 0 0 {name=p2 lab=VBIAS}
C {devices/iopin.sym} -260 -60 0 0 {name=p3 lab=IOUT}
C {devices/iopin.sym} -260 -20 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1e-6
l=40e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 0 {name=l3 lab=VBIAS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l4 lab=VBIAS}
C {devices/lab_pin.sym} 120 100 2 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 120 130 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2
l=2u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 0 {name=l7 lab=IOUT}
C {devices/lab_pin.sym} 280 100 0 0 {name=l8 lab=VBIAS}
C {devices/lab_pin.sym} 320 100 2 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 320 130 0 0 {name=l10 lab=VSS}
