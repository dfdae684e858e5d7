SIGNOFF ?= signoff
CONFIG := signoff/sukhet.toml
RUNS := build/signoff
STEPS := 40e-12 20e-12 10e-12 5e-12

.PHONY: sim test signoff sweep iip3-step blocks ci clean

# Conversion gain at the design centre, typical corner
sim:
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

test:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# Conversion gain at every code in both settings, typical corner
sweep:
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt
	tclsh scripts/record.tcl sweep "make sweep" \
		$(RUNS)/sukhet.sim.sweep/spec/sweep/tt/sweep.rst > doc/code_sweep.rst.new && mv doc/code_sweep.rst.new doc/code_sweep.rst

# IIP3 at each time step in turn, typical corner
iip3-step:
	mkdir -p build/iip3_step
	for step in $(STEPS); do \
		SUKHET_IIP3_STEP=$$step $(SIGNOFF) sim $(CONFIG) iip3 --corner tt || exit 1; \
		cp $(RUNS)/sukhet.sim.iip3/spec/iip3/tt/command.log build/iip3_step/$$step.log || exit 1; \
	done
	tclsh scripts/record.tcl step "make iip3-step" \
		$(foreach step,$(STEPS),build/iip3_step/$(step).log) > doc/iip3_step.rst.new && mv doc/iip3_step.rst.new doc/iip3_step.rst

ci:
	.ci/run

clean:
	rm -rf build

# Block benches by hand at tt, outside signoff
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
blocks:
	for block in $(BLOCKS); do \
		mkdir -p build/blocks/$$block && \
		printf '* %s block bench at tt\n.lib %s tt\n.param vdd=1.8\n.temp 27\n.include %s\n.end\n' \
			$$block $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
			$(CURDIR)/benches/blocks/$$block.sp > build/blocks/$$block/run.sp && \
		(cd build/blocks/$$block && ngspice -b run.sp > run.log 2>&1) || exit 1; \
		echo "== $$block"; grep -E '^[a-z_0-9]+ = ' build/blocks/$$block/run.log; \
	done
