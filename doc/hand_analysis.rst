===============================
Potwell CCIA loop hand analysis
===============================

This document summarises the hand analysis of the conveyor loop, the sizes it
gives and how far its forms stand from ngspice. The figures come from two runs
on the sources of this revision: ``make sweeps`` (build/sweeps/report.md) and
``make analysis`` (build/analysis/report.md). Both reports are generated, and
both are made again from source by their targets.

1. Device table
===============

potwell/analysis/fit.py fits sg13_hv_nmos and sg13_hv_pmos at every corner of
the specification from DC sweeps of the kit's models (one 10/1 µm device,
saturation at VSB = 0 V to 1.65 V, and an nmos triode sweep at VDS = 50 mV with
the source at 1.65 V). It writes potwell/analysis/devices.toml, which is
committed and says that it is generated. ``make fit`` fits the table again and
compares it with the committed one.

The table holds µCox, Vth0, the body factor (gamma, phi), the slope factor n at
VSB = 0 V and at 1.65 V, and a triode µCox and Vth of its own for RA.

2. Forms
========

potwell/analysis/equations.py holds the reference paper's equations (2), (3),
(7), (10), (17) and (18) as given in *Voltage- and current-controlled high
CMRR instrumentation amplifier using CMOS current conveyors*, Sections 2 and 3,
and the single-supply forms used for sizing. The table lists the sizing forms.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - sizing form
   * - Rx
     - 1/(gms2 + gms6) with gms = (ID/VT) 2/(1 + sqrt(1 + 4 IC)), IC = ID/Is and Is = 2 n µCox (W/L) VT², taken at ID = ISS
   * - RA
     - 1/(µCox (W/L)(VC - VREF - Vth(VSB = VREF))), with the triode fit's µCox and Vth
   * - gain
     - RA/Rx, the differential gain of the two Z outputs into the triode pair
   * - node A, node B
     - VREF ± VGS of M1 and M5 from the inverted EKV form at VSB = VREF
   * - VDSsat
     - VT (2 sqrt(IC + 1/4) + 3), all-region

3. Loop sizing
==============

potwell/analysis/loop_sizing.py derives the loop and its ISS source and sink
from the gain_mid and bandwidth_mid rows and the device table, and writes them
into the sizing file between the lines ``# begin loop_sizing`` and
``# end loop_sizing``. ``make loop-sizing`` fails when the sizing file does not
hold the derived sizes. The derivation takes these steps:

1. RA is the plan's triode device (0.6/5 µm) at VC = VDD. Its largest value
   over the corners (141.5 kΩ at ss_hot) must keep the 1 pF pole above the
   bandwidth row's 500 kHz, which bounds it at 318.3 kΩ.
2. (W/L)6 follows (W/L)2 at equal inversion, that is (W/L)6 n6 µCox6 =
   (W/L)2 n2 µCox2 at tt.
3. (W/L)2 is solved so that the middle of the hand gain's spread over the seven
   corners sits at 20 dB, the centre of the gain_mid row.
4. Each device is rounded to an even number of 5 µm fingers at L = 1 µm. M1
   equals M2, and M5 equals M6.
5. The ISS source (pmos) and sink (nmos) have L = 4 µm. Each is sized so that
   its VDSsat at mid code is at most half of its least headroom over the
   corners, rounded up to an even number of 5 µm fingers.

The table gives the sizes now in the sizing file.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - device
     - type
     - W/L (µm)
     - fingers
   * - M1, M2
     - nmos
     - 20/1
     - 4
   * - M5, M6
     - pmos
     - 50/1
     - 10
   * - ISS source
     - pmos
     - 10/4
     - 2
   * - ISS sink
     - nmos
     - 30/4
     - 6

The re-sized cccii_loop passed drc, lvs and pex in ``signoff run --only
drc,lvs,pex``. The ISS source and sink are drawn with the whole conveyor, which
is not built yet.

4. Sweeps
=========

The Rx sweep runs the cccii_loop schematic at tt with an ideal ISS from 0.2 µA
(code 0) to 20 µA at 12 log-spaced points. The RA sweep runs one 0.6/5 µm
triode device at tt with VC from 2.8 V to 3.3 V. The sizing forms must agree
with simulation within 30% at every point, and ``make test`` holds them to it.
The table gives the largest error of each form from ``make sweeps``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - sweep
     - sizing form
     - paper's form
   * - Rx against ISS
     - +11.2% at ISS = 20 µA
     - Eq. (3), -72.7% at ISS = 0.2 µA
   * - RA against VC
     - -14.0% at VC = 3.05 V
     - Eq. (7), -91.8% at VC = 2.80 V

The paper's square-law Eq. (3) misses simulation by more than 30% at 7 of the
12 points, from 0.2 µA to 2.47 µA, where M2 and M6 are in weak or moderate
inversion (IC of 0.06 to 0.86). The paper's Eq. (7) misses at every point,
because its VC - 2 Vth belongs to a resistor with both sources at ground, while
the project's triode pair has its source at REF and its body at VSS.

5. Loop at every corner
=======================

``make analysis`` extracts cccii_loop with ``signoff extract`` and runs the loop
bench on the schematic and on the extracted netlist at every corner of the
specification with an ideal ISS of 1.8 µA. The table gives the hand figures
beside the extracted loop's.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - corner
     - hand Rx (kΩ)
     - extracted Rx (kΩ)
     - extracted IX/ISS
     - hand VA (V)
     - extracted VA (V)
     - hand VB (V)
     - extracted VB (V)
     - sink VDSsat (V)
   * - tt
     - 10.21
     - 9.43
     - 1.008
     - 2.616
     - 2.618
     - 0.400
     - 0.401
     - 0.146
   * - ss_hot
     - 11.74
     - 10.96
     - 1.003
     - 2.631
     - 2.633
     - 0.388
     - 0.390
     - 0.169
   * - ss_cold
     - 8.73
     - 8.03
     - 0.982
     - 2.712
     - 2.713
     - 0.266
     - 0.268
     - 0.126
   * - ff_hot
     - 11.54
     - 10.68
     - 1.027
     - 2.517
     - 2.520
     - 0.532
     - 0.533
     - 0.166
   * - ff_cold
     - 8.56
     - 7.77
     - 1.015
     - 2.596
     - 2.599
     - 0.413
     - 0.415
     - 0.123
   * - sf
     - 10.22
     - 9.46
     - 1.001
     - 2.644
     - 2.646
     - 0.436
     - 0.438
     - 0.147
   * - fs
     - 10.20
     - 9.40
     - 1.015
     - 2.586
     - 2.589
     - 0.364
     - 0.365
     - 0.146

The hand Rx stands 7% to 10% above the extracted loop, as in the Rx sweep. The
extracted IX/ISS stays within 2.7% of 1 at every corner (hand value 1.000). The
hand nodes agree with the extracted ones within 3 mV. The sink keeps 0.142 V
above its VDSsat at ss_cold, its worst corner, and the source 0.358 V.

6. Gain with the plan's active resistor
=======================================

With ideal bias, RA of the plan's 0.6/5 µm device at VC = VDD and the extracted
Rx, the simulated gain spreads from 20.14 dB (ff_cold) to 23.25 dB (ss_hot).
It exceeds the 23 dB limit of the gain_mid row at ss_hot (23.25 dB) and
ss_cold (23.05 dB). The hand gain spreads from 18.17 dB to 21.72 dB, because
the hand Rx is about 8% high and the hand RA about 12% low at VC = VDD, so the
hand forms place the gain about 1.8 dB below simulation.

The loop is sized from the hand forms alone. The gain is to be centred when
the active resistor is sized (RA is the free parameter, and a smaller RA also
raises the bandwidth), and the bias reference of the plan narrows the spread
that ideal bias shows here. The gain_mid row stays pending until the amplifier
is built.
