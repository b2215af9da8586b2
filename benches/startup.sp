* CICRO reference start-up bench
* ============================================================================
* startup.sp   Reference start-up under a slow supply ramp
* ============================================================================
* The whole core ramps with no clock, so PBIAS carries its real load (M5,
* M7 and the supply monitor). EN follows VDD through a kit inverter, so the
* sequencer takes no part here. The macro's own start-up, with EN from the
* sequencer after the power-on reset, is shown by powerup and powerup_slow.
* iref_ua is the current of the reference's resistor branch. The start-up is
* shown off by its nodes, START and IDLE low, because the extracted
* bias has no device names to sum its currents by.

vdd      VDD 0 pwl(0 0 100u {vdd})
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
save v(xdut.pbias) v(xdut.nbias) v(vout) v(xdut.xbias.start) v(xdut.xbias.idle) i(vsense)
tran 20n 120u 0 100n
meas tran iref find i(vsense) at=115u
meas tran pbias_v find v(xdut.pbias) at=115u
meas tran vout_v find v(vout) at=115u

meas tran start_v find v(xdut.xbias.start) at=115u
meas tran idle_v find v(xdut.xbias.idle) at=115u
let iref_ua = 1e6*iref
print iref_ua pbias_v vout_v start_v idle_v
.endc
.end
