* CICRO brown-out bench
* ============================================================================
* brownout.sp   Late VREF and supply dips with the sequencer acting
* ============================================================================
* PD falls at 0.5 us with VREF still at 0 V, and VREF rises from 3 to
* 3.5 us. The supply then dips to 1.0 V, below the monitor's falling trip,
* and later to 0 V. Each dip falls in 1 us, holds for 0.5 us and recovers
* in 1 us. The dip to 0 V is too short to fire the power-on reset, so the
* sequencer comes back from whatever state its flops kept.

.param t_vref=3u t_dip=5.5u t_deep=10u
vdd      VDD 0 pwl(0 {vdd}
+                  {t_dip} {vdd}  {t_dip+1u} 1.0  {t_dip+1.5u} 1.0  {t_dip+2.5u} {vdd}
+                  {t_deep} {vdd} {t_deep+1u} 0   {t_deep+1.5u} 0   {t_deep+2.5u} {vdd})
vss      VSS 0 0
vref     REF 0 pwl(0 0 {t_vref} 0 {t_vref+0.5u} 0.5)
rsource  REF VREF 1k

* ----------------------------------------------------------------------------
* Clock and power-down, 200 Ohm sources with 2 ns edges
* ----------------------------------------------------------------------------
vclk     CLK_SRC 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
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

save v(vout) v(ready) v(vdd) v(vref) v(xdut.rst) v(xdut.good)
tran 0.5n 17u
wrdata brownout.txt v(vout) v(ready) v(vdd) v(vref)

* Power-on reset and monitor, for the record
meas tran rst_peak_v max v(xdut.rst) from=10u to=17u
meas tran vdd_lost_v find v(vdd) when v(xdut.good)=0.4 fall=1
meas tran vdd_good_v find v(vdd) when v(xdut.good)=0.4 rise=2
.endc
.end
