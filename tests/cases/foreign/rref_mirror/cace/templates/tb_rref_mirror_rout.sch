v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_rref_mirror_rout: output resistance of rref_mirror at one (corner, temperature, vdd) set.} -420 -300 0 0 0.35 0.35 {}
T {Vout sweeps IOUT from 0.4 to 1.0 V; rout = 0.6 V / (I(1.0 V) - I(0.4 V)), written in ohms on one line.} -420 -270 0 0 0.25 0.25 {}
C {rref_mirror.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vsup value=CACE\{vdd\} savecurrent=false}
C {devices/gnd.sym} -200 30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 60 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -80 0 0 0 {name=p3 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 80 0 2 0 {name=p4 sig_type=std_logic lab=iout}
C {devices/vsource.sym} 200 30 0 0 {name=Vout value=0.6 savecurrent=false}
C {devices/lab_pin.sym} 200 0 0 0 {name=p5 sig_type=std_logic lab=iout}
C {devices/gnd.sym} 200 60 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} -420 120 0 0 {name=SETUP only_toplevel=false value="
.lib cornerMOSlv.lib CACE\{corner\}
.lib cornerRES.lib res_typ
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.control
set num_threads=1
dc Vout 0.4 1.0 0.05
let i_out = -i(Vout)
meas dc i_lo find i_out at=0.4
meas dc i_hi find i_out at=1.0
let r_out = 0.6 / (i_hi - i_lo)
echo $&r_out > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
