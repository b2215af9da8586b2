* CICRO power-down current bench
* ============================================================================
* powerdown.sp   VDD current with PD high and the clock running
* ============================================================================
* The macro is wired here as cicro.spice wires it, with the core and the
* sequencer on separate sources at the same voltage, so that the
* sequencer's share can be printed.

vcore    VDD_CORE 0 {vdd}
vseq     VDD_SEQ 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
vclk     CLK_SRC 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk     CLK_SRC CLK 200
vpd      PD_SRC 0 {vdd}
rpd      PD_SRC PD 200

* fuses unblown, trim at code 0
xcore    VDD_CORE VSS VREF VOUT EN FAST RST GOOD VSS VSS VSS VSS VSS VSS VSS cicro_core
xseq     CLK PD RST GOOD EN FAST READY VDD_SEQ VSS cicro_seq
rload    VOUT VSS 50k
cload    VOUT VSS 10p

* READY load, a kit buffer's input and an estimated wire
xready_load READY VSS VSS VDD_SEQ VDD_SEQ READY_BUF sky130_fd_sc_hd__buf_1
cready      READY VSS 10f

.include ../spice/cicro_core.spice

* Steps of 1 ns or more, and trapezoidal steps of 0.5 ns on a ramping
* supply, let ngspice miscount the transistor-level flops, so the step is
* held at 0.5 ns with Gear integration and a tighter reltol. KLU takes
* 0.6 to 0.85 of the default solver's time on these benches, with the same
* waveforms within 1 uV.
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

save i(vcore) i(vseq) v(vout)
tran 0.5n 2u
meas tran icore avg i(vcore) from=1u to=2u
meas tran iseq avg i(vseq) from=1u to=2u
let ipd_core_ua = -1e6*icore
let ipd_seq_ua = -1e6*iseq
let ipd_ua = ipd_core_ua + ipd_seq_ua
print ipd_core_ua ipd_seq_ua ipd_ua
meas tran vout_pd_mv find v(vout) at=2u
.endc
.end
