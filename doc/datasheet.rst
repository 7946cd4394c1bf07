..
   ----------------------------------------------------------------------------
   datasheet.rst        betsinc sampling mixer macro datasheet
   ----------------------------------------------------------------------------

==============================================================
betsinc: 433.92 MHz charge-domain sampling mixer, SKY130
==============================================================

1  Description
==============

betsinc is a hard macro for the receive path of a 433.92 MHz ISM
sensor-network radio. It converts the RF voltage at its input pin into a
stream of IF samples at 6.78 MS/s. An inverter transconductor (ta) turns the
RF voltage into a current, which reaches the switches through the 5 pF
series capacitor Cs. While LO is high the sampling switch steers that current
onto the 6 pF history capacitor Ch and one 1 pF rotating capacitor Cr, and
while LO is low the dump switch steers it into VCM. Cs keeps the
transconductor's own IF-band and DC current off Ch, so its flicker noise and
the notch tone's rectified current stay inside ta. A 2 kohm shunt to a replica
at the inverter's trip point holds ta's output (TAO) low at the IF, and ta
biases its gate from TAO through a MOS chain of gigaohms, which FAST shorts
after reset. Each rotating
capacitor integrates for eight LO cycles and is then replaced by the next.

Two banks of eight rotating capacitors work in ping-pong. While one bank
integrates, the other is read out as a whole onto the 4 pF buffer capacitor
Cb and then precharged to VPRE. A source follower (sf) drives OUT, which holds
one sample per 147.5 ns frame.

The filter follows from capacitor ratios and clock counts. Integration over
the LO-high half gives a sinc, eight LO cycles on one Cr give a moving average
with nulls at LO + k x 54.24 MHz, and the read-out of eight capacitors gives a
second moving average with nulls at LO + k x 6.78 MHz. Charge sharing adds the
pole a = Ch/(Ch + Cr) at 54.24 MS/s and the pole b = Cb/(Cb + 8 Cr) at
6.78 MS/s. Each Cr carries a 3-bit trim of 10 fF units, set in production to
null the first FIR notch at LO + 6.78 MHz.

The block diagram below shows the signal path and the clocking.

.. code-block:: text

   RFIN --Cc 2 pF--+--[ta: inverter, gm]--+--TAO--Cs 5 pF--IOUT--+--[sample, LOP]-- CH (Ch 6 pF)
                   |                      |                      |
                   +--- bias chain, FAST -+                      +--[dump, LON]-- VCM
                                          |
                            2 kohm to trip replica

   CH --ROTA[k]--[bank A: 8 x Cr + trim, PRE to VPRE]--RDA--+-- CB (Cb 4 pF) --[sf]--> OUT
   CH --ROTB[k]--[bank B: 8 x Cr + trim, PRE to VPRE]--RDB--+

   ta replicas --> VCM (dump only), VPRE (precharge, no signal)
   LO   --[lodrv]--> LOP, LON
   CLK8, RSTN --[sequencer]--> ROTA ROTB RDA RDB PREA PREB FAST --[swdrv]--> switch gates
   TRIM[47:0] --> trim switches, code 4 when untrimmed

The blocks and their cells are listed in the table below.

============  ==================================================================
cell          function
============  ==================================================================
ta            cascoded inverter transconductor, series capacitor Cs, IF shunt
              to a trip replica, gate self-bias, VCM and VPRE replicas
lodrv         tapered inverter chains to LOP and LON, sampling and dump switches
swdrv         one buffer for each of the 21 switch phases
bank          eight rotating capacitors with their trim units and the ROT, RD
              and PRE switches; drawn once and used for both banks
sf            source follower into 2 pF
sequencer     rotation, read-out and precharge phases from CLK8 (SystemVerilog)
betsinc       top level with Cc, Ch, Cb and the decoupling capacitors
============  ==================================================================

2  Pins
=======

The macro's pins are given in the table below.

============  =========  =======================================================
pin           direction  function
============  =========  =======================================================
RFIN          input      RF from a 50 ohm source, AC-coupled by Cc
LO            input      433.92 MHz CMOS clock, 50 % duty
CLK8          input      LO/8, rising with an LO rising edge
RSTN          input      sequencer reset, active low, asynchronous
TRIM[47:0]    input      static trim word, code 4 when untrimmed
OUT           output     buffered IF samples into 2 pF
VDDA, VDDD    supply     analog and digital supply
VSS           supply     common ground
============  =========  =======================================================

Bits TRIM[3k+2:3k] hold the code of bank A capacitor k, and
TRIM[24+3k+2:24+3k] the code of bank B capacitor k. Bits 0, 1 and 2 switch
MIM units of 10, 20 and 40 fF. With their switch and wiring they add 12.7,
24.7 and 46.6 fF at tt on the extracted bank, by .ac in the bank's sign-off
bench bankcap (design notes, section 7.3).

3  Operating conditions
=======================

The macro is specified over the conditions below. The sign-off corners are
tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff devices, 1.98 V, 85 C, resistors and
capacitors low).

==========================  ===========  ============  ===========
parameter                   min          typical       max
==========================  ===========  ============  ===========
VDDA, VDDD (equal)          1.62 V       1.8 V         1.98 V
temperature                 -40 C        27 C          85 C
LO frequency                             433.92 MHz
LO duty cycle                            50 %
RF source impedance                      50 ohm
RF level at the pin (peak)               2 mV
CH swing about VCM          -0.15 V                    +0.15 V
OUT load                                 2 pF
==========================  ===========  ============  ===========

4  Electrical characteristics
=============================

.. electrical table begins
   Generated by python/betsinc/datasheet_table.py; do not edit by hand.

The table below gives every row of the specification from .ci/run on a clean
clone of commit d76139d. Typical is the figure at tt, worst the one nearest to
its limit over the row's corners and samples, and the unit is the limit's.

=======================  =================  ================  ======  ===============  ========================================================
parameter                limit              typical           worst   at               source
=======================  =================  ================  ======  ===============  ========================================================
function_typical         >= 30 dB           61.31             61.31   tt               schematic blocks, extracted bank
function                 >= 30 dB           61.31             57.97   ss_cold          schematic blocks, extracted bank
gain                     >= 12 dB           18.95             17.38   ff_hot           schematic blocks, extracted bank
rejection_a              <= -50 dB          -55.52 to -54.49  -49.29  ff_hot sample 2  schematic blocks, extracted bank, mismatch
rejection_b              <= -50 dB          -54.91 to -54.05  -48.91  ff_hot sample 2  schematic blocks, extracted bank, mismatch
rejection_a_before_trim  reported           -55.67 to -54.49  -54.49  tt sample 1      schematic blocks, extracted bank, mismatch
rejection_b_before_trim  reported           -54.83 to -54.05  -54.05  tt sample 1      schematic blocks, extracted bank, mismatch
rejection_a_stretch      stretch <= -58 dB  -55.52 to -54.49  -49.29  ff_hot sample 2  schematic blocks, extracted bank, mismatch
rejection_b_stretch      stretch <= -58 dB  -54.91 to -54.05  -48.91  ff_hot sample 2  schematic blocks, extracted bank, mismatch
bandwidth                >= 0.75 MHz        1.229             1.166   ss_cold          model, block parameters from schematic runs
noise_figure             <= 14 dB           9.646 to 12.94    13.87   ss_cold temp=85  model, block parameters from schematic runs
noise_figure_stretch     stretch <= 10 dB   11.45             12.75   ff_hot           model, block parameters from schematic runs
power                    <= 5 mW            4.72              4.72    tt               schematic blocks, extracted bank, sequencer as kit cells
model_agreement          <= 1 dB            0.4136            0.5467  ff_hot           model against schematic blocks, extracted bank
bias_loop_stability      >= 45 deg          92.88             92.32   ss_cold          schematic
startup                  <= 200 us          9.905             30      ss_cold          schematic
logic_bench              <= 0               0                 0       tt               RTL in Icarus
logic_reset              <= 0               0                 0       tt               RTL in Icarus
flow_routed              <= 0               0                 0       tt               routed sequencer, kit Liberty
setup_slack_slow         >= 0 ns            2.289             2.289   tt               routed sequencer, kit Liberty
hold_slack_slow          >= 0 ns            0.6482            0.6482  tt               routed sequencer, kit Liberty
setup_slack_fast         >= 0 ns            2.277             2.277   tt               routed sequencer, kit Liberty
hold_slack_fast          >= 0 ns            0.1559            0.1559  tt               routed sequencer, kit Liberty
=======================  =================  ================  ======  ===============  ========================================================

.. electrical table ends

The rejection rows read the notch tone at its worst start phase against the
frames, since a tester's tone has no fixed phase to them. Records with the
tone at 0, 90 and 180 degrees and without it give the alias z and the DC Q
that the tone leaves whatever its phase, and the row is (|z| + sqrt(2) |Q|) / A1,
which no pair of runs 90 degrees apart exceeds. A1 is the 1 MHz reference
at OUT, where the conversion gain is taken, and each bank's residue is
unmixed from Cb's memory. Q grows as the square of the notch tone's level
and no trim code removes it. At ff_hot Q takes the rejection rows past
-50 dB at some start phases of the tone, so the rows are missed there.

The startup row is the time from the start of a 10 us supply ramp, with FAST
released at 30 us, after which TAO, VCM and VPRE stay within 5 mV of their
operating points with FAST low.

5  Typical curves
=================

The curves below are written by ``make datasheet`` from the sign-off run
that section 4 names, with the generators in python/betsinc/. Figure 1 shows
the model's conversion gain against the IF offset at each corner and
temperature of the model bench, with the transistor chain's gain at 1 MHz
at each corner.

.. figure:: if_response.png

   Figure 1. IF response, model with each corner's block parameters, and the
   chain on transistors (schematic blocks, extracted bank).

Figure 2 gives each bank's first-notch rejection before and after trim for
every corner and mismatch sample of the trim bench.

.. figure:: rejection.png

   Figure 2. Rejection at LO + 6.78 MHz at the notch tone's worst start
   phase, relative to A1 at OUT, records on transistors with the extracted
   bank and mismatch; the solid line is the -50 dB limit, which ff_hot
   misses.

Figure 3 shows OUT at tt with both banks' samples and the fitted 1 MHz sine,
from the chain bench of the same run.

.. figure:: chain_tt.png

   Figure 3. OUT of the chain at tt, schematic blocks and extracted bank.

Figure 4 shows the drawn bank (``make bank-picture``).

.. figure:: bank_layout.png

   Figure 4. Bank layout, 32 unit MIMs of the eight capacitors in a
   common-centroid array with a dummy ring.

6  Timing
=========

One frame lasts eight CLK8 slots (64 LO cycles, 147.5 ns), and the banks
swap roles every frame. The sequencer registers its outputs on the CLK8
rising edge, so each phase opens one CLK8 period after the slot count that
decodes it. RD, PRE and FAST reach their switches through buffers alone. The
rotation phases are retimed in swdrv on the first LO fall while CLK8 is
low, half a slot and half an LO cycle after the CLK8 edge, so each capacitor
joins and leaves CH in LO low, when no current reaches CH, and the
sequencer's own delay moves no rotation edge. A slot's rotation therefore
starts about 10.4 ns after its CLK8 edge and its readout and precharge
about 8 ns before that. The table below gives one frame.

======  ==================  ==============================================
slot    integrating bank    other bank
======  ==================  ==============================================
0       capacitor 0 on CH   all switches open
1 to 3  capacitors 1 to 3   RD closed, eight capacitors share with Cb (55 ns)
4       capacitor 4         all switches open
5, 6    capacitors 5, 6     PRE closed, eight capacitors return to VPRE (37 ns)
7       capacitor 7         all switches open
======  ==================  ==============================================

RSTN is retimed by two flip-flops, so slot 0 of the first frame opens at the
third CLK8 rising edge after RSTN rises, with bank A integrating. In reset
every ROT, RD and PRE switch is closed, so CH, the sixteen capacitors and Cb
sit at VPRE when slot 0 opens; hold RSTN low for 150 ns or more after the
supplies and VPRE have settled (the benches hold it 170 ns; records,
section 19.9). FAST is held high until frame 3 opens and shorts the
transconductor's bias chain, so the bias settles quickly. OUT holds each
bank's sample from the end of its read-out to the next read-out and is
sampled in slot 7. Cb keeps b of the previous sample, so each bank's own
value is recovered as
x_A = (y_A - b y_B) / (1 - b).

The rotation edges measured on the schematic (records, section 17, ``make
dr11``) are given in the table below as the least margins over arrivals of
the sequencer's outputs from 0.1 to 2.0 ns after CLK8.

==============================================  ======  =======  ======
edge timing                                     tt      ss_cold  ff_hot
==============================================  ======  =======  ======
gate falls after the LOP fall (ps)              267     406      197
gate rises before the LOP rise (ps)             743     489      845
next gate rises after one falls (ps)            127     250      82
skew among the 16 rising or falling edges (ps)  8       15       5
==============================================  ======  =======  ======

Timing the routed sequencer (``make flow``) puts its outputs 2.08 ns after
CLK8 at the kit's slow Liberty view and 0.69 ns at the fast one, within the
10.17 ns that the retiming allows.

7  Trim procedure
=================

7.1  Method
-----------

The production tester measures, for each bank, the seven notch responses at
LO + k x 6.78 MHz (k = 1 to 7) relative to the DC response, and the
first-notch response with one named capacitor stepped up by one code. The
procedure (``python/betsinc/trim.py``) estimates the eight errors e_k of each
bank from the seven notches by Gauss-Newton on the model core's notch
responses, checks the step against the model, and chooses the codes that
minimise the first-notch residue of both banks. The tester command of
section 7.4 prints the result as the 48-bit trim word, with bank A's codes in
TRIM[23:0] (capacitor k in bits 3k+2 to 3k) and bank B's in TRIM[47:24].

An error common to a slot's two capacitors (A k and B k) leaves every notch
null when there is no leakage, because the charge on CH then repeats every
frame. Without leakage bank B's notch responses are the negative of bank A's.
A slot's error is therefore corrected on either of its two capacitors: the
larger one is trimmed down, and the smaller raised only when the larger runs
out of range. Leakage (h < 1) makes the common part observable, and the
search then takes the moved capacitor's own effect.

The search tries eight values of each slot's code difference around the
real-valued optimum, all 8^8 combinations, against the linear prediction with
the estimated code unit. The other six notches enter at a hundredth of the
first notch's weight, and each code step is traded against a residue of
-120 dB, which keeps the capacitors matched where many code sets null the
first notch.

The procedure has been run only on data that the model core makes from .ac
capacitances. The convention of data measured on the chip is not defined yet,
and the step check refused the chip's own step (records, section 14).

7.2  Step check
---------------

The measured change of the first notch caused by the step is divided by the
change that the model predicts for one nominal code unit (10 fF over the
present capacitance scale, 1.04 pF unless given). The data are refused unless
this ratio lies within 30 degrees of the real axis and its magnitude lies
between 1/1.5 and 1.5. The stepped capacitor's own change must lie at least
30 degrees from the real axis, otherwise conjugated data would pass.
Capacitor 2 is stepped, which sits near 53 degrees with nominal capacitors.
The real part of the ratio gives the bank's code unit. The tester command
takes the three bits as 1, 2 and 4 code units, while on the extracted bank
they add 12.7, 24.7 and 46.6 fF (section 2). Section 7.5 lists the data that
the step check and the other checks refuse.

7.3  Tester file
----------------

The tester file is plain text with one record a line and fields separated by
blanks. Blank lines and lines starting with # are ignored. Its records are
given in the table below.

========================  ====================================================
line                      content
========================  ====================================================
``betsinc trim data``     title, the first line
``bank A``                starts a bank, A or B, each exactly once
``codes c0 .. c7``        present codes of capacitors 0 to 7, integers 0 to 7
``notch k re im``         response at LO + k x 6.78 MHz over DC, k = 1 to 7
``step n re im``          first-notch response with capacitor n one code up
``end``                   last line, after both banks
========================  ====================================================

Every bank holds one codes line, seven notch lines and one step line. The
file is UTF-8 text without a byte-order mark, and line ends may be LF or
CR LF.

7.4  Tester command
-------------------

The procedure runs on one tester file as
``PYTHONPATH=python python3 -m betsinc.trim [options] FILE``. The leakage and
the capacitances that the model needs are not part of the tester file, so
they are given as the options in the table below.

===============  ==========  ======================================================
option           default     meaning
===============  ==========  ======================================================
``--h H``        1.0         leakage h, the fraction of CH's charge kept over one
                             LO cycle, 0 < h <= 1
``--scale F``    1.04e-12    present capacitance of a rotating capacitor, in F
``--ch F``       6e-12       history capacitance CH, in F
===============  ==========  ======================================================

The leakage h must be the die's own at its test conditions. In the test
suite's runs of the command on model data, data made at h = 0.95 are refused
at the default h = 1 and accepted with ``--h 0.95``, and data without leakage
are refused with ``--h 0.95``. A smaller error of h between two leakages is
not refused (the same h = 0.95 data pass at h = 0.96) and gives a poorer
trim. When the data are accepted, the command
prints the lines below on standard output, one ``name = value`` pair a line,
in this order.

====================  ==========================================================
line                  value
====================  ==========================================================
``h``                 leakage used
``scale``             capacitance scale used, in F
``ch``                history capacitance used, in F
``trim_word``         TRIM[47:0] in hexadecimal, 12 digits (``0x924924924924``
                      untrimmed)
``codes_a``           bank A's codes, capacitors 0 to 7, comma-separated
``codes_b``           bank B's codes, likewise
``unit_a``            bank A's code unit from the step check, in F
``residue_a_before``  bank A's measured first-notch residue, in dB
``residue_a_after``   bank A's first-notch residue predicted at the new codes,
                      in dB
``unit_b``            bank B's code unit, in F
``residue_b_before``  bank B's measured first-notch residue, in dB
``residue_b_after``   bank B's predicted first-notch residue, in dB
``certified``         ``yes`` when no code set outside the search window can
                      cost less, otherwise ``no``
====================  ==========================================================

When the whole model does not prefer the searched codes to the present ones,
the present codes are printed and the after residues equal the before ones.
The exit status is given in the table below. A refusal prints nothing on
standard output and one line starting with ``trim refused:`` on standard
error, which gives the reason.

======  ======================================================================
status  meaning
======  ======================================================================
0       data accepted, trim printed
1       data refused, or the file is missing, empty or unreadable
2       usage error (a missing file name, an unknown option or a value out of
        range)
======  ======================================================================

7.5  Refused data
-----------------

The step check refuses conjugated data and data rotated by any number of
slots from one to seven, because one slot turns the first-notch change by
45 degrees against the 30 degrees allowed. It also refuses a file whose step
lines alone, or whose notch lines alone, are exchanged between the two
banks. The one-die fit refuses two banks whose notches no single die can
produce, such as banks measured on two dies. Data with leakage read at h = 1
are refused by the one or the other (section 7.4). The reader refuses a
garbled, incomplete or truncated file, an empty one and one that starts with
a byte-order mark, whose message names the mark.

A file whose two whole bank blocks are exchanged is the data of a real die
with its banks' errors exchanged. No check on the data can refuse it, and the
procedure returns the right codes under the wrong labels, which can leave the
die worse than untrimmed. The bank labels are therefore the tester's to keep.

8  Noise estimate
=================

The noise figure is an estimate, not a simulation of the sampled output.
The model bench runs .noise of ta with its series capacitor at 433.92 MHz
and at 1 MHz, folds the input noise resistance over the bands that the
single-ended sampler folds (pi^2/2 in all), weighs the baseband band with
the transfer T of ta's IF current to CH, and adds the model's sampled kT/C
noise referred to the pin, both through the front end's commutation share.
It also counts the replicas' own noise. VCM's 1 MHz noise enters through
its measured clocked transfer to CH, and VPRE's through its measured
transfer by the precharge, weighted by its node's aliases up to 1 GHz. Their
measured cross spectrum at 1 MHz is included, and all three are referred
to the pin through CH's gain. The table below gives the estimate at each
corner and temperature from ``signoff sim signoff/betsinc.toml model`` at
tt, ss_cold and ff_hot (schematic blocks, extracted bank, records section
18). The RF, baseband and kT/C parts are from the cells of commit 72886d6
(records section 16.1), which the replica terms leave unchanged; section 4
gives the same rows from the sign-off run.

==========  ===========  ===========  ========  ========  ======  ========
corner      temperature  NF estimate  RF bands  baseband  kT/C    replicas
==========  ===========  ===========  ========  ========  ======  ========
tt          -40 C        9.65 dB      7.48      0.09      1.52    0.11
tt          27 C         11.45 dB     10.60     0.14      2.95    0.25
tt          85 C         12.94 dB     14.01     0.17      4.99    0.48
ss_cold     -40 C        11.25 dB     9.99      0.28      2.76    0.31
ss_cold     85 C         13.87 dB     17.22     0.41      5.92    0.78
ff_hot      -40 C        9.23 dB      6.64      0.04      1.60    0.09
ff_hot      85 C         12.75 dB     12.33     0.08      5.87    0.44
==========  ===========  ===========  ========  ========  ======  ========

The last four columns are the parts of the noise factor. The estimate is
within the 14 dB limit at every corner and temperature, closest at ss,
1.62 V and 85 C (0.13 dB from it), where ta's gm is 9.9 mS against the
12 mS of its budget and VCM's noise is the largest replica term.
