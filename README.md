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
signoff/betsinc.toml`) in `bash .ci/run` on a clean clone of commit 5cb81f9,
which took 91.9 minutes of wall time and 607.7 core-minutes on 8 cores.
That run printed SIGNOFF FAIL for one reason only: the pending rows of
rejection_a and rejection_b stood although both rows were met, and signoff
refuses a pending row under which nothing fails. The two rows were removed
in the next commit; every other check was as it is now (`signoff/bank.toml`
SIGNOFF PASS, three of three planted faults caught in betsinc). Since that
run the model multiplies the charge per LO cycle by the front end's
commutation share (records, section 11.7), with the circuits unchanged:
`signoff sim` on commit 1919f68 read model agreement of 0.33, 0.20 and
0.16 dB at tt, ss_cold and ff_hot, and a noise estimate of 16.07 dB at ss
and 85 C and 14.37 dB at tt and 85 C (pending). The model rows of the table
below are still that run's. In the
chain, power, trim and agree benches ta, lodrv, swdrv and sf are schematics and the bank is its extracted layout (capacitance only,
layout/bank.tcl); signoff's own table labels these runs "on the schematic".
The model bench takes its block parameters from the same netlists, and the
noise figure is an estimate (datasheet, section 8). The corners are tt;
ss_cold at 1.62 V and -40 C; ff_hot at 1.98 V and 85 C, with three
fixed-seed samples for the rejection rows. A row that is missed or not built
stands in `signoff/pending` with its reason. The same table, with the
curves, is in the datasheet (section 4).

<!-- results table begins: written by python/betsinc/datasheet_table.py -->

The table below gives every row of the specification from the sign-off run in
.ci/run on a clean clone of commit 5cb81f9. Typical is the figure at tt, worst
the one nearest to its limit over the row's corners and samples, and the unit
is the limit's.

| parameter | limit | typical | worst | at | source |
|---|---|---|---|---|---|
| function_typical | >= 30 dB | 72.78 | 72.78 | tt | schematic blocks, extracted bank |
| function | >= 30 dB | 72.78 | 64.64 | ff_hot | schematic blocks, extracted bank |
| gain | >= 12 dB | 16.09 | 13.55 | ss_cold | schematic blocks, extracted bank |
| rejection_a | <= -50 dB | -58.85 to -58.49 | -54.65 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_b | <= -50 dB | -58.59 to -57.87 | -54.14 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_a_before_trim | reported | -59.07 to -58.49 | -58.49 | tt sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_b_before_trim | reported | -58.47 to -57.87 | -57.87 | tt sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_a_stretch | stretch <= -58 dB | -58.85 to -58.49 | -54.65 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| rejection_b_stretch | stretch <= -58 dB | -58.59 to -57.87 | -54.14 | ff_hot sample 2 | schematic blocks, extracted bank, mismatch |
| bandwidth | >= 0.75 MHz | 1.197 | 1.124 | ss_cold | model, block parameters from schematic runs |
| noise_figure | <= 14 dB | 10.32 to 13.55 | 14.97 | ss_cold temp=85 | model, block parameters from schematic runs |
| noise_figure_stretch | stretch <= 10 dB | 12.14 | 12.77 | ff_hot | model, block parameters from schematic runs |
| power | <= 5 mW | 3.909 | 3.909 | tt | schematic blocks, extracted bank, sequencer as kit cells |
| model_agreement | <= 1 dB | 2.251 | 2.728 | ss_cold | model against schematic blocks, extracted bank |
| bias_loop_stability | >= 45 deg | 93.43 | 93.02 | ss_cold | schematic |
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
ff_n40C_1v95 Liberty views. Its slow setup slack is set by the output
window of the sequencer's constraints (design notes, section 4). The bank's
own row, bank_residue_after_trim (`signoff/bank.toml`), is met in the same
run on the extracted bank alone.

The chain figures at each corner are given below, from the same run.

| corner | SNDR (dB) | gain (dB) | half peak-to-peak at CB (mV) | half peak-to-peak at one Cr (mV) |
|---|---|---|---|---|
| tt | 72.8 | 16.1 | 15.4 | 20.4 |
| ss_cold | 74.0 | 13.6 | 11.6 | 14.6 |
| ff_hot | 64.6 | 15.8 | 15.5 | 21.1 |

The trim bench runs a record of three ngspice sessions from one reset for
every corner and sample: a LO + 1 MHz reference at 0.5 mV in each, and the
notch tone at 2 mV at 0 and 90 degrees in two of them, on one forced 10 ps
grid. It chooses the codes at typical with the sample's own draw, through
the model core and the trim procedure, and verifies them with the record at
its own corner. At tt it also gives the depth before trim, from the
verification record where no code moved and from a record with every code
at 4 where one did. The figures per corner and sample are given below, with
codes listed capacitor 0 first.

| corner | sample | codes (bank A, bank B) | A1 (mV) | bank A (dB) | bank B (dB) | before trim, A and B (dB) |
|---|---|---|---|---|---|---|
| tt | 1 | 44444444, 44444444 | 16.12 | -58.8 | -58.2 | -58.8, -58.2 |
| tt | 2 | 44444444, 44444444 | 15.16 | -58.5 | -57.9 | -58.5, -57.9 |
| tt | 3 | 44444444, 34443444 | 16.29 | -58.8 | -58.6 | -59.1, -58.5 |
| ss_cold | 1 | 44444444, 44444444 | 12.36 | -61.4 | -60.5 | |
| ss_cold | 2 | 44444444, 44444444 | 10.91 | -60.7 | -60.1 | |
| ss_cold | 3 | 44444444, 34443444 | 12.87 | -58.6 | -59.0 | |
| ff_hot | 1 | 44444444, 44444444 | 15.59 | -54.9 | -54.1 | |
| ff_hot | 2 | 44444444, 44444444 | 15.08 | -54.6 | -54.1 | |
| ff_hot | 3 | 44444444, 34443444 | 15.56 | -55.9 | -54.9 | |

With the series capacitor the main figure is met at every corner and
sample; ss_cold sample 2, which read -49.7 dB on the first-landing front end,
now reads -60.7 and -60.1 dB. The codes still come from .ac capacitances,
which match to about 0.1 % on the drawn bank, so they move only for sample 3
and change its tt figure by less than 0.3 dB; the trim that reads the chip's
own first notch is not built yet (`signoff/pending`, `trim-chip-read`). The
-58 dB stretch is missed at ff_hot and at tt sample 2.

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

The project needs ngspice 45, Icarus Verilog, Yosys with read_slang, the
sky130A kit under `PDK_ROOT`, Python 3 with numpy, scipy, pytest (and
matplotlib for the plots), and the sign-off command `signoff`. The
last line that `signoff` prints decides: only SIGNOFF PASS is signed off.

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
