* CICRO wake-up bench
* ============================================================================
* wake.sp   Power-down release to a settled output, sequencer acting
* ============================================================================
* The run starts in power-down, so the operating point is the power-down
* state, and PD falls at 0.5 us. The sequencer's gated clock is written
* too, so that its edges after READY can be counted. The run is the supply
* bench's, so it also prints the VDD current as that bench does, for the
* trim-end rows that would otherwise repeat the same run.

vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k

* ----------------------------------------------------------------------------
* Clock and power-down, 200 Ohm sources with 2 ns edges
* ----------------------------------------------------------------------------
vclk     CLK_SRC 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd      PD_SRC PD 200

xdut     VDD VSS VREF VOUT PD CLK READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 cicro
rload    VOUT VSS 50k
cload    VOUT VSS 10p

* READY load, a kit buffer's input and an estimated wire
xready_load READY VSS VSS VDD VDD READY_BUF sky130_fd_sc_hd__buf_1
cready      READY VSS 10f

* fuse outputs
* code is the signed trim code, -64 to +63, in two's complement on TRIM6..0.
.param code = 0
.param word = {code < 0 ? code + 128 : code}
vfuse0   TRIM0 0 {vdd*(floor(word/1)  - 2*floor(word/2))}
vfuse1   TRIM1 0 {vdd*(floor(word/2)  - 2*floor(word/4))}
vfuse2   TRIM2 0 {vdd*(floor(word/4)  - 2*floor(word/8))}
vfuse3   TRIM3 0 {vdd*(floor(word/8)  - 2*floor(word/16))}
vfuse4   TRIM4 0 {vdd*(floor(word/16) - 2*floor(word/32))}
vfuse5   TRIM5 0 {vdd*(floor(word/32) - 2*floor(word/64))}
vfuse6   TRIM6 0 {vdd*(floor(word/64) - 2*floor(word/128))}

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

save v(vout) v(ready) v(pd) v(vdd) v(xdut.xseq.clock_gated) i(vdd)
* The record ends 1.8 us after READY rises, with the output settled within
* 3 uV of its value there at every corner.
tran 0.5n 4.5u
wrdata wake.txt v(vout) v(ready) v(pd) v(vdd) v(xdut.xseq.clock_gated)

* VDD current over 20 clock cycles with READY high, as in the supply bench
meas tran ready_v find v(ready) at=3.5u
meas tran supply_v find v(vdd) at=3.5u
if ready_v > 0.5*supply_v
  meas tran idd avg i(vdd) from=3.5u to=4.5u
  let idd_ua = -1e6*idd
  print idd_ua
end
.endc
.end
