XSCHEM_CELLS := ota ota_out bias vcm sqr rep integ
NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
FLOW_REPORTS := build/flow/reports/sky130hd/sequencer/base
CORNER_DECKS := benches/core_kc.sp benches/core_op.sp benches/ota_range.sp
CROSSINGS := crossings/kenit_crossings.toml
CROSSING_CORNERS = $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p;}' $(CROSSINGS))
CROSSING_BENCHES := chan zero stab noise
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 3

.PHONY: all netlists rtl layout layout_plot chan seq signoff test margins crossings convergence transfer plots cases convergence_zero convergence_pd operating_point run_budget \
	flow flow_plot tables ripple_sweep fast_clock sampled_noise window_records model_record model_plots model_convergence error_budget clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line, its continuation and .ends, so they are restored for plain ngspice runs
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem/$* $< >build/xschem/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice >$@

# Sequencer for d_cosim: 10 MHz for the channel benches, 50 MHz for the fastest-clock run, and a build whose
# WIN 11 gives 45 us for the window records
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_50mhz.vvp build/rtl/sequencer_45us.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DKENIT_CLK_HZ=10000000 -o $@ $(RTL)

build/rtl/sequencer_50mhz.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DKENIT_CLK_HZ=50000000 -o $@ $(RTL)

build/rtl/sequencer_45us.vvp: $(RTL) tb/sequencer_cosim_45us.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DKENIT_CLK_HZ=10000000 -s sequencer_cosim_45us -o $@ $(RTL) tb/sequencer_cosim_45us.sv

# Core layout, drawn by the kit's device generators in Magic (build/layout/core.gds)
PDK_ROOT ?= /opt/pdk
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -rf $@ build/layout/cells
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl >build/layout/magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# Picture of the core layout (doc/plots/core_layout.png, generated, committed)
layout_plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/core.gds doc/plots/core_layout.png

# Channel at typical, printing the step
chan: all
	signoff sim signoff/kenit.toml chan --corner tt | tee build/chan_tt.log
	@grep -E '^ *step_mv|step' build/chan_tt.log | head -5

# Sequencer bench around the model and the reset test, in Icarus, printing failures and reset_unknowns
seq:
	SIGNOFF_DIR=build/seq python3 python/seq_bench.py

# The project's check: signoff run, whole, on each configuration
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: all
	python3 -m pytest -q tests
	@echo "== signoff/pending: figures not met and cases still open"
	@cat signoff/pending
	$(MAKE) signoff

# Core coupling gain and operating margins of the core and the OTAs at tt and the three 1.62 V corners (recorded in doc/)
margins: all
	python3 python/corner_runs.py $(CORNER_DECKS) >build/margins.md
	cp build/margins.md doc/margins.md
	cat doc/margins.md

# Shortest bench of each block at the crossings outside the locked corners, CROSSINGS_JOBS runs at a time, each in
# its own folder (recorded in doc/crossings.md). The longest benches are queued first.
crossings: all
	@mkdir -p $(CROSSINGS_OUT)
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$corner $$bench; done; done | \
	xargs -P $(CROSSINGS_JOBS) -n 2 sh -c 'signoff sim $(CROSSINGS) $$1 --corner $$0 --samples 0 --out $(CROSSINGS_OUT)/$$0_$$1 \
	>$(CROSSINGS_OUT)/$$0_$$1.log 2>&1; status=$$?; echo "$$0 $$1 exit $$status"; exit $$status'; \
	status=$$?; grep -h '^row ' $(CROSSINGS_OUT)/*.log; exit $$status

# Convergence sweeps at tt and ff_cold, of chan (doc/convergence.md) and of the zero-input runs (doc/convergence_zero.md),
# and at tt and ff_hot of the power-down bench (doc/convergence_pd.md),
# all generated; run folders in KENIT_RUNS, by default build/runs
convergence: all
	python3 python/convergence.py chan
	cp build/convergence.md doc/convergence.md

convergence_zero: all
	python3 python/convergence.py zero
	cp build/convergence_zero.md doc/convergence_zero.md

convergence_pd: all
	python3 python/convergence.py pd
	cp build/convergence_pd.md doc/convergence_pd.md

# chan and zero at tt and ff_cold started from a Newton operating point, against their own runs from the transient
# fallback (doc/operating_point.md, generated); run folders in KENIT_RUNS, by default build/runs
operating_point: all
	python3 python/operating_point.py
	cp build/operating_point.md doc/operating_point.md

# Step against burst amplitude at tt and ff_cold at the setting that doc/convergence.md chose, fitted through the origin
# (doc/transfer.md, generated)
transfer: all
	python3 python/transfer.py
	cp build/transfer.md doc/transfer.md

# Datasheet plot: one measurement at tt on the extracted core (doc/plots/chan_tt.png, generated, committed)
plots: all
	signoff extract signoff/core.toml core
	python3 python/plot_chan.py

# Review cases outside CI: an early START at tt and ss_cold, overload then a normal measurement at tt
cases: all
	@mkdir -p build/cases
	for corner in tt ss_cold; do \
		signoff sim tests/cases/cases.toml early_start --corner $$corner --samples 0 --out build/cases/early_start_$$corner \
			| tee build/cases/early_start_$$corner.log || exit 1; \
	done
	signoff sim tests/cases/cases.toml overload --corner tt --samples 0 --at amp=0.15,1 --out build/cases/overload_tt \
		| tee build/cases/overload_tt.log

# Sequencer through the stock OpenROAD sky130hd flow at 50 MHz, timed at the slow and fast corners (doc/flow.md)
flow:
	rm -rf build/flow
	bash flow/run_flow.sh build/flow

# Picture of the routed sequencer, shrunk from the flow's own (doc/plots/sequencer_routed.png, generated, committed)
flow_plot: flow
	python3 -c 'from PIL import Image; image = Image.open("$(FLOW_REPORTS)/final_routing.webp.png").convert("RGB"); \
	image = image.resize((image.width * 2 // 3, image.height * 2 // 3), Image.LANCZOS); \
	image.quantize(colors=64).save("doc/plots/sequencer_routed.png", optimize=True)'

# Per-bench budget in chan-equivalents of a whole signoff run of signoff/kenit.toml, from its out folder OUT
# (the table in doc/run_times.md)
BUDGET_RUN ?= build/signoff/kenit
run_budget:
	python3 python/run_budget.py $(BUDGET_RUN) --reference $(BUDGET_RUN)/spec/chan/tt/run.log

# Results tables of the README and the datasheet from the values of a whole signoff run, named by RUN
# (make tables RUN="the CI run of commit abc1234 on 2026-12-24"), and optionally the step of a chan run on
# the core's schematic beside the extracted one (SCHEMATIC=values.csv SCHEMATIC_RUN="...")
tables:
	@test -n "$(RUN)" || { echo 'tables: give RUN="the CI run of commit ... on ..."' >&2; exit 1; }
	python3 python/tables.py --run "$(RUN)" $(if $(SCHEMATIC),--schematic "$(SCHEMATIC)" --schematic-run "$(SCHEMATIC_RUN)")

# RECORDS OUTSIDE CI
# Each runs through records/kenit_records.toml into a folder of its own under RECORDS_OUT, and at most
# RECORDS_JOBS ngspice runs at once. Each record in doc/ is generated and names its run.
RECORDS := records/kenit_records.toml
RECORDS_OUT ?= build/records
RECORDS_JOBS ?= 3
export RECORDS_JOBS

# One bench at one corner into RECORDS_OUT/NAME, with its log beside it: $(call sim,CONFIG,BENCH,CORNER,NAME,FLAGS)
define sim
mkdir -p $(RECORDS_OUT) && signoff sim $(1) $(2) --corner $(3) --samples 0 $(5) --out $(RECORDS_OUT)/$(4) \
	>$(RECORDS_OUT)/$(4).log 2>&1 || { tail -20 $(RECORDS_OUT)/$(4).log; exit 1; }
endef

# Ripple at twelve phases over one period at ff_cold, against a clean run (doc/ripple_sweep.md)
ripple_sweep: all
	$(call sim,$(RECORDS),ripple_sweep,ff_cold,ripple_sweep)
	cat $(RECORDS_OUT)/ripple_sweep.log
	cp $(RECORDS_OUT)/ripple_sweep/spec/ripple_sweep/ff_cold/ripple_sweep.md doc/ripple_sweep.md

# chan and zero at ss_cold with the sequencer and the clock at 50 MHz (doc/fast_clock.md)
fast_clock: all
	$(call sim,$(RECORDS),fast_clock,ss_cold,fast_clock)
	cat $(RECORDS_OUT)/fast_clock.log
	cp $(RECORDS_OUT)/fast_clock/spec/fast_clock/ss_cold/fast_clock.md doc/fast_clock.md

# Noise that the resets sample, .noise of each reset state on the schematic at tt and ff_cold (doc/sampled_noise.md)
sampled_noise: all
	for corner in tt ff_cold; do $(call sim,$(RECORDS),reset_noise,$$corner,reset_noise_$$corner,--schematic); done
	python3 python/sampled_noise.py $(RECORDS_OUT)/reset_noise_tt $(RECORDS_OUT)/reset_noise_ff_cold >$(RECORDS_OUT)/sampled_noise.md
	cp $(RECORDS_OUT)/sampled_noise.md doc/sampled_noise.md
	cat doc/sampled_noise.md

# Model against transistors at 50, 100 and 150 mV at ff_cold and ss_hot, each corner in its own folder
# (doc/model_record.md)
MODEL_CORNERS := ff_cold ss_hot
MODEL_RUNS = $(foreach corner,$(MODEL_CORNERS),$(RECORDS_OUT)/model_record_$(corner)/spec/model_record/$(corner))
MODEL_TT = $(RECORDS_OUT)/model_tt/spec/model/tt
AGREE_TT = $(RECORDS_OUT)/agree_tt/spec/agree/tt

model_record: all
	for corner in $(MODEL_CORNERS); do $(call sim,$(RECORDS),model_record,$$corner,model_record_$$corner); done
	python3 python/model_record.py $(MODEL_RUNS) >$(RECORDS_OUT)/model_record.md
	cp $(RECORDS_OUT)/model_record.md doc/model_record.md
	cat doc/model_record.md

# Transfer and linearity of the model at tt and the record corners (doc/plots/model_*.png, shown in
# doc/model_record.md). It needs the runs of model_record in RECORDS_OUT. The model and agree benches run one
# after the other, because each runs up to three ngspice runs at once.
model_plots: all
	$(call sim,signoff/kenit.toml,model,tt,model_tt)
	$(call sim,signoff/kenit.toml,agree,tt,agree_tt)
	python3 python/plot_model.py --agree $(AGREE_TT) $(MODEL_TT) $(MODEL_RUNS)
	python3 python/model_record.py --tt $(MODEL_TT) --agree $(AGREE_TT) $(MODEL_RUNS) >$(RECORDS_OUT)/model_record.md
	cp $(RECORDS_OUT)/model_record.md doc/model_record.md

# The model bench's core run with each tolerance one value tighter, at tt and ff_cold (doc/model_convergence.md)
model_convergence: all
	for corner in tt ff_cold; do $(call sim,$(RECORDS),model_convergence,$$corner,model_convergence_$$corner); done
	python3 python/model_convergence.py $(RECORDS_OUT)/model_convergence_tt/spec/model_convergence/tt \
		$(RECORDS_OUT)/model_convergence_ff_cold/spec/model_convergence/ff_cold >doc/model_convergence.md
	cat doc/model_convergence.md

# The window length outside CI (doc/window_records.md): zero and the node margin in the 60 us window at every
# corner, with the sink gates' sampled noise at ff_cold and ff_hot, ripple in the 15 and 7.5 us windows at tt, and
# the wake and short-window agreement at the corners that CI leaves out. Each run is one job of a make of its own,
# longest first, so that at most RECORDS_JOBS ngspice runs go at once, and a failed run is listed in the record.
WINDOW_CORNERS := tt ss_cold ff_hot ff_cold ss_hot
WINDOW_RUNS := window_wake_ff_cold window_wake_ss_hot window_agree_ss_cold window_agree_ff_hot \
	$(foreach corner,$(WINDOW_CORNERS),window_headroom_$(corner)) window_ripple_15 window_ripple_7p5 \
	$(foreach corner,$(WINDOW_CORNERS),window_zero_$(corner)) window_noise_ff_cold window_noise_ff_hot

window_records: all
	status=0; $(MAKE) -k -j$(RECORDS_JOBS) $(WINDOW_RUNS) || status=$$?; \
	python3 python/window_records.py $(RECORDS_OUT) >$(RECORDS_OUT)/window_records.md || exit 1; \
	cp $(RECORDS_OUT)/window_records.md doc/window_records.md; cat doc/window_records.md; exit $$status

window_zero_%:
	$(call sim,$(RECORDS),window_zero,$*,$@)

window_headroom_%:
	$(call sim,$(RECORDS),window_headroom,$*,$@)

window_wake_%:
	$(call sim,$(RECORDS),wake,$*,$@)

window_agree_%:
	$(call sim,$(RECORDS),agree_short,$*,$@)

window_ripple_%:
	$(call sim,$(RECORDS),$@,tt,$@)

window_noise_%:
	$(call sim,$(RECORDS),reset_noise,$*,$@,--schematic)

# ERROR BUDGET
# The model rerun in Icarus from one agree bench's parameter file PARAMS, with one effect taken out at a time, beside
# the figures of a whole signoff run of signoff/kenit.toml (its spec folder CI) and the records (doc/error_budget.md).
# MODEL_RUN and CI_RUN name the runs behind PARAMS and CI. They reach the script through the environment, because
# their text quotes commands in backticks, which the shell would run if make pasted them into the recipe.
BUDGET_OUT ?= build/error_budget
BUDGET_JOBS ?= 3
export MODEL_RUN CI_RUN

error_budget:
	@test -n "$(PARAMS)" -a -n "$$MODEL_RUN" -a -n "$(CI)" -a -n "$$CI_RUN" || \
		{ echo 'error_budget: give PARAMS, MODEL_RUN, CI and CI_RUN' >&2; exit 1; }
	python3 python/error_budget.py $(PARAMS) --model-run "$$MODEL_RUN" --ci $(CI) --ci-run "$$CI_RUN" \
		--out $(BUDGET_OUT) --jobs $(BUDGET_JOBS) --command "make error_budget PARAMS=$(PARAMS) CI=$(CI) BUDGET_OUT=$(BUDGET_OUT)"
	cat doc/error_budget.md

clean:
	rm -rf build
