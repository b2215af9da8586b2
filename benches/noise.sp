* CICRO output noise bench
* ============================================================================
* noise.sp   Output noise density and integrated noise
* ============================================================================
* The 1 kOhm source and the load stay in, so the figure is the whole
* buffer's. benches/post/noise_shares.py prints the OTA mirror's and pair's
* shares at 10 Hz and the divider's at 100 kHz from the devices' own
* vectors, the last to show that the poly resistors are noisy.

vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5 ac 1
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
* FAST high clears the output hold in cicro_pdsw, so the operating point is
* the released state that follows every wake-up, not whichever state the
* hold latch happens to take in .op.
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
xdut     VDD VSS VREF VOUT EN FAST RST GOOD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 cicro_core
rload    VOUT VSS 50k
cload    VOUT VSS 10p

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

* reference current
* The extracted bias numbers its devices anew, so the current of R1's
* branch is read by a replica of R1 across R1's voltage. The replica's own
* mismatch draw sits in the figure.
bsense   SENSE_IN 0 V=v(xdut.xbias.rtop)
vsense   SENSE_IN SENSE 0
xrsense  VSS SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
op
print v(vout) v(xdut.pbias) v(xdut.nbias)
let i_ref_ua = 1e6*i(vsense)
print i_ref_ua

* 10 Hz to 100 kHz, ten points a decade, so the last point is 100 kHz
noise v(VOUT) vref dec 10 10 100k 1
setplot noise1
let n = length(onoise_spectrum)
let vn_100k_nv = 1e9*onoise_spectrum[n-1]

print vn_100k_nv
wrdata noise.txt onoise_spectrum
setplot noise2
let vn_int_uv = 1e6*onoise_total
print vn_int_uv

* every device at 10 Hz and at 100 kHz alone, for the post script
set wr_vecnames
set wr_singlescale
noise v(VOUT) vref lin 1 10 10 1
setplot noise3
wrdata noise_devices.txt all
noise v(VOUT) vref lin 1 100k 100k 1
setplot noise4
wrdata noise_devices_100k.txt all
.endc
.end
