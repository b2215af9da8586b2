* CICRO supply monitor trip bench
* ============================================================================
* uvlo_trip.sp   Supply monitor trip points, monitor and reference alone
* ============================================================================
* The reference biases the monitor as in the core. EN follows the inverse of
* a power-on reset that falls once the supply passes 1.0 V, as the core's
* reset does, and GOOD drives a kit buffer's input as it drives the
* sequencer's. The supply reaches 1.2 V in 2 us, well below the trip, and
* then rises at the slope of a ramp from 0 to the corner supply in ramp
* (the buffer's 100 us), so the trip sees the buffer's slope in a third of
* its time.

.param ramp    = 100u
.param v_start = 1.2
.param rise    = {ramp * (vdd - v_start) / vdd}
.param release = {2u * 1.0 / v_start}
.csparam tstop = {2u + ramp * (vdd - v_start) / vdd + 1u}

vdd      VDD 0 pwl(0 0 2u {v_start} {2u + rise} {vdd} {3u + rise} {vdd})
vss      VSS 0 0
vrst     RST 0 pwl(0 0 {release} 1.0 {release + 10n} 0)
vref     REF 0 0.5
rsource  REF VREF 1k

xinv_en  RST VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_1
xbias    VDD VSS EN PBIAS NBIAS cicro_bias
xdut     VDD VSS EN PBIAS VREF GOOD cicro_uvlo

* GOOD load
xgood_load GOOD VSS VSS VDD VDD GOOD_BUF sky130_fd_sc_hd__buf_1
cgood      GOOD VSS 10f

.control
set num_threads=1

save v(vdd) v(good)
tran 20n $&tstop

* Rising trip
meas tran vdd_good_v find v(vdd) when v(good)=0.4 rise=1
print vdd_good_v
.endc
.end
