v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bgr_core_tran: start-up, settled VREF and supply current of bgr_core from one transient.} -400 -620 0 0 0.4 0.4 {}
T {VDD goes from vstart to vdd in ramp (defaults: 0 V, 10 us); the run ends at tstop (default 100 us).} -400 -590 0 0 0.3 0.3 {}
T {All nodes start at 0 V (uic): vstart = vdd is release from rest, VDD held from t = 0.} -400 -565 0 0 0.3 0.3 {}
T {vref and idd (current drawn from VDD) are averaged over the last 10 us; tsettle is the last time VREF} -400 -540 0 0 0.3 0.3 {}
T {crosses 1 % of that final vref. A settled transient, not op or dc temp: on a bandgap op can fall back to} -400 -515 0 0 0.3 0.3 {}
T {transient-op, a dc temp sweep can jump between solutions, and a core with a second stable state} -400 -490 0 0 0.3 0.3 {}
T {is found only by starting it. Gear: the trapezoidal method aborted on the npn13G2 model.} -400 -465 0 0 0.3 0.3 {}
T {Result: vref (V) idd (A) tsettle (s), one line; vref_trace.txt: time, v(vdd), v(vref).} -400 -440 0 0 0.3 0.3 {}
T {corners: a section of the model library the kit writes (CMOS corner, HBT/R/C corner, or mc with seed iterations).} -400 -415 0 0 0.3 0.3 {}
C {bgr_core.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vsup value="PWL(0 CACE\{vstart=0\} CACE\{ramp=10u\} CACE\{vdd\})" savecurrent=false}
C {devices/gnd.sym} -200 30 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 0 60 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 2 0 {name=p3 sig_type=std_logic lab=vref}
C {devices/code_shown.sym} -400 120 0 0 {name=SETUP only_toplevel=false value="
.lib CACE\{templates\}/orvet_models.lib CACE\{corners\}
.option seed=CACE\{iterations=1\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.control
set num_threads=1
* reltol 1e-4 (default 1e-3): with the default the npn13G2 self-heating node stopped the
* transient (timestep too small) at mos_sf and res_wcs, -40 C, from rest and on a 1 ms ramp
option method=gear reltol=1e-4
let tstop = CACE\{tstop=100u\}
* 0.1 us at the 100 us runs; a slow ramp run keeps tstop/1000
let tmax = tstop/1000
tran 0.1u $&tstop 0 $&tmax uic
let tfrom = tstop - 10u
meas tran vref_avg avg v(vref) from=$&tfrom to=$&tstop
meas tran isup_avg avg i(Vsup) from=$&tfrom to=$&tstop
let idd = -isup_avg
* the last crossing of either edge of the 1 % band: a signed difference per edge, as an
* abs() of one would miss a pass through the band between two time points
let dhi = v(vref) - 1.01*vref_avg
let dlo = v(vref) - 0.99*vref_avg
* an edge never crossed keeps 0 (both never crossed: 0, which the kit reads as a failed run)
let t_hi = 0
let t_lo = 0
meas tran t_hi when dhi=0 cross=last
meas tran t_lo when dlo=0 cross=last
let tsettle = t_hi
if t_lo > t_hi
let tsettle = t_lo
end
echo $&vref_avg $&idd $&tsettle > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
set wr_singlescale
wrdata CACE\{simpath\}/vref_trace.txt v(vdd) v(vref)
.endc
"}
