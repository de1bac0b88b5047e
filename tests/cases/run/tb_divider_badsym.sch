v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Deliberately broken bench for orvet tests: its supply symbol does not exist} -300 -300 0 0 0.3 0.3 {}
C {divider_core.sym} 0 0 0 0 {name=x1}
C {devices/no_such_source.sym} -200 0 0 0 {name=Vsup value="PWL(0 0 2u CACE\{vdd\})" savecurrent=false}
C {devices/gnd.sym} -200 30 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 0 60 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 2 0 {name=p3 sig_type=std_logic lab=vref}
C {devices/code_shown.sym} -300 120 0 0 {name=SETUP only_toplevel=false value="
.lib cornerMOSlv.lib CACE\{corner\}
.lib cornerRES.lib res_typ
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{seed=12345\}
.control
set num_threads=1
tran 0.1u 20u
meas tran vref_avg avg v(vref) from=18u to=20u
meas tran isup_avg avg i(Vsup) from=18u to=20u
let idd = -isup_avg
echo $&vref_avg $&idd > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
