* CICRO output trim bench
* ============================================================================
* trim.sp   Trim search, code steps and drift of a trimmed part
* ============================================================================
* One mismatch sample a run. With sweep=1 a DC sweep walks the 128 codes in
* signed order, so the search is exhaustive and the steps between adjacent
* codes come from the same sweep. With sweep=0 the code is found by
* bisection, as a tester trims a part, in ten operating points.

.param drift=0 sweep=1

vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
xdut     VDD VSS VREF VOUT EN FAST RST GOOD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 cicro_core
rload    VOUT VSS 50k
cload    VOUT VSS 10p

* fuse outputs
* CODE runs from 0 to 127 for the signed codes -64 to +63. Each bit of the
* two's complement code is a VDD level through 1 kOhm, as from a fuse latch.
vcode    CODE 0 0
bfuse0   FUSE0 0 V = v(VDD)*(floor(v(u)/1)  - 2*floor(v(u)/2))
bfuse1   FUSE1 0 V = v(VDD)*(floor(v(u)/2)  - 2*floor(v(u)/4))
bfuse2   FUSE2 0 V = v(VDD)*(floor(v(u)/4)  - 2*floor(v(u)/8))
bfuse3   FUSE3 0 V = v(VDD)*(floor(v(u)/8)  - 2*floor(v(u)/16))
bfuse4   FUSE4 0 V = v(VDD)*(floor(v(u)/16) - 2*floor(v(u)/32))
bfuse5   FUSE5 0 V = v(VDD)*(floor(v(u)/32) - 2*floor(v(u)/64))
bfuse6   FUSE6 0 V = v(VDD)*(floor(v(u)/64) - 2*floor(v(u)/128))
bunsigned U 0 V = v(CODE) + 64.25 - 128*floor((v(CODE) + 64.25)/128)
rfuse0   FUSE0 TRIM0 1k
rfuse1   FUSE1 TRIM1 1k
rfuse2   FUSE2 TRIM2 1k
rfuse3   FUSE3 TRIM3 1k
rfuse4   FUSE4 TRIM4 1k
rfuse5   FUSE5 TRIM5 1k
rfuse6   FUSE6 TRIM6 1k

* drift=1 trims at 27 C and 1.8 V and takes the part to the corners'
* temperatures and supplies with its process and seed
vdrift   DRIFT 0 {drift}
rdrift   DRIFT 0 1meg
vsweep   SWEEP 0 {sweep}
rsweep   SWEEP 0 1meg

.include ../spice/cicro_core.spice

* A code step is 0.3 mV on 1 V, below the default reltol of 1e-3, and with
* that tolerance a sweep point can stop up to 1 mV off. 1e-5 holds every
* point to about 10 uV. In the sign-off's HSPICE compatibility mode every
* sweep point is solved from scratch, and plain Newton iteration from zero
* does not converge on this core within its 100 iterations, so noopiter goes
* straight to gmin stepping, and a gminfactor of 100 lets each step take
* gmin down up to a hundredfold in place of tenfold. On eight runs they
* gave the same figures within 1e-7 mV in a sixth of the iterations (design
* note on the sign-off run time).
.option reltol=1e-5 noopiter gminfactor=100

.control
set num_threads=1

* drift=1 trims at 27 C and 1.8 V, as a part is trimmed in test
set at_test = 0
op
if v(drift) > 0.5
  set at_test = 1
  option temp = 27
  alter vdd dc = 1.8
end
if v(sweep) > 0.5
  dc vcode 0 127 1

  * search
  let vout_mv = 1e3*(v(vout) - 1.0)
  let best = 0
  let index = 1
  while index < 128
    if abs(vout_mv[index]) < abs(vout_mv[best])
      let best = index
    end
    let index = index + 1
  end
  let trim_code = best - 64
  let trimmed_err_mv = vout_mv[best]
  let untrimmed_err_mv = vout_mv[64]

  * steps between adjacent codes
  let steps_mv = vout_mv[1,127] - vout_mv[0,126]
  let trim_step_max_mv = maximum(steps_mv)
  let trim_step_min_mv = minimum(steps_mv)
  let trim_range_low_mv = vout_mv[0] - vout_mv[64]
  let trim_range_high_mv = vout_mv[127] - vout_mv[64]
  let trim_range_mv = trim_range_high_mv
  if -trim_range_low_mv < trim_range_mv
    let trim_range_mv = -trim_range_low_mv
  end
  print trim_code untrimmed_err_mv trimmed_err_mv trim_step_max_mv trim_step_min_mv
  print trim_range_low_mv trim_range_high_mv trim_range_mv
  wrdata trim_sweep.txt vout_mv
  set best_code = "$&best"
else
  * Vectors of the const plot outlive the operating points below, so every
  * vector of the search is made there before the first of them.
  setplot const
  let low_mv = 0
  let high_mv = 0
  let zero_mv = 0
  let lo = 0
  let hi = 127
  let lo_mv = 0
  let hi_mv = 0
  let gap = 0
  let middle = 0
  let error_mv = 0

  * ends and code 0
  alter vcode dc = 0
  op
  let low_mv = 1e3*(v(vout) - 1.0)
  alter vcode dc = 127
  op
  let high_mv = 1e3*(v(vout) - 1.0)
  alter vcode dc = 64
  op
  let zero_mv = 1e3*(v(vout) - 1.0)

  * bisection for the first code at or above 1.000 V, the output rising
  * with the code; lo stays below and hi at or above
  let lo_mv = low_mv
  let hi_mv = high_mv
  let gap = hi - lo
  while gap > 1
    let middle = floor((lo + hi) / 2)
    alter vcode dc = middle
    op
    let error_mv = 1e3*(v(vout) - 1.0)
    if error_mv < 0
      let lo = middle
      let lo_mv = error_mv
    else
      let hi = middle
      let hi_mv = error_mv
    end
    let gap = hi - lo
  end

  * the nearer of the two, or an end when 1.000 V lies outside the range
  let best = hi
  let trimmed_err_mv = hi_mv
  if abs(lo_mv) < abs(hi_mv)
    let best = lo
    let trimmed_err_mv = lo_mv
  end
  let trim_code = best - 64
  let untrimmed_err_mv = zero_mv
  let trim_range_low_mv = low_mv - zero_mv
  let trim_range_high_mv = high_mv - zero_mv
  let trim_range_mv = trim_range_high_mv
  if -trim_range_low_mv < trim_range_mv
    let trim_range_mv = -trim_range_low_mv
  end
  print trim_code untrimmed_err_mv trimmed_err_mv
  print trim_range_low_mv trim_range_high_mv trim_range_mv
  set best_code = "$&best"
end

* the trimmed part at the corners' temperatures and supplies
if $at_test > 0
  alter vcode dc = $best_code
  option temp = -40
  alter vdd dc = 1.62
  op
  let drift_cold_low_mv = 1e3*(v(vout) - 1.0)
  print drift_cold_low_mv
  option temp = 125
  op
  let drift_hot_low_mv = 1e3*(v(vout) - 1.0)
  print drift_hot_low_mv
  alter vdd dc = 1.98
  op
  let drift_hot_high_mv = 1e3*(v(vout) - 1.0)
  print drift_hot_high_mv
end
.endc

.end
