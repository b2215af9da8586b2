* CICRO loop gain bench
* ============================================================================
* loop.sp   Loop gain and phase margin of the closed buffer
* ============================================================================
* The core is wired here leaf by leaf so that the loop can be broken between
* the divider tap and the OTA's inverting input. Middlebrook's voltage and
* current injections are combined in benches/post/loop_margin.py.

.param cload=10p
.param inject_v=1 inject_i=0

* ----------------------------------------------------------------------------
* Supply, reference source and controls
* ----------------------------------------------------------------------------
vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
xinv_fast VDD VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Core, loop broken at INN
* ----------------------------------------------------------------------------
xbias   VDD VSS EN PBIAS NBIAS                       cicro_bias
xota    VDD VSS VREF INN VOUT PBIAS N1 CS            cicro_ota
xdiv    VOUT MID VSS                                 cicro_divider
xpdsw   VDD VSS EN FAST PBIAS NBIAS N1 VOUT CS RST   cicro_pdsw
xuvlo   VDD VSS EN PBIAS VREF GOOD                   cicro_uvlo
vinject INN MID dc 0 ac {inject_v}
iinject 0 MID dc 0 ac {inject_i}

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
rload   VOUT VSS 50k
cload   VOUT VSS {cload}

.control
set num_threads=1
save all
op
print v(vout) v(pbias) v(nbias) v(n1) v(cs)
let i_ref_ua = 1e6*@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_m6_ua = 1e6*@m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
let m5_headroom_mv = 1e3*(abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let m1_headroom_mv = 1e3*(abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print i_ref_ua i_m6_ua m5_headroom_mv m1_headroom_mv

ac dec 50 10 1g
let tv = -v(mid)/v(inn)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 50 10 1g
let ti = -(1 + i(vinject))/(-i(vinject))
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.txt loop_gain
.endc
.end
