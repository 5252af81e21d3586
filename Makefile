PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells stage test unit signoff crossings sndr plots clean

all: cells sequencer-cosim layout

cells: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@ && ! grep -q "IS MISSING" $@

include rtl/rtl.mk
include layout/layout.mk

# MAIN JOB
stage: all
	signoff sim signoff/hop_ramp.toml stage --corner tt

# TESTS
unit:
	python3 -m pytest -q tests

signoff: all
	@echo "Open items, from signoff/pending:"
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit rules signoff

# CROSSINGS
# Each block's shortest bench and the stage at the crossings of the specification's ranges. Too
# long for CI, so the figures go into doc/crossings.md by hand.
CROSSINGS := ss_fastpass,ff_low,ff_slowpass,sf_cold,fs_cold
CROSSING_BENCHES := tgate detector_delay noise ramps fine_sink fine_sink_loop bias_loop bias_startup wake cout bootstrap stage

crossings: all
	@mkdir -p build
	signoff sim crossings/hop_ramp_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

# SNDR
# A 16384-sample sine through the model at tt, with its parameters from the block runs. The
# figures and the spectrum's file are recorded in doc/sndr.md by hand.
sndr: all
	@mkdir -p build
	signoff sim sndr/hop_ramp_sndr.toml sndr_long --corner tt --samples 0 --out build/sndr \
	  > build/sndr.log 2>&1; status=$$?; cat build/sndr.log; exit $$status

# DATASHEET PLOTS
# By hand, with a Python that has matplotlib (PLOT_PYTHON). The waveforms come from decks run at
# tt. The residue plot reads the stage bench's run folders of a signoff run (SIGNOFF_RUN), and the
# spectrum the one that make sndr leaves.
PLOT_PYTHON ?= python3
SIGNOFF_RUN ?= build/signoff/hop_ramp
PLOT_TITLE ?= local run

plots: all
	signoff sim doc/waves/waves.toml conversion_wave wake_wave --corner tt --samples 0 --out build/waves
	$(PLOT_PYTHON) doc/plot_waves.py conversion build/waves/spec/conversion_wave/tt/conversion.txt \
	  --title "One conversion at 0.58 V, tt, extracted core ($(PLOT_TITLE))" --out doc/plots/conversion.png
	$(PLOT_PYTHON) doc/plot_waves.py wake build/waves/spec/wake_wave/tt/wake.txt \
	  --title "Wake from power-down, tt, extracted core ($(PLOT_TITLE))" --out doc/plots/wake.png
	$(PLOT_PYTHON) doc/plot_residue.py $(foreach corner,tt ss_cold ff_hot,$(corner)=$(SIGNOFF_RUN)/spec/stage/$(corner)/conversions.txt) \
	  --title "Stage bench, extracted core ($(PLOT_TITLE))" --out doc/plots/residue.png
	$(PLOT_PYTHON) doc/plot_sndr.py build/sndr/spec/sndr_long/tt/spectrum_noise.txt \
	  --title "Model at tt with noise, 16384 samples (make sndr, $(PLOT_TITLE))" --out doc/plots/sndr.png

clean:
	rm -rf build
