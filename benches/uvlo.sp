* CICRO supply monitor bench
* ============================================================================
* uvlo.sp   Supply monitor trip points on a slow ramp up and down
* ============================================================================
* The core ramps with no clock. EN follows the inverse of RST through a kit
* inverter, as if the sequencer released the bias the moment the reset
* fell, and GOOD drives a kit buffer's input as it drives the sequencer's.
* The supply rises in 100 us, holds, and falls to 1.2 V in 80 us.

vdd      VDD 0 pwl(0 0 100u {vdd} 120u {vdd} 200u 1.2)
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   RST VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
xinv_fast VDD VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
* fuses unblown, trim at code 0
xdut     VDD VSS VREF VOUT EN FAST RST GOOD VSS VSS VSS VSS VSS VSS VSS cicro_core
rload    VOUT VSS 50k
cload    VOUT VSS 10p

* GOOD load
xgood_load GOOD VSS VSS VDD VDD GOOD_BUF sky130_fd_sc_hd__buf_1
cgood      GOOD VSS 10f

.include ../spice/cicro_core.spice

.control
set num_threads=1

save v(vout) v(good) v(vdd) v(rst)
tran 20n 200u

* Trip points
meas tran vdd_rst_v  find v(vdd) when v(rst)=0.4 fall=last
meas tran vdd_good_v find v(vdd) when v(good)=0.4 rise=1
meas tran vdd_lost_v find v(vdd) when v(good)=0.4 fall=1
meas tran vout_good  find v(vout) when v(good)=0.4 rise=1
meas tran vout_final find v(vout) at=119u

let hysteresis_mv = 1e3*(vdd_good_v - vdd_lost_v)
let good_err_mv = 1e3*abs(vout_good - vout_final)
print vdd_rst_v vdd_good_v vdd_lost_v hysteresis_mv good_err_mv
.endc
.end
