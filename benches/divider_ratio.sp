* CICRO divider ratio bench
* ============================================================================
* divider_ratio.sp   Tap ratio of the divider alone over mismatch
* ============================================================================
* One mismatch sample a run. TOP is driven as the OTA drives VOUT, from a
* 1.0 V source behind the closed loop's output resistance, and MID carries
* the pair's gate. The figure is the tap's departure from half of TOP.

vtop     SRC 0 1.0
rout     SRC TOP 11
xdut     TOP MID VSS cicro_divider
vss      VSS 0 0
* pair gate on MID
cmid     MID VSS 0.5p

.control
set num_threads=1
op
let ratio = v(mid)/v(top)
let ratio_err_pct = 100*(ratio/0.5 - 1)
let i_divider_ua = 1e6*(v(src) - v(top))/11
print ratio ratio_err_pct i_divider_ua
.endc
.end
