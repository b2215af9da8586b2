* CICRO supply step bench, core in its released state
* ============================================================================
* supply_step_core.sp   Output excursion on 100 ns supply steps
* ============================================================================
* EN and FAST are held high through kit inverters, which is the state of the
* core while READY is high: the sequencer's clock is stopped there and its
* outputs are static. supply_step runs the same steps on the whole macro.

vdd      VDD 0 pwl(0 {vdd} 1u {vdd} 1.1u 1.98 2.5u 1.98 2.6u 1.62 4u 1.62 4.1u {vdd} 5.5u {vdd})
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
* fuses unblown, trim at code 0
xdut     VDD VSS VREF VOUT EN FAST RST GOOD VSS VSS VSS VSS VSS VSS VSS cicro_core
rload    VOUT VSS 50k
cload    VOUT VSS 10p

* sequencer inputs that RST and GOOD drive in the macro
xrst_load  RST  VSS VSS VDD VDD RST_BUF  sky130_fd_sc_hd__buf_1
xgood_load GOOD VSS VSS VDD VDD GOOD_BUF sky130_fd_sc_hd__buf_1

.include ../spice/cicro_core.spice

.option method=gear reltol=1e-4

* reference current
* The extracted bias numbers its devices anew, so the current of R1's
* branch is read by a replica of R1 across R1's voltage. The replica's own
* mismatch draw sits in the figure.
bsense   SENSE_IN 0 V=v(xdut.xbias.rtop)
vsense   SENSE_IN SENSE 0
xrsense  VSS SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
save v(vout) v(vdd) v(good) v(xdut.pbias) i(vsense)
tran 1n 5.6u
wrdata supply_step_core.txt v(vout) v(vdd) v(xdut.pbias)

meas tran i_ref_a find i(vsense) at=1u
meas tran vout_ref find v(vout) at=1u
meas tran vout_max max v(vout) from=1u to=5.5u
meas tran vout_min min v(vout) from=1u to=5.5u
meas tran vout_end find v(vout) at=5.5u
meas tran good_min_v min v(good) from=1u to=5.5u
let i_ref_ua = 1e6*i_ref_a
let step_up_mv = 1e3*(vout_max - vout_ref)
let step_down_mv = 1e3*(vout_ref - vout_min)
let end_mv = 1e3*(vout_end - vout_ref)
let step_excursion_mv = max(step_up_mv, step_down_mv)
print i_ref_ua step_up_mv step_down_mv end_mv good_min_v step_excursion_mv
.endc
.end
