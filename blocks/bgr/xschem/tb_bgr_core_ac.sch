v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bgr_core_ac: PSRR at 100 Hz and output noise 0.1-10 Hz of bgr_core, at an op seeded from a settled transient.} -400 -620 0 0 0.4 0.4 {}
T {1. VDD ramps 0 to vdd in 10 us, all nodes from 0 V (uic); vref and idd (current drawn from VDD) are} -400 -590 0 0 0.3 0.3 {}
T {averaged over 90-100 us. 2. wrnodev writes every node voltage at 100 us; turned into .nodeset lines,} -400 -565 0 0 0.3 0.3 {}
T {they seed the op of a second deck (ac.spice) with VDD a DC vdd source carrying AC 1: an AC source on the} -400 -540 0 0 0.3 0.3 {}
T {ramp's PWL would take its op at the PWL's first value, VDD = 0 V, an unpowered core. The second deck loads} -400 -515 0 0 0.3 0.3 {}
T {the same model section with the same seed and the same instance x1, so a Monte Carlo sample draws the same} -400 -490 0 0 0.3 0.3 {}
T {devices; op_gap = |vref_op - vref| checks the op found the transient's state. 3. ac: psrr = -dB of v(vref)} -400 -465 0 0 0.3 0.3 {}
T {per volt on VDD at 100 Hz (psrr_curve.txt: frequency, PSRR dB); noise: total output noise 0.1-10 Hz, V rms.} -400 -440 0 0 0.3 0.3 {}
T {Result: vref (V) idd (A) vref_op (V) op_gap (V) psrr (dB) noise (V rms), one line.} -400 -415 0 0 0.3 0.3 {}
C {bgr_core.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vsup value="PWL(0 0 10u CACE\{vdd\})" savecurrent=false}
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
tran 0.1u 100u 0 0.1u uic
meas tran vref_avg avg v(vref) from=90u to=100u
meas tran isup_avg avg i(Vsup) from=90u to=100u
* the transient's values kept at full precision in the const plot: the next analyses make new plots
set tranplot = $curplot
setplot const
let vref_t = \{$tranplot\}.vref_avg
let idd_t = -\{$tranplot\}.isup_avg
setplot $tranplot
* state.ic and ac.spice in ngspice's working folder (the run's folder): ngspice lowercases
* the path given to wrnodev, so an absolute path with capitals would point elsewhere
wrnodev state.ic
* ngspice's shell drops quotes, ^ and redirections: an in-place sed with no spaces
shell sed -i -e s/.ic/.nodeset/ state.ic
echo orvet ac deck of tb_bgr_core_ac > ac.spice
echo .lib CACE\{templates\}/orvet_models.lib CACE\{corners\} >> ac.spice
echo .option seed=CACE\{iterations=1\} >> ac.spice
echo .include CACE\{DUT_path\} >> ac.spice
echo .include state.ic >> ac.spice
echo Vsup vdd 0 DC CACE\{vdd\} AC 1 >> ac.spice
echo x1 vdd vref 0 bgr_core >> ac.spice
echo .temp CACE\{temperature\} >> ac.spice
echo .end >> ac.spice
source ac.spice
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
let vref_op = v(vref)
let op_gap = abs(vref_op - vref_t)
set vref_op_s = $&vref_op
set op_gap_s = $&op_gap
ac dec 10 0.1 10Meg
meas ac vdb_f find vdb(vref) at=CACE\{frequency=100\}
let psrr = -vdb_f
set psrr_s = $&psrr
let psrr_db = -vdb(vref)
set wr_singlescale
wrdata CACE\{simpath\}/psrr_curve.txt psrr_db
noise v(vref) Vsup dec 10 0.1 10
print all
set noise_s = $&onoise_total
echo $&vref_t $&idd_t $vref_op_s $op_gap_s $psrr_s $noise_s > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
