v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bgr_core_tran: VREF, TC and supply current of bgr_core from a settled transient.} -400 -520 0 0 0.4 0.4 {}
T {VDD ramps 0 to the vdd condition in 10 us; the run ends at 100 us; VREF and the current drawn} -400 -490 0 0 0.3 0.3 {}
T {from VDD are averaged over 90-100 us. A transient, not op or dc temp: on a bandgap op can} -400 -465 0 0 0.3 0.3 {}
T {fall back to transient-op and a dc temp sweep can jump between solutions.} -400 -440 0 0 0.3 0.3 {}
T {Result file: vref (V) idd (A), one line. Placeholders are filled by CACE or by orvet.run.} -400 -415 0 0 0.3 0.3 {}
C {bgr_core.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vsup value="PWL(0 0 10u CACE\{vdd\})" savecurrent=false}
C {devices/gnd.sym} -200 30 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 0 60 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 2 0 {name=p3 sig_type=std_logic lab=vref}
C {devices/code_shown.sym} -400 120 0 0 {name=SETUP only_toplevel=false value="
.lib cornerMOSlv.lib CACE\{corner\}
.lib cornerHBT.lib CACE\{hbt\}
.lib cornerRES.lib CACE\{res\}
.lib cornerCAP.lib CACE\{cap\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{seed=12345\}
.control
set num_threads=1
tran 0.1u 100u
meas tran vref_avg avg v(vref) from=90u to=100u
meas tran isup_avg avg i(Vsup) from=90u to=100u
let idd = -isup_avg
echo $&vref_avg $&idd > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
