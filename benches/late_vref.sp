* CICRO late reference bench
* ============================================================================
* late_vref.sp   READY against a reference that ramps after wake-up
* ============================================================================
* PD falls at 0.5 us with VREF at 0 V. VREF ramps from 0 to 0.5 V in 5 us,
* starting 5 us after PD falls, as a slow bandgap would. READY is judged
* against the output's value at the end of the record.

.param t_release=0.5u t_vref=5.5u ramp=5u
vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 pwl(0 0 {t_vref} 0 {t_vref+ramp} 0.5)
rsource  REF VREF 1k

* ----------------------------------------------------------------------------
* Clock and power-down, 200 Ohm sources with 2 ns edges
* ----------------------------------------------------------------------------
vclk     CLK_SRC 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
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

save v(vout) v(ready) v(pd) v(vdd) v(ref) v(xdut.good)
tran 0.5n 12u
wrdata late_vref.txt v(vout) v(ready) v(pd) v(vdd) v(ref) v(xdut.good)
.endc
.end
