==============================
CICRO Results at the Crossings
==============================

1 Corners
=========

The four sign-off corners pair slow transistors with high resistors and capacitors and fast
transistors with low ones. The corners below cross them, and add the fast process at the
lowest supply. They are defined in ``benches/crossings.toml``, which extends the sign-off
configuration, and ``make crossings`` runs the buffer's binding rows there. The run stays out
of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_rclow
     - ss
     - 1.62
     - 125
     - low
   * - ff_cold_rchigh
     - ff
     - 1.98
     - -40
     - high
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 125
     - high
   * - ff_hot_lowvdd
     - ff
     - 1.62
     - 125
     - low

2 Results
=========

The table below gives ``make crossings`` on revision 476d2d8, whose circuits are those of
b23a2b2 (``signoff sim benches/crossings.toml noise loop error psrr psrr_wide supply_step_core
startup wake supply powerdown``, run with ``-j 5``, 12 minutes on 8 cores), with the extracted
OTA and every other block on schematic transistors, the routed sequencer in the ``wake``,
``supply`` and ``powerdown`` runs. Supply and power-down current are held by the specification
at tt and ff_hot alone, so their figures here are for information.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_rclow
     - ss_hot_rclow
     - ff_cold_rchigh
     - ff_hot_rchigh
     - ff_hot_lowvdd
   * - Output noise at 100 kHz, nV/rtHz (at most 45)
     - 25.90
     - 33.03
     - 26.75
     - 35.28
     - 33.21
   * - Phase margin 2 pF / 10 pF, deg (at least 55)
     - 81.0 / 76.8
     - 79.7 / 75.4
     - 84.1 / 81.0
     - 83.1 / 79.9
     - 80.1 / 75.9
   * - Output error, mean minus and plus 3 sigma of 30 seeds, mV (within 15)
     - -4.58 / 3.54
     - -3.48 / 4.03
     - -4.26 / 3.74
     - -3.34 / 4.23
     - -3.29 / 4.29
   * - Wake-up to within 1 mV, us (at most 3)
     - 0.859
     - 0.810
     - 1.037
     - 0.988
     - 0.837
   * - Overshoot on wake-up, mV (at most 10)
     - 0.018
     - 0.028
     - 0.012
     - 0.019
     - 0.022
   * - Output error at the end of wake-up, mV (within 5)
     - -0.45
     - 0.32
     - -0.19
     - 0.50
     - 0.53
   * - Output distance from final at READY, mV (at most 1)
     - 0.0018
     - 0.0026
     - 0.0000
     - 0.0004
     - 0.0032
   * - Reference current after a 100 us ramp, uA (at least 1)
     - 9.43
     - 14.24
     - 8.08
     - 11.74
     - 14.61
   * - Same, least of 30 seeds, uA (at least 1)
     - 8.52
     - 13.44
     - 7.37
     - 11.10
     - 13.89
   * - Least supply rejection, 10 Hz to 10 MHz, dB (project row, at least 26)
     - 33.4
     - 31.2
     - 36.5
     - 35.0
     - 31.2
   * - Where it falls, MHz
     - 6.7
     - 7.1
     - 6.3
     - 6.0
     - 7.1
   * - Largest excursion on 100 ns supply steps, mV (project row, at most 10)
     - 2.11
     - 2.30
     - 2.56
     - 2.51
     - 2.35
   * - Supply current, uA (520 at tt only)
     - 358
     - 561
     - 337
     - 499
     - 584
   * - Power-down current, uA (1 at ff_hot only)
     - 0.0008
     - 0.036
     - 0.0018
     - 0.204
     - 0.164
   * - Integrated noise 10 Hz to 100 kHz, uVrms (stretch, at most 18)
     - 12.0
     - 15.6
     - 12.1
     - 15.9
     - 15.9
   * - Supply rejection at 100 kHz, dB (stretch, at least 26)
     - 62.1
     - 63.5
     - 57.1
     - 57.3
     - 64.5

Every binding row and both project rows are met at every crossing, and the integrated-noise
stretch row is now met there too (15.9 uVrms at the most), since the OTA's mirror was lengthened.
The supply current exceeds 520 uA at ss_hot_rclow and ff_hot_lowvdd, where the reference
current is highest and the low resistor corner raises the divider's current. The specification
holds the supply current at typical process, 1.8 V and 27 C alone, where it is met. The least
supply rejection over the band falls to 31.2 dB at the slow and the fast hot crossings at
1.62 V, 2 dB below the sign-off corners.

The previous run of this table, on revision 3e2f9b9, before the supply-rejection filters and the
longer mirror, gave an integrated noise of up to 22.3 uVrms and phase margins down to 71.7 deg.

3 Output trim
=============

The output trim was added after the run of section 2, and that run was not repeated. The trim's
bench was run at four crossings over 30 seeds each, with two skewed-process corners added for
it in ``benches/crossings.toml``, because the legs of its ladder switch through a PMOS from the
output and an NMOS to VSS, which a skewed process at -40 C unbalances most (``signoff sim
benches/crossings.toml trim --corner sf_cold_rclow,fs_cold_rclow,ss_cold_rclow,ff_hot_lowvdd
--samples 30``, revision 515c632). The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, resistors
     - Steps between adjacent codes, mV (0 to 0.5 at tt)
   * - sf_cold_rclow
     - sf, 1.98 V, -40 C, low
     - 0.215 to 0.387
   * - fs_cold_rclow
     - fs, 1.62 V, -40 C, low
     - 0.272 to 0.430
   * - ss_cold_rclow
     - ss, 1.62 V, -40 C, low
     - 0.248 to 0.406
   * - ff_hot_lowvdd
     - ff, 1.62 V, 125 C, low
     - 0.271 to 0.444

The error after the trim's search was within -0.34 and +0.33 mV as mean and 3 sigma, and the
range from code 0 at least 21.0 mV both ways on every seed, at all four.

4 Drawn blocks
==============

After every analog block was drawn, the shortest bench of each drawn block was run at the five
crossings and the two skewed corners with its extracted netlist, by the second command of
``make crossings`` (``signoff sim benches/crossings.toml bias_iref pdsw_leakage uvlo_trip``,
nominal parts, revision 83f5642). The divider's bench has no supply and its tap moves only with
mismatch, so it is judged over seeds in its own configuration alone. Every figure is inside
the limits of the block's own row (6 to 18 uA, at most 0.2 uA, 1.30 to 1.55 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current (uA)
     - Switches in power-down (uA)
     - Monitor rising trip (V)
   * - ss_cold_rclow
     - 9.23
     - 0.00005
     - 1.4457
   * - ss_hot_rclow
     - 13.68
     - 0.0061
     - 1.4353
   * - ff_cold_rchigh
     - 7.31
     - 0.00006
     - 1.4494
   * - ff_hot_rchigh
     - 10.61
     - 0.0101
     - 1.4434
   * - ff_hot_lowvdd
     - 13.74
     - 0.0098
     - 1.4461
   * - sf_cold_rclow
     - 9.68
     - 0.00006
     - 1.4486
   * - fs_cold_rclow
     - 9.43
     - 0.00005
     - 1.4500

The buffer's rows of section 2 were not run again at the crossings with the blocks drawn.

5 Failure met
=============

The first ``error`` run gave mean minus and plus 3 sigma of -152.8 and +136.6 mV at
ff_hot_lowvdd. The ``.op`` benches then drove FAST low, and the output hold latch of
``cicro_pdsw`` has two stable states with EN high and FAST low, so some seeds found the held
state, with the output at the M6 diode's level. Every ``.op`` bench now drives FAST high, which
clears the latch as every wake-up does, and the second run was met. The design
note on the output overshoot has the details.
