* CICRO reference restart bench
* ============================================================================
* dip.sp   Reference current after a supply dip with EN high
* ============================================================================
* The core powers up on a 5 us ramp and runs until 25 us. The supply then
* falls to {dip} in {edge}, stays there for 5 us and returns in {edge}.
* EN follows VDD through a kit inverter, so the start-up latch is never
* rearmed by EN. iref_ua is read at 100 us, at least 30 us after the
* supply is back.

.param dip=0 edge=0.5u

vdd      VDD 0 pwl(0 0 5u {vdd} 25u {vdd} {25u+edge} {dip} {30u+edge} {dip} {30u+2*edge} {vdd})
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
xinv_fast VDD VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
* fuses unblown, trim at code 0
xdut     VDD VSS VREF VOUT EN FAST RST GOOD VSS VSS VSS VSS VSS VSS VSS cicro_core
rload    VOUT VSS 50k
cload    VOUT VSS 10p

.include ../spice/cicro_core.spice

.control
set num_threads=1
save v(vout) v(vdd) v(xdut.xbias.idle) v(xdut.xbias.start) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 10n 101u 0 50n
meas tran iref_before find @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] at=24u
meas tran iref find @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] at=100u
meas tran iref_low min @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=25u to=100u
meas tran vout_v find v(vout) at=100u
meas tran idle_v find v(xdut.xbias.idle) at=100u
meas tran start_max_v max v(xdut.xbias.start) from=25u to=100u
let iref_before_ua = 1e6*iref_before
let iref_low_ua = 1e6*iref_low
let iref_ua = 1e6*iref
print iref_before_ua iref_low_ua iref_ua vout_v idle_v start_max_v
.endc
.end
