# betsinc

betsinc is a hard macro for the receive path of a 433.92 MHz ISM sensor-network
radio in SKY130. It is a charge-domain sampling mixer: an inverter
transconductor turns the RF voltage into a current, which passes a series
capacitor and which the LO steers onto
a 6 pF history capacitor and one of eight rotating 1 pF capacitors while LO is
high. Two banks of eight capacitors work in ping-pong. While one bank
integrates, each capacitor for eight LO cycles in turn, the other bank is read
out onto a 4 pF buffer capacitor and precharged, and a source follower
delivers one IF sample per 147.5 ns (6.78 MS/s). Capacitor ratios and clock
counts set the filter, with FIR notches at LO + k x 6.78 MHz; each rotating
capacitor carries a 3-bit trim of 10 fF units for the first notch.

## 1 Block diagram

```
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
```

## 2 Results

The figures below come from the sign-off run of `make test` (`signoff run
signoff/betsinc.toml`) in `bash .ci/run` on a clean clone of commit d76139d,
which took 137.8 minutes of test-run wall time and 833.5 core-minutes on 8
cores (betsinc records, section 22.10), and printed SIGNOFF OPEN: the rejection rows are missed at ff_hot and stand
in `signoff/pending`, every other spec item is met, every planted fault is
caught, and `signoff/bank.toml` printed SIGNOFF PASS. In the
chain, power, trim and agree benches ta, lodrv, swdrv and sf are schematics and the bank is its extracted layout (capacitance only,
layout/bank.tcl); signoff's own table labels these runs "on the schematic".
The model bench takes its block parameters from the same netlists, and the
noise figure is an estimate (datasheet, section 8). The corners are tt;
ss_cold at 1.62 V and -40 C; ff_hot at 1.98 V and 85 C, with three
fixed-seed samples for the rejection rows. A row that is missed or not built
stands in `signoff/pending` with its reason. The same table, with the
curves, is in the datasheet (section 4).

<!-- results table begins: written by python/betsinc/datasheet_table.py -->

The table below gives every row of the specification from .ci/run on a clean
clone of commit d76139d. Typical is the figure at tt, worst the one nearest to
its limit over the row's corners and samples, and the unit is the limit's.

| parameter | limit | typical | worst | at | source |
|---|---|---|---|---|---|
| function_typical | >= 30 dB | 61.31 | 61.31 | tt | schematic blocks, extracted bank |
| function | >= 30 dB | 61.31 | 57.97 | ss_cold | schematic blocks, extracted bank |
| gain | >= 12 dB | 18.95 | 17.38 | ff_hot | schematic blocks, extracted bank |
| rejection_a | <= -50 dB | -55.52 to -54.49 | -49.29 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_b | <= -50 dB | -54.91 to -54.05 | -48.91 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_a_before_trim | reported | -55.67 to -54.49 | -54.49 | tt sample 1 | schematic blocks, extracted bank, mismatch |
| rejection_b_before_trim | reported | -54.83 to -54.05 | -54.05 | tt sample 1 | schematic blocks, extracted bank, mismatch |
| rejection_a_stretch | stretch <= -58 dB | -55.52 to -54.49 | -49.29 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_b_stretch | stretch <= -58 dB | -54.91 to -54.05 | -48.91 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| bandwidth | >= 0.75 MHz | 1.229 | 1.166 | ss_cold | model, block parameters from schematic runs |
| noise_figure | <= 14 dB | 9.646 to 12.94 | 13.87 | ss_cold temp=85 | model, block parameters from schematic runs |
| noise_figure_stretch | stretch <= 10 dB | 11.45 | 12.75 | ff_hot | model, block parameters from schematic runs |
| power | <= 5 mW | 4.72 | 4.72 | tt | schematic blocks, extracted bank, sequencer as kit cells |
| model_agreement | <= 1 dB | 0.4136 | 0.5467 | ff_hot | model against schematic blocks, extracted bank |
| bias_loop_stability | >= 45 deg | 92.88 | 92.32 | ss_cold | schematic |
| startup | <= 200 us | 9.905 | 30 | ss_cold | schematic |
| logic_bench | <= 0 | 0 | 0 | tt | RTL in Icarus |
| logic_reset | <= 0 | 0 | 0 | tt | RTL in Icarus |
| flow_routed | <= 0 | 0 | 0 | tt | routed sequencer, kit Liberty |
| setup_slack_slow | >= 0 ns | 2.289 | 2.289 | tt | routed sequencer, kit Liberty |
| hold_slack_slow | >= 0 ns | 0.6482 | 0.6482 | tt | routed sequencer, kit Liberty |
| setup_slack_fast | >= 0 ns | 2.277 | 2.277 | tt | routed sequencer, kit Liberty |
| hold_slack_fast | >= 0 ns | 0.1559 | 0.1559 | tt | routed sequencer, kit Liberty |

<!-- results table ends -->

The flow bench times the routed sequencer with the kit's ss_n40C_1v60 and
ff_n40C_1v95 Liberty views. swdrv retimes the rotation phases on the first
LO fall while CLK8 is low, so the sequencer's outputs need only settle
10.17 ns after the CLK8 edge, and no rotation edge follows the routed
logic's delay (design notes, section 4; records, section 17). The bank's
own row, bank_residue_after_trim (`signoff/bank.toml`), is met in the same
run on the extracted bank alone.

The chain figures at each corner are given below, from the same run.

<!-- chain table begins: written by python/betsinc/run_tables.py -->

| corner | SNDR (dB) | gain (dB) | half peak-to-peak at CB (mV) | half peak-to-peak at one Cr (mV) |
|---|---|---|---|---|
| tt | 61.3 | 18.9 | 21.0 | 28.5 |
| ss_cold | 58.0 | 17.6 | 17.7 | 23.9 |
| ff_hot | 61.6 | 17.4 | 18.3 | 26.2 |

<!-- chain table ends -->

The trim bench runs a record of four ngspice sessions from one reset for
every corner and sample, at peak levels: a LO + 1 MHz reference at 0.1 mV in
each, and the notch tone at 2 mV at 0, 90 and 180 degrees in three of them,
on one forced 14 ps grid that the truncation test never cuts, to 2.31 us
(betsinc records, sections 15, 19, 20 and 21). The rejection rows read
the tone at its worst start phase, the alias plus sqrt(2) times the DC that
the tone leaves whatever its phase, over A1, the 1 MHz reference at OUT
where the conversion gain is taken. The bench chooses the codes at typical
with the sample's own draw, through the model core and the trim procedure,
and verifies them with the record at its own corner. At tt it also gives the
depth before trim, from the verification record where no code moved and
from a record with every code at 4 where one did. That record runs without
the tone at 180 degrees and takes the phase-free DC from the verification
record, since no code moves it.
The figures per corner and sample are given below, with codes listed
capacitor 0 first.

<!-- trim table begins: written by python/betsinc/run_tables.py -->

| corner | sample | codes (bank A, bank B) | A1 at OUT (mV) | bank A (dB) | bank B (dB) | pair at 0 and 90 degrees, A and B (dB) | phase-free DC, A and B (uV) | before trim, A and B (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 44444444, 44444444 | 17.46 | -54.5 | -54.1 | -56.1, -55.6 | +9.8, +9.8 | -54.5, -54.1 |
| tt | 2 | 44444444, 34443444 | 17.97 | -55.5 | -54.9 | -56.9, -56.2 | +6.6, +6.5 | -55.7, -54.8 |
| tt | 3 | 44444444, 44444444 | 17.83 | -55.2 | -54.6 | -56.8, -56.1 | +7.9, +8.0 | -55.2, -54.6 |
| ss_cold | 1 | 44444444, 44444444 | 15.06 | -55.0 | -54.4 | -56.3, -55.7 | +12.6, +13.0 |  |
| ss_cold | 2 | 44444444, 34443444 | 15.36 | -54.5 | -53.1 | -55.9, -54.6 | +12.5, +12.5 |  |
| ss_cold | 3 | 44444444, 44444444 | 15.38 | -57.7 | -56.0 | -59.1, -58.1 | +7.2, +7.3 |  |
| ff_hot | 1 | 44444444, 44444444 | 14.92 | -49.5 | -49.2 | -50.6, -50.3 | +17.6, +17.7 |  |
| ff_hot | 2 | 44444444, 34443444 | 15.07 | -49.3 | -48.9 | -50.4, -50.1 | +18.4, +18.5 |  |
| ff_hot | 3 | 44444444, 44444444 | 14.79 | -49.6 | -49.3 | -50.7, -50.4 | +16.5, +16.7 |  |

<!-- trim table ends -->

The main figure is missed at ff_hot at the notch tone's worst start phase,
at every sample and in both banks: -48.9 to -49.6 dB against -50 dB, short
by up to 1.1 dB at ff_hot sample 2 in bank B. The alias alone reads -54.7 to
-55.5 dB there. The phase-free DC of +16.5 to +18.5 uV at ff_hot, against
+6.5 to +9.8 uV at tt, sets the miss. No trim code removes it, and lodrv's
steering switches, where it is born, are not mended: three recorded
attempts left the rows short (`signoff/pending`, `phase-free-dc`; betsinc
records, sections 20 to 22). At tt and ss_cold the
rows are met, closest at ss_cold sample 2 (-53.1 dB in bank B), and the
-58 dB stretch is met nowhere. The codes come from .ac
capacitances, which match to about 0.1 % on the drawn bank, so only sample 2
takes code 3 for bank B's capacitors 0 and 4; the trim that reads the chip's
own first notch is not built yet (`signoff/pending`, `trim-chip-read`). The
power row read 4.7197 mW (47.8 uW in swdrv), the agree bench 0.37 to
0.55 dB, and the model points a bandwidth of 1.166 MHz or more and a noise
estimate of 13.87 dB or less.

The plot shows OUT at tt with the samples of both banks and the fitted sine,
from the chain run at tt of the same sign-off run (doc/chain_tt.png, written
by `make datasheet` with python/betsinc/plot_chain.py).

![OUT of the chain at tt](doc/chain_tt.png)

Runs outside sign-off (the rejection records without mismatch and their
floor, the chain's step pair, the clocked loop gain, the transconductor
noise and the block benches) are given in the betsinc records, the findings
against the plan and their covering runs in the betsinc design review, and
the design failures met on the way in the betsinc design notes, all under
doc/. The datasheet (doc/) gives the electrical characteristics, the timing
and the trim procedure with its tester file. Everything not met or not built
stands in signoff/pending, which CI prints.

## 3 Pins

The macro `betsinc` has these pins.

| pin | direction | function |
|---|---|---|
| RFIN | input | RF from a 50 ohm source, AC-coupled by Cc |
| LO | input | 433.92 MHz CMOS clock, 50 % duty |
| CLK8 | input | LO/8, rising with an LO rising edge |
| RSTN | input | sequencer reset, active low |
| TRIM[47:0] | input | static trim word; TRIM[3k+2:3k] is capacitor k of bank A, TRIM[24+3k+2:24+3k] of bank B |
| OUT | output | buffered IF samples into 2 pF |
| VDDA, VDDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |

## 4 Set-up

`make test` uses the tools below, which the machine must provide.

| tool | used for |
|---|---|
| ngspice 45 | every bench, with Icarus in d_cosim |
| Icarus Verilog | the sequencer in d_cosim and its self-checking testbench |
| Yosys with read_slang | the sequencer as kit cells for the power bench |
| Magic | the bank's layout from layout/bank.tcl (`make layout`) |
| Netgen | the bank's LVS, run by `signoff` |
| OpenROAD with its flow under `FLOW_HOME` | the routed sequencer (`make flow`) |
| the sky130A kit under `PDK_ROOT` | devices, standard cells and Liberty views |
| Python 3 with numpy, scipy and pytest | measurement, model, trim procedure and tests |
| `signoff` | the sign-off command |

The bank's layout picture (`make bank-picture`) needs KLayout's Python
module (`$PYTHON_EXE`), and the datasheet's plots need matplotlib; neither
is part of `make test`. The last line that `signoff` prints decides: only
SIGNOFF PASS is signed off.

```
make          # builds the sequencer views and runs the chain at tt
make test     # continuous integration: pytest, then signoff run on every configuration
```

`bash .ci/run` installs the packages and runs `make test` as CI does.

## 5 Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ta, lodrv, swdrv, bank, sf and the top level betsinc |
| rtl/ | the sequencer in SystemVerilog, its testbench, Yosys script and d_cosim view |
| benches/ | sign-off decks; benches/blocks/ holds the block design benches, benches/headers/ the corners of the recorded runs |
| python/betsinc/ | measurement code (sine fit, sampling, unmixing, rejection, power), the rejection record and trim bench, the model core and trim procedure, gate netlist converter, plots |
| tests/ | pytest tests; tests/faults/ holds the deliberate test bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, records of recorded runs |
