# CICRO Low-Noise Reference Buffer

## 1 Description

CICRO is a low-noise, gain-of-two reference buffer hard macro in SKY130 with 1.8 V devices. It
takes a 0.5 V reference through a 1 kOhm source resistance and drives 1.000 V into the
reference inputs of a power-management chip's LDO and buck error amplifiers, a load of 10 pF in
parallel with 50 kOhm. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C. A power-down
pin (PD) turns the whole macro off and holds the output at 0 V, and READY tells the chip that
the output is in regulation.

The features are listed below.

- Output noise density below 37 nV/rtHz at 100 kHz and below 17 uVrms from 10 Hz to 100 kHz at
  every corner.
- Supply rejection above 31.9 dB from 10 Hz to 10 MHz, where a buck converter on the same chip
  switches.
- Phase margin above 74.7 deg from 2 pF to 10 pF of load capacitance.
- Output error within 6.7 mV as mean and 3 sigma over mismatch before trim, and within 0.34 mV
  after a search of the seven-bit trim at every corner.
- Wake-up to within 1 mV of the final output in under 1.2 us, without overshoot.
- READY raised by a counted wake-up sequence, and held low by a supply and reference monitor.
- Supply current of 424 uA at 1.8 V and 27 C, load included, and under 0.25 uA in power-down.
- Every analog block drawn in Magic and simulated as extracted, with zero DRC errors and an LVS
  match.
- A wake-up sequencer in sky130_fd_sc_hd cells whose clock stops once READY is high.

### 1.1 Block diagram

The macro contains six analog blocks and the sequencer, as the figure below shows. The OTA
and the resistor divider form a non-inverting amplifier with a gain of two, and the trim
ladder injects into the divider's tap a current set by the output and the trim code. The OTA is a
two-stage Miller amplifier with a PMOS input pair in a well of its own, and it is biased from
a beta-multiplier reference with its own start-up. The gates of its tail and output source
take PGATE, which `cicro_pdsw` filters from the reference's PBIAS towards VDD.

```
            +--------------------------------------------------------------------------+
 VREF ------+---------------+----------------------+                                   |
            |               |                      | INP                               |
            |               |               +------v------+                            |
            |               |               |  cicro_ota  +-----+-----------+----------+---- VOUT
            |               |               +---^------^--+     |           |          |
            |               |   PBIAS, PGATE    |      | INN  +-+------+ +--+-------+  |
            |               |      +------------+-+    +------+ divider| | cicro_   |  |
            |               |      |  cicro_bias  |       MID | 5k, 5k +-+ trim     |<-+---- TRIM[6:0]
            |               |      +------^-------+           +-+------+ +----------+  |
            |               |             | EN                  |                      |
            |       +-------v------+      |    +------------+  VSS                     |
            |       |  cicro_uvlo  |<-----+--->| cicro_pdsw |  filter,                 |
            |       +-------+------+      |    | and POR    |  clamps on               |
            |               | GOOD        | EN +--+-----^---+  PBIAS, N1               |
            |               |             |       | RST | FAST  and VOUT               |
            |       +-------v-------------+-------v-----+-----+                        |
 PD  -------+------>|               cicro_seq                 +------------------------+---- READY
 CLK -------+------>|                                         |                        |
            |       +-----------------------------------------+                        |
            +--------------------------------------------------------------------------+
```

The blocks and their functions are listed in the table below.

| Block | Function |
|---|---|
| `cicro_bias` | weak-inversion beta-multiplier reference on res_high_po, with start-up |
| `cicro_ota` | two-stage Miller OTA, pfet_01v8_lvt input pair in an RC-filtered well, res_high_po Rc and cap_mim_m3_1 Cc, drawn and extracted |
| `cicro_divider` | two 5 kOhm res_high_po arms that set the gain of two |
| `cicro_trim` | output trim, an R-2R ladder of res_high_po from the output into the divider's tap, seven bits |
| `cicro_pdsw` | power-down clamps, output pull-down, output hold until FAST, power-on reset, PBIAS filter onto PGATE with its bypass |
| `cicro_uvlo` | supply and reference monitor that gives GOOD |
| `cicro_seq` | wake-up sequencer, SystemVerilog mapped onto sky130_fd_sc_hd and routed by the stock flow |

## 2 Ports

The ports of the macro (`cicro` in the SPICE level of the same name) are listed in the table
below. Every logic level is referred to VDD and VSS.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog blocks and sequencer |
| VSS | supply | 0 V | ground |
| VREF | analog input | 0.5 V through 1 kOhm | reference, the OTA's non-inverting gate and the monitor's reference input |
| VOUT | analog output | 1.000 V, 0 V in power-down | buffered reference, 2 to 10 pF in parallel with 50 kOhm |
| PD | logic input | CMOS | power-down, active high, asynchronous |
| CLK | logic input | CMOS, 20 MHz | sequencer clock, flops load on its falling edge |
| READY | logic output | CMOS | high while the output is in regulation |
| TRIM0 to TRIM6 | logic inputs | CMOS, static | output trim code from the chip's fuses, two's complement with TRIM6 the sign, all low for the untrimmed output |

The testbenches drive PD and CLK through 200 Ohm with 2 ns edges, feed VREF from an ideal
0.5 V source through a 1 kOhm resistor, and load READY with the input of a
sky130_fd_sc_hd__buf_1 and 10 fF of wire. READY is driven by a
sky130_fd_sc_hd__clkdlybuf4s15_1, the output buffer that the stock flow inserts.

CLK must run whenever READY is low, because every step of the wake-up is counted on it. While
READY is high the sequencer's clock gate holds its flops' clock low, so CLK edges reach no
flop. The counts are set for 20 MHz, and no other clock frequency was run. The timing of the
logic ports is given in the table below, from the `wake` run at tt and the `pd_ready` run of
section 6.5. Section 6.1 gives the phases of the wake-up.

| Parameter | Value | Condition |
|---|---|---|
| CLK period | 50 ns | 23 ns high, 2 ns edges in the benches |
| CLK edge that the flops load on | falling | |
| Setup and hold slack of the sequencer | 8.44 and 0.308 ns | stock flow, slow and fast corners, 5 % derate |
| PD rise to EN, FAST and READY low | under 2 ns | asynchronous reset, tt |
| PD rise to VOUT below 1 mV | 0.12 us | tt, 10 pF and 50 kOhm |
| PD fall to EN high | 2 CLK falls, 0.05 to 0.10 us | two-flop synchroniser |
| PD fall to READY high | 44 CLK falls, 2.19 us at tt | |
| GOOD low to READY low | gate delays | asynchronous clear, no clock needed |
| GOOD high to READY high | 20 CLK falls at least, 1 us | settling count |

## 3 Operating conditions

The macro is specified over the conditions in the table below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| VREF | | 0.500 | | V |
| VREF source resistance | | 1 | | kOhm |
| Load capacitance on VOUT | 2 | | 10 | pF |
| Load resistance on VOUT | | 50 | | kOhm |
| CLK frequency | | 20 | | MHz |

Every figure of section 4 is taken at the four sign-off corners below. Each corner pairs the
transistor process with the same corner of the resistors and capacitors.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 125 | high |
| ff_hot | ff | 1.98 | 125 | low |

## 4 Electrical characteristics

### 4.1 Summary

The table below gives the least, typical (tt) and greatest figure of each sign-off row over the
corners at which the row is run, with the limit of the specification. Rows judged on mean and
3 sigma over 30 mismatch seeds give the worst mean less 3 sigma as Min, the mean at tt as Typ
and the worst mean plus 3 sigma as Max. The source "extracted blocks" means that every analog
block (OTA, reference, divider, trim, switches and monitor) is simulated from its extracted
layout (capacitance only). The benches of the macro simulate the sequencer as its routed
sky130_fd_sc_hd netlist. "Extracted layout" is one drawn block alone on its own bench, and
"model" marks the Python model of errors and noise. A row marked open stands in the
project's list of open items (section 8), and a stretch row gates nothing.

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

### 4.2 Figures by corner

The rows run at all four corners without mismatch are given corner by corner below, from the
same run as section 4.1.

<!-- datasheet_tables corners begin -->
<!-- Generated by tools/datasheet_tables.py. Do not edit by hand. -->

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Output noise density at 100 kHz | 30.1 | 29.2 | 37.0 | 31.7 | nV/rtHz |
| Integrated output noise, 10 Hz to 100 kHz | 13.9 | 12.6 | 16.1 | 15.6 | uVrms |
| Phase margin, 2 pF with 50 kOhm | 81.8 | 82.6 | 82.2 | 79.1 | deg |
| Phase margin, 10 pF with 50 kOhm | 78.2 | 79.4 | 79.1 | 74.7 | deg |
| Trim range from code 0, lesser side | 21.4 | 21.6 | 21.7 | 21.1 | mV |
| Wake-up time to within 1 mV | 0.937 | 1.10 | 1.01 | 0.800 | us |
| Overshoot on wake-up | 0.020 | 0.012 | 0.020 | 0.033 | mV |
| Output from final when READY rises | 0.001 | 0.002 | 0.000 | 0.001 | mV |
| Supply rejection at 100 kHz | 61.0 | 59.9 | 59.9 | 64.3 | dB |
| Least supply rejection, 10 Hz to 10 MHz | 33.3 | 33.0 | 32.0 | 31.9 | dB |
| Output excursion on 100 ns supply steps, 1.62 to 1.98 V | 2.25 | 2.92 | 2.97 | 2.81 | mV |
| READY after a 5 us supply ramp, output from final | 0.005 | 0.002 | 0.008 | 0.154 | mV |
| Reference current after a 100 us ramp | 9.68 | 6.84 | 10.2 | 14.2 | uA |
| OTA input noise at 100 kHz, OTA alone | 13.0 | 12.9 | 16.0 | 13.5 | nV/rtHz |
| Reference current, reference alone | 9.68 | 6.84 | 10.2 | 14.2 | uA |
| Monitor fall delay, monitor alone | 66.6 | 84.9 | 87.8 | 44.0 | ns |

Values of `signoff run` on revision 83f5642 (`cicro/spec/values.csv`, `cicro_bias/spec/values.csv`, `cicro_divider/spec/values.csv`, `cicro_ota/spec/values.csv`, `cicro_pdsw/spec/values.csv`, `cicro_uvlo/spec/values.csv`).
<!-- datasheet_tables corners end -->

### 4.3 Curves

Each curve below was drawn by `tools/plot_datasheet.py` from the data file that its bench wrote
in the named run, with every analog block extracted from its layout. The runs were made by
`make datasheet-plots` (`signoff sim signoff/cicro.toml BENCH` into the folders named below) on
revision 3bcf50b, whose circuits are those of the sign-off run of section 4.1 except the supply
monitor, which was redrawn for a faster fall detection afterwards (section 6.3). The figures
quoted below come from the same runs unless another run is named.

The output noise spectrum at the four corners (run `noise --corner tt,ss_cold,ss_hot,ff_hot --out
build/ds_small`) is shown below. Flicker noise sets the density up to about 10 kHz, and at
100 kHz the density reads 29.2 to 37.0 nV/rtHz. Nearly all of the low-frequency noise comes
from the OTA's NMOS mirror (M3, M4), not from the input pair. At 10 Hz the mirror makes 95 to
97 % of the output noise power (1.26 to 1.80 uV/rtHz) and the pair 2.5 to 4.4 % (0.27 to
0.30 uV/rtHz), as the `noise` bench prints from the devices' own noise. At 100 kHz the
divider's eight units give 11.6 to 15.9 nV/rtHz, 16 to 19 % of the output noise power. The mirror's length was
set through the sizing tool's bound on its flicker at 10 Hz (design note on the OTA mirror
flicker), and the integrated noise from 10 Hz to 100 kHz is 12.6 to 16.1 uVrms.

![Output noise density, 10 Hz to 100 kHz](plots/noise.png)

The loop gain and phase at tt into 2 pF and 10 pF with 50 kOhm (run `loop --corner tt --at
cload=2p,10p --out build/ds_loop_tt`) are shown below. The phase margin is 81.8 and 78.2 deg
at a crossover of 2.1 MHz, and the gain margin 23.5 and 21.2 dB. Over the four corners and both
loads the sign-off run of section 4.1 gave a phase margin of 74.7 deg at the least, at ff_hot
into 10 pF. These figures are taken with the current injection's sign that the design
note on the loop bench's injection sign corrected, and the margins of revisions before it (up
to 89 deg) were read with the wrong sign.

![Loop gain and phase, 2 pF and 10 pF](plots/loop.png)

The wake-up at tt with the sequencer acting (run `wake --corner tt --out build/ds_tran_tt`) is
shown below. PD falls at 0.5 us. The output waits at the level of the output stage's diode
until FAST releases the hold, reaches its final value within 1 mV 0.94 us after PD, and READY
rises 2.19 us after PD with the output 0.0007 mV from its final value.

![Wake-up with READY](plots/wake.png)

The supply rejection at the four corners is shown below. It comes from the `psrr_wide` bench,
which sweeps to 100 MHz at 40 points a decade and gives the project row `supply_rejection_band`
its least figure from 10 Hz to 10 MHz (`signoff sim signoff/cicro.toml psrr_wide` at the four
corners, `--out build/ds_small`). The stretch row's figure at 100 kHz (59.9 to 64.4 dB) says
little on its own, so the band's least is given beside it in section 4.1. The rejection
reaches its least, 31.9 to 33.2 dB, between 5.0 and 7.5 MHz,
above the loop's crossover, where the buck converter switches. Before the gate line of M5 and
M7 was filtered and the input pair given a filtered well, the least was 7.1 to 8.1 dB near
7 MHz (design note on supply rejection over the switching band).

![Supply rejection](plots/psrr.png)

The output error over 30 mismatch seeds at tt (run `error --corner tt --samples 30 --out
build/ds_error_tt`) is shown below, read from the figure that each sample printed. The mean is
-0.31 mV and the sigma 1.84 mV, so mean and 3 sigma span -5.83 to 5.21 mV, against a sigma of
1.30 mV in the run of revision 024df21, where only the OTA was drawn. Which block's draw widened
the spread was not traced.

![Output error over mismatch](plots/error.png)

The model of errors and noise draws its own curves with its sweep: the phase margin over the
load (`plots/model_pm_load.png`), the output noise spectrum (`plots/model_noise_spectrum.png`),
the output error distribution before trim (`plots/model_output_error.png`) and after the trim's
search (`plots/model_trimmed_error.png`). They come from the model, not from a simulation of the
transistors, and were drawn by `make model-sweeps` (100 block samples a corner) on revision
ea43dd9, whose trim had leg PMOS of 8 um, before they were widened to 40 um. They were not drawn
again for this revision. The model's two rows are met on this revision (section 4.1).

![Model: phase margin over load](plots/model_pm_load.png)

![Model: output noise spectrum](plots/model_noise_spectrum.png)

![Model: output error distribution](plots/model_output_error.png)

![Model: output error after trim](plots/model_trimmed_error.png)

### 4.4 Output trim

The output is trimmed by a signed code of seven bits, -64 to +63 in two's complement on TRIM6
to TRIM0, from the chip's fuses. `cicro_trim` is an R-2R ladder of 108 kOhm res_high_po units
whose legs switch between VOUT and VSS, and whose output node is the divider's tap. Its
Thevenin source is VOUT (64 - s)/128 behind 108 kOhm, where s is the code, so code 0 (all fuses
unblown) injects nothing, and each code moves the output by VOUT/128 times the upper arm's
5 kOhm over 108 kOhm, about 0.34 mV. The law is a ratio of resistors of one kind and of the
output itself, so it holds at every corner. The ports are static: they must sit at the rails
and be final before PD falls, and a change of code while READY is high moves the output by
about 0.34 mV a code with READY still high. A TRIM6 halfway between the rails draws up to
4.5 uA through the sign inverter, so the fuse block must drive the rails in power-down too.

The output's change from code 0 at tt with no mismatch is given for some codes in the table
below (run `signoff sim signoff/cicro.toml trim --corner tt,ss_cold,ss_hot,ff_hot --samples 30
--out build/trim_40`, revision 515c632, schematic with the extracted OTA).

| TRIM6..TRIM0 | Code | Output change at tt |
|---|---|---|
| 1000000 | -64 | -21.51 mV |
| 1111111 | -1 | -0.336 mV |
| 0000000 | 0 | 0, untrimmed |
| 0000001 | +1 | +0.313 mV |
| 0111111 | +63 | +22.13 mV |

The trim search of the `trim` bench sweeps all 128 codes on each mismatch seed and keeps the
code whose output is nearest 1.000 V, as a production test would. The results of the same run
over 30 seeds a corner are given in the table below, as mean and 3 sigma for the errors and as
the least and largest step between adjacent codes over every seed. The steps are largest and
least where the code passes from -1 to 0 and every leg switches, because the ladder's current
from the output changes there and the buffer's output resistance is about 11 Ohm in closed
loop (design note on the output trim).

| Corner | Error before trim | Error after trim | Steps | Codes found |
|---|---|---|---|---|
| tt | -4.08 to 3.72 mV | -0.31 to 0.26 mV | 0.273 to 0.433 mV | -7 to 9 |
| ss_cold | -4.85 to 3.54 mV | -0.31 to 0.30 mV | 0.269 to 0.420 mV | -5 to 11 |
| ss_hot | -3.77 to 3.90 mV | -0.36 to 0.33 mV | 0.268 to 0.434 mV | -8 to 8 |
| ff_hot | -3.15 to 4.28 mV | -0.25 to 0.31 mV | 0.273 to 0.438 mV | -9 to 7 |

The range from code 0 is -21.2 to -21.8 mV and +21.8 to +22.4 mV over the corners. At the
crossings of benches/crossings.toml, with the skewed processes sf and fs at -40 C and low
resistors added because they unbalance the legs' switches most, the steps stayed within 0.215
to 0.444 mV over 30 seeds each (`signoff sim benches/crossings.toml trim --corner
sf_cold_rclow,fs_cold_rclow,ss_cold_rclow,ff_hot_lowvdd --samples 30`, revision 515c632).

![Output against trim code at tt, 30 seeds](plots/trim.png)

A part is trimmed once, at one temperature and supply. The table below gives the error of
parts trimmed at 27 C and 1.8 V and then taken to the corners' temperatures and supplies with
the same process, resistor corner and seed, as mean and 3 sigma of 30 seeds (`signoff sim
signoff/cicro.toml trim --corner tt,ss_cold,ff_hot --samples 30 --at drift=1`, revision
515c632). The drift is that of the buffer before trim, since the trim's law holds at every
temperature, and at the fast corner at 125 C and 1.98 V it reaches 1.14 mV at 3 sigma.

| Process and resistors | At 27 C, 1.8 V | At -40 C, 1.62 V | At 125 C, 1.62 V | At 125 C, 1.98 V |
|---|---|---|---|---|
| tt, typical | -0.31 to 0.26 mV | -0.90 to 0.05 mV | 0.01 to 0.64 mV | 0.12 to 0.90 mV |
| ss, high | -0.33 to 0.32 mV | -0.98 to 0.13 mV | -0.06 to 0.64 mV | 0.06 to 0.88 mV |
| ff, low | -0.26 to 0.25 mV | -0.72 to -0.07 mV | 0.11 to 0.89 mV | 0.21 to 1.14 mV |

The ladder's source resistance of 108 kOhm adds little noise at the tap, and the output noise
follows the output level, since the code changes the noise gain with it. The output noise at
100 kHz in nV/rtHz at codes -64, 0 and +63 is given in the table below (`signoff sim signoff/cicro.toml
noise --at code=-64,0,63`, revision 02a2cab, whose circuits are those of 515c632). Before the
trim was added the same bench gave 30.07, 29.12, 36.92 and 31.73 nV/rtHz (signoff run of
revision b23a2b2).

| Code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| -64 | 29.36 | 28.40 | 36.04 | 30.99 |
| 0 | 30.01 | 29.06 | 36.84 | 31.66 |
| +63 | 30.67 | 29.72 | 37.66 | 32.35 |

The project rows `output_noise_trim_ends` and `powerdown_current_trim_ends` hold the output
noise at every corner and the power-down current at ff_hot with the trim at both ends of its
range, to the specification's limits of 45 nV/rtHz and 1 uA.

Power-down and the wake-up do not depend on the code. At the two ends of the code range at tt
the output was within 1 mV of its final value 0.927 us (code -64) and 0.961 us (+63) after PD,
against 0.946 us at code 0, with an overshoot of 0.018 mV at the most, and READY rose 2.19 us
after PD with the output 0.0007 mV from its final value (`signoff sim signoff/cicro.toml wake
--corner tt --at code=-64,63`, revision d128a93). In power-down at ff_hot the macro drew
0.204 uA at codes -64, 0 and +63 alike (`powerdown --corner ff_hot --at code=-64,0,63`, same
revision).

## 5 Crossings and mismatch

### 5.1 Crossings

Beyond the four sign-off corners, the buffer's rows were run at five crossings of process,
passives, supply and temperature: slow transistors with low resistors and capacitors at both
temperature ends, fast transistors with high ones at both ends, and fast transistors at
125 C and 1.62 V. The run (`make crossings` on revision 476d2d8, whose circuits are those of
b23a2b2, before the output trim was added) and its full table are given in the document "CICRO
Results at the Crossings", section 2, and the trim's own bench at the crossings in its section 3.
The worst figure of each row is listed below.

| Row | Worst at the crossings | Crossing | Limit |
|---|---|---|---|
| Output noise at 100 kHz | 35.3 nV/rtHz | ff_hot_rchigh | at most 45 |
| Phase margin, 2 pF and 10 pF | 75.4 deg | ss_hot_rclow, 10 pF | at least 55 |
| Output error, mean and 3 sigma of 30 seeds | -4.58 and 4.29 mV | ss_cold_rclow, ff_hot_lowvdd | -15 to 15 |
| Wake-up to within 1 mV | 1.04 us | ff_cold_rchigh | at most 3 |
| Overshoot on wake-up | 0.028 mV | ss_hot_rclow | at most 10 |
| Output from final at READY | 0.0032 mV | ff_hot_lowvdd | at most 1 |
| Reference current after a 100 us ramp, least of 30 seeds | 7.37 uA | ff_cold_rchigh | at least 1 |
| Least supply rejection, 10 Hz to 10 MHz (project row) | 31.2 dB | ss_hot_rclow, ff_hot_lowvdd | at least 26 |
| Output excursion on 100 ns supply steps (project row) | 2.56 mV | ff_cold_rchigh | at most 10 |
| Integrated noise, 10 Hz to 100 kHz (stretch) | 15.9 uVrms | ff_hot_lowvdd | at most 18 |
| Supply rejection at 100 kHz (stretch) | 57.1 dB | ff_cold_rchigh | at least 26 |

Every row is met at every crossing. The supply current reaches 584 uA at ff_hot_lowvdd
and 561 uA at ss_hot_rclow, where the reference current is highest and the low resistor corner
raises the divider's current. The specification holds the supply current at typical process,
1.8 V and 27 C alone.

### 5.2 Mismatch

The rows that depend on matching are run over 30 fixed seeds of the kit's mismatch models. The
table below gives, for each corner, the mean and sigma, and as Low and High the mean less and
plus 3 sigma (output error and monitor trip) or the least and greatest seed (reference current
after a 100 us supply ramp). It comes from the same run as section 4.1.

<!-- datasheet_tables mismatch begin -->
<!-- Generated by tools/datasheet_tables.py. Do not edit by hand. -->

| Parameter | Corner | Mean | Sigma | Low | High | Unit |
|---|---|---|---|---|---|---|
| Output error before trim, mean and 3 sigma | tt | -0.305 | 1.84 | -5.83 | 5.22 | mV |
| Output error before trim, mean and 3 sigma | ss_cold | -0.811 | 1.94 | -6.64 | 5.02 | mV |
| Output error before trim, mean and 3 sigma | ss_hot | -0.057 | 1.80 | -5.47 | 5.35 | mV |
| Output error before trim, mean and 3 sigma | ff_hot | 0.469 | 1.75 | -4.78 | 5.72 | mV |
| Output error after trim, mean and 3 sigma | tt | -0.005 | 0.101 | -0.308 | 0.299 | mV |
| Output error after trim, mean and 3 sigma | ss_cold | 0.028 | 0.103 | -0.280 | 0.337 | mV |
| Output error after trim, mean and 3 sigma | ss_hot | -0.014 | 0.094 | -0.297 | 0.268 | mV |
| Output error after trim, mean and 3 sigma | ff_hot | 0.004 | 0.099 | -0.292 | 0.300 | mV |
| Largest step between adjacent trim codes | tt | 0.387 | 0.004 | 0.380 | 0.395 | mV |
| Least step between adjacent trim codes | tt | 0.298 | 0.002 | 0.291 | 0.301 | mV |
| Supply monitor rising trip, mean and 3 sigma | tt | 1.44 | 0.014 | 1.40 | 1.48 | V |
| Supply monitor rising trip, mean and 3 sigma | ss_cold | 1.45 | 0.013 | 1.41 | 1.49 | V |
| Reference current after a 100 us ramp, 30 seeds | ss_cold | 6.90 | 0.225 | 6.25 | 7.25 | uA |
| Reference current after a 100 us ramp, 30 seeds | ff_hot | 14.2 | 0.197 | 13.7 | 14.5 | uA |
| Divider ratio error, mean and 3 sigma, divider alone | tt | 0.005 | 0.060 | -0.175 | 0.185 | % |
| Divider ratio error, mean and 3 sigma, divider alone | ss_cold | 0.005 | 0.060 | -0.177 | 0.186 | % |
| Divider ratio error, mean and 3 sigma, divider alone | ss_hot | 0.005 | 0.059 | -0.171 | 0.181 | % |
| Divider ratio error, mean and 3 sigma, divider alone | ff_hot | 0.005 | 0.059 | -0.173 | 0.183 | % |
| Monitor rising trip, mean and 3 sigma, monitor alone | tt | 1.44 | 0.012 | 1.41 | 1.48 | V |
| Monitor rising trip, mean and 3 sigma, monitor alone | ss_cold | 1.45 | 0.011 | 1.41 | 1.48 | V |
| Monitor rising trip, mean and 3 sigma, monitor alone | ss_hot | 1.44 | 0.012 | 1.40 | 1.47 | V |
| Monitor rising trip, mean and 3 sigma, monitor alone | ff_hot | 1.45 | 0.012 | 1.41 | 1.48 | V |

Values of `signoff run` on revision 83f5642 (`cicro/spec/values.csv`, `cicro_bias/spec/values.csv`, `cicro_divider/spec/values.csv`, `cicro_ota/spec/values.csv`, `cicro_pdsw/spec/values.csv`, `cicro_uvlo/spec/values.csv`).
<!-- datasheet_tables mismatch end -->

The output error at tt is drawn seed by seed in section 4.3.

## 6 Power-up, power-down and READY

### 6.1 Wake-up sequence

PD is asynchronous and active high. While PD or the power-on reset is high, the sequencer holds
EN, FAST and READY low, and `cicro_pdsw` pulls PBIAS and PGATE to VDD and NBIAS and N1 to VSS,
disables the start-up, and holds VOUT at VSS through a small NMOS. In the `powerdown` run at
ff_hot with CLK running (signoff run of revision 024df21, extracted OTA) the macro drew
0.204 uA, of which the sequencer draws 0.092 uA and the analog blocks 0.112 uA.

When PD falls, a two-flop synchroniser releases one counter, which steps through the phases in
the table below. The figures are those of the `wake` run at tt in section 4.3 and of the
`wake_pd` run of section 6.5.

| Phase | CLK falls | Duration at 20 MHz | Action |
|---|---|---|---|
| Synchroniser | 2 | 0.05 to 0.10 us | EN rises, the reference starts, the output is held at the M6 diode's level |
| Bias | 10 | 0.50 us | the reference, PBIAS and PGATE settle, with the PGATE filter bypassed |
| FAST | 12 | 0.60 us | the output hold and the filter's bypass are released, and the loop carries VOUT to 1.000 V |
| Settling | 20 | 1.00 us | VOUT settles, GOOD must stay high |
| READY | | | READY rises, the sequencer's clock stops |

READY rose 2.19 us after PD fell at tt, and the output was within 1 mV of its final value
0.81 to 1.12 us after PD at the four corners (section 4.1). The settling count is the margin
between the two.

### 6.2 Supply and VREF order

The supply and VREF may come up in any order. READY is held low while VREF is below 0.18 VDD
(0.32 V at 1.8 V), because a second comparator of the supply monitor holds GOOD low there. Once
VREF passes that level, READY can rise after the settling count, 20 cycles or 1 us at 20 MHz.
A late VREF must therefore be final within 1 us of passing 0.18 VDD, or READY can rise while
VOUT, twice VREF, is still moving. In the `brownout` runs of section 6.4, READY stayed below
21 nV while VREF was at 0 V, and rose after VREF (rising from 3 to 3.5 us) with the output
0.008 mV (tt) and 0.0001 mV (ss_cold) from its final value.

The `late_vref` bench, which no row uses, ramps VREF from 0 to 0.5 V in 5 us, starting 5 us
after PD falls (`signoff sim signoff/cicro.toml late_vref --corner tt,ss_cold`, revision
b23a2b2, extracted OTA). READY rose 0.56 us (tt) and 0.81 us (ss_cold) before VREF was final,
with the output 126.8 and 182.4 mV from its final value. A reference that settles exponentially
meets the rule only with a time constant below about 0.17 us. No condition inside the macro
can tell a final reference from a slowly settling one within its comparators' mismatch (design
note on READY on a late reference), so PD must be held high until VREF is final.

### 6.3 Power-on reset and supply monitor

The power-on reset in `cicro_pdsw` holds the sequencer in reset until the supply has passed a
threshold and then for about 1 us more, and it draws no static current. On a 100 us ramp it
falls at 0.82 to 1.09 V of supply, too low to guarantee regulation, so READY is qualified by
the supply monitor `cicro_uvlo`. The monitor compares a res_high_po tap of VDD with VREF and
raises GOOD near 1.44 V of supply. Over 30 seeds, mean and 3 sigma of the rising trip span
1.402 to 1.484 V at tt and 1.407 to 1.487 V at ss_cold (signoff run of revision 83f5642), above the 1.27 V that the output needs
to be within 1 mV of its final value at ss_cold and below the 1.62 V minimum supply. The
falling trip is 41 to 46 mV lower. On a supply fall from the corner supply to 1.0 V in 1 us
GOOD falls 44.0 to 87.8 ns after the supply passes 1.4 V (the monitor's fall row, extracted
monitor, signoff run of revision 83f5642), where the project aims at 80 ns, and READY falls
with it. The monitor is off in power-down.

On a supply ramp with PD low, READY rises only after GOOD and the settling count. READY was at
most 0.229 mV from the final output after a 5 us ramp at the four corners, and 0.158 mV after
the slow ramp of CI at ss_cold, to 0.9 V in 2 us and on to the supply in 17.6 us (section 4.1).
Both are larger than before the supply-rejection filters (0.0002 and 0.004 mV), because GOOD
rises while the supply still climbs and the filtered nodes follow it with their time constants.
The 100 us ramp from 0 V of `make powerup-slow` gave 0.092 mV at ss_cold on revision c299fdf,
before those filters, and was not run on this revision. The design note on the sign-off run time
gives the slow-ramp runs.

### 6.4 Brown-out

GOOD low clears a flop of the sequencer at once, which drops READY and restarts the clock.
When GOOD returns, READY follows only after the settling count (1 us at 20 MHz). A dip deep
enough to fire the power-on reset restarts the whole wake-up. While GOOD is low, the PGATE
filter is bypassed and the PBIAS aid acts, as during a wake-up, so the output stage recovers
at the bias's own speed. In the `brownout` runs at tt and ss_cold (a late VREF, then a dip to
1.0 V and a 0.5 us dip to 0 V, each falling in 1 us; signoff run of revision 024df21) READY
returned with the output at most 0.126 mV from its final value. The dip to 0 V did not fire the
power-on reset, and READY still waited for GOOD and the settling count.

READY falls while the output is still within 1 mV of its final value on the supply falls of
these runs (0.6 to 1.8 V/us): the output stood 0.721 mV (tt) and 0.427 mV (ss_cold) from final
at the worst fall of READY. At the start of the 1.6 V/us fall to 0 V the output left its band
with READY high for 111 ns, by up to 1.23 mV, at ss_cold and for 12.5 ns, by 1.005 mV, at tt,
and was back inside when READY fell. Before the trim was added the same runs gave 93 ns at
ss_cold and none at tt (revision b23a2b2). A level monitor
cannot see such a transient, which is listed in section 8. The final output after each dip
differs by up to 0.15 mV, because GOOD rises while the supply still climbs and the filtered
nodes follow it afterwards.

The brown-out at tt with READY is drawn below (run `signoff sim signoff/cicro.toml brownout
--corner tt -j 1 --out build/ds_brownout_tt` by `make datasheet-plots` on revision 024df21, extracted OTA and other blocks on schematic transistors).

![Brown-out with a late VREF](plots/brownout.png)

### 6.5 PD during wake-up

PD resets the sequencer asynchronously in any state. No row asserts PD during a wake-up,
so the `wake_pd` bench, which no row uses, was run at tt (`signoff sim signoff/cicro.toml
wake_pd --corner tt --out build/ds_tran_tt` by `make datasheet-plots`, revision 024df21,
extracted OTA). PD fell at 0.5 us, rose again at 1.4 us, during the FAST phase, and fell for
good at 2.4 us. EN and FAST fell 1.9 ns after PD's rise, READY stayed below 0.3 uV, and VOUT was
-0.007 mV when PD fell again. After the second release the wake-up ran as from power-down,
and READY rose 2.19 us after PD fell with VOUT at 0.99989 V.

The `pd_ready` bench raised PD at 3.5 us, with READY high (`signoff sim signoff/cicro.toml
pd_ready --corner tt --out build/ds_pd_ready_tt`, revision 476d2d8,
extracted OTA). READY and EN fell 0.81 and 0.86 ns after PD crossed half the supply, and VOUT
was below 1 mV 123 ns after it, against 97 ns before the PGATE filter (revision 5f12bda).

![PD asserted during wake-up](plots/wake_pd.png)

### 6.6 Supply steps while READY is high

The small-signal response to the supply is the `psrr_wide` bench of section 4.3, taken with EN
and FAST held high as after a wake-up, which is the state of the macro while READY is high. Its
rejection is 58.3 to 62.9 dB at 100 kHz and 32.9 dB at the least over 10 Hz to 10 MHz, at ss_hot
near 5.6 MHz (signoff run of revision 024df21).

The project row `supply_step_excursion` judges the core in its released state (EN and FAST
held high, as while READY is high) on 100 ns steps between 1.62 and
1.98 V at the four corners (bench `supply_step_core`): the largest excursion was 2.27 to
2.54 mV against its limit of 10 mV (section 4.1). The `supply_step` bench, which no row uses,
runs the same steps on the whole macro with the sequencer after READY, at tt
(`signoff sim signoff/cicro.toml supply_step --corner tt --out build/ds_tran_tt` by `make
datasheet-plots`, revision 024df21, extracted OTA). The supply stepped from 1.8 to 1.98 V at
3.5 us, to 1.62 V at 5 us and back to 1.8 V at 6.5 us, each step in 100 ns. The results,
read from the data file of that run, are given in the table below. READY and GOOD stayed high
throughout.

| Step | Output peaks | Outside 1 mV of the new level until | Steady change |
|---|---|---|---|
| 1.80 to 1.98 V | +0.88 and -1.10 mV | 0.29 us after the step | +0.06 mV |
| 1.98 to 1.62 V | +2.18 and -1.72 mV | 0.45 us after the step | -0.06 mV |
| 1.62 to 1.80 V | +0.96 and -1.17 mV | 0.30 us after the step | +0.00 mV |

Before the gate line of M5 and M7 was filtered and the input pair given a filtered well, the
same run gave +13.2, -37.8 and +14.5 mV (revision 7663691). The output still leaves its 1 mV
band briefly on such steps while READY stays high, because the monitor only compares levels.
The steps of this run (1.8 to 3.6 V/us) are faster than a supply within its range is expected
to move, and the excursion scales with the slope.

![Supply steps with READY high](plots/supply_step.png)

## 7 Layout

Every analog block is drawn by a short Magic script from the kit's device generators, and every
bench of the buffer simulates all six as extracted (capacitance only). Each block has a sign-off
configuration of its own with zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match and one row on the block alone. The areas below are the LVS check's figures
of `signoff run` on each block's configuration on revision 83f5642.

| Block | Area (um2) | Arrangement |
|---|---|---|
| `cicro_ota` | 23873 | common-centroid input pair with dummies in a well of its own, mirror in A B B A order, nine MIM units for Cc, the well's filter above the tail row |
| `cicro_bias` | 7242 | the unit NMOS at the centre of one row with its eight-unit partner, two fingers of 48 um a unit and a dummy finger at each end, PMOS mirror with end dummies, R1 as one unit, start-up and its MIM |
| `cicro_divider` | 2281 | ten 5.73 um units in one array, arms interleaved as D F G G F F G G F D |
| `cicro_trim` | 13517 | 22 snakes of 0.69 um in ladder order with end dummies, each leg switch under its leg |
| `cicro_pdsw` | 11681 | clamps, output hold and its MIM, PGATE filter bars in an n-well on VDD with the PMOS capacitor, power-on reset |
| `cicro_uvlo` | 9655 | both comparators with A B B A pairs and mirrors, each output short with its inverter beside the mirror, the string as 28 equal units of 1.41 um in one array |
| Sum | 68249 | |

The figure below shows the blocks in the order of the table, drawn by `make layout-png`. The
macro is not assembled yet, and the sequencer's routed block comes from the stock flow. The
PGATE filter's resistors sit in an n-well on VDD, but PGATE itself is routed in metal2 beside
other nets rather than over VDD, and keeps 20 fF to VSS against 85 fF to VDD in the
extraction of the switches.

![Drawn blocks](cicro_layout_83f5642.png)

## 8 Misses and open items

The items below are not met. The project keeps them, with their reasons, in its list of open
items, which CI prints.

| Item | State |
|---|---|
| READY on a late reference | READY rises 0.56 us (tt) and 0.81 us (ss_cold) before a VREF that ramps from 0 to 0.5 V in 5 us is final, with the output 126.8 and 182.4 mV from final (section 6.2). VREF must be final within the settling count of passing 0.18 VDD, or PD held high until it is |
| Output excursion with READY high at the start of a fast supply fall | the output leaves its 1 mV band for 150 ns at ss_cold and 97 ns at tt at the start of a 1.8 V/us fall, before READY falls (section 6.4). The row `brownout_ready_fall`, which judges the output when READY falls, is met (0.87 and 0.70 mV) |
| Monitor fall delay | GOOD falls 84.9 ns (ss_cold) and 87.8 ns (ss_hot) after the supply passes 1.4 V on a fall to 1.0 V in 1 us, against the project's 80 ns (section 6.3). The monitor's own configuration ends SIGNOFF OPEN on it |
| Supply rejection over the band, aim | 31.9 to 33.3 dB from 10 Hz to 10 MHz against the project's aim of 40 dB. Its row of 26 dB is met (section 4.3) |
| READY on fast supply steps | READY stays high while the output moves by up to 2.5 mV on 100 ns supply steps within the supply range (section 6.6). The project row holds this at 10 mV, and no row of the specification holds it |
| Trim port width | the architecture names six trim bits, TRIM[5:0], which cannot give steps of 0.5 mV over -20 to +20 mV. The macro has seven, TRIM6 to TRIM0 (section 4.4) |
| Trimmed output over temperature | a part trimmed at 27 C and 1.8 V on the fast process reaches +1.14 mV at 3 sigma at 125 C and 1.98 V (section 4.4). The trimmed-error row judges a search at each corner, and no row holds the drift |

The chopped input stage is later work.
