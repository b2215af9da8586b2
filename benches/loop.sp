* CICRO loop gain bench
* ============================================================================
* loop.sp   Loop gain and phase margin of the closed buffer
* ============================================================================
* The core is wired here leaf by leaf so that the loop can be broken between
* the divider tap and the OTA's inverting input. Middlebrook's voltage and
* current injections are combined in this deck, and benches/post/measure.py
* takes the phase margin from the result.
*
* The OTA is simulated as extracted, where its devices are renumbered, so
* the operating point is probed at nodes and through the bench's own
* elements: M5's and the pair's source-drain voltages, and the OTA's ground
* current (M3, M4 and M6 together) through vota_gnd. M6's current and the
* headroom over vdsat are printed by loop_devices under --schematic.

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
* FAST high clears the output hold in cicro_pdsw, so the operating point is
* the released state that follows every wake-up, not whichever state the
* hold latch happens to take in .op.
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Core, loop broken at INN
* ----------------------------------------------------------------------------
xbias   VDD VSS EN PBIAS NBIAS                       cicro_bias
xota    VDD OTA_GND VREF INN VOUT PGATE N1 CS        cicro_ota
vota_gnd OTA_GND VSS 0
xdiv    VOUT MID VSS                                 cicro_divider
xtrim   VDD VSS VOUT MID VSS VSS VSS VSS VSS VSS VSS cicro_trim
xpdsw   VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 VOUT RST cicro_pdsw
xuvlo   VDD VSS EN PBIAS VREF GOOD                   cicro_uvlo
vinject INN MID dc 0 ac {inject_v}
iinject 0 MID dc 0 ac {inject_i}

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
rload   VOUT VSS 50k
cload   VOUT VSS {cload}

* reference current
* The extracted bias numbers its devices anew, so the current of R1's
* branch is read by a replica of R1 across R1's voltage. The replica's own
* mismatch draw sits in the figure.
bsense   SENSE_IN 0 V=v(xbias.rtop)
vsense   SENSE_IN SENSE 0
xrsense  VSS SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
save vdd vout pbias nbias n1 cs xota.n2 mid inn i(vinject) i(vota_gnd) i(vsense)
op
print v(vout) v(pbias) v(nbias) v(n1) v(cs)
let i_ref_ua = 1e6*i(vsense)
let i_ota_gnd_ua = 1e6*i(vota_gnd)
let m5_vsd_mv = 1e3*(v(vdd) - v(cs))
let m1_vsd_mv = 1e3*(v(cs) - v(xota.n2))
let m2_vsd_mv = 1e3*(v(cs) - v(n1))
print i_ref_ua i_ota_gnd_ua m5_vsd_mv m1_vsd_mv m2_vsd_mv

ac dec 50 10 1g
let tv = -v(mid)/v(inn)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 50 10 1g
* Ti is the injected current's share into the tap side over its share into
* INN, both taken away from MID, so that Ti tends to Z(INN)/Z(MID) with no
* loop gain. i(vinject) runs from INN to MID, so the share into INN is its
* negative.
let ti = (1 + i(vinject))/(-i(vinject))
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.txt loop_gain
.endc
.end
