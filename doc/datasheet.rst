==============================================
Potwell CCIA datasheet
==============================================

1. Description
==============

The CCIA is a current-conveyor instrumentation amplifier for a
battery-powered biopotential front end on IHP SG13G2. It is built only from
the kit's 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos) and holds no passive
part. Two current-controlled conveyors take the inputs on their Y terminals
and force the differential input across their joined X resistances. Each
conveyor copies its X current into one device of a matched triode pair
returned to REF, so the differential output OUTP - OUTN is RA/Rx times the
differential input.

The gain is set in two ways. A 4-bit code sets the conveyors' bias current
and so sets Rx, from 4.24 dB at code 0 to 23.35 dB at code 15. The
control voltage VC sets the gate drive of the triode pair and so sets RA,
which trims the gain at a fixed code. At mid code (8) and VC at VDD the gain
is 20.0 dB and the bandwidth 1.34 MHz with 1 pF loads at tt. The amplifier
draws 26 µA at code 15 at tt, REF included, and a power-down pin turns every
bias branch off.

The cell is drawn in 153.89 µm by 292.06 µm (44,945 µm²). Every figure in
this document is taken on the netlist extracted with R and C from that
layout, unless a section says otherwise. A figure that names no other run
comes from the CI run on commit ed70c88 (``make signoff``).

2. Pins
=======

The table lists the pins of ccia in the order of its subcircuit line.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - positive supply, 3.3 V
   * - VSS
     - supply
     - ground, also the substrate
   * - INP
     - input
     - non-inverting input, the Y terminal of the first conveyor
   * - INN
     - input
     - inverting input, the Y terminal of the second conveyor
   * - OUTP
     - output
     - positive output, about REF
   * - OUTN
     - output
     - negative output, about REF
   * - REF
     - input
     - mid-rail reference (1.65 V) from a low-impedance source, which returns the output current and feeds the bias reference
   * - VC
     - input
     - gain control voltage at the gates of the triode pair, tied to VDD for nominal gain
   * - PD
     - input
     - power-down, active high, 3.3 V CMOS levels
   * - CODE0 to CODE3
     - input
     - gain code, 3.3 V CMOS levels, CODE0 the least significant bit

The code and PD are normally driven by the gain register (CODE[3:0] and PD,
reset to PD = 1 and code 8), which is delivered as Verilog beside the cell.

3. Operating conditions
=======================

The table gives the conditions under which the figures of Section 5 hold.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - condition
   * - supply VDD
     - 3.3 V for every figure of Section 5. The kit rates the devices for at most 3.3 V from gate to source, and the PD inverter and the power-down switches see the whole supply, so VDD must not exceed 3.3 V.
   * - temperature
     - -40 °C to 85 °C
   * - process corners
     - tt at 27 °C, ss and ff each at 85 °C and -40 °C, sf and fs at 27 °C (seven corners), with the kit's wcs resistor and capacitor corner at ss and bcs at ff
   * - mismatch
     - 40 fixed-seed samples at tt, and for the CMRR rows 40 samples at each of the seven corners
   * - REF
     - 1.65 V from an ideal source in the testbenches
   * - input sources
     - ideal in the testbenches. Each input's resistance is finite (set by the output resistance of the conveyor's ISS source and sink, whose currents meet at Y), so a source impedance lowers the gain and the bandwidth, and a difference between the two sources lowers the CMRR.
   * - input common mode
     - REF
   * - VC
     - VDD (nominal gain)
   * - code
     - mid code (8) unless a figure names another
   * - load
     - 1 pF from each output to VSS, no resistive load

The shutdown current is judged at 27 °C at every process corner.

4. Absolute levels
==================

The amplifier holds only the kit's sg13_hv_nmos and sg13_hv_pmos devices, so
its absolute levels are the device limits of those 3.3 V devices as the
kit's process specification gives them. This document adds no limit of its
own to them. Every pin must stay between VSS and VDD, because each input,
output and control pin reaches a source, drain or gate of those devices and a
pin outside the rails forward-biases a junction to the substrate or to a
well.

No stress, overvoltage, latch-up or ESD test was run on the amplifier. The
highest supply simulated is 3.6 V, in the studies of the supply range, which
lies beyond the devices' rating of 3.3 V from gate to source (Section 3).

5. Electrical characteristics
=============================

5.1 Specification rows
----------------------

The table gives every row of the specification, binding and stretch, and
the project's own stretch rows bandwidth_codes, psrr and ib. Each figure is
the one nearest its limit over the corners or samples that the row names, on
the extracted netlist, from the CI run on commit ed70c88 (``make signoff``).

.. list-table::
   :header-rows: 1
   :widths: 22 28 14 24 12

   * - row
     - judged
     - limit
     - worst figure
     - in the run
   * - gain_mid
     - seven corners
     - 17 dB to 23 dB
     - 19.43 dB (ss_cold)
     - met
   * - gain_mid_mismatch
     - 40 tt samples
     - 17 dB to 23 dB
     - 18.60 dB (sample 39)
     - met
   * - bandwidth_mid
     - seven corners
     - at least 500 kHz
     - 983.0 kHz (ss_hot)
     - met
   * - bandwidth_mid_mismatch
     - 40 tt samples
     - at least 500 kHz
     - 1314 kHz (sample 38)
     - met
   * - cmrr
     - 40 samples at each of the seven corners
     - at least 50 dB
     - 70.34 dB (ss_cold, sample 6)
     - met
   * - gain_monotonic
     - seven corners
     - at least 0.01 dB
     - 0.3391 dB (ff_cold)
     - met
   * - gain_monotonic_mismatch
     - 40 tt samples
     - at least 0.01 dB
     - 0.3412 dB (sample 22)
     - met
   * - gain_span
     - seven corners
     - at least 8 dB
     - 17.84 dB (ff_cold)
     - met
   * - gain_span_mismatch
     - 40 tt samples
     - at least 8 dB
     - 18.54 dB (sample 34)
     - met
   * - supply_current
     - seven corners, largest of codes 0, 8 and 15
     - at most 60 µA
     - 32.84 µA (ff_cold)
     - met
   * - supply_current_mismatch
     - 40 tt samples, largest of codes 0, 8 and 15
     - at most 60 µA
     - 28.58 µA (sample 30)
     - met
   * - shutdown_current
     - each process corner at 27 °C, larger of codes 0 and 15
     - at most 1 µA
     - 39.8 pA (ff_cold, ff_hot)
     - met
   * - startup_time
     - seven corners, longest of codes 0, 8 and 15
     - at most 100 µs
     - 7.292 µs (ss_cold)
     - met
   * - startup_time_mismatch
     - 40 tt samples, longest of codes 0, 8 and 15
     - at most 100 µs
     - 6.661 µs (sample 9), see note 1
     - met
   * - cmrr_stretch (stretch)
     - 40 samples at each of the seven corners
     - at least 80 dB
     - 70.34 dB (ss_cold, sample 6)
     - missed, 122 of 280 samples under 80 dB
   * - noise (stretch)
     - seven corners
     - at most 100 nV/√Hz
     - 226.6 nV/√Hz (ss_hot), see note 2
     - missed at all seven corners
   * - thd (stretch)
     - seven corners
     - at most 1%
     - 0.04235% (ss_cold)
     - met
   * - area (stretch)
     - the drawn cell
     - at most 50,000 µm²
     - 44,945 µm²
     - met
   * - bandwidth_codes (own stretch)
     - seven corners, least of the 16 codes
     - at least 500 kHz
     - 870.5 kHz (ss_hot)
     - met
   * - psrr (own stretch)
     - 40 tt samples
     - at least 40 dB
     - 44.05 dB (sample 6)
     - met
   * - ib (own stretch)
     - seven corners without mismatch, the larger of the two inputs at mid code
     - at most 20 nA
     - 17.50 nA (ff_hot)
     - met

Note 1. In the startup bench of that run the powered-down operating point
of tt samples 18, 32, 34, 37 and 40 converged only through ngspice's
transient fallback, which signoff notes. The start-up times of those
samples (5.28 µs to 6.21 µs) therefore start from the state where the
fallback ended. The worst sample and every corner converged without it, and
so did every corner of the shutdown bench. Both benches give every node 1e15 Ω to ground, which
adds a few picoamperes to each shutdown figure.

Note 2. The noise row is missed at every corner, from 163.9 nV/√Hz (ff_cold)
to 226.6 nV/√Hz (ss_hot), because of the flicker noise of the conveyors'
loop devices and Z mirrors. Larger loop and mirror devices that meet it on
the schematic are described in Potwell CCIA noise and distortion, Section 4.
The THD reads 0.02435% (ff_hot) to 0.04235% (ss_cold) for 10 mVpp of
differential input at 1 kHz.

5.2 Gain and bandwidth per code
-------------------------------

The table gives the ac_codes bench at tt, with the gain at 1 kHz and the
-3 dB bandwidth of the differential output at every code, from the CI run on
commit ed70c88 (``make signoff``).

.. list-table::
   :header-rows: 1

   * - code
     - gain (dB)
     - bandwidth (kHz)
   * - 0
     - 4.24
     - 1190
   * - 1
     - 9.64
     - 1267
   * - 2
     - 12.64
     - 1293
   * - 3
     - 14.67
     - 1307
   * - 4
     - 16.20
     - 1316
   * - 5
     - 17.41
     - 1324
   * - 6
     - 18.40
     - 1330
   * - 7
     - 19.25
     - 1335
   * - 8
     - 19.98
     - 1340
   * - 9
     - 20.62
     - 1345
   * - 10
     - 21.19
     - 1349
   * - 11
     - 21.70
     - 1353
   * - 12
     - 22.17
     - 1356
   * - 13
     - 22.59
     - 1360
   * - 14
     - 22.98
     - 1363
   * - 15
     - 23.35
     - 1366

The output pole is set by RA and the load, so the bandwidth moves by 15%
alone over the codes while the gain moves by 19 dB. Over the seven corners
the least bandwidth of the 16 codes is 870.5 kHz (ss_hot) and lies at code 0.

5.3 Input bias current
----------------------

The input bias current is the difference between each conveyor's ISS source
and sink. The table gives the larger of the two input currents at mid code
with the inputs at REF, without mismatch (ib_na of the supply bench), from
the CI run on commit ed70c88 (``make signoff``). The last column gives ``make
signoff`` on commit 1a67301, before the cascode MNC was added to the bias
generator's distribution. MNC holds the drain of the ISS sources' copy near
the level of the sinks' drains, which removes most of the difference between
the sources and the sinks. Mismatch between each conveyor's ISS source and
sink adds a bias current of its own, which differs between the two inputs
and can be several times larger than the figures of the table.

.. list-table::
   :header-rows: 1

   * - corner
     - input bias current (nA)
     - before the cascode, commit 1a67301 (nA)
   * - tt
     - 8.6
     - 95.1
   * - ss_hot
     - 5.4
     - 66.5
   * - ss_cold
     - 5.1
     - 114.5
   * - ff_hot
     - 17.5
     - 84.6
   * - ff_cold
     - 16.7
     - 146.9
   * - sf
     - 11.3
     - 85.4
   * - fs
     - 5.0
     - 106.8

5.4 Supply rejection and output offset
--------------------------------------

The psrr bench drives 1 V AC on VDD alone at 1 kHz and mid code and reads
the differential gain over the supply's gain to the differential output. It
also prints the differential output offset at rest (vos_mv). Without
mismatch both figures are solver residue, so they are given over the 40 tt
samples. The table gives them from the CI run on commit ed70c88 (``make
signoff``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - worst
     - range
   * - PSRR at 1 kHz
     - 44.05 dB (sample 6)
     - 44.05 dB to 87.68 dB
   * - differential output offset
     - +47.7 mV (sample 6)
     - -32.0 mV to +47.7 mV

The standard deviation of the output offset over the 40 samples is 20.2 mV,
about 2.0 mV referred to the input at the mid-code gain. The sample with the
largest offset has the worst PSRR, because the supply moves ISS through the
reference and the offset scales with ISS.

6. Application notes
====================

6.1 REF drive
-------------

REF must be driven by a low-impedance source at 1.65 V. The triode pair
returns both output currents into REF, and the bias reference draws its
current from it, so REF carries part of the supply current and counts in
the supply current row. An impedance at REF moves REF with the current that
it carries, and with it the bias and the output common mode.

6.2 Input bias return
---------------------

Without mismatch each input draws 5.0 nA to 17.5 nA over the corners, and
mismatch adds a bias current of its own, which differs between the two
inputs and can be several times larger (Section 5.3). Both inputs therefore
need a DC path to REF through the source. An input left floating, or coupled
through a capacitor alone, drifts until a conveyor leaves its operating
range.

The bias current flows through the source impedance. Without mismatch,
1 MΩ electrodes shift the input common mode by about 8.6 mV at tt and
17.5 mV at ff_hot, and a 100 kΩ difference between the two electrodes gives
about 0.86 mV of differential offset at tt. With mismatch the two inputs draw
different currents, so equal electrodes also give a differential offset,
which an offset budget must allow for.

The figures of Section 5 hold for ideal input sources. Each input's
resistance is finite, because it is set by the output resistance of the
conveyor's ISS source and sink, whose currents meet at Y. Electrodes of 1 MΩ
therefore form a divider with it. The source impedance lowers the gain and
the bandwidth, and a difference between the two electrodes lowers the CMRR.
No row of Section 5 is judged with a source impedance, so a front end with
electrodes of this size must allow for the divider in its gain, bandwidth
and CMRR.

6.3 Electrode offset
--------------------

The gain is DC-coupled, so an electrode offset must be removed ahead of the
block (AC coupling with a bias return, or a servo loop). At mid code the
gain is about 20 dB (10 V/V), and each output moves by half the differential
output from REF. An output can move at most 1.65 V down to VSS, and at VDD =
3.0 V at most 1.35 V up to VDD. The hand bound on the differential input is
therefore 2 × 1.35 V / 10 = 0.27 V at 3.0 V and 0.33 V at 3.3 V, before an
output meets a rail. At code 15 (15 V/V) it falls to 0.18 V at 3.0 V. The
triode pair leaves its linear range well before that: a review run on the
schematic held the gain within 1 dB only for ±41 mV of differential input
(Potwell CCIA architecture, Section 4.6), which is the useful input range.

6.4 Gain trim with VC
---------------------

Lowering VC lowers the overdrive of the triode pair, which raises RA, so the
gain rises and the bandwidth falls in the same proportion. The fitted model
gives RA = 1/(β (VC - VREF - Vth)) with β = 13.3 µA/V² and Vth = 1.005 V at
tt, so VC at VDD leaves an overdrive of 0.645 V. The bandwidth row allows RA
to rise by 1340 kHz / 500 kHz = 2.7 at tt, which is about 8.6 dB of trim at
VC of about 2.89 V. At ss_hot the mid-code bandwidth is 983.0 kHz, which
leaves a factor of 2.0 (5.9 dB). These are hand numbers from the model's
fitted parameters. A sweep of VC on the extracted amplifier is given in
Potwell CCIA amplifier, Section 9.

7. Views
========

The table lists the views delivered with the cell and the check that judges
each.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - view
     - files
     - check
   * - symbol
     - symbols/ccia.sym, with the testbench symbols/ccia_tb.sch
     - tests/test_symbol.py netlists the testbench with xschem in batch mode, holds the symbol's pins to the subcircuit's port order, and runs one operating point at tt with the kit's models
   * - LEF
     - lef/ccia.lef, written from the layout by potwell/views/lef.py (``make lef``)
     - held to the build by a rebuilt entry and judged by signoff's lef check, which the CI run on commit ed70c88 passes with 13 pins and a size of 153.89 µm by 292.06 µm
   * - model
     - models/ccia.va (Verilog-A, compiled by OpenVAF with ``make model``)
     - ``make model-check`` runs the ac_codes, ac, supply and cmrr benches on the model at tt and holds it to the extracted amplifier: gain per code within 0.3 dB, mid-code bandwidth within 10%, supply current within 5%, CMRR at seed 1 within 3 dB
   * - datasheet
     - this document
     - renders without a warning under docutils in ``make test``

The model holds tt alone. It has one output pole, so its bandwidth is the
same at every code. Its CMRR is set by the parameters k1 and k2, which are
fitted to one mismatch seed, so it gives the common-mode path but not the
spread of the samples.

``make datasheet`` renders this document to build/datasheet/datasheet.html
from a run of ``make signoff`` and adds its plots in a section of their own:
the gain and bandwidth per code at tt, the gain against frequency per code
drawn as single-pole curves from those figures, and the histogram of the 280
CMRR samples. The plots are drawn from whatever run the folder holds and
are not committed.
