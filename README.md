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
signoff/betsinc.toml`) in `bash .ci/run` on a clean clone of commit af7ffec,
which took 86.4 minutes of test-run wall time and 536.9 core-minutes on 8 cores
and printed SIGNOFF OPEN, with only setup_slack_slow pending
(`signoff/bank.toml` SIGNOFF PASS). In the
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
clone of commit af7ffec. Typical is the figure at tt, worst the one nearest to
its limit over the row's corners and samples, and the unit is the limit's.

| parameter | limit | typical | worst | at | source |
|---|---|---|---|---|---|
| function_typical | >= 30 dB | 63.66 | 63.66 | tt | schematic blocks, extracted bank |
| function | >= 30 dB | 63.66 | 63.66 | tt | schematic blocks, extracted bank |
| gain | >= 12 dB | 18.82 | 17.05 | ff_hot | schematic blocks, extracted bank |
| rejection_a | <= -50 dB | -57.35 to -56.16 | -51.74 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_b | <= -50 dB | -57.62 to -56.21 | -51.64 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_a_before_trim | reported | -57.35 to -56.16 | -56.16 | tt sample 1 | schematic blocks, extracted bank, mismatch |
| rejection_b_before_trim | reported | -57.62 to -56.21 | -56.21 | tt sample 1 | schematic blocks, extracted bank, mismatch |
| rejection_a_stretch | stretch <= -58 dB | -57.35 to -56.16 | -51.74 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_b_stretch | stretch <= -58 dB | -57.62 to -56.21 | -51.64 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| bandwidth | >= 0.75 MHz | 1.228 | 1.166 | ss_cold | model, block parameters from schematic runs |
| noise_figure | <= 14 dB | 9.588 to 12.83 | 13.72 | ss_cold temp=85 | model, block parameters from schematic runs |
| noise_figure_stretch | stretch <= 10 dB | 11.36 | 12.62 | ff_hot | model, block parameters from schematic runs |
| power | <= 5 mW | 4.678 | 4.678 | tt | schematic blocks, extracted bank, sequencer as kit cells |
| model_agreement | <= 1 dB | 0.244 | 0.244 | tt | model against schematic blocks, extracted bank |
| bias_loop_stability | >= 45 deg | 92.88 | 92.32 | ss_cold | schematic |
| startup | <= 200 us | 9.905 | 30 | ss_cold | schematic |
| logic_bench | <= 0 | 0 | 0 | tt | RTL in Icarus |
| logic_reset | <= 0 | 0 | 0 | tt | RTL in Icarus |
| flow_routed | <= 0 | 0 | 0 | tt | routed sequencer, kit Liberty |
| setup_slack_slow | >= 0 ns | -1.057 | -1.057 | tt | routed sequencer, kit Liberty |
| hold_slack_slow | >= 0 ns | 0.1842 | 0.1842 | tt | routed sequencer, kit Liberty |
| setup_slack_fast | >= 0 ns | 0.5439 | 0.5439 | tt | routed sequencer, kit Liberty |
| hold_slack_fast | >= 0 ns | 0.1003 | 0.1003 | tt | routed sequencer, kit Liberty |

<!-- results table ends -->

The flow bench times the routed sequencer with the kit's ss_n40C_1v60 and
ff_n40C_1v95 Liberty views. swdrv retimes the rotation phases on the first
LO fall while CLK8 is low, so the sequencer's outputs need only settle
10.17 ns after the CLK8 edge, and no rotation edge follows the routed
logic's delay (design notes, section 4; records, section 17). The bank's
own row, bank_residue_after_trim (`signoff/bank.toml`), is met in the same
run on the extracted bank alone.

The chain figures at each corner are given below, from the same run.

| corner | SNDR (dB) | gain (dB) | half peak-to-peak at CB (mV) | half peak-to-peak at one Cr (mV) |
|---|---|---|---|---|
| tt | 63.7 | 18.8 | 20.6 | 25.5 |
| ss_cold | 65.2 | 17.5 | 17.6 | 20.9 |
| ff_hot | 65.0 | 17.0 | 17.5 | 24.0 |

The trim bench runs a record of three ngspice sessions from one reset for
every corner and sample: a LO + 1 MHz reference at 0.1 mV in each, and the
notch tone at 2 mV at 0 and 90 degrees in two of them, on one forced 14 ps
grid that the truncation test never cuts, to 2.31 us (betsinc records,
sections 15 and 19). It
chooses the codes at typical with the sample's own draw, through the model
core and the trim procedure, and verifies them with the record at its own
corner. At tt it also gives the depth before trim, from the verification
record where no code moved and from a record with every code at 4 where one
did. The figures per corner and sample are given below, with codes listed
capacitor 0 first. The records of this table and of the CI run on 9b7b110
below ran at 14 ps to 3.2 us.

| corner | sample | codes (bank A, bank B) | A1 (mV) | bank A (dB) | bank B (dB) | before trim, A and B (dB) |
|---|---|---|---|---|---|---|
| tt | 1 | 44444444, 44444444 | 21.48 | -56.2 | -56.2 | -56.2, -56.2 |
| tt | 2 | 44444444, 44444444 | 22.04 | -57.2 | -57.1 | -57.2, -57.1 |
| tt | 3 | 44444444, 44444444 | 21.89 | -57.3 | -57.6 | -57.3, -57.6 |
| ss_cold | 1 | 44444444, 44444444 | 18.73 | -57.9 | -58.1 | |
| ss_cold | 2 | 44444444, 44444444 | 19.07 | -58.0 | -57.4 | |
| ss_cold | 3 | 44444444, 44444444 | 19.02 | -60.2 | -60.4 | |
| ff_hot | 1 | 44444444, 44444444 | 17.80 | -52.1 | -52.1 | |
| ff_hot | 2 | 44444444, 44444444 | 18.02 | -51.7 | -51.6 | |
| ff_hot | 3 | 44444444, 44444444 | 17.68 | -51.8 | -51.8 | |

The main figure is met at every corner and sample, closest at ff_hot
(-51.6 dB), where it read -54.1 dB before the gm bias and the larger VCM
replica. The -58 dB stretch is met only at ss_cold, in both banks of sample
3, bank A of sample 2 and bank B of sample 1.
The codes still come from .ac capacitances, which match to about 0.1 % on
the drawn bank, so every code stays at 4; the trim that reads the chip's
own first notch is not built yet (`signoff/pending`, `trim-chip-read`).

The tables above are from the circuit before the rotation was retimed by
LO. The clean-clone `.ci/run` on commit 9b7b110 (schematic blocks, extracted
bank, the model from their block runs), which carries the
retiming, passed every item of the spec check (18 of 18 in betsinc.toml,
2 of 2 in bank.toml), missing only the stretch rows. The planted faults had
not finished when this was written. Its power row read 4.7267 mW (47.9 uW
in swdrv), the agree bench 0.33 to 0.49 dB, the model points a bandwidth
of 1.166 MHz or more and a noise estimate of 13.87 dB or less, and the
rows below.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain SNDR (dB) | 61.9 | 61.2 | 66.1 |
| chain gain (dB) | 18.9 | 17.5 | 17.3 |
| rejection A, samples 1 to 3 (dB) | -57.7, -58.6, -58.4 | -58.4, -58.0, -61.3 | -52.4, -52.2, -52.5 |
| rejection B, samples 1 to 3 (dB) | -57.3, -58.0, -57.8 | -57.6, -56.5, -60.1 | -52.1, -51.8, -52.1 |

Sample 2 took code 3 for bank B's capacitors 0 and 4, so its depth before
trim comes from a second record at tt: -58.8 and -57.9 dB. Every other
sample kept every code at 4.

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
