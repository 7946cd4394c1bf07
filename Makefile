# -----------------------------------------------------------------------------
# Makefile             betsinc builds, benches and recorded runs
# -----------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/betsinc.toml

.PHONY: all chain test

# typical chain
all: chain

chain: seq
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# continuous integration: every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is
# printed whole once both have ended: the bank's short jobs then fill the
# cores that the macro's planted faults leave idle.
test: seq layout
	PYTHONPATH=python python3 -m pytest -q tests
	@status=0; pids=; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

PDK_ROOT      ?= /opt/pdk
PYTHON        ?= python3
SEQ_BUILD     := build/sequencer
SEQ_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq logic logic-run

# The logic and flow benches print their own time line for CI's table.
BENCH_TIME := PYTHONPATH=$(CURDIR)/python $(PYTHON) -m betsinc.bench_time run --

seq: $(SEQ_BUILD)/sequencer.vvp $(SEQ_BUILD)/sequencer_gates.spice

# Icarus image for d_cosim
$(SEQ_BUILD)/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/sequencer.sv

# Kit cells for the power bench
# Yosys cannot expand PDK_ROOT, so the Liberty file is linked beside its output.
$(SEQ_BUILD)/sequencer_gates.spice: rtl/sequencer.sv rtl/sequencer.ys python/betsinc/gates.py
	@mkdir -p $(@D)
	ln -sf $(SEQ_LIBERTY) $(SEQ_BUILD)/
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/yosys.log rtl/sequencer.ys
	$(PYTHON) python/betsinc/gates.py $(SEQ_BUILD)/sequencer_gates.json \
	    --kit $(SEQ_KIT_SPICE) --top sequencer -o $@

# Self-checking testbench
logic:
	@$(BENCH_TIME) $(MAKE) -s logic-run

logic-run: rtl/sequencer.sv rtl/sequencer_tb.sv
	@mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -Wall -o $(SEQ_BUILD)/sequencer_tb.vvp rtl/sequencer.sv rtl/sequencer_tb.sv
	@vvp -n $(SEQ_BUILD)/sequencer_tb.vvp > $(SEQ_BUILD)/logic.log; status=$$?; \
	    cat $(SEQ_BUILD)/logic.log; \
	    test $$status -eq 0 || { echo "logic: vvp exited with $$status"; exit 1; }; \
	    for figure in mismatches unknown_after_reset; do \
	        grep -q "^$$figure = [0-9][0-9]*$$" $(SEQ_BUILD)/logic.log \
	            || { echo "logic: no $$figure line"; exit 1; }; \
	    done

# Stock ORFS flow to a routed layout, timed at the slow and fast corners
.PHONY: flow

flow:
	$(BENCH_TIME) flow/run.sh

# -----------------------------------------------------------------------------
# Bank layout           Magic on the kit's generators, GDS under build/bank
# -----------------------------------------------------------------------------
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE  ?= python3
BANK_GDS    := build/bank/bank.gds

.PHONY: layout bank-picture

layout: $(BANK_GDS)

$(BANK_GDS): layout/bank.tcl
	rm -rf build/bank
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bank.tcl < /dev/null > build/bank.log 2>&1 \
	    || { tail -20 build/bank.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 build/bank.log; exit 1; }

# picture of the drawn bank (KLayout's Python module)
bank-picture: doc/bank_layout.png

doc/bank_layout.png: $(BANK_GDS) layout/plot_bank.py
	$(PYTHON_EXE) layout/plot_bank.py $(BANK_GDS) $@

# -----------------------------------------------------------------------------
# Recorded runs         plain ngspice, results in doc/records
# -----------------------------------------------------------------------------
RECORDS := build/records

.PHONY: dr7

# One corner a run: make dr7 CORNER=ss_cold (tt, ss_cold or ff_hot).
CORNER      ?= tt
corner_tt      := tt 1.8 27
corner_ss_cold := ss 1.62 -40
corner_ff_hot  := ff 1.98 85
corner_words    = $(corner_$(CORNER))

# The run folder gets absolute include paths, since ngspice resolves them
# from its working folder, and the Icarus image's path in place of $ROOT.
$(RECORDS)/%/$(CORNER)/run.sp: benches/%.sp
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(@D)/.spiceinit
	sed -e 's#\.\./cells/#$(CURDIR)/cells/#' -e 's#\.\./rtl/sequencer_cosim.spice#cosim.spice#' \
	    -e 's#\$$ROOT#$(CURDIR)#' \
	    -e 's#^\.include macro_stimulus#.include $(CURDIR)/benches/macro_stimulus#' \
	    -e 's#^\(\.lib .*\) tt$$#\1 $(word 1,$(corner_words))\n.temp $(word 3,$(corner_words))#' \
	    -e 's#^\.end$$#.param vdd=$(word 2,$(corner_words))\n.end#' $< > $@
	sed -e 's#\$$ROOT#$(CURDIR)#' rtl/sequencer_cosim.spice > $(@D)/cosim.spice

dr7: seq $(RECORDS)/dr7_step/$(CORNER)/run.sp
	cd $(RECORDS)/dr7_step/$(CORNER) && ngspice -b run.sp > run.log 2>&1
	grep -E '^(gate_step_mv|out_step_mv|clocked_gain) = ' $(RECORDS)/dr7_step/$(CORNER)/run.log

# Chain variants: each folder under chain/CORNER gets its own copy of the
# deck with one change, and the chain's post reads it as signoff would.
CHAIN_RUN    = $(RECORDS)/chain/$(CORNER)
CHAIN_POST   = PYTHONPATH=$(CURDIR)/python SIGNOFF_VDD=$(word 2,$(corner_words)) \
               python3 -m betsinc.chain_post

chain_variant = mkdir -p $(CHAIN_RUN)/$(1) && \
    cp $(CHAIN_RUN)/.spiceinit $(CHAIN_RUN)/cosim.spice $(CHAIN_RUN)/$(1)/ && \
    sed -e '$(2)' $(CHAIN_RUN)/run.sp > $(CHAIN_RUN)/$(1)/run.sp;

.PHONY: dr17 dr20

# forced steps in place of the deck's own; at 8 ps and below ngspice stops on
# a timestep too small at the sequencer's output bridge
DR17_STEPS ?= 15p 12.5p 10p

dr17: seq $(CHAIN_RUN)/run.sp
	$(foreach step,$(DR17_STEPS),$(call chain_variant,step_$(step),s#^tran [0-9.]*p 3.01u 0 [0-9.]*p#tran $(step) 3.01u 0 $(step)#))
	for step in $(DR17_STEPS); do \
	    (cd $(CHAIN_RUN)/step_$$step && ngspice -b run.sp > run.log 2>&1) & \
	done; wait
	for step in $(DR17_STEPS); do echo "== step $$step"; \
	    SIGNOFF_DIR=$(CHAIN_RUN)/step_$$step $(CHAIN_POST) || exit 1; done

# release capture: the IF at opposite phases when FAST falls
dr20: seq $(CHAIN_RUN)/run.sp
	$(call chain_variant,phase_0,s#^\.end$$#.param if_phase=0\n.end#)
	$(call chain_variant,phase_180,s#^\.end$$#.param if_phase=180\n.end#)
	for phase in 0 180; do \
	    (cd $(CHAIN_RUN)/phase_$$phase && ngspice -b run.sp > run.log 2>&1) & \
	done; wait
	for phase in 0 180; do echo "== IF phase $$phase"; \
	    SIGNOFF_DIR=$(CHAIN_RUN)/phase_$$phase $(CHAIN_POST) || exit 1; done

# Rejection records outside sign-off: no mismatch, one corner a run
RECORD       = PYTHONPATH=$(CURDIR)/python python3 -m betsinc.record
RECORD_CELLS = $(RECORDS)/cells.spice
RECORD_ARGS  = --header benches/headers/$(CORNER).spice --netlist $(RECORD_CELLS) \
               --vdd $(word 2,$(corner_words))

$(RECORD_CELLS): cells/ta.spice cells/lodrv.spice cells/swdrv.spice cells/bank.spice cells/sf.spice
	@mkdir -p $(@D)
	cat $^ > $@

define record_run
	@mkdir -p $(RECORDS)/$(1)
	$(RECORD) --dir $(RECORDS)/$(1)/$(CORNER) $(RECORD_ARGS) $(2) > $(RECORDS)/$(1)/$(CORNER).txt
	@cat $(RECORDS)/$(1)/$(CORNER).txt
endef

.PHONY: dr1 floor step5 level dr3 dr26

# every code at 4, with the 180 degree run that splits off the phase-free DC
dr1: seq $(RECORD_CELLS)
	$(call record_run,dr1,--opposite)

# notch tone at 2 uV: the true figure is near -110 dB
floor: seq $(RECORD_CELLS)
	$(call record_run,floor,--tone 2e-6)

# forced 5 ps step, against the record at its own step
step5: seq $(RECORD_CELLS)
	$(call record_run,step5,--step 5p)

# notch tone at 1 mV: the alias halves, rectification quarters
level: seq $(RECORD_CELLS)
	$(call record_run,level,--tone 1e-3 --opposite)

# bank A capacitor 2 three codes high, against the model core
DR3_CODES = 4,4,7,4,4,4,4,4,4,4,4,4,4,4,4,4

dr3: seq $(RECORD_CELLS)
	@mkdir -p $(RECORDS)/dr3
	PYTHONPATH=$(CURDIR)/python python3 -m betsinc.trim_bench predict \
	    --dir $(RECORDS)/dr3/$(CORNER)_capacitance $(RECORD_ARGS) --codes $(DR3_CODES) \
	    > $(RECORDS)/dr3/$(CORNER)_model.txt
	$(call record_run,dr3,--opposite --codes $(DR3_CODES))
	@cat $(RECORDS)/dr3/$(CORNER)_model.txt

# history leakage h per LO cycle, kicked against quiet run
.PHONY: leakage

leakage: $(RECORD_CELLS)
	@mkdir -p $(RECORDS)/leakage
	PYTHONPATH=$(CURDIR)/python python3 -m betsinc.leakage --dir $(RECORDS)/leakage/$(CORNER) \
	    $(RECORD_ARGS) | tee $(RECORDS)/leakage/$(CORNER).txt

# one sample's draw at ss_cold and at typical with the same seed
dr26: $(RECORD_CELLS)
	@mkdir -p $(RECORDS)/dr26
	PYTHONPATH=$(CURDIR)/python python3 -m betsinc.capacitance --dir $(RECORDS)/dr26 \
	    --header tests/cases/header_ss_cold.spice --netlist $(RECORD_CELLS) --vdd 1.62 \
	    | tee $(RECORDS)/dr26/side_by_side.txt

# -----------------------------------------------------------------------------
# Sign convention        the trim step on transistors against the model core
# -----------------------------------------------------------------------------
# Two records without mismatch on the schematic cells, every code at 4 and
# bank A capacitor 2 three codes up, run one after the other (three sessions
# each, one at a time). Their difference over A1 goes
# through the trim procedure's step rule, and so does its conjugated copy,
# which must be refused. A finished record is kept until its inputs change.
# At tt the target fails, because the record reads the conjugate of the model
# core's step turned by about 56 degrees (records, section 14).
# Another capacitor: make sign-convention SIGN_CASE=capacitor3
# SIGN_STEPPED=4,4,4,7,4,4,4,4,4,4,4,4,4,4,4,4
SIGN_DIR        = $(RECORDS)/sign_convention
SIGN_BASE       = 4,4,4,4,4,4,4,4,4,4,4,4,4,4,4,4
SIGN_CASE      ?= stepped
SIGN_STEPPED   ?= $(DR3_CODES)
SIGN_INPUTS     = $(RECORD_CELLS) benches/record.sp benches/headers/$(CORNER).spice \
                  cells/betsinc.spice rtl/sequencer.sv rtl/sequencer_cosim.spice \
                  python/betsinc/record.py
SIGN_VERDICT    = $(SIGN_DIR)/$(CORNER)_$(SIGN_CASE)_verdict.txt

.PHONY: sign-convention

sign-convention: $(SIGN_DIR)/$(CORNER)_base.txt $(SIGN_DIR)/$(CORNER)_$(SIGN_CASE).txt
	PYTHONPATH=$(CURDIR)/python python3 -m betsinc.sign_convention \
	    --dir $(SIGN_DIR)/$(CORNER)_model $(RECORD_ARGS) \
	    --base $(SIGN_DIR)/$(CORNER)_base.txt --base-codes $(SIGN_BASE) \
	    --stepped $(SIGN_DIR)/$(CORNER)_$(SIGN_CASE).txt --stepped-codes $(SIGN_STEPPED) \
	    > $(SIGN_VERDICT); status=$$?; cat $(SIGN_VERDICT); exit $$status

# The stepped record waits for the base one, so one session runs at a time.
define sign_record
	@mkdir -p $(@D)
	$(RECORD) --dir $(SIGN_DIR)/$(CORNER)_$(1) $(RECORD_ARGS) --codes $(2) > $@.tmp
	mv $@.tmp $@
	@cat $@
endef

$(SIGN_DIR)/$(CORNER)_base.txt: $(SIGN_INPUTS) | seq
	$(call sign_record,base,$(SIGN_BASE))

$(SIGN_DIR)/$(CORNER)_$(SIGN_CASE).txt: $(SIGN_INPUTS) | seq $(SIGN_DIR)/$(CORNER)_base.txt
	$(call sign_record,$(SIGN_CASE),$(SIGN_STEPPED))

# -----------------------------------------------------------------------------
# Block benches          each block at tt, ss_cold and ff_hot, plain ngspice
# -----------------------------------------------------------------------------
BLOCKS  := lodrv sf swdrv
CORNERS := tt:1.8:27 ss:1.62:-40 ff:1.98:85

.PHONY: blocks

blocks:
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do for corner in $(CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    sed -e "s#^\.lib \(.*\) tt#.lib \1 $$1#" -e "s#^\.param vdd = 1.8#.param vdd = $$2#" \
	        -e "s#^\.temp 27#.temp $$3#" -e "s#\.\./\.\./cells/#$(CURDIR)/cells/#" \
	        benches/blocks/$${block}_tb.sp > build/blocks/$${block}_$$1.sp; \
	    (cd build/blocks && ngspice -b $${block}_$$1.sp > $${block}_$$1.log 2>&1) || exit 1; \
	    echo "== $$block $$1"; grep -E '^[a-z_0-9]+ = ' build/blocks/$${block}_$$1.log; \
	done; done

# One block bench at the three corners at once, each into its own log, then
# the lines of each log that match the pattern given
define corner_runs
	@mkdir -p build/blocks
	@for corner in $(CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    sed -e "s#^\.lib \(.*\) tt#.lib \1 $$1#" -e "s#^\.param vdd = 1.8#.param vdd = $$2#" \
	        -e "s#^\.temp 27#.temp $$3#" -e "s#\.\./\.\./cells/#$(CURDIR)/cells/#" \
	        benches/blocks/$(1)_tb.sp > build/blocks/$(1)_$$1.sp; \
	    (cd build/blocks && ngspice -b $(1)_$$1.sp > $(1)_$$1.log 2>&1) & \
	done; wait
	@for process in tt ss ff; do \
	    echo "== $(1) $$process"; grep -E '$(2)' build/blocks/$(1)_$$process.log; \
	done
endef

# Notch-tone rectification of ta and the sampler, the three corners at once
.PHONY: rectify

rectify:
	$(call corner_runs,rectify,^(gm_ms|ta_power_mw) = |^(run|mode))

# Notch-tone DC of lodrv's steering switches on a free CH, the three corners
.PHONY: steer

steer:
	$(call corner_runs,steer,^(ch_level_v|phase_free_dc_uv) = )

# -----------------------------------------------------------------------------
# IF transfer            ta's 1 MHz current to CH and its noise resistance
# -----------------------------------------------------------------------------
# The three locked corners and ta's gm corner (ss, 85 C, 1.62 V), each from its
# header in benches/headers/, as the corner crossings take them.
TRANSFER_CORNERS := tt ss_cold ff_hot ss_hot_lv
TRANSFER_DIR     := $(RECORDS)/transfer

.PHONY: transfer

transfer:
	@mkdir -p $(TRANSFER_DIR)
	@printf 'set num_threads=1\n' > $(TRANSFER_DIR)/.spiceinit
	@for corner in $(TRANSFER_CORNERS); do \
	    sed -e "s#^\.lib /opt/pdk/.*sky130\.lib\.spice .*#.include $(CURDIR)/benches/headers/$$corner.spice#" \
	        -e '/^\.param vdd *= *1\.8$$/d' -e '/^\.temp 27$$/d' -e 's#\.\./\.\./cells/#$(CURDIR)/cells/#' \
	        benches/blocks/ta_if_tb.sp > $(TRANSFER_DIR)/$$corner.sp; \
	    (cd $(TRANSFER_DIR) && ngspice -b $$corner.sp > $$corner.log 2>&1) || exit 1; \
	    echo "== $$corner"; grep -E '^[a-z_0-9]+ = ' $(TRANSFER_DIR)/$$corner.log; \
	done

# -----------------------------------------------------------------------------
# Datasheet plot         from the chain run at tt
# -----------------------------------------------------------------------------
.PHONY: plot

plot: chain
	PYTHONPATH=python python3 -m betsinc.plot_chain build/signoff/betsinc.sim.chain/spec/chain/tt doc/chain_tt.png

# -----------------------------------------------------------------------------
# Datasheet from a sign-off run
# -----------------------------------------------------------------------------
# After make test: RUN names the run in the datasheet's table.
SIGNED := build/signoff/betsinc/spec

.PHONY: datasheet

datasheet:
	@test -n "$(RUN)" || { echo "datasheet: RUN must name the sign-off run"; exit 1; }
	PYTHONPATH=python python3 -m betsinc.datasheet_table $(SIGNED)/values.csv signoff/betsinc.limits.toml "$(RUN)" doc/datasheet.rst README.md
	PYTHONPATH=python python3 -m betsinc.run_tables $(SIGNED) README.md
	PYTHONPATH=python python3 -m betsinc.plot_rejection $(SIGNED)/values.csv doc/rejection.png
	PYTHONPATH=python python3 -m betsinc.plot_chain $(SIGNED)/chain/tt doc/chain_tt.png
	PYTHONPATH=python python3 -m betsinc.plot_response $(SIGNED) doc/if_response.png

# -----------------------------------------------------------------------------
# Corner crossings       each block's shortest bench beyond the locked corners
# -----------------------------------------------------------------------------
# Outside CI. Every bench runs at the three locked corners for reference and
# at the crossings that the specification's ranges allow: ss at -40 C and
# 1.98 V, ss at 85 C and 1.62 V (ta's gm corner), ff at 85 C and 1.62 V, ff at
# -40 C and 1.98 V, ss_cold with low passives, ff_hot with high passives, and
# the skewed sf and fs processes at 1.8 V and 27 C. The headers in
# benches/headers/ replace the bench's .lib line, vdd and temperature.
# Two runs at a time: make crossings (or CROSS_JOBS=1).
CROSSINGS      := ss_cold_hv ss_hot_lv ff_hot_lv ff_cold_hv ss_cold_rclow ff_hot_rchigh sf_typ fs_typ
LOCKED_CORNERS := tt ss_cold ff_hot
CROSS_CORNERS  := $(LOCKED_CORNERS) $(CROSSINGS)
CROSS_BENCHES  := blocks/lodrv_tb blocks/swdrv_tb blocks/sf_tb blocks/ta_tb blocks/bank_tb loop startup
CROSS_DIR      := build/crossings
CROSS_JOBS     ?= 2
CROSS_LOGS     := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),$(CROSS_DIR)/$(c)/$(b).log))

.PHONY: crossings crossing-runs

crossings:
	$(MAKE) -j$(CROSS_JOBS) crossing-runs
	PYTHONPATH=$(CURDIR)/python python3 -m betsinc.crossings $(CROSS_DIR) $(CROSS_CORNERS) \
	    | tee $(CROSS_DIR)/table.txt

crossing-runs: $(CROSS_LOGS)

# One deck a corner and bench. A run that stops keeps its log, and the table
# shows its missing figures.
define cross_rule
$(CROSS_DIR)/$(1)/%.log: benches/%.sp benches/headers/$(1).spice cells/ta.spice cells/lodrv.spice cells/swdrv.spice cells/bank.spice cells/sf.spice
	@mkdir -p $$(@D)
	@printf 'set num_threads=1\n' > $$(@D)/.spiceinit
	@sed -e 's#^\.lib /opt/pdk/.*sky130\.lib\.spice .*#.include $(CURDIR)/benches/headers/$(1).spice#' \
	    -e '/^\.param vdd *= *1\.8$$$$/d' -e '/^\.temp 27$$$$/d' \
	    -e 's#\.\./\.\./cells/#$(CURDIR)/cells/#' -e 's#\.\./cells/#$(CURDIR)/cells/#' \
	    -e 's#\$$$$ROOT#$(CURDIR)#' $$< > $$(@:.log=.sp)
	@echo "== $(1) $$*"
	@cd $$(@D) && { ngspice -b $$(notdir $$(@:.log=.sp)) > $$(notdir $$@).tmp 2>&1 \
	    || echo "ngspice exited with $$$$?" >> $$(notdir $$@).tmp; } && mv $$(notdir $$@).tmp $$(notdir $$@)
endef
$(foreach c,$(CROSS_CORNERS),$(eval $(call cross_rule,$(c))))

# -----------------------------------------------------------------------------
# DR11                   retimed rotation edges against LOP, one corner a run
# -----------------------------------------------------------------------------
# make dr11 CORNER=ss_cold (any header's name). One session sweeps the
# sequencer's output delay after CLK8 over DR11_DELAYS and prints every
# ROT gate edge against the LO-low window that it must fall in, the
# break-before-make between gates and the skew among the sixteen. At fs_typ
# and sf_typ the delays are the routed sequencer's at the fast and slow
# Liberty corners: make dr11 CORNER=fs_typ DR11_DELAYS="0.3n 1.76n".
DR11_DIR    = $(RECORDS)/dr11/$(CORNER)
DR11_DELAYS ?= 0.1n 0.3n 0.5n 0.7n 0.9n 1.1n 1.3n 1.5n 1.7n 1.9n 2.0n

.PHONY: dr11

dr11:
	@mkdir -p $(DR11_DIR)
	rm -f $(DR11_DIR)/dr11_*.raw
	printf 'set num_threads=1\n' > $(DR11_DIR)/.spiceinit
	sed -e 's#^\.lib /opt/pdk/.*sky130\.lib\.spice .*#.include $(CURDIR)/benches/headers/$(CORNER).spice#' \
	    -e '/^\.param vdd *= *1\.8$$/d' -e 's#\.\./cells/#$(CURDIR)/cells/#' \
	    -e 's#^set delays = .*#set delays = ( $(DR11_DELAYS) )#' benches/dr11.sp > $(DR11_DIR)/run.sp
	cd $(DR11_DIR) && ngspice -b run.sp > run.log 2>&1
	PYTHONPATH=$(CURDIR)/python python3 -m betsinc.edges $(DR11_DIR) > $(DR11_DIR)/edges.txt; \
	    status=$$?; cat $(DR11_DIR)/edges.txt; exit $$status

# -----------------------------------------------------------------------------
# FAST hold              ta's self-bias from a fast supply ramp, FAST held
# -----------------------------------------------------------------------------
# make hold CORNER=ss_cold (any header's name). Prints the time after the
# ramp from which ta's output, gate, VCM and VPRE stay within 5 mV.
HOLD_DIR = $(RECORDS)/hold/$(CORNER)

.PHONY: hold

hold:
	@mkdir -p $(HOLD_DIR)
	printf 'set num_threads=1\n' > $(HOLD_DIR)/.spiceinit
	sed -e 's#^\.lib /opt/pdk/.*sky130\.lib\.spice .*#.include $(CURDIR)/benches/headers/$(CORNER).spice#' \
	    -e '/^\.param vdd=1\.8$$/d' -e 's#\.\./cells/#$(CURDIR)/cells/#' benches/hold.sp > $(HOLD_DIR)/run.sp
	cd $(HOLD_DIR) && ngspice -b run.sp > run.log 2>&1
	@grep -E '^[a-z_0-9]+ = ' $(HOLD_DIR)/run.log | tee $(HOLD_DIR)/settle.txt

# -----------------------------------------------------------------------------
# Model step pair        clocked parameter runs at 10 and 5 ps, schematic bank
# -----------------------------------------------------------------------------
.PHONY: model-step

model-step: $(RECORD_CELLS)
	@mkdir -p $(RECORDS)/model_step
	PYTHONPATH=$(CURDIR)/python python3 -m betsinc.model_bench --dir $(RECORDS)/model_step/$(CORNER) \
	    --header benches/headers/$(CORNER).spice --netlist $(RECORD_CELLS) \
	    --vdd $(word 2,$(corner_words)) --temp $(word 3,$(corner_words)) \
	    | tee $(RECORDS)/model_step/$(CORNER).txt

# -----------------------------------------------------------------------------
# Record proof           the trim bench's record settings where they are used
# -----------------------------------------------------------------------------
# Each case is a trim job of the sign-off run in $(SIGNED) (its header with
# the sample's seed, its cells with the extracted bank, its codes), recorded
# at the CI settings, at half the step, and at a tenth of the reltol with
# the sparse solver. Outside CI both cases and their three records run side
# by side, each record's sessions one after another: six sessions at once,
# one thread each. PROOF_ARGS=--reuse keeps runs already finished on the
# same files.
.PHONY: record-proof

PROOF_CASES ?= tt_sample_1 ss_cold_sample_2
PROOF_ARGS  ?=

record-proof:
	@mkdir -p $(RECORDS)/proof
	pids=; for case in $(PROOF_CASES); do \
	    PYTHONPATH=python python3 -m betsinc.record_proof --case $(SIGNED)/trim/$$case \
	        --dir $(RECORDS)/proof/$$case $(PROOF_ARGS) \
	        > $(RECORDS)/proof/$$case.txt 2>&1 & \
	    pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for case in $(PROOF_CASES); do echo "== $$case"; cat $(RECORDS)/proof/$$case.txt; done; \
	exit $$status
