* CICRO wake-up bench with PD asserted during the wake-up
* ============================================================================
* wake_pd.sp   PD released, asserted again mid-wake, released once more
* ============================================================================
* PD falls at 0.5 us, rises again at 1.4 us (the sequencer is in its FAST
* interval), and falls for good at 2.4 us. No row uses this bench, so it
* runs by hand only.

vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k

vclk     CLK_SRC 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 1.4u 0 1.402u {vdd} 2.4u {vdd} 2.402u 0)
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

save v(vout) v(ready) v(pd) v(vdd) v(xdut.en) v(xdut.fast)
tran 0.5n 7u
wrdata wake_pd.txt v(vout) v(ready) v(pd) v(xdut.en) v(xdut.fast)

* First wake-up, cut short
meas tran fast_rise_1_us when v(xdut.fast)=0.9 rise=1
meas tran en_fall_us when v(xdut.en)=0.9 fall=1
meas tran fast_fall_us when v(xdut.fast)=0.9 fall=1
meas tran ready_max_cut_v max v(ready) from=0.5u to=2.4u
meas tran vout_at_release_v find v(vout) at=2.4u

* Second wake-up
meas tran ready_rise_us when v(ready)=0.9 rise=1
meas tran vout_final_v find v(vout) at=7u
let ready_after_release_us = 1e6*(ready_rise_us - 2.402e-6)
let en_after_pd_ns = 1e9*(en_fall_us - 1.402e-6)
print ready_max_cut_v vout_at_release_v ready_after_release_us en_after_pd_ns vout_final_v
.endc
.end
