* CICRO supply monitor fall detection bench
* ============================================================================
* uvlo_fall.sp   Supply monitor trips and fall delay, monitor and reference
* ============================================================================
* The monitor and the reference are connected as in uvlo_trip.sp. The supply
* reaches 1.2 V in 2 us and rises at the slope of the buffer's 100 us ramp,
* then falls at the same slope to 1.3 V for the falling trip. It returns to
* the corner supply in 2 us, settles for 10 us, and then falls to 1.0 V in
* 1 us, as in the buffer's brown-out bench. The delay is taken from the
* supply's pass through 1.4 V to GOOD's fall through 0.4 V.

.param ramp    = 100u
.param v_start = 1.2
.param v_low   = 1.3
.param rise    = {ramp * (vdd - v_start) / vdd}
.param droop   = {ramp * (vdd - v_low) / vdd}
.param release = {2u * 1.0 / v_start}
.param t_fast  = {2u + rise + 1u + droop + 2u + 10u}
.csparam t_fast = {2u + ramp * (vdd - v_start) / vdd + 1u + ramp * (vdd - v_low) / vdd + 2u + 10u}
.csparam tstop  = {2u + ramp * (vdd - v_start) / vdd + 1u + ramp * (vdd - v_low) / vdd + 2u + 10u + 2u}

vdd      VDD 0 pwl(0 0 2u {v_start} {2u + rise} {vdd} {3u + rise} {vdd}
+                  {3u + rise + droop} {v_low} {5u + rise + droop} {vdd}
+                  {t_fast} {vdd} {t_fast + 1u} 1.0 {t_fast + 2u} 1.0)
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
tran 2n $&tstop

* Trips on the slow ramps
meas tran vdd_good_v find v(vdd) when v(good)=0.4 rise=1
meas tran vdd_lost_v find v(vdd) when v(good)=0.4 fall=1
let hysteresis_mv = 1000 * (vdd_good_v - vdd_lost_v)
print vdd_good_v vdd_lost_v hysteresis_mv

* Delay on the fast fall
meas tran t_supply when v(vdd)=1.4 fall=1 td=$&t_fast
meas tran t_good when v(good)=0.4 fall=1 td=$&t_fast
let fall_delay_ns = 1e9 * (t_good - t_supply)
print fall_delay_ns
.endc
.end
