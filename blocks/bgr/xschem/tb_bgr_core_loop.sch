v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bgr_core_loop: loop gain of bgr_core at the mirror gate vg (unity-gain frequency, phase and gain margin).} -400 -620 0 0 0.4 0.4 {}
T {The loop is opened in bgr_core_loop, a copy of the cell's netlist written for this bench (orvet.loopgain):} -400 -590 0 0 0.3 0.3 {}
T {no ideal source may stay in the cell itself. Port 4 is vg as the amplifier drives it, port 5 the gates of} -400 -565 0 0 0.3 0.3 {}
T {MP1 MP2 MP3 MPT MP5. Vinj (0 V) joins them and carries the AC voltage injection, Iinj the AC current} -400 -540 0 0 0.3 0.3 {}
T {injection; one run each (Middlebrook's double injection), T = (Tv Ti - 1)/(Tv + Ti + 2).} -400 -515 0 0 0.3 0.3 {}
T {Operating point: a settled transient (VDD ramp 0 to vdd in 10 us, 100 us, uic, gear), its node voltages as} -400 -490 0 0 0.3 0.3 {}
T {.nodeset of a second deck at DC VDD = vdd (same models, seed, elements in the same order), op there.} -400 -465 0 0 0.3 0.3 {}
T {Result file: vref (settled, V) op_gap (|VREF op - VREF settled|, V) ugf (Hz) pm (deg) gm (dB), one line;} -400 -440 0 0 0.3 0.3 {}
T {nan where the 1 Hz - 10 GHz sweep holds no gain crossover (ugf, pm) or no phase crossover (gm).} -400 -415 0 0 0.3 0.3 {}
T {loop_curve.txt: frequency, |T| (dB), phase of T (deg). x1, the cell itself (in mc another sample, drawn before} -400 -390 0 0 0.3 0.3 {}
T {xl in both decks), is there for the kit's bench check, which wants the DUT instantiated.} -400 -365 0 0 0.3 0.3 {}
C {bgr_core.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vsup value="PWL(0 0 10u CACE\{vdd\})" savecurrent=false}
C {devices/gnd.sym} -200 30 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 0 60 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 2 0 {name=p3 sig_type=std_logic lab=vref_cell}
C {devices/code_shown.sym} -400 120 0 0 {name=SETUP only_toplevel=false value="
.lib CACE\{templates\}/orvet_models.lib CACE\{corners\}
.option seed=CACE\{iterations=1\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.include CACE\{templates\}/bgr_core_loop.spice
xl vdd vref GND vg_drive vg_load bgr_core_loop
Vinj vg_load vg_drive DC 0 AC 0
Iinj GND vg_drive DC 0 AC 0
.control
set num_threads=1
set s_op_gap = nan
set s_ugf = nan
set s_pm = nan
set s_gm = nan
* reltol 1e-4 (default 1e-3): with the default the npn13G2 self-heating node stopped the
* transient (timestep too small) at mos_sf and res_wcs, -40 C, from rest and on a 1 ms ramp
option method=gear reltol=1e-4
tran 0.1u 100u 0 0.1u uic
meas tran vref_tran avg v(vref) from=90u to=100u
set s_vref = $&vref_tran
* the settled VREF kept at full precision in the const plot: the next analyses make new plots
set tranplot = $curplot
setplot const
let vref_t = \{$tranplot\}.vref_tran
setplot $tranplot
* state.ic and loop.spice in ngspice's working folder (the run's folder): ngspice lowercases
* the path given to wrnodev, so an absolute path with capitals would point elsewhere
wrnodev state.ic
* ngspice's shell drops quotes, ^ and redirections: an in-place sed with no spaces
shell sed -i -e s/.ic/.nodeset/ state.ic
echo tb_bgr_core_loop_op_ac > loop.spice
echo .lib CACE\{templates\}/orvet_models.lib CACE\{corners\} >> loop.spice
echo .option seed=CACE\{iterations=1\} >> loop.spice
echo .temp CACE\{temperature\} >> loop.spice
echo .include CACE\{DUT_path\} >> loop.spice
echo .include CACE\{templates\}/bgr_core_loop.spice >> loop.spice
echo x1 vdd vref_cell GND bgr_core >> loop.spice
echo Vsup vdd GND DC CACE\{vdd\} >> loop.spice
echo xl vdd vref GND vg_drive vg_load bgr_core_loop >> loop.spice
echo Vinj vg_load vg_drive DC 0 AC 1 >> loop.spice
echo Iinj GND vg_drive DC 0 AC 0 >> loop.spice
echo .include state.ic >> loop.spice
echo .end >> loop.spice
source loop.spice
* the op from the transient's node voltages, in three tries, each without ngspice's slow
* transient-op fallback: at 125 C the npn13G2 self-heating model ran to NaN at this op for
* some Monte Carlo samples, and which settings converge differs from sample to sample (seed 4
* at 1.08 V converged at gmin 2e-11 S, seed 22 at 1.2 V with one gmin step); a failed op
* leaves the const plot current, where v(vref) is not found.  The op gap below holds every
* op to the transient's VREF whichever try gave it.
setplot const
let vop_try = 0
option notransop
op
let vop_try = v(vref)
if vop_try < 0.3
  setplot const
  option gmin=2e-11
  op
  let vop_try = v(vref)
end
if vop_try < 0.3
  setplot const
  option gmin=1e-12 gminsteps=1
  op
end
let op_gap = abs(v(vref) - vref_t)
set s_op_gap = $&op_gap
ac dec 50 1 10G
* Tv = -v(drive)/v(load) with the voltage injection; Ti from the current injection
* (1 A into vg_drive): the load side takes ix = -i(Vinj), the drive side gives ix - 1
let tv = -v(vg_drive)/v(vg_load)
set vplot = $curplot
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 50 1 10G
let ix = -i(Vinj)
let ti = (1 - ix)/ix
let tv = \{$vplot\}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
* a crossover not in the sweep leaves its frequency at 0 (meas keeps the old value) and its figures nan
let ugf = 0
let f180 = 0
meas ac ugf when tdb=0 fall=1
meas ac f180 when tph=-180 fall=1
if ugf > 0
  meas ac ph_ugf find tph when tdb=0 fall=1
  let pm = 180 + ph_ugf
  set s_ugf = $&ugf
  set s_pm = $&pm
end
if f180 > 0
  meas ac t180 find tdb when tph=-180 fall=1
  let gm = -t180
  set s_gm = $&gm
end
set wr_singlescale
set wr_vecnames
wrdata CACE\{simpath\}/loop_curve.txt tdb tph
echo $s_vref $s_op_gap $s_ugf $s_pm $s_gm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
