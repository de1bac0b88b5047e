v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bgr_core_ac: PSRR at 100 Hz and output noise 0.1-10 Hz of bgr_core, at the op of the transient's state.} -400 -620 0 0 0.4 0.4 {}
T {1. VDD ramps 0 to vdd in 10 us, all nodes from 0 V (uic); vref and idd (current drawn from VDD) are} -400 -590 0 0 0.3 0.3 {}
T {averaged over 90-100 us. 2. A second deck (ac.spice) holds VDD as a DC vdd source carrying AC 1: an AC source} -400 -565 0 0 0.3 0.3 {}
T {on the ramp's PWL would take its op at the PWL's first value, VDD = 0 V, an unpowered core. It loads the same} -400 -540 0 0 0.3 0.3 {}
T {model section with the same seed and the same instance x1, so a Monte Carlo sample draws the same devices. Its} -400 -515 0 0 0.3 0.3 {}
T {op is a plain op; where that is not in the working state (VREF 0.45-0.75 V), the op of ac_seeded.spice, the same} -400 -490 0 0 0.3 0.3 {}
T {deck with every node voltage at 100 us (wrnodev) as .nodeset. op_gap = |vref_op - vref| checks the op found the} -400 -465 0 0 0.3 0.3 {}
T {transient's state. 3. ac: psrr = -dB of v(vref) per volt on VDD at 100 Hz (psrr_curve.txt: frequency, PSRR dB);} -400 -440 0 0 0.3 0.3 {}
T {noise: total output noise 0.1-10 Hz, V rms, on Sparse, in a deck seeded with the ac's op (noise.spice).} -400 -415 0 0 0.3 0.3 {}
T {Result: vref (V) idd (A) vref_op (V) op_gap (V) psrr (dB) noise (V rms), one line.} -400 -390 0 0 0.3 0.3 {}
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
* state.ic and the ac decks in ngspice's working folder (the run's folder): ngspice lowercases
* the path given to wrnodev, so an absolute path with capitals would point elsewhere
wrnodev state.ic
* ngspice's shell drops quotes, ^ and redirections: an in-place sed with no spaces
shell sed -i -e s/.ic/.nodeset/ state.ic
* the second deck's circuit, in ac_body.spice: the same model section with the same seed and
* the same instance x1 as the transient (a Monte Carlo sample draws the same devices)
echo .lib CACE\{templates\}/orvet_models.lib CACE\{corners\} > ac_body.spice
echo .option seed=CACE\{iterations=1\} >> ac_body.spice
echo .include CACE\{DUT_path\} >> ac_body.spice
echo x1 vdd vref 0 bgr_core >> ac_body.spice
echo .temp CACE\{temperature\} >> ac_body.spice
* ac.spice: that circuit with VDD a DC vdd source carrying AC 1, no nodeset
echo orvet ac deck of tb_bgr_core_ac > ac.spice
echo .include ac_body.spice >> ac.spice
echo Vsup vdd 0 DC CACE\{vdd\} AC 1 >> ac.spice
echo .end >> ac.spice
* ac_seeded.spice: the same with the transient's node voltages as .nodeset, for the fallback
echo orvet ac deck of tb_bgr_core_ac seeded from the transient > ac_seeded.spice
echo .include ac_body.spice >> ac_seeded.spice
echo .include state.ic >> ac_seeded.spice
echo Vsup vdd 0 DC CACE\{vdd\} AC 1 >> ac_seeded.spice
echo .end >> ac_seeded.spice
* The op.  ngspice's ac and noise each find their own op; with keepopinfo each leaves it
* in a plot just before its results, and VREF is read there, so the op gap below holds the
* ops the figures were taken at.  None of them falls back to ngspice's transient op (optran
* with a zero step deselects it: an op that fails after gmin and source stepping fails).
* First ac.spice, unseeded: an op seeded with the .nodeset lines landed off the transient's
* state (on an earlier RC extraction of the core at mos_tt, -40 C, 1.08 V, 0.106 mV below its
* VREF at every reltol from 1e-3 to 1e-6, where the plain op found it within 1 uV; on the
* present one, solved with Sparse at pivrel 0.1, 20 uV).  An analysis that fails leaves the
* const plot current, and its VREF at 0.
* The solver: the extracted netlists ask for KLU (orvet/signoff/flow.py, SOLVER_LINES); the
* noise below says how it copes.
setplot const
let vop_ac = 0
let vop_noise = 0
source ac.spice
optran 1 1 1 0 10u 0
option keepopinfo
setplot const
ac dec 10 0.1 10Meg
strcmp ac_none $curplot const
if $ac_none ne 0
  set acplot = $curplot
  setplot previous
  set acop = $curplot
  setplot const
  let vop_ac = \{$acop\}.v(vref)
end
* A plain op outside the working state (VREF 0.45-0.75 V, the datasheet's), or failed,
* falls back to ac_seeded.spice: its op in three tries first, as at 125 C the npn13G2
* self-heating model ran to NaN at the seeded op for some Monte Carlo samples and which
* settings converge differs from sample to sample (when every op here was seeded, seed 4
* at 1.08 V converged at gmin 2e-11 S, seed 22 at 1.2 V with one gmin step); then the ac on
* that circuit with the settings of the last try.
let op_plain_ok = (vop_ac ge 0.45) & (vop_ac le 0.75)
if not op_plain_ok
  echo orvet ac: plain op not in the working state so the op is seeded from the transient
  source ac_seeded.spice
  optran 1 1 1 0 10u 0
  option keepopinfo
  setplot const
  let vop_try = 0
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
  setplot const
  let vop_ac = 0
  ac dec 10 0.1 10Meg
  strcmp ac_none $curplot const
  if $ac_none ne 0
    set acplot = $curplot
    setplot previous
    set acop = $curplot
    setplot const
    let vop_ac = \{$acop\}.v(vref)
  end
end
setplot $acplot
meas ac vdb_f find vdb(vref) at=CACE\{frequency=100\}
let psrr = -vdb_f
set psrr_s = $&psrr
let psrr_db = -vdb(vref)
set wr_singlescale
wrdata CACE\{simpath\}/psrr_curve.txt psrr_db
* The noise, in up to four tries, the first whose op lands in the working state giving the
* figure (each try's op is read, so the op gap below holds the one the figure was taken at):
*   0  on the circuit of the ac, from its op (not where the netlist asked for KLU: ngspice 45
*      runs no noise analysis with KLU);
*   1  on noise.spice, the circuit read afresh, on Sparse at the netlist's pivot threshold;
*   2  on noise_seeded.spice, the same with the node voltages of the ac's op (the ac circuit's
*      last solution, wrnodev) as .nodeset, at that threshold;
*   3  the same at the other threshold.
* Sparse's threshold: 0.5 where the netlist asked for KLU (.option klu also sets the variable
* klu), its default 1e-3 elsewhere.  Why the tries: on the schematic, Monte Carlo samples at
* 125 C found no noise op, from scratch or seeded, at pivrel 1e-3 (seeds 2 and 25) or 0.5 (seed 12) where
* the ac's op was found, and a second analysis on the circuit of the ac did not always find
* its op again (one Monte Carlo sample at -40 C); on the extracted core Sparse's op from
* scratch did not converge at pivrel 1e-3 (mos_tt, -40 C, 1.08 V) nor at 0.1 (hbt_wcs, -40 C,
* 1.08 V; three corner sets at 125 C, 1.2 V) and did at 0.5, except at mos_ss, 27 C, 1.08 V,
* where the seeded deck found it (in 80 s, where the unseeded noise takes about 15 s).  A bench
* that ends without a noise figure also makes ngspice exit 1, and CACE then drops every run.
wrnodev acop.ic
shell sed -i -e s/.ic/.nodeset/ acop.ic
echo orvet noise deck of tb_bgr_core_ac > noise.spice
echo .include ac_body.spice >> noise.spice
echo Vsup vdd 0 DC CACE\{vdd\} AC 1 >> noise.spice
echo .end >> noise.spice
echo orvet noise deck of tb_bgr_core_ac seeded from the ac op > noise_seeded.spice
echo .include ac_body.spice >> noise_seeded.spice
echo .include acop.ic >> noise_seeded.spice
echo Vsup vdd 0 DC CACE\{vdd\} AC 1 >> noise_seeded.spice
echo .end >> noise_seeded.spice
* the loop's counter and the thresholds in the const plot, which every circuit's plots see
setplot const
let noise_try = 0
let pivrel_main = 1e-3
let pivrel_other = 0.5
if $?klu
  let noise_try = 1
  let pivrel_main = 0.5
  let pivrel_other = 1e-3
end
while noise_try lt 4
  if noise_try eq 1
    source noise.spice
    option sparse
    option pivrel=$&pivrel_main
  end
  if noise_try eq 2
    echo orvet ac: noise op not in the working state so it is seeded from the ac op
    source noise_seeded.spice
    option sparse
    option pivrel=$&pivrel_main
  end
  if noise_try eq 3
    source noise_seeded.spice
    option sparse
    option pivrel=$&pivrel_other
  end
  option keepopinfo
  setplot const
  let vop_noise = 0
  noise v(vref) Vsup dec 10 0.1 10
  strcmp noise_none $curplot const
  if $noise_none ne 0
    set noiseplot = $curplot
    setplot previous
    setplot previous
    set noiseop = $curplot
    setplot const
    let vop_noise = \{$noiseop\}.v(vref)
  end
  setplot const
  let noise_try = noise_try + 1
  if (vop_noise ge 0.45) & (vop_noise le 0.75)
    let noise_try = 4
    setplot $noiseplot
    print all
    set noise_s = $&onoise_total
  end
end
* the op gap: the farther from the transient's VREF of the ac's op and the noise's op
setplot const
let vref_op = vop_ac
if abs(vop_noise - vref_t) gt abs(vop_ac - vref_t)
  let vref_op = vop_noise
end
let op_gap = abs(vref_op - vref_t)
echo orvet ac: VREF at the op of ac $&vop_ac and of noise $&vop_noise
set vref_op_s = $&vref_op
set op_gap_s = $&op_gap
echo $&vref_t $&idd_t $vref_op_s $op_gap_s $psrr_s $noise_s > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
