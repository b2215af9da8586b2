* CICRO model blocks: OTA two-port, OTA input noise, divider with trim
* ============================================================================
* blocks.sp   Block runs that feed the Python model
* ============================================================================
* Written into the run folder by model/run_model.py, which fills in the
* header and netlist paths, and parses the text files that it writes.

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
vdd       VDD 0 {vdd}
vss       VSS 0 0
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
* FAST high clears the output hold, as in every small-signal bench
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* OTA with bias, switches and monitor, loop open for AC
* ----------------------------------------------------------------------------
* The divider is the OTA's load only. Its tap is left open, and a servo of
* bench equipment sets INN through 1 GOhm so that OUT sits within a few
* tens of uV of 1.000 V. The input offset is then read from the OTA alone,
* not from the buffer's feedback, whose error it must predict. 1 F holds
* INN, so every AC drive sees an open loop. The OTA's output port is
* OUT_AMP, and vsense_out carries the current that it gives to the load, so
* g21 and g22 are solved from two drives with the buffer's own load in
* place. The trim ladder at code 0 is part of that load.
vref       REF 0 dc 0.5 ac 0
rsource    REF INP 1k noisy=0
xuvlo      VDD VSS EN PBIAS INP GOOD                  cicro_uvlo
xbias      VDD VSS EN PBIAS NBIAS                     cicro_bias
xota       VDD VSS INP INN_PIN OUT_AMP PGATE N1 CS    cicro_ota
xpdsw      VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 OUT_AMP RST cicro_pdsw
vsense_inn INN INN_PIN 0
vsense_out OUT_AMP OUT 0
iinject    0 OUT_AMP dc 0 ac 0
xdiv       OUT MID VSS                                cicro_divider
xtrim      VDD VSS OUT MID VSS VSS VSS VSS VSS VSS VSS cicro_trim
rload      OUT VSS 50k noisy=0
cload      OUT VSS 10p
* The servo has a gain of 100 and swings only from 0.3 to 0.7 V. A linear
* servo of gain 1000 let 10 of 60 mismatch samples find an operating point
* with OUT near 0 V and INN near -950 V, and a steeper one needs gmin
* stepping.
bservo     SERVO 0 v = 0.5 + 0.2*tanh(500*(v(out) - 1.0))
rservo     SERVO INN 1g noisy=0
chold      INN HOLD 1
vhold      HOLD 0 dc 0 ac 0

* ----------------------------------------------------------------------------
* Divider with trim
* ----------------------------------------------------------------------------
* The feedback network is the divider and the trim ladder at code 0, trim
* pins on VSS as in the buffer. xdiv_tap has its tap open, for the ratio and
* the tap noise. xdiv_port has both ends held at the buffer's levels, for
* its admittance matrix.
vtop_tap   TOP_TAP 0 dc 1.0 ac 0
xdiv_tap   TOP_TAP MID_TAP VSS                        cicro_divider
xtrim_tap  VDD VSS TOP_TAP MID_TAP VSS VSS VSS VSS VSS VSS VSS cicro_trim
vtop_port  TOP_PORT 0 dc 1.0 ac 0
vmid_port  MID_PORT 0 dc 0.5 ac 0
xdiv_port  TOP_PORT MID_PORT VSS                      cicro_divider
xtrim_port VDD VSS TOP_PORT MID_PORT VSS VSS VSS VSS VSS VSS VSS cicro_trim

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

* Operating point
op
let i_ref_ua       = 1e6*i(vsense)
let ota_vout_mv    = 1e3*(v(out) - 1.0)
let ota_vd_uv      = 1e6*(v(inp) - v(inn))
let divider_ratio  = v(mid_tap)/v(top_tap)
print i_ref_ua ota_vout_mv ota_vd_uv divider_ratio
echo "i_ref_ua $&i_ref_ua" > op_blocks.txt
echo "ota_vout_mv $&ota_vout_mv" >> op_blocks.txt
echo "ota_vd_uv $&ota_vd_uv" >> op_blocks.txt
echo "divider_ratio $&divider_ratio" >> op_blocks.txt

* Drive at INN, and at the divider's top
alter vhold acmag=1
alter vtop_port acmag=1
ac dec 50 10 1g
wrdata ac_inn.txt v(inn) v(inp) v(out) i(vsense_inn) i(vsense_out) i(vtop_port) i(vmid_port)

* Drive at REF, and at the divider's tap
alter vhold acmag=0
alter vtop_port acmag=0
alter vref acmag=1
alter vmid_port acmag=1
ac dec 50 10 1g
wrdata ac_ref.txt v(inn) v(inp) v(out) i(vsense_inn) i(vsense_out) i(vtop_port) i(vmid_port)

* Current into the OTA's output
alter vref acmag=0
alter vmid_port acmag=0
alter iinject acmag=1
ac dec 50 10 1g
wrdata ac_out.txt v(inn) v(inp) v(out) i(vsense_inn) i(vsense_out)

* OTA input noise referred to REF, ten points a decade. Each noise
* analysis leaves its integrated plot current, so the spectrum is the plot
* before it.
noise v(out) vref dec 10 10 1meg 1
setplot previous
wrdata noise_ota.txt inoise_spectrum onoise_spectrum

* Divider tap noise, open circuit
noise v(mid_tap) vtop_tap dec 10 10 1meg 1
setplot previous
wrdata noise_divider.txt onoise_spectrum
.endc
.end
