v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_rref_mirror_op: operating point of rref_mirror at one (corner, temperature, vdd) set.} -420 -300 0 0 0.35 0.35 {}
T {IOUT is held at CACE vout (default 0.6 V, set in this bench) by Vout; the current into IOUT and the VBIAS voltage are} -420 -270 0 0 0.25 0.25 {}
T {written in SI units (A, V) on one line: iout vbias. CACE fills the placeholders and scales the datasheet limits by their unit.} -420 -250 0 0 0.25 0.25 {}
C {rref_mirror.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vsup value=CACE\{vdd\} savecurrent=false}
C {devices/gnd.sym} -200 30 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 60 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -80 0 0 0 {name=p3 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 80 0 2 0 {name=p4 sig_type=std_logic lab=iout}
C {devices/vsource.sym} 200 30 0 0 {name=Vout value=CACE\{vout=0.6\} savecurrent=false}
C {devices/lab_pin.sym} 200 0 0 0 {name=p5 sig_type=std_logic lab=iout}
C {devices/gnd.sym} 200 60 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} -420 120 0 0 {name=SETUP only_toplevel=false value="
.lib cornerMOSlv.lib CACE\{corner\}
.lib cornerRES.lib res_typ
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.control
set num_threads=1
op
let i_out = -i(Vout)
let v_bias = v(vbias)
echo $&i_out $&v_bias > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
