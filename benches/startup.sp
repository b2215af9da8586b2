* CICRO reference start-up bench
* ============================================================================
* startup.sp   Reference start-up under a slow supply ramp
* ============================================================================
* The whole core ramps with no clock, so PBIAS carries its real load (M5,
* M7 and the supply monitor). EN follows VDD through a kit inverter, so the
* sequencer takes no part here. The macro's own start-up, with EN from the
* sequencer after the power-on reset, is shown by powerup and powerup_slow.
* iref_ua is the current of the reference's diode branch, read by a probe.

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

.control
set num_threads=1
save v(xdut.pbias) v(xdut.nbias) v(vout) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xms1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmpe.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmgp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmgp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmip.msky130_fd_pr__pfet_01v8[id]
tran 20n 120u 0 100n
meas tran iref find @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] at=115u
meas tran pbias_v find v(xdut.pbias) at=115u
meas tran vout_v find v(vout) at=115u

* start-up residue: its pull-down and every start-up PMOS on VDD
let istart = abs(@m.xdut.xbias.xms1.msky130_fd_pr__nfet_01v8[id])
+ + abs(@m.xdut.xbias.xmpe.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xbias.xmgp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmgp2.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xbias.xmip.msky130_fd_pr__pfet_01v8[id])
meas tran istart_amp find istart at=115u
let iref_ua = 1e6*iref
let istart_na = 1e9*istart_amp
print iref_ua pbias_v vout_v istart_na
.endc
.end
