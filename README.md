# CICRO

CICRO is a low-noise reference buffer hard macro for a power-management chip, in SKY130 with
1.8 V devices. It takes a 0.5 V reference through 1 kOhm and drives exactly twice that, 1.000 V,
into the reference inputs of the chip's LDO and buck error amplifiers (10 pF in parallel with
50 kOhm). It runs from 1.62 to 1.98 V over -40 to 125 C, has a power-down pin PD, and raises
READY once its output has settled. The design is transistor-level analog IP on the open
SKY130 PDK, with a SystemVerilog wake-up sequencer mapped onto sky130_fd_sc_hd.

## 1 Block diagram

The macro contains six analog leaf blocks, drawn as xschem schematics, and the sequencer.
`cicro_core` and `cicro` are hand-written SPICE netlists above them.

```
 VREF --[1 kOhm, off chip]--+-----------------------------+
                            | INP                         |
 PD  --->+---------+  EN    v         +---------------+   |
 CLK --->| seq     |------>+------+   | ota           |   |   OUT
READY <--| (logic) |  FAST | pdsw |   | lvt PMOS pair,+---|--+-----------+----> VOUT
         |         |------>| POR  +-->| Miller Cc, Rc |   |  |           |
         +--^---^--+       +--+---+   +--^------^-----+   | +--+------+ +--+-------+
            |   |         RST | clamps   |PBIAS |INN      | | divider | | trim     |
            +---|-------------+          |      +---------|-+ MID     +-+ R-2R     |<--- TRIM[6:0]
                |          +----------+  |                | +--+------+ +----------+
                |          | bias     +--+-------+        |   VSS
                |          | beta mult|    PBIAS |        | VREF
                |          +----------+          v        v
                |  GOOD                      +---------------+
                +----------------------------+ uvlo          |
                                             +---------------+
```

| Block | Function | Ports |
|---|---|---|
| `cicro_bias` | weak-inversion beta multiplier on res_high_po with start-up, PBIAS from a regular-Vt branch | VDD VSS EN PBIAS NBIAS |
| `cicro_ota` | PMOS lvt input pair in an RC-filtered well, two-stage Miller OTA with res_high_po Rc and cap_mim_m3_1 Cc | VDD VSS INP INN OUT PBIAS N1 CS |
| `cicro_divider` | two 5 kOhm arms of 1.25 kOhm res_high_po units, drawn interleaved in one array with end dummies | TOP MID BOT |
| `cicro_trim` | output trim, an R-2R ladder of 108 kOhm res_high_po units from the output into the tap, typed out by `xschem/cicro_trim.py` | VDD VSS TOP MID TRIM0 to TRIM6 |
| `cicro_pdsw` | power-down clamps, output pull-down, output hold until FAST, power-on reset, PBIAS filter onto PGATE with its bypass | VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 OUT RST |
| `cicro_uvlo` | supply and reference monitor on a string of 28 equal res_high_po units, GOOD high above about 1.44 V of supply with VREF above 0.18 VDD | VDD VSS EN PBIAS VREF GOOD |
| `cicro_seq` | wake-up sequencer, ten flops, clock stopped in power-down and while READY is high | CLK PD RST GOOD EN FAST READY VDD VSS |
| `cicro_core` | bias, OTA, divider, trim, switches and monitor | VDD VSS VREF VOUT EN FAST RST GOOD TRIM0 to TRIM6 |
| `cicro` | the macro | VDD VSS VREF VOUT PD CLK READY TRIM0 to TRIM6 |

From the rise of EN until FAST, `cicro_pdsw` ties N1 to OUT, so that M6 runs as a diode on M7
and the output waits below its final value with the driver already conducting. FAST releases it
and the loop carries the output to 1.000 V without overshoot. CS, the tail node of the OTA,
remains a port of the OTA and is not wired outside it. The OTA's sizes come from
`tools/size_ota.py`, an SQP sizing of the two-stage Miller OTA on device fits that
`tools/fit_devices.py` takes from ngspice sweeps of the PDK.

The OTA's tail M5 and output source M7 take their gates from PGATE, which `cicro_pdsw` filters
from the bias block's PBIAS through 1 MOhm of res_high_po and a PMOS capacitor to VDD, so that
their gates follow VDD over the band where the chip's buck converter switches. The filter is
bypassed while SHORT (HOLD or not GOOD) is high, so that the wake-up and the recovery from a
brown-out do not wait on its time constant. The input pair sits in an n-well of its own, fed
from VDD through a res_high_po and held to VSS by an NMOS capacitor inside the OTA, because a
well at VDD carries supply ripple into N1.

The output trim takes a signed code of seven bits, -64 to +63 in two's complement on TRIM6 to
TRIM0, from the chip's fuses. `cicro_trim` is an R-2R ladder whose legs switch between the
output and VSS and whose output node is the divider's tap, so it injects a current
proportional to the output and the code, and the unblown fuses (code 0) inject none. Each code
moves the output by about 0.34 mV.

Every analog leaf is drawn by a short Magic script under `layout/` from the kit's device
generators, and every bench of the buffer simulates the six leaves as extracted (capacitance
only). The divider's arms interleave in one array with a dummy at each end, the reference's
unit NMOS sits at the centre of a row of its eight-unit partner, and the monitor's string is one array
of equal units. Each drawn block has a configuration of its own, `signoff/cicro_BLOCK.toml`,
with zero DRC errors, an LVS match and one row on the block alone (the divider's configuration
also checks the trim ladder).

READY is driven by the sequencer and qualified there by GOOD from `cicro_uvlo`. One comparator
holds GOOD low until a tap of the supply passes VREF (about 1.44 V of supply, falling back
near 1.40 V), and a second holds it low while VREF is below 0.18 VDD, so an absent or late
reference keeps READY low. GOOD low drops READY at once. When GOOD returns, READY follows only
after the sequencer's settling count (20 cycles), and a dip deep enough to fire the power-on
reset restarts the whole wake-up. Once READY is high no flop of the sequencer is clocked,
but the clock gate's input cells still follow CLK until CLK is stopped. A late VREF must be
final within the settling count of passing 0.18 VDD.

## 2 Results

The results are given in the datasheet, "CICRO Low-Noise Reference Buffer", in `doc/`. It
holds the ports, the operating conditions and the electrical characteristics over the corners
tt, ss_cold, ss_hot and ff_hot, the main curves, the crossings and mismatch, and the behaviour on
power-up, power-down and brown-out. Its tables are generated by `tools/datasheet_tables.py` from
the `spec/values.csv` of a `signoff run`, and its curves are drawn by `tools/plot_datasheet.py`
from named `signoff sim` runs.

In the sign-off run behind the datasheet's tables (revision 83f5642), every analog block is
simulated as extracted from its layout, and every binding row and every project row of the
buffer's configuration is met, with both stretch rows. After the trim's search on each of 30
seeds, the output is within -0.31 to +0.34 mV of 1.000 V as mean and 3 sigma at every corner,
and the trim's steps are 0.29 to 0.40 mV at tt. The least supply rejection from 10 Hz to 10 MHz,
31.9 to 33.3 dB, meets its row of 26 dB and falls short of the project's aim of 40 dB. Every
drawn block's own configuration ends SIGNOFF PASS except the monitor's, whose GOOD falls up to
87.8 ns after the supply passes 1.4 V in a fast fall at the slow corners, against the project's
80 ns, while the buffer's row on READY in a supply dip that it guards is met. READY rises early
on a reference that ramps for several microseconds, and the output leaves its 1 mV band for up
to 150 ns with READY high at the start of a fast supply fall. A part trimmed at 27 C drifts
past 1 mV at 125 C and 1.98 V on the fast process, and the trim port has seven bits where the
architecture names six. These items are listed, with their reasons, in `signoff/pending`,
which CI prints. The model of errors and noise meets both of its rows at every corner. The
results at the crossings of the corners and the review of each case are in "CICRO Results at the
Crossings" and "CICRO Design Review Findings".

The summary table of the datasheet is repeated below, from the same run.

<!-- datasheet_tables electrical begin -->
<!-- Generated by tools/datasheet_tables.py. Do not edit by hand. -->

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Output noise density at 100 kHz | all corners | 29.2 | 30.1 | 37.0 | nV/rtHz | at most 45 | extracted blocks |
| Output noise density at 100 kHz, trim at its ends | all corners, codes -64 and +63 | 28.5 |  | 37.8 | nV/rtHz | at most 45 | extracted blocks |
| Integrated output noise, 10 Hz to 100 kHz (stretch) | all corners | 12.6 | 13.9 | 16.1 | uVrms | at most 18 | extracted blocks |
| Phase margin, 2 pF with 50 kOhm | all corners | 79.1 | 81.8 | 82.6 | deg | at least 55 | extracted blocks |
| Phase margin, 10 pF with 50 kOhm | all corners | 74.7 | 78.2 | 79.4 | deg | at least 55 | extracted blocks |
| Output error before trim, mean and 3 sigma | all corners, 30 seeds | -6.64 | -0.305 | 5.72 | mV | -15 to 15 | extracted blocks |
| Output error after trim, mean and 3 sigma | all corners, 30 seeds, code searched | -0.308 | -0.005 | 0.337 | mV | -1 to 1 | extracted blocks |
| Largest step between adjacent trim codes | tt, 30 seeds |  |  | 0.395 | mV | at most 0.5 | extracted blocks |
| Least step between adjacent trim codes | tt, 30 seeds | 0.291 |  |  | mV | at least 0 | extracted blocks |
| Trim range from code 0, lesser side | all corners, no mismatch | 21.1 | 21.4 | 21.7 | mV | at least 20 | extracted blocks |
| Output error at the end of wake-up | tt, no mismatch |  | -0.106 |  | mV | -5 to 5 | extracted blocks |
| Wake-up time to within 1 mV | all corners | 0.800 | 0.937 | 1.10 | us | at most 3 | extracted blocks |
| Wake-up time to within 1 mV, trim at its ends | tt, codes -64 and +63 | 0.922 |  | 0.955 | us | at most 3 | extracted blocks |
| Overshoot on wake-up | all corners | 0.012 | 0.020 | 0.033 | mV | at most 10 | extracted blocks |
| Output from final when READY rises | all corners | 0.000 | 0.001 | 0.002 | mV | at most 1 | extracted blocks |
| Output from final when READY rises, trim at its ends | tt, codes -64 and +63 | 0.001 |  | 0.001 | mV | at most 1 | extracted blocks |
| Supply current, load included | tt, READY high |  | 424 |  | uA | at most 520 | extracted blocks |
| Supply current, trim at its ends | tt, READY high, codes -64 and +63 | 423 |  | 424 | uA | at most 520 | extracted blocks |
| Power-down current | ff_hot, clock running |  |  | 0.242 | uA | at most 1 | extracted blocks |
| Power-down current, trim at its ends | ff_hot, clock running, codes -64 and +63 | 0.242 |  | 0.242 | uA | at most 1 | extracted blocks |
| Supply rejection at 100 kHz (stretch) | all corners | 59.9 | 61.0 | 64.3 | dB | at least 26 | extracted blocks |
| Least supply rejection, 10 Hz to 10 MHz | all corners | 31.9 | 33.3 | 33.3 | dB | at least 26 | extracted blocks |
| Output excursion on 100 ns supply steps, 1.62 to 1.98 V | all corners, READY high | 2.25 | 2.25 | 2.97 | mV | at most 10 | extracted blocks |
| Supply monitor rising trip, mean and 3 sigma | tt and ss_cold, 30 seeds | 1.40 | 1.44 | 1.49 | V | 1.3 to 1.55 | extracted blocks |
| READY after a 5 us supply ramp, output from final | all corners | 0.002 | 0.005 | 0.154 | mV | at most 1 | extracted blocks |
| READY after a slow supply ramp, output from final | ss_cold, 0.9 V, then 17.6 us |  |  | 0.149 | mV | at most 1 | extracted blocks |
| READY after a brown-out, output from final | tt and ss_cold | 0.092 | 0.122 | 0.122 | mV | at most 1 | extracted blocks |
| Output from final when READY falls in a supply dip | tt and ss_cold | 0.705 | 0.870 | 0.870 | mV | at most 1 | extracted blocks |
| Reference current after a 100 us ramp | all corners | 6.84 | 9.68 | 14.2 | uA | at least 1 | extracted blocks |
| Reference current after a 100 us ramp, 30 seeds | ss_cold and ff_hot, least seed | 6.25 |  |  | uA | at least 1 | extracted blocks |
| Reference current after a 5 us supply dip | tt, ss_cold and ff_hot, dips to 0 to 1.2 V | 6.84 |  |  | uA | at least 1 | extracted blocks |
| OTA input noise at 100 kHz, OTA alone | all corners | 12.9 | 13.0 | 16.0 | nV/rtHz | at most 18 | extracted layout |
| Reference current, reference alone | all corners, after a 100 us ramp | 6.84 | 9.68 | 14.2 | uA | 6 to 18 | extracted layout |
| Divider ratio error, mean and 3 sigma, divider alone | all corners, 30 seeds | -0.177 | 0.005 | 0.186 | % | -0.6 to 0.6 | extracted layout |
| Switches' current in power-down, switches alone | ff_hot |  |  | 0.010 | uA | at most 0.2 | extracted layout |
| Monitor rising trip, mean and 3 sigma, monitor alone | all corners, 30 seeds | 1.40 | 1.44 | 1.48 | V | 1.3 to 1.55 | extracted layout |
| Monitor fall delay, monitor alone (open) | all corners, supply to 1.0 V in 1 us | 44.0 | 66.6 | 87.8 | ns | at most 80 | extracted layout |
| OTA area | drawn OTA with Cc and Rc |  | 23873 |  | um2 |  | layout |
| Reference area | drawn reference with its start-up |  | 7242 |  | um2 |  | layout |
| Divider area | ten units in one array |  | 2281 |  | um2 |  | layout |
| Trim area | ladder and leg switches |  | 13517 |  | um2 |  | layout |
| Switches area | clamps, hold, PGATE filter and reset |  | 11681 |  | um2 |  | layout |
| Monitor area | string and both comparators |  | 9655 |  | um2 |  | layout |
| Model output noise against the transistors | all corners | 0.049 | 0.133 | 0.291 | % | at most 15 | model |
| Model phase margin against ngspice, 2 pF | all corners | 0.000 | 0.002 | 0.006 | deg | at most 1 | model |
| Sequencer RTL bench failures | Icarus |  |  | 0 |  | at most 0 | RTL |
| Sequencer reset test, unknown outputs | Icarus |  |  | 0 |  | at most 0 | mapped netlist |
| Sequencer setup slack | slow corner, 5 % derate | 8.44 |  |  | ns | at least 0 | routed block |
| Sequencer hold slack | fast corner, 5 % derate | 0.308 |  |  | ns | at least 0 | routed block |
| Sequencer routing violations | stock flow |  |  | 0 |  | at most 0 | routed block |

Values of `signoff run` on revision 83f5642 (`cicro/spec/values.csv`, `cicro_bias/spec/values.csv`, `cicro_divider/spec/values.csv`, `cicro_ota/spec/values.csv`, `cicro_pdsw/spec/values.csv`, `cicro_uvlo/spec/values.csv`), block areas from the reports of each drawn block's `signoff run` on revision 83f5642.
<!-- datasheet_tables electrical end -->

## 3 Use

The main bench of the buffer, the wake-up of the macro at tt with the sequencer acting, is run
by `make`. The whole test, pytest and then the sign-off of every configuration in `signoff/`,
is run by `make test`.

| Command | What it does |
|---|---|
| `make` | builds the netlists and runs the `wake` bench at tt |
| `make test` | pytest, then `signoff run` on each drawn block's configuration and on `signoff/cicro.toml`, then prints `signoff/pending` |
| `make netlists` | netlists the xschem leaves into `build/netlist/` |
| `make seq` | runs the sequencer through the stock flow and writes the routed block's SPICE netlist |
| `make layout`, `make layout-png` | draws every analog leaf in batch Magic into `build/layout/`, and one picture of them side by side in `doc/`, named by the revision that drew it |
| `make seq-bench`, `make flow` | the sequencer's Icarus benches and its stock OpenROAD flow |
| `make fits`, `make sizing` | refits the devices and reruns the OTA sizing |
| `make powerup-slow` | the 100 us supply ramp from 0 V of the whole macro at all four corners (CI runs a shorter slow ramp at ss_cold) |
| `make crossings` | the buffer's rows at the crossings of process, passives, supply and temperature, outside CI |
| `make datasheet-tables REVISION=...` | rewrites the datasheet's tables from the values of the last `signoff run` of every configuration |
| `make model-sweeps` | the model at every corner: noise spectrum, output error over mismatch and phase margin over RC load, with the plots in `doc/plots/` |
| `make datasheet-plots` | reruns the datasheet's curves on this revision and redraws them in `doc/plots/` |

The project needs `signoff`, its sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. The project also needs ngspice, xschem, Magic, Netgen, KLayout, Yosys,
Icarus Verilog, OpenROAD-flow-scripts, the SKY130 PDK under `PDK_ROOT`, and Python 3 with numpy, scipy,
pytest and matplotlib, which `.ci/run` installs.

## 4 Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | Magic scripts of the six drawn analog leaves |
| `spice/` | `cicro_core` and `cicro` |
| `rtl/`, `syn/`, `flow/` | sequencer RTL, its Yosys mapping script, its stock-flow script |
| `benches/` | ngspice decks of every row, with `benches/post/measure.py` for phase margin and settling |
| `tools/` | device fits, OTA sizing, sequencer netlist writer, bench runner, datasheet tables and curves |
| `model/` | Python model of noise, output error and loop gain, its block decks, bench runner and sweeps |
| `fits/`, `sizing/` | generated fits and sizes, each naming its generator |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest, sequencer benches, planted faults and test cases |
| `doc/` | datasheet, design review findings and design notes |
