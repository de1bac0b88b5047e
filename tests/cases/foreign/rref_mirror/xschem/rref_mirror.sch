v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 30 0 50 {lab=VBIAS}
N 0 50 60 50 {lab=VBIAS}
N 60 50 120 50 {lab=VBIAS}
N 120 50 120 70 {lab=VBIAS}
N 60 50 60 100 {lab=VBIAS}
N 60 100 80 100 {lab=VBIAS}
N 120 50 260 50 {lab=VBIAS}
N 260 50 260 100 {lab=VBIAS}
N 260 100 280 100 {lab=VBIAS}
N 120 130 120 160 {lab=VSS}
N 120 160 320 160 {lab=VSS}
N 320 130 320 160 {lab=VSS}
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
C {devices/lab_pin.sym} 120 100 2 0 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2
l=2u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 2 0 {name=l7 lab=IOUT}
C {devices/lab_pin.sym} 320 100 2 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 320 160 2 0 {name=l6 lab=VSS}
