* CICRO reference current bench
* ============================================================================
* bias_iref.sp   Reference current after a supply ramp
* ============================================================================
* The supply ramps in 100 us with EN low, and EN then rises in 2 ns through
* 200 Ohm, as from the sequencer. The current is read from V(xdut.rtop) on
* a replica of R1 driven by a behavioural source, because the extracted
* netlist renumbers its devices. The replica draws its own mismatch, which
* sits in the figure in a mismatch run.

vdd      VDD 0 pwl(0 0 100u {vdd})
vss      VSS 0 0
ven      EN_DRIVE 0 pwl(0 0 105u 0 105.002u {vdd})
ren      EN_DRIVE EN 200

xdut     VDD VSS EN PBIAS NBIAS cicro_bias

* ----------------------------------------------------------------------------
* Gate loads of the buffer
* ----------------------------------------------------------------------------
* PBIAS carries the switches' 36 um2 PMOS, and M5 and M7 (265 um2) while
* the filter is bypassed. NBIAS carries the switches' 480 um2 NMOS, in weak
* inversion at about a quarter of its oxide capacitance.
cpbias   PBIAS VDD 3p
cnbias   NBIAS VSS 1p

* ----------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------
bsense   RSENSE 0 V=v(xdut.rtop)
xrsense  RSENSE 0 0 sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
save v(xdut.rtop) v(pbias) v(nbias) i(bsense)
tran 20n 140u 0 100n
meas tran isense find i(bsense) at=135u
meas tran pbias_v find v(pbias) at=135u
meas tran nbias_v find v(nbias) at=135u
let iref_ua = -1e6*isense
print iref_ua pbias_v nbias_v
.endc
.end
