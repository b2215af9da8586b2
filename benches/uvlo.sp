* CICRO supply monitor bench
* ============================================================================
* uvlo.sp   Supply monitor trip points on a slow ramp up and down
* ============================================================================
* The core ramps with no clock. EN follows the inverse of RST through a kit
* inverter, as if the sequencer released the bias the moment the reset
* fell, and GOOD drives a kit buffer's input as it drives the sequencer's.
* The supply reaches 0.9 V in 2 us, below the reset's level detector, and
* then moves at the slope of a ramp from 0 V to the corner supply in 100 us:
* up to the supply, held for 10 us, and down to 1.2 V. The climb to 0.9 V
* and a longer hold only cost run time.

.param v_start = 0.9
.param slope   = {vdd / 100u}
.param t_top   = {2u + (vdd - v_start) / slope}
.param t_fall  = {t_top + 10u}
.param t_end   = {t_fall + (vdd - 1.2) / slope}
.csparam tstop = {t_fall + (vdd - 1.2) / slope}
.csparam tfinal = {t_fall - 0.1u}

vdd      VDD 0 pwl(0 0 2u {v_start} {t_top} {vdd} {t_fall} {vdd} {t_end} 1.2)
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

* KLU takes about four fifths of the default solver's time on this transient,
* with the same trip points within 0.1 mV. Steps of up to 50 ns in place of
* 20 ns take two fifths of the time; on five seeds at tt and ss_cold the
* three trip points moved by at most 0.6 mV (design note on the sign-off run
* time).
.option klu

.control
set num_threads=1

save v(vout) v(good) v(vdd) v(rst)
tran 20n $&tstop 0 50n

* Trip points
meas tran vdd_rst_v  find v(vdd) when v(rst)=0.4 fall=last
meas tran vdd_good_v find v(vdd) when v(good)=0.4 rise=1
meas tran vdd_lost_v find v(vdd) when v(good)=0.4 fall=1
meas tran vout_good  find v(vout) when v(good)=0.4 rise=1
meas tran vout_final find v(vout) at=$&tfinal

let hysteresis_mv = 1e3*(vdd_good_v - vdd_lost_v)
let good_err_mv = 1e3*abs(vout_good - vout_final)
print vdd_rst_v vdd_good_v vdd_lost_v hysteresis_mv good_err_mv
.endc
.end
