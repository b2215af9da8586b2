* CICRO reference current check bench
* ============================================================================
* bias_iref_devices.sp   Reference current against the MN1 diode
* ============================================================================
* The bench bias_iref with MN1 and the eight MN2 units probed by name,
* which only the schematic has. MN2 carries R1's current, so it checks the
* replica, and MN1 carries the mirrored branch.

vdd      VDD 0 pwl(0 0 100u {vdd})
vss      VSS 0 0
ven      EN_DRIVE 0 pwl(0 0 105u 0 105.002u {vdd})
ren      EN_DRIVE EN 200

xdut     VDD VSS EN PBIAS NBIAS cicro_bias

* ----------------------------------------------------------------------------
* Gate loads of the buffer
* ----------------------------------------------------------------------------
* PBIAS carries the switches' 36 um2 PMOS, and M5 and M7 (265 um2) while
* the filter is bypassed. NBIAS carries the switches' 480 um2 NMOS, in weak
* inversion at about a quarter of its oxide capacitance.
cpbias   PBIAS VDD 3p
cnbias   NBIAS VSS 1p

* ----------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------
bsense   RSENSE 0 V=v(xdut.rtop)
xrsense  RSENSE 0 0 sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
save v(xdut.rtop) v(pbias) v(nbias) i(bsense) @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2c.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2d.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2e.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2f.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2g.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2h.msky130_fd_pr__nfet_01v8[id]
tran 20n 140u 0 100n
meas tran isense find i(bsense) at=135u
meas tran pbias_v find v(pbias) at=135u
let imn2 = @m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn2c.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn2d.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xmn2e.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn2f.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn2g.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn2h.msky130_fd_pr__nfet_01v8[id]
meas tran imn2_amp find imn2 at=135u
meas tran imn1 find @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] at=135u
meas tran nbias_v find v(nbias) at=135u
let iref_ua = -1e6*isense
let mn1_ua = 1e6*imn1
let mn2_ua = 1e6*imn2_amp
let replica_error_pct = 100*(iref_ua/mn2_ua - 1)
let branch_ratio = mn1_ua/mn2_ua
print iref_ua mn2_ua mn1_ua replica_error_pct branch_ratio
.endc
.end
