# noonshaper

BLOCKS := bias preamp servo integrator fvf bandpass blh peak_det
BUILD := build
NETLISTS := $(BLOCKS:%=$(BUILD)/netlist/%.spice)
CHANNEL := $(BUILD)/noonshaper.spice
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt
BENCH ?= function
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist channel channel-extracted lock test unit sim block review clean

all: channel
	tclsh scripts/main.tcl

netlist: $(NETLISTS)

channel: $(CHANNEL)

$(BUILD)/netlist/%.spice: design/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# drawn blocks: Magic in batch, its log kept beside the GDS
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/bandpass.gds

$(BUILD)/layout/bandpass.gds: design/bandpass.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	@echo "magic: drawing bandpass (log in $(dir $@)bandpass.log)"
	@cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > bandpass.log 2>&1 < /dev/null; \
		grep -E "^(bandpass:|Error)" bandpass.log || true
	@test -s $@ || { echo "magic wrote no layout for bandpass, see $(dir $@)bandpass.log"; exit 1; }

layout-png: doc/bandpass_layout.png

doc/bandpass_layout.png: $(BUILD)/layout/bandpass.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

$(CHANNEL): $(NETLISTS) scripts/channel.tcl
	tclsh scripts/channel.tcl $(BUILD)/netlist $@

# the channel with the drawn blocks as extracted, for plain runs
channel-extracted: $(NETLISTS) scripts/channel.tcl layout
	signoff extract signoff/bandpass.toml bandpass
	tclsh scripts/channel.tcl $(BUILD)/netlist $(BUILD)/noonshaper_extracted.spice $(BUILD)/extracted

# copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: channel layout
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

unit:
	tclsh tests/all.tcl

# behavioural model of the channel in Icarus and Verilator, and its tests alone
.PHONY: model model-test
model:
	tclsh model/runner.tcl $(BUILD)/model

model-test:
	@mkdir -p $(BUILD)/model
	@tclsh tests/model.test 2>&1 | tee $(BUILD)/model/test.log
	@grep -Eq 'Total.*Failed[[:space:]]+0$$' $(BUILD)/model/test.log

# one bench at one corner while designing: make sim BENCH=peaking CORNER=ss_hot
sim: channel layout
	signoff sim signoff/noonshaper.toml $(BENCH) --corner $(CORNER)

# one plain deck at one corner: make block DECK=sim/blocks/fvf_loop.sp CORNER=ss_cold (VIEW=extracted)
VIEW ?= schematic
block: netlist $(if $(filter extracted,$(VIEW)),channel-extracted)
	tclsh scripts/run_deck.tcl $(DECK) $(CORNER) "" $(VIEW)

# design-review runs, printed and kept in build/review.log
REVIEW := sim/blocks/bandpass_code0.sp:tt sim/blocks/bandpass_code0.sp:ss_cold \
	sim/blocks/bandpass_code0.sp:ss_hot sim/blocks/bandpass_code0.sp:ff_hot \
	sim/blocks/fvf_window.sp:ss_cold sim/blocks/fvf_window.sp:ff_hot \
	sim/blocks/preamp_step.sp:ss_cold sim/blocks/preamp_step.sp:ff_hot \
	sim/blocks/preamp_gain.sp:ss_cold sim/review/gain.sp:ss_cold \
	sim/blocks/peak_det_follow.sp:ss_cold sim/linearity.sp:ss_cold \
	sim/peaking.sp:ff_cold sim/review/plates.sp:ff_hot sim/linearity.sp:ff_hot \
	sim/blocks/preamp_op.sp:tt sim/blocks/preamp_op.sp:ss_cold \
	sim/blocks/preamp_op.sp:ss_hot sim/blocks/preamp_op.sp:ff_hot sim/blocks/preamp_op.sp:ff_cold \
	sim/review/holder_code0.sp:tt sim/review/holder_code0.sp:ss_cold

review: channel
	@rm -f $(BUILD)/review.log
	@for run in $(REVIEW); do \
		deck=$${run%%:*}; corner=$${run##*:}; \
		tclsh scripts/run_deck.tcl $$deck $$corner $(BUILD)/runs/review/$$(basename $$deck .sp)_$$corner \
			> $(BUILD)/review.last 2>&1; status=$$?; \
		cat $(BUILD)/review.last; cat $(BUILD)/review.last >> $(BUILD)/review.log; \
		[ $$status -eq 0 ] || exit 1; \
	done

# device area of every block and the channel estimate
.PHONY: area
area: netlist
	tclsh scripts/area.tcl

# block and channel benches at the corner crossings, outside CI
.PHONY: crossings
crossings: channel channel-extracted
	tclsh scripts/crossings.tcl

# limits of use outside CI, on the extracted band-pass stage, three undershoot runs
# and two DC-current runs at once
.PHONY: undershoot dc-current
UNDERSHOOT_CORNERS := tt ss_cold ss_hot ff_hot ff_cold

undershoot: channel-extracted
	@rm -rf $(UNDERSHOOT_CORNERS:%=$(BUILD)/runs/undershoot/%) $(UNDERSHOOT_CORNERS:%=$(BUILD)/runs/undershoot/%.log)
	@mkdir -p $(BUILD)/runs/undershoot
	@printf '%s\n' $(UNDERSHOOT_CORNERS) | xargs -P 3 -I CORNER sh -c \
		'tclsh scripts/run_deck.tcl sim/undershoot.sp CORNER $(BUILD)/runs/undershoot/CORNER extracted \
		> $(BUILD)/runs/undershoot/CORNER.log 2>&1 || { echo "undershoot at CORNER failed"; exit 1; }'; \
		status=$$?; \
		for corner in $(UNDERSHOOT_CORNERS); do cat $(BUILD)/runs/undershoot/$$corner.log; done \
			> $(BUILD)/runs/undershoot/undershoot.log; \
		cat $(BUILD)/runs/undershoot/undershoot.log; \
		exit $$status

dc-current: channel-extracted
	tclsh scripts/dc_current.tcl

# the baseline servo on the transistors, outside CI, at most two runs at once
.PHONY: startup servo-rate dark-train

startup: channel-extracted
	tclsh scripts/startup.tcl

servo-rate: channel-extracted
	tclsh scripts/servo_rate.tcl

dark-train: channel-extracted
	tclsh scripts/dark_train.tcl

# held values at 100 kHz on the transistors against the model, outside CI, two runs at once
.PHONY: rate-run
rate-run: channel-extracted
	tclsh scripts/rate_run.tcl
	tclsh scripts/results_tables.tcl

# long sweeps on the behavioural model, results in doc/results
# SWEEP_JOBS sets how many parameter benches and transistor runs go at once
.PHONY: sweep-linearity sweep-pileup sweep-darkcount plots
SWEEP_JOBS ?= 5

sweep-linearity: channel-extracted
	tclsh scripts/sweeps.tcl linearity $(SWEEP_JOBS)
	tclsh scripts/results_tables.tcl

sweep-pileup: channel-extracted
	tclsh scripts/sweeps.tcl pileup $(SWEEP_JOBS)
	tclsh scripts/results_tables.tcl

sweep-darkcount: channel-extracted
	tclsh scripts/sweeps.tcl darkcount $(SWEEP_JOBS)
	tclsh scripts/results_tables.tcl

# datasheet plots from the last signoff run and the sweeps; gnuplot comes from apt
plots:
	@command -v gnuplot > /dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl
	tclsh scripts/datasheet_table.tcl

clean:
	rm -rf $(BUILD)
