* CICRO power-up bench
* ============================================================================
* powerup.sp   Supply ramp with PD low, READY against a settled output
* ============================================================================
* VDD ramps from 0 V in 5 us with PD held low and the clock running, so the
* power-on reset alone must hold the sequencer until the supply is up.

.param ramp=5u
vdd      VDD 0 pwl(0 0 {ramp} {vdd})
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
* READY rises by 6.9 us at every corner, and the output creeps by at most
* 6 uV a microsecond after it, so a record of 9.5 us gives its final value.
tran 0.5n 9.5u
wrdata powerup.txt v(vout) v(ready) v(xdut.rst) v(vdd)
.endc
.end
