* CICRO OTA device operating point bench
* ============================================================================
* loop_devices.sp   OTA device currents and headroom in the closed buffer
* ============================================================================
* The devices are probed by their schematic names, which extraction does
* not keep, so this deck is run by hand with --schematic and no row uses it.

vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
* FAST high clears the output hold in cicro_pdsw, so the operating point is
* the released state that follows every wake-up, not whichever state the
* hold latch happens to take in .op.
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Core, loop closed
* ----------------------------------------------------------------------------
xbias   VDD VSS EN PBIAS NBIAS                       cicro_bias
xota    VDD VSS VREF MID VOUT PGATE N1 CS            cicro_ota
xdiv    VOUT MID VSS                                 cicro_divider
xtrim   VDD VSS VOUT MID VSS VSS VSS VSS VSS VSS VSS cicro_trim
xpdsw   VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 VOUT RST cicro_pdsw
xuvlo   VDD VSS EN PBIAS VREF GOOD                   cicro_uvlo

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
rload   VOUT VSS 50k
cload   VOUT VSS 10p

.control
set num_threads=1
op
print v(vout) v(pbias) v(n1) v(cs)
let i_ref_ua = 1e6*@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_m6_ua = 1e6*@m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
let m5_headroom_mv = 1e3*(abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let m1_headroom_mv = 1e3*(abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m2_headroom_mv = 1e3*(abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print i_ref_ua i_m6_ua m5_headroom_mv m1_headroom_mv m2_headroom_mv
.endc
.end
