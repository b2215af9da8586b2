* CICRO power-down switch leakage bench
* ============================================================================
* pdsw_leakage.sp   VDD current of cicro_pdsw in power-down
* ============================================================================
* The switches alone, with EN, FAST and GOOD low from kit inverters and
* each clamped node loaded as in the buffer. The drivers and loads run
* from VAUX, so that VDD carries the block's own current. Each node's
* leakage is the current that the block delivers into its load through a
* zero-volt probe.

vdd      VDD 0 {vdd}
vaux     VAUX 0 {vdd}
vss      VSS 0 0

* ----------------------------------------------------------------------------
* Power-down controls
* ----------------------------------------------------------------------------

xinv_en   VAUX VSS VSS VAUX VAUX EN   sky130_fd_sc_hd__inv_1
xinv_fast VAUX VSS VSS VAUX VAUX FAST sky130_fd_sc_hd__inv_1
xinv_good VAUX VSS VSS VAUX VAUX GOOD sky130_fd_sc_hd__inv_1

xdut     VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 OUT RST cicro_pdsw

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------

vprobe_pbias  PBIAS PBIAS_LOAD 0
vprobe_pgate  PGATE PGATE_LOAD 0
vprobe_nbias  NBIAS NBIAS_LOAD 0
vprobe_n1     N1    N1_LOAD    0
vprobe_out    OUT   OUT_LOAD   0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* PBIAS: a diode-connected PMOS as the reference's output branch (MPO)
xmpo  PBIAS_LOAD PBIAS_LOAD VAUX VAUX sky130_fd_pr__pfet_01v8 L=0.99 W=9.09 nf=1
+ ad=2.64 as=2.64 pd=18.76 ps=18.76

* PGATE: the OTA's tail M5 and output source M7
xm5   VAUX PGATE_LOAD VAUX VAUX sky130_fd_pr__pfet_01v8 L=0.99 W=36.36 nf=4
+ ad=7.91 as=7.91 pd=55.52 ps=55.52
xm7   VAUX PGATE_LOAD VAUX VAUX sky130_fd_pr__pfet_01v8 L=0.99 W=228.75 nf=25
+ ad=34.49 as=34.49 pd=246.18 ps=246.18

* NBIAS: the reference's NMOS gates on it (MN1, MN2A to MN2H, MNE, MNO)
xnbias VSS NBIAS_LOAD VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1008 nf=84
+ ad=147.7 as=147.7 pd=1074.4 ps=1074.4

* N1: the OTA's driver M6
xm6   VSS N1_LOAD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3.82 W=180.6 nf=20
+ ad=27.50 as=27.50 pd=196.0 ps=196.0

* OUT: the regulators' reference inputs
rload    OUT_LOAD VSS 50k
cload    OUT_LOAD VSS 10p

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* The PBIAS filter is clamped directly by MC5 in power-down, so 10 us is
* well past every settling. The current is read from the transient because
* a failed operating point continues silently as a transient.

.control
set num_threads=1

save i(vdd) i(vprobe_pbias) i(vprobe_pgate) i(vprobe_nbias) i(vprobe_n1) i(vprobe_out)
+ v(en) v(pbias) v(pgate) v(nbias) v(n1) v(out) v(rst) v(xdut.hold) v(xdut.short)
tran 10n 10u
meas tran idd avg i(vdd) from=8u to=10u
meas tran ipbias avg i(vprobe_pbias) from=8u to=10u
meas tran ipgate avg i(vprobe_pgate) from=8u to=10u
meas tran inbias avg i(vprobe_nbias) from=8u to=10u
meas tran in1 avg i(vprobe_n1) from=8u to=10u
meas tran iout avg i(vprobe_out) from=8u to=10u
meas tran out_v find v(out) at=10u

* Currents out of the block are positive.
let ipd_ua = -1e6*idd
let leak_pbias_na = 1e9*ipbias
let leak_pgate_na = 1e9*ipgate
let leak_nbias_na = 1e9*inbias
let leak_n1_na = 1e9*in1
let leak_out_na = 1e9*iout
print ipd_ua leak_pbias_na leak_pgate_na leak_nbias_na leak_n1_na leak_out_na
meas tran pbias_v find v(pbias) at=10u
meas tran pgate_v find v(pgate) at=10u
meas tran nbias_v find v(nbias) at=10u
meas tran n1_v find v(n1) at=10u
meas tran rst_v find v(rst) at=10u
meas tran hold_v find v(xdut.hold) at=10u
meas tran short_v find v(xdut.short) at=10u
.endc
.end
