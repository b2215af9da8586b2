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

xcore    VDD_CORE VSS VREF VOUT EN FAST RST GOOD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 cicro_core
xseq     CLK PD RST GOOD EN FAST READY VDD_SEQ VSS cicro_seq
rload    VOUT VSS 50k
cload    VOUT VSS 10p

* READY load, a kit buffer's input and an estimated wire
xready_load READY VSS VSS VDD_SEQ VDD_SEQ READY_BUF sky130_fd_sc_hd__buf_1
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
