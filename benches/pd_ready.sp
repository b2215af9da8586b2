* CICRO power-down bench with READY high
* ============================================================================
* pd_ready.sp   PD asserted with READY high
* ============================================================================
* PD falls at 0.5 us and rises again at 3.5 us, after READY. No row uses
* this bench, so it runs by hand only.

vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k

vclk     CLK_SRC 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 3.5u 0 3.502u {vdd})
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
tran 0.5n 4.5u
wrdata pd_ready.txt v(vout) v(ready) v(pd) v(xdut.en) v(xdut.fast)

meas tran ready_fall_s when v(ready)=0.9 fall=1
meas tran en_fall_s when v(xdut.en)=0.9 fall=1
meas tran vout_low_s when v(vout)=1m fall=1
let ready_after_pd_ns = 1e9*(ready_fall_s - 3.501e-6)
let en_after_pd_ns = 1e9*(en_fall_s - 3.501e-6)
let vout_after_pd_ns = 1e9*(vout_low_s - 3.501e-6)
print ready_after_pd_ns en_after_pd_ns vout_after_pd_ns
.endc
.end
