* CICRO supply step bench with READY high
* ============================================================================
* supply_step.sp   Supply steps across the range after READY
* ============================================================================
* After READY the supply steps from 1.8 V to 1.98 V, then to 1.62 V, and
* back to 1.8 V, each step in 100 ns. The levels are absolute, so the bench
* runs at tt only, and by hand, since no row uses it.

vdd      VDD 0 pwl(0 1.8 3.5u 1.8 3.6u 1.98 5u 1.98 5.1u 1.62 6.5u 1.62 6.6u 1.8)
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k

vclk     CLK_SRC 0 pulse(0 1.8 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 pwl(0 1.8 0.5u 1.8 0.502u 0)
rpd      PD_SRC PD 200

* fuses unblown, trim at code 0
xdut     VDD VSS VREF VOUT PD CLK READY VSS VSS VSS VSS VSS VSS VSS cicro
rload    VOUT VSS 50k
cload    VOUT VSS 10p

xready_load READY VSS VSS VDD VDD READY_BUF sky130_fd_sc_hd__buf_1
cready      READY VSS 10f

.include ../spice/cicro.spice
.include ../spice/cicro_core.spice

* Gear, 0.5 ns steps and KLU, as in the wake bench
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

save v(vout) v(ready) v(vdd) v(xdut.xseq.clock_gated) v(xdut.good)
tran 0.5n 8u
wrdata supply_step.txt v(vout) v(ready) v(vdd) v(xdut.good)

meas tran vout_ref find v(vout) at=3.5u
meas tran vout_max max v(vout) from=3.5u to=8u
meas tran vout_min min v(vout) from=3.5u to=8u
meas tran vout_high find v(vout) at=5u
meas tran vout_low find v(vout) at=6.5u
meas tran vout_end find v(vout) at=8u
meas tran ready_min_v min v(ready) from=3.5u to=8u
meas tran good_min_v min v(xdut.good) from=3.5u to=8u
let step_up_mv = 1e3*(vout_max - vout_ref)
let step_down_mv = 1e3*(vout_min - vout_ref)
let dc_high_mv = 1e3*(vout_high - vout_ref)
let dc_low_mv = 1e3*(vout_low - vout_ref)
let end_mv = 1e3*(vout_end - vout_ref)
print step_up_mv step_down_mv dc_high_mv dc_low_mv end_mv ready_min_v good_min_v
.endc
.end
