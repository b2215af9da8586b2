* CICRO supply rejection bench, wide sweep
* ============================================================================
* psrr_wide.sp   VDD to VOUT rejection over the band, 10 Hz to 100 MHz
* ============================================================================

vdd      VDD 0 {vdd} ac 1
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
* FAST high clears the output hold in cicro_pdsw, so the operating point is
* the released state that follows every wake-up, not whichever state the
* hold latch happens to take in .op.
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
* fuses unblown, trim at code 0
xdut     VDD VSS VREF VOUT EN FAST RST GOOD VSS VSS VSS VSS VSS VSS VSS cicro_core
rload    VOUT VSS 50k
cload    VOUT VSS 10p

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
let i_ref_ua = 1e6*i(vsense)
print v(vout) i_ref_ua

* forty points a decade, so that a notch or a peak is not stepped over
ac dec 40 10 100meg
let psrr_db = -db(v(vout))
let pgate_lag_db = db(v(vdd) - v(xdut.pgate))
let n = length(frequency)
let psrr_dc_db = psrr_db[0]
let psrr_100m_db = psrr_db[n-1]

* least rejection up to 10 MHz, and where it falls
let psrr_band_db = psrr_db[0]
let psrr_band_f_mhz = 1e-5
let f_hz = real(frequency)
let i = 1
while f_hz[i] < 10.001e6
  if psrr_db[i] < psrr_band_db
    let psrr_band_db = psrr_db[i]
    let psrr_band_f_mhz = 1e-6*f_hz[i]
  end
  let i = i + 1
end

* A run that found the reference's zero-current state must not pass.
if op1.i_ref_ua < 1
  let psrr_band_db = 0
end
print psrr_dc_db psrr_100m_db psrr_band_db psrr_band_f_mhz
wrdata psrr_wide.txt v(vout)
wrdata psrr_wide_pgate.txt pgate_lag_db
.endc
.end
