..
   ----------------------------------------------------------------------------
   records.rst          results of recorded runs outside sign-off
   ----------------------------------------------------------------------------

=================
betsinc records
=================

These runs are make targets or plain ngspice runs outside the sign-off
configuration. Every figure is from the schematic (no block is drawn yet),
with the kit's combined models, one thread, no mismatch. Their ss and ff runs
take the kit's ss and ff sections, whose resistors and capacitors are
nominal, while the sign-off corners ss_cold and ff_hot move those too.

1  Clocked bias-loop gain (``make dr7``)
=========================================

The whole macro runs with its sequencer in d_cosim and no RF. A 2 mV step on
the RF source at 1.6 us moves the transconductor gate, and CH is averaged
over one frame before the step and one frame 0.5 us after it. The static
bench ``loop`` then takes the kit resistor that gives the same gain.

The table lists the two runs made at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Gate step (mV)
     - CH step (mV)
     - Clocked gain
     - Static gain after matching
   * - LO driver with 27 ps overlap
     - 1.237
     - -40.3
     - 32.6 (30.3 dB)
     - 30.3 dB, resistor l = 0.95 um
   * - LO driver with a 16 to 34 ps gap (now)
     - 1.231
     - -46.6
     - 37.9 (31.6 dB)
     - 31.6 dB, resistor l = 1.35 um

The clocked gain of the last run is gm/2 into about 4 kohm. The switched
loads alone (rotation 17.7 kohm, IOUT dumping 28 kohm, the output resistance
during LO high) would allow about twice that. The remaining load is not yet
explained, and it limits the conversion gain.

The same run at the other corners (``make dr7 CORNER=ss_cold`` and
``CORNER=ff_hot``) is compared below with the loop bench's static gain at
the sign-off corners, with the resistor of l = 2.8 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate step (mV)
     - CH step (mV)
     - Clocked gain
     - Static gain (loop bench)
   * - tt
     - 1.667
     - -45.2
     - 27.1 (28.7 dB)
     - 28.7 dB
   * - ss_cold
     - 1.690
     - -51.9
     - 30.7 (29.7 dB)
     - 30.7 dB
   * - ff_hot
     - 1.623
     - -35.1
     - 21.7 (26.7 dB)
     - 26.3 dB

The static decks stay within 1.0 dB of the clocked gain at every corner.

2  Transconductor noise and bias (plain ngspice)
================================================

A .noise run of ``ta`` with ``lodrv`` as in the loop bench (LO held high, CH
loaded as there, sparse solver) refers the noise at CH to the 50 ohm source.
The equivalent noise resistance, less the source, is given below at tt.

.. list-table::
   :header-rows: 1

   * - Frequency
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
     - 400 MHz
   * - Rn (ohm)
     - 3050
     - 1590
     - 495
     - 193
     - 189

Flicker noise dominates the IF band, so a noise estimate that takes Rn near
434 MHz reads low. The gate bias chain, swept by 20 mV around CH, measures
2.6 Gohm at tt, 6.8 Gohm at ss_cold and 0.5 Gohm at ff_hot.

3  Block benches (``make blocks``)
==================================

Each block bench runs at tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98
V, 85 C). Overlap is the time both LO switches stay above their threshold;
a negative value is a gap.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - lodrv overlap, worst and best edge (ps)
     - -16 / -34
     - -83 / -93
     - 11 / -19
   * - lodrv switch resistance at 0.85 V (ohm)
     - 50
     - 716
     - 32
   * - lodrv IOUT capacitance (fF)
     - 81
     - 86
     - 75
   * - lodrv power (mW)
     - 0.42
     - 0.32
     - 0.60
   * - swdrv ROT delay (ps)
     - 136
     - 184
     - 112
   * - swdrv readout delay (ps)
     - 162
     - 222
     - 132
   * - sf gain over 0.55 to 0.85 V
     - 0.883
     - 0.878
     - 0.892
   * - sf settling of 0.15 V to 0.1 % (ns)
     - 7.1
     - 6.4
     - 7.7
   * - sf power (mW)
     - 0.24
     - 0.19
     - 0.28

The lodrv switch resistance at ss_cold shows that the top of the VCM +/- 0.15
V window has no overdrive there; the item stands in the pending list.
