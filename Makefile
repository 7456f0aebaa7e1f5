XSCHEM_CELLS := ota ota_out bias vcm sqr rep integ
NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
CORNER_DECKS := benches/core_kc.sp benches/core_op.sp benches/ota_range.sp

.PHONY: all netlists rtl layout layout_plot chan signoff test margins plots clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line, its continuation and .ends, so they are restored for plain ngspice runs
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem/$* $< >build/xschem/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice >$@

# Sequencer for d_cosim: 10 MHz for the channel benches, 50 MHz for the fastest-clock run
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_50mhz.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DKENIT_CLK_HZ=10000000 -o $@ $(RTL)

build/rtl/sequencer_50mhz.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DKENIT_CLK_HZ=50000000 -o $@ $(RTL)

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

# The project's check: signoff run, whole, on each configuration
signoff: all layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: all
	python3 -m pytest -q tests
	$(MAKE) signoff

# Core coupling gain and operating margins of the core and the OTAs at tt and the three 1.62 V corners (recorded in doc/)
margins: all
	python3 python/corner_runs.py $(CORNER_DECKS) >build/margins.md
	cp build/margins.md doc/margins.md
	cat doc/margins.md

# Datasheet plot: one measurement at tt (doc/plots/chan_tt.png, generated, committed)
plots: all
	python3 python/plot_chan.py

clean:
	rm -rf build
