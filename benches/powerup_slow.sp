* CICRO slow power-up bench
* ============================================================================
* powerup_slow.sp   Slow supply ramp with PD low
* ============================================================================
* VDD rises to v_start in 2 us and then ramps to the corner's supply in
* `ramp`, with PD held low and the clock running, and the record runs on
* for `tail`. The reset falls long before the output can regulate, so READY
* must wait for the supply monitor. The 100 us ramp from 0 V runs for about
* 40 minutes a corner, so CI rises to 0.9 V in 2 us and ramps from there in
* 17.6 us (about 41 mV/us at ss_cold, where the reset falls at 1.17 V and
* the count alone would end 1.6 us before the output is within 1 mV), and
* `make powerup-slow` runs the 100 us ramp from 0 V at all four corners.
* The reset falls 6.5 us into that ramp, so its level detector and its
* delay both act on the slow part.

.param ramp=100u v_start=0 tail=10u
.csparam tstop={2u+ramp+tail}
vdd      VDD 0 pwl(0 0 2u {v_start} {2u+ramp} {vdd})
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
vclk     CLK_SRC 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 0
rpd      PD_SRC PD 200

* fuses unblown, trim at code 0
xdut     VDD VSS VREF VOUT PD CLK READY VSS VSS VSS VSS VSS VSS VSS cicro
rload    VOUT VSS 50k
cload    VOUT VSS 10p

* READY load, a kit buffer's input and an estimated wire
xready_load READY VSS VSS VDD VDD READY_BUF sky130_fd_sc_hd__buf_1
cready      READY VSS 10f

.include ../spice/cicro.spice
.include ../spice/cicro_core.spice

* Steps of 1 ns or more, and trapezoidal steps of 0.5 ns on a ramping
* supply, let ngspice miscount the transistor-level flops, so the step is
* held at 0.5 ns with Gear integration and a tighter reltol. KLU takes
* 0.6 to 0.85 of the default solver's time on these benches, with the same
* waveforms within 1 uV.
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

save v(vout) v(ready) v(vdd) v(xdut.rst)
tran 0.5n $&tstop
wrdata powerup.txt v(vout) v(ready) v(xdut.rst) v(vdd)
.endc
.end
