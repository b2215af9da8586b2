* CICRO model blocks: tap ratio of the divider with trim at every code
* ============================================================================
* trim_law.sp   Tap ratio of divider and trim against the trim code
* ============================================================================
* Written into the run folder by model/run_model.py, which fills in the
* header and netlist paths, and parses the text file that it writes.

.include @HEADER@
.include @NETLIST@

vdd      VDD 0 {vdd}
vss      VSS 0 0

* ----------------------------------------------------------------------------
* Divider with trim, tap open
* ----------------------------------------------------------------------------
vtop     TOP 0 1.0
xdiv     TOP MID VSS                                  cicro_divider
xtrim    VDD VSS TOP MID TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 cicro_trim

* ----------------------------------------------------------------------------
* Fuse outputs
* ----------------------------------------------------------------------------
* As in the trim bench. CODE runs from 0 to 127 for the signed codes -64 to
* +63, and each bit of the two's complement code is a VDD level through
* 1 kOhm.
vcode     CODE 0 0
bfuse0    FUSE0 0 V = v(VDD)*(floor(v(u)/1)  - 2*floor(v(u)/2))
bfuse1    FUSE1 0 V = v(VDD)*(floor(v(u)/2)  - 2*floor(v(u)/4))
bfuse2    FUSE2 0 V = v(VDD)*(floor(v(u)/4)  - 2*floor(v(u)/8))
bfuse3    FUSE3 0 V = v(VDD)*(floor(v(u)/8)  - 2*floor(v(u)/16))
bfuse4    FUSE4 0 V = v(VDD)*(floor(v(u)/16) - 2*floor(v(u)/32))
bfuse5    FUSE5 0 V = v(VDD)*(floor(v(u)/32) - 2*floor(v(u)/64))
bfuse6    FUSE6 0 V = v(VDD)*(floor(v(u)/64) - 2*floor(v(u)/128))
bunsigned U 0 V = v(CODE) + 64.25 - 128*floor((v(CODE) + 64.25)/128)
rfuse0    FUSE0 TRIM0 1k
rfuse1    FUSE1 TRIM1 1k
rfuse2    FUSE2 TRIM2 1k
rfuse3    FUSE3 TRIM3 1k
rfuse4    FUSE4 TRIM4 1k
rfuse5    FUSE5 TRIM5 1k
rfuse6    FUSE6 TRIM6 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

dc vcode 0 127 1
let trim_ratio = v(mid)/v(top)
wrdata trim_law.txt trim_ratio
.endc
.end
