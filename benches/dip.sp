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

* reference current
* The extracted bias numbers its devices anew, so the current of R1's
* branch is read by a replica of R1 across R1's voltage. The replica's own
* mismatch draw sits in the figure.
bsense   SENSE_IN 0 V=v(xdut.xbias.rtop)
vsense   SENSE_IN SENSE 0
xrsense  VSS SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
save v(vout) v(vdd) v(xdut.xbias.idle) v(xdut.xbias.start) i(vsense)
tran 10n 101u 0 50n
meas tran iref_before find i(vsense) at=24u
meas tran iref find i(vsense) at=100u
meas tran iref_low min i(vsense) from=25u to=100u
meas tran vout_v find v(vout) at=100u
meas tran idle_v find v(xdut.xbias.idle) at=100u
meas tran start_max_v max v(xdut.xbias.start) from=25u to=100u
let iref_before_ua = 1e6*iref_before
let iref_low_ua = 1e6*iref_low
let iref_ua = 1e6*iref
print iref_before_ua iref_low_ua iref_ua vout_v idle_v start_max_v
.endc
.end
