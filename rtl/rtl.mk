SEQUENCER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv

.PHONY: sequencer-cosim sequencer-test sequencer-smoke

sequencer-cosim: build/rtl/sequencer_cosim.vvp

# The kit's cell file is read as a library, so only the clock gate is
# elaborated. iverilog's complaints about the cells' specify blocks stay in the log.
build/rtl/sequencer_cosim.vvp: $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES) \
	  -l $(SEQUENCER_CELLS)/sg13g2_stdcell.v -l $(SEQUENCER_CELLS)/sg13g2_udp.v > $@.log 2>&1 \
	  || { grep -v 'sorry: ifnone' $@.log; rm -f $@; exit 1; }

sequencer-test:
	sh tests/sequencer/run.sh

# signoff writes the project's root into a deck in place of $ROOT. By hand,
# ngspice leaves "$ROOT" to the shell, which takes it from the environment.
sequencer-smoke: build/rtl/sequencer_cosim.vvp
	@mkdir -p build/rtl/smoke
	cd build/rtl/smoke && ROOT=$(CURDIR) ngspice -b $(CURDIR)/benches/cosim_smoke.sp > cosim_smoke.log 2>&1
	@! grep -E 'Error|Unable|mismatched' build/rtl/smoke/cosim_smoke.log
	@grep -E '^[a-z_0-9]+ = ' build/rtl/smoke/cosim_smoke.log
