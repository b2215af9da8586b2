* CICRO model reference: loop gain of the whole buffer
* ============================================================================
* buffer_loop.sp   Loop gain of the buffer at 2 pF and 50 kOhm
* ============================================================================
* The same break as the loop gain bench: between the divider tap MID and
* the OTA's inverting input, with Middlebrook's voltage and current
* injections. The currents are written as they are, and the model combines
* the two injections. Written into the run folder by model/run_model.py.

.include @HEADER@
.include @NETLIST@

.param inject_v=1 inject_i=0

vdd       VDD 0 {vdd}
vss       VSS 0 0
vref      REF 0 0.5
rsource   REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1

xbias     VDD VSS EN PBIAS NBIAS                     cicro_bias
xota      VDD VSS VREF INN VOUT PGATE N1 CS          cicro_ota
xdiv      VOUT MID VSS                               cicro_divider
xtrim     VDD VSS VOUT MID VSS VSS VSS VSS VSS VSS VSS cicro_trim
xpdsw     VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 VOUT RST cicro_pdsw
xuvlo     VDD VSS EN PBIAS VREF GOOD                 cicro_uvlo
vinject   INN MID dc 0 ac {inject_v}
iinject   0 MID dc 0 ac {inject_i}

rload     VOUT VSS 50k
cload     VOUT VSS 2p

* reference current
* The extracted bias numbers its devices anew, so the current of R1's
* branch is read by a replica of R1 across R1's voltage. The replica's own
* mismatch draw sits in the figure.
bsense   SENSE_IN 0 V=v(xbias.rtop)
vsense   SENSE_IN SENSE 0
xrsense  VSS SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let i_ref_ua = 1e6*i(vsense)
print i_ref_ua
echo "i_ref_ua $&i_ref_ua" > op_loop.txt

ac dec 50 10 1g
let tv = -v(mid)/v(inn)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 50 10 1g
let tv = ac1.tv
let iy = 1 + i(vinject)
let ix = -i(vinject)
wrdata loop_buffer.txt tv iy ix
.endc
.end
