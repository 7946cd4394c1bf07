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

The table gives every row of the specification with the run that made its
figure. Unless named otherwise, the run is the sign-off run of `make test`
(`signoff run signoff/betsinc.toml`) in `bash .ci/run` on a clean clone of
commit c27cbce, with VSS rails beside CB in the bank (70.8 minutes of wall
time and 511.5 core-minutes on 8 cores, verdict SIGNOFF OPEN). In the chain,
power and rejection benches ta, lodrv, swdrv and sf are schematics and the
bank is its extracted layout (capacitance only, layout/bank.tcl); signoff's table labels
these runs "on the schematic". Each figure
is the worst over the corners and mismatch samples that its row names (tt;
ss_cold at 1.62 V and -40 C; ff_hot at 1.98 V and 85 C; three fixed-seed
samples for the rejection rows). A row that is missed or not built stands in
`signoff/pending` with its reason.

| row | limit | figure | where | run and source |
|---|---|---|---|---|
| function_typical: SNDR at 1 MHz IF, both banks | 30 dB or more at tt | 60.4 dB | tt | chain; schematic blocks, extracted bank |
| function: the same at every corner | 30 dB or more | 36.9 dB | ff_hot | chain; schematic blocks, extracted bank |
| gain: RF pin to OUT at 1 MHz IF | 12 dB or more | 15.6 dB | ss_cold | chain; schematic blocks, extracted bank |
| rejection_a after trim, codes chosen at typical | -50 dB or deeper | -49.7 dB, missed | ss_cold sample 2 | trim; schematic blocks, extracted bank, mismatch; pending |
| rejection_b after trim, codes chosen at typical | -50 dB or deeper | -49.2 dB, missed | ss_cold sample 2 | trim; as above; pending |
| rejection_a_before_trim and rejection_b_before_trim (stretch, reported) | none | BEFORE_TRIM | tt | trim, its record at tt with every code at 4; schematic blocks, extracted bank, mismatch |
| rejection after trim, stretch | -58 dB or deeper | -49.2 dB, missed | ss_cold sample 2 | trim |
| power, whole macro with its logic | 5 mW or less at tt | 3.65 mW | tt | power; schematic blocks, extracted bank, sequencer as kit cells |
| bias_loop_stability: phase margin | 45 deg or more | 92.2 deg | ss_cold | loop; schematic (ta, lodrv and the history capacitor) |
| startup: settling within 5 mV | 200 us or less | 30.0 us | ss_cold | startup; schematic (ta, lodrv and the history capacitor) |
| logic_bench: mismatching cycles | 0 | 0 | Icarus | logic; RTL |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | logic; RTL |
| bank_residue_after_trim (signoff/bank.toml) | -50 dB or deeper | -76.2 dB | ss_cold sample 1 | bankcap; extracted bank alone, mismatch (SIGNOFF PASS) |
| bandwidth | 0.75 MHz or more | 1.248 MHz; ss_cold not measured | tt | model (signoff sim at tt and ff_hot); schematic blocks, extracted bank; pending |
| noise_figure, estimate | 14 dB or less at -40 and 85 C | 21.23 dB, missed | tt, 85 C | model (estimate from .noise of ta and kT/C); first-landing ta; pending |
| model_agreement | 1 dB or less | 0.49 dB at tt; ss_cold and ff_hot not run | tt | agree (signoff sim); schematic blocks, extracted bank; pending |
| flow_routed: route violations of the sequencer | 0 | 0 | | flow; stock ORFS flow, routed sequencer |
| setup_slack_slow, 5 % derate | 0 ns or more | -1.057 ns, missed | ss_n40C_1v60 | flow; routed sequencer with the flow's SPEF; pending |
| hold_slack_slow, 5 % derate | 0 ns or more | 0.184 ns | ss_n40C_1v60 | flow; as above |
| setup_slack_fast, 5 % derate | 0 ns or more | 0.544 ns | ff_n40C_1v95 | flow; as above |
| hold_slack_fast, 5 % derate | 0 ns or more | 0.100 ns | ff_n40C_1v95 | flow; as above |

The five flow rows are from `signoff sim signoff/betsinc.toml flow --corner tt`
on commit 5e0c784, on one core. The flow and both timing runs took
83 s of wall time. The slow setup slack is set by the output window of the
sequencer's constraints (design notes, section 4).

The chain figures at each corner are given below, from the sign-off run.

| corner | SNDR (dB) | gain (dB) | half peak-to-peak at CB (mV) | half peak-to-peak at one Cr (mV) |
|---|---|---|---|---|
| tt | 60.4 | 17.2 | 17.2 | 22.5 |
| ss_cold | 49.8 | 15.6 | 14.3 | 17.6 |
| ff_hot | 36.9 | 15.7 | 15.3 | 20.9 |

The rejection benches run a record of three ngspice sessions from one reset
for every corner and sample: a LO + 1 MHz reference at 0.5 mV in each, and
the notch tone at 2 mV at 0 and 90 degrees in two of them, on one forced
10 ps grid. In every record of the run the ROT and RD edges of the three
sessions agreed to 0.000 ps. The trim bench chooses the codes at typical
with the sample's own draw, through the model core and the trim procedure,
and verifies them at its own corner. The figures per corner and sample are
given below. Codes are listed capacitor 0 first.

| bench | corner | sample | codes (bank A, bank B) | A1 (mV) | bank A (dB) | bank B (dB) |
|---|---|---|---|---|---|---|
| untrimmed | tt | 1 | 44444444, 44444444 | 17.87 | -56.4 | -55.9 |
| untrimmed | tt | 2 | 44444444, 44444444 | 17.23 | -56.4 | -56.5 |
| untrimmed | tt | 3 | 44444444, 44444444 | 18.91 | -54.9 | -55.4 |
| trim | tt | 1 | 44444444, 44444444 | 17.87 | -56.4 | -55.9 |
| trim | tt | 2 | 24442444, 44444444 | 17.23 | -56.4 | -56.4 |
| trim | tt | 3 | 44444444, 44444444 | 18.91 | -54.9 | -55.4 |
| trim | ss_cold | 1 | 44444444, 44444444 | 15.56 | -58.0 | -58.6 |
| trim | ss_cold | 2 | 24442444, 44444444 | 13.79 | -49.7 | -49.2 |
| trim | ss_cold | 3 | 44444444, 44444444 | 16.53 | -52.7 | -53.0 |
| trim | ff_hot | 1 | 44444444, 44444444 | 15.06 | -53.0 | -52.4 |
| trim | ff_hot | 2 | 24442444, 44444444 | 14.93 | -53.4 | -53.9 |
| trim | ff_hot | 3 | 44444444, 44444444 | 15.63 | -52.8 | -52.9 |

In the sign-off run the trim bench at ss_cold sample 3 chose its codes but
its record had not finished when its 45-minute limit ran out, with eight
jobs of three sessions sharing the 8 cores, so the run gave no value there.
The row above is from `signoff sim signoff/betsinc.toml trim --corner
ss_cold` on the same circuit, run alone afterwards in 15.9 minutes, which
also gave samples 1 and 2 exactly as the sign-off run; the limit is now 90
minutes.

The model core predicts -83 to -96 dB for every sample, so the records are
set by what the capacitances do not show. On the drawn bank the largest part
is CH's voltage coupled into the capacitors through the ROT switches' own
source and drain stripes (2.6 fF each), which CB keeps at every readout;
at tt without mismatch the record reads -56.6 dB, against -67.1 dB on the
schematic bank (betsinc records, section 4; design notes, section 7.4).

The plot shows OUT at tt with the samples of both banks and the fitted sine
(doc/chain_tt.png, written by `make plot` with python/betsinc/plot_chain.py
from the chain run at tt).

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
