SIGNOFF ?= signoff
comma := ,
space := $(empty) $(empty)
CONFIG := signoff/sukhet.toml
IQ_CONFIG := signoff/sukhet_iq.toml
RUNS := build/signoff
STEPS := 40e-12 20e-12 10e-12

# gnuplot for the plots, from Debian's packages when it is missing
GNUPLOT = command -v gnuplot > /dev/null || { \
	if [ "$$(id -u)" -eq 0 ]; then apt-get update -q && apt-get install -y -q gnuplot-nox; \
	else sudo apt-get update -q && sudo apt-get install -y -q gnuplot-nox; fi; }

.PHONY: sim test signoff sweep iip3-step blocks crossings mismatch ci clean layout layout-png \
	model model-tables model-records model-trim datasheet code-step lo-drive lo2-drive \
	mixer-step mixer-settle iq-step iq-settle sideband cpu-time space isolation p1db

# Conversion gain at the design centre, typical corner. The bench
# simulates the drawn core, so the layout and the model are built first.
sim: layout model
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

test:
	tclsh tests/all.tcl

# Verilog-A model for the model bench, compiled beside its target and then
# moved, so a bench never reads a half-written file
OSDI := build/model/sukhet.osdi
model: $(OSDI)
$(OSDI): model/sukhet.va
	mkdir -p build/model
	openvaf model/sukhet.va -o $(OSDI).new
	mv $(OSDI).new $(OSDI)

# The logic bench's table of the model at tt, from the last whole run
MODEL_LOG := $(RUNS)/sukhet/spec/model/tt/command.log
model-tables:
	tclsh scripts/model_tables.tcl $(MODEL_LOG) "signoff run signoff/sukhet.toml" > benches/logic/model_tt.svh.new
	mv benches/logic/model_tt.svh.new benches/logic/model_tt.svh

signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(IQ_CONFIG)

# Conversion gain at every code in both settings, and the test-mode gain,
# at every corner
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SWEEP := build/sweep
sweep:
	rm -rf $(SWEEP)
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out $(SWEEP)
	tclsh scripts/record.tcl sweep "make sweep" $(CONFIG) \
		$(foreach corner,$(CORNERS),$(corner) $(SWEEP)/spec/sweep/$(corner)/sweep.rst) > doc/code_sweep.rst.new
	tclsh scripts/record.tcl sweep-data "make sweep" \
		$(foreach corner,$(CORNERS),$(corner) $(SWEEP)/spec/sweep/$(corner)/command.log) > doc/data/sweep.csv.new
	mv doc/code_sweep.rst.new doc/code_sweep.rst
	mv doc/data/sweep.csv.new doc/data/sweep.csv

# Conversion gain against LO drive at every corner
LODRIVE := build/lodrive
lo-drive: layout
	rm -rf $(LODRIVE)
	$(SIGNOFF) sim $(CONFIG) lodrive --corner $(subst $(space),$(comma),$(CORNERS)) -j 5 --out $(LODRIVE)
	tclsh scripts/record.tcl lodrive "make lo-drive" \
		$(foreach corner,$(CORNERS),$(corner) $(LODRIVE)/spec/lodrive/$(corner)/command.log) > doc/lo_drive.rst.new
	tclsh scripts/record.tcl lodrive-data "make lo-drive" \
		$(foreach corner,$(CORNERS),$(corner) $(LODRIVE)/spec/lodrive/$(corner)/command.log) > doc/data/lo_drive.csv.new
	mv doc/lo_drive.rst.new doc/lo_drive.rst
	mv doc/data/lo_drive.csv.new doc/data/lo_drive.csv

# IIP3 at each time step, typical corner, the three runs at once
IIP3_STEP := build/iip3_step
iip3-step: layout
	rm -rf $(IIP3_STEP) && mkdir -p $(IIP3_STEP)
	for step in $(STEPS); do \
		( SUKHET_IIP3_STEP=$$step $(SIGNOFF) sim $(CONFIG) iip3 --corner tt --out $(IIP3_STEP)/$$step \
			> $(IIP3_STEP)/$$step.out 2>&1; echo $$? > $(IIP3_STEP)/$$step.rc ) & \
	done; wait
	tclsh scripts/record.tcl step "make iip3-step" \
		$(foreach step,$(STEPS),$(IIP3_STEP)/$(step)/spec/iip3/tt/command.log) > doc/iip3_step.rst.new
	mv doc/iip3_step.rst.new doc/iip3_step.rst

# Shortest bench of each block and the whole-mixer benches at the corner
# crossings. Each run is one bench at one corner, two at a time. signoff
# exits 1 on a missed row too, so the page script reads each run's state.
CROSSINGS := build/crossings
CROSSING_JOBS ?= 4
crossings:
	rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	tclsh scripts/crossings.tcl config > build/crossings.toml
	$(SIGNOFF) validate build/crossings.toml
	tclsh scripts/crossings.tcl runs > $(CROSSINGS)/runs
	xargs -P $(CROSSING_JOBS) -L 1 sh -c '$(SIGNOFF) sim build/crossings.toml "$$0" --corner "$$1" -j 1 \
		--out $(CROSSINGS)/$$0.$$1 > $(CROSSINGS)/$$0.$$1.out 2>&1; echo $$? > $(CROSSINGS)/$$0.$$1.rc' < $(CROSSINGS)/runs
	tclsh scripts/crossings.tcl page build/crossings.toml $(CROSSINGS) "make crossings" doc/crossings.rst

# Trim bench at tt with fixed-seed mismatch samples
SAMPLES := 30
MISMATCH := build/mismatch
MISMATCH_JOBS ?= 2
mismatch:
	rm -rf $(MISMATCH) && mkdir -p $(MISMATCH)
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(SAMPLES) -j $(MISMATCH_JOBS) \
		--out $(MISMATCH)/trim > $(MISMATCH)/trim.out 2>&1; echo $$? > $(MISMATCH)/trim.rc
	tclsh scripts/mismatch.tcl $(CONFIG) $(MISMATCH)/trim $(SAMPLES) "make mismatch" doc/mismatch.rst

# LO isolation at tt, without mismatch and on fixed-seed mismatch samples
ISOLATION := build/isolation
isolation: layout
	rm -rf $(ISOLATION) && mkdir -p $(ISOLATION)
	$(SIGNOFF) sim $(CONFIG) isolation --corner tt --out $(ISOLATION)/nominal \
		> $(ISOLATION)/nominal.out 2>&1; echo $$? > $(ISOLATION)/nominal.rc
	$(SIGNOFF) sim $(CONFIG) isolation --corner tt --samples $(SAMPLES) -j 8 \
		--out $(ISOLATION)/run > $(ISOLATION)/run.out 2>&1; echo $$? > $(ISOLATION)/run.rc
	tclsh scripts/isolation.tcl $(ISOLATION)/nominal $(ISOLATION)/run $(SAMPLES) "make isolation"

# Input 1 dB compression at tt on the transistors, and on the model with
# the card of the last whole run's model bench
P1DB := build/p1db
MODEL_RUNS ?= $(RUNS)/sukhet
p1db: layout model
	rm -rf $(P1DB) && mkdir -p $(P1DB)
	$(SIGNOFF) sim $(CONFIG) p1db --corner tt --out $(P1DB)/run > $(P1DB)/run.out 2>&1; echo $$? > $(P1DB)/run.rc
	tclsh scripts/p1db.tcl $(P1DB)/run $(MODEL_RUNS) $(P1DB)/work "make p1db"

# The I/Q pair's time step: the iq_mismatch bench on two fixed-seed samples
# at tt at each step, the three steps at once. signoff exits 1 on a missed
# row too, so the page reads the logs and fails where one is missing.
IQ_STEPS_PS := 40 20 10
IQ_STEP := build/iq_step
iq-step: layout
	rm -rf $(IQ_STEP) && mkdir -p $(IQ_STEP)
	for step in $(IQ_STEPS_PS); do \
		( SUKHET_IQ_STEP=$${step}e-12 $(SIGNOFF) sim $(IQ_CONFIG) iq_mismatch --corner tt --samples 2 -j 2 \
			--out $(IQ_STEP)/$$step > $(IQ_STEP)/$$step.out 2>&1; echo $$? > $(IQ_STEP)/$$step.rc ) & \
	done; wait
	tclsh scripts/record.tcl iq-step "make iq-step" $(foreach step,$(IQ_STEPS_PS),$(step) \
		"$(IQ_STEP)/$(step)/spec/iq_mismatch/tt_sample_1/command.log $(IQ_STEP)/$(step)/spec/iq_mismatch/tt_sample_2/command.log") \
		> doc/iq_step.rst.new
	mv doc/iq_step.rst.new doc/iq_step.rst

# The mixer's conversion transients at each time step in turn, at tt: the
# trim and gatepeak benches, all six runs at once
MIXER_STEPS_PS := 20 10 5
MIXER_STEP := build/mixer_step
mixer-step: layout
	rm -rf $(MIXER_STEP) && mkdir -p $(MIXER_STEP)
	for step in $(MIXER_STEPS_PS); do \
		for bench in trim gatepeak; do \
			( SUKHET_STEP=$${step}e-12 $(SIGNOFF) sim $(CONFIG) $$bench --corner tt \
				--out $(MIXER_STEP)/$$step/$$bench > $(MIXER_STEP)/$$step.$$bench.out 2>&1; \
				echo $$? > $(MIXER_STEP)/$$step.$$bench.rc ) & \
		done; \
	done; wait
	tclsh scripts/record.tcl mixer-step "make mixer-step" $(foreach step,$(MIXER_STEPS_PS),$(step) \
		"$(foreach bench,trim gatepeak,$(MIXER_STEP)/$(step)/$(bench)/spec/$(bench)/tt/command.log)") \
		> doc/mixer_step.rst.new
	mv doc/mixer_step.rst.new doc/mixer_step.rst

# The mixer's settle hold at each length in turn, at tt: the iip3, gatepeak
# and power benches, all nine runs at once
MIXER_SETTLES_NS := 80 40 20
MIXER_SETTLE := build/mixer_settle
mixer-settle: layout
	rm -rf $(MIXER_SETTLE) && mkdir -p $(MIXER_SETTLE)
	for settle in $(MIXER_SETTLES_NS); do \
		for bench in iip3 gatepeak power; do \
			( SUKHET_SETTLE=$${settle}e-9 $(SIGNOFF) sim $(CONFIG) $$bench --corner tt \
				--out $(MIXER_SETTLE)/$$settle/$$bench > $(MIXER_SETTLE)/$$settle.$$bench.out 2>&1; \
				echo $$? > $(MIXER_SETTLE)/$$settle.$$bench.rc ) & \
		done; \
	done; wait
	tclsh scripts/record.tcl mixer-settle "make mixer-settle" $(foreach settle,$(MIXER_SETTLES_NS),$(settle) \
		"$(foreach bench,iip3 gatepeak power,$(MIXER_SETTLE)/$(settle)/$(bench)/spec/$(bench)/tt/command.log)") \
		> doc/mixer_settle.rst.new
	mv doc/mixer_settle.rst.new doc/mixer_settle.rst

# The pair's settle hold at each length in turn, at the bench's time step
IQ_SETTLES_NS := 80 40 20
IQ_SETTLE := build/iq_settle
iq-settle: layout
	rm -rf $(IQ_SETTLE) && mkdir -p $(IQ_SETTLE)
	for settle in $(IQ_SETTLES_NS); do \
		( SUKHET_IQ_SETTLE=$${settle}e-9 $(SIGNOFF) sim $(IQ_CONFIG) iq_mismatch --corner tt --samples 2 -j 2 \
			--out $(IQ_SETTLE)/$$settle > $(IQ_SETTLE)/$$settle.out 2>&1; echo $$? > $(IQ_SETTLE)/$$settle.rc ) & \
	done; wait
	tclsh scripts/record.tcl iq-settle "make iq-settle" $(foreach settle,$(IQ_SETTLES_NS),$(settle) \
		"$(IQ_SETTLE)/$(settle)/spec/iq_mismatch/tt_sample_1/command.log $(IQ_SETTLE)/$(settle)/spec/iq_mismatch/tt_sample_2/command.log") \
		> doc/iq_settle.rst.new
	mv doc/iq_settle.rst.new doc/iq_settle.rst

# The pair against LO2's duty cycle at the nominal drive, then against its
# drive at 50 % duty, at tt. signoff exits 1 only for a failed run, as the
# bench has no row, and the page fails where a run left no log.
LO2DRIVE := build/lo2drive
LO2_DUTIES := 46,47,48,49,50,51,52,53,54
LO2_DRIVES := -6,-3,3
lo2-drive: layout
	$(GNUPLOT)
	rm -rf $(LO2DRIVE) && mkdir -p $(LO2DRIVE)
	$(SIGNOFF) sim $(IQ_CONFIG) lo2drive --corner tt --at duty=$(LO2_DUTIES) -j 6 \
		--out $(LO2DRIVE)/duty > $(LO2DRIVE)/duty.out 2>&1 & \
	$(SIGNOFF) sim $(IQ_CONFIG) lo2drive --corner tt --at drive=$(LO2_DRIVES) -j 2 \
		--out $(LO2DRIVE)/drive > $(LO2DRIVE)/drive.out 2>&1 & \
	wait
	tclsh scripts/record.tcl lo2drive "make lo2-drive" $(LO2DRIVE)/duty 9 $(LO2DRIVE)/drive 3 \
		> doc/lo2_drive.rst.new
	tclsh scripts/record.tcl lo2drive-data "make lo2-drive" $(LO2DRIVE)/duty 9 $(LO2DRIVE)/drive 3 \
		> doc/data/lo2_drive.csv.new
	mv doc/lo2_drive.rst.new doc/lo2_drive.rst
	mv doc/data/lo2_drive.csv.new doc/data/lo2_drive.csv
	gnuplot scripts/lo2_drive.gp

# Wall time, CPU time and peak memory of each bench of the mixer and of the
# pair at tt, each in a run of its own, CPU_JOBS at once. The benches with
# mismatch samples run two, the others none.
CPU := build/cpu_time
CPU_JOBS ?= 4
MIXER_BENCHES := iip3 trim noise codes gatepeak conversion offset power model logic flow
PAIR_BENCHES := iq divider iq_power iq_mismatch
SAMPLED_BENCHES := offset iq_mismatch
cpu-time: layout model
	test -x /usr/bin/time
	rm -rf $(CPU) && mkdir -p $(CPU)
	printf '%s %s %s\n' \
		$(foreach bench,$(MIXER_BENCHES),$(CONFIG) $(bench) $(if $(filter $(bench),$(SAMPLED_BENCHES)),2,0)) \
		$(foreach bench,$(PAIR_BENCHES),$(IQ_CONFIG) $(bench) $(if $(filter $(bench),$(SAMPLED_BENCHES)),2,0)) | \
		xargs -P $(CPU_JOBS) -L 1 sh -c '/usr/bin/time -f "%e %U %S %M" -o $(CPU)/$$1.time \
		$(SIGNOFF) sim $$0 $$1 --corner tt --samples $$2 -j 1 --out $(CPU)/$$1 > $(CPU)/$$1.out 2>&1; \
		echo $$? > $(CPU)/$$1.rc'
	tclsh scripts/cpu_time.tcl "make cpu-time" $(CPU) $(CPU_JOBS) $(MIXER_BENCHES) $(PAIR_BENCHES) \
		> doc/bench_time.rst.new
	mv doc/bench_time.rst.new doc/bench_time.rst

# The pair on the wrong sideband: a copy with Q's LO pins crossed by the
# deliberate test bug, its iq bench at tt. signoff exits 1 on the rows that
# the slip misses, so the page reads the log and fails where it is missing.
SIDEBAND := build/sideband
sideband: layout
	rm -rf $(SIDEBAND) && mkdir -p $(SIDEBAND)/tree/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -C $(SIDEBAND)/tree -xf -
	cp -r build/layout $(SIDEBAND)/tree/build/layout
	cd $(SIDEBAND)/tree && patch -p1 < tests/faults/iq_q_lo_crossed.patch
	cd $(SIDEBAND)/tree && { $(SIGNOFF) sim signoff/sukhet_iq.toml iq --corner tt --out ../run \
		> ../run.out 2>&1; echo $$? > ../run.rc; }
	tclsh scripts/record.tcl sideband "make sideband" $(SIDEBAND)/run/spec/iq/tt/command.log \
		$(SIDEBAND)/run.out > doc/sideband.rst.new
	mv doc/sideband.rst.new doc/sideband.rst

# Every control word at tt, one run for each EN and SEL_LIN with its eight
# codes, then the words at the extremes of the space at ss_hot and ff_cold.
# The space bench has no row, so signoff exits non-zero only for a failed
# run, and the page fails on any run that did not exit 0.
SPACE := build/space
space: layout model
	$(GNUPLOT)
	rm -rf $(SPACE) && mkdir -p $(SPACE)
	$(SIGNOFF) sim $(CONFIG) space --corner tt --at en=1,2,3,4,5,6,7 --at sel_lin=0,1 -j 8 \
		--out $(SPACE)/tt > $(SPACE)/tt.out 2>&1; echo $$? > $(SPACE)/tt.rc
	tclsh scripts/space.tcl extremes $(CONFIG) $(SPACE) > $(SPACE)/extremes.new
	mv $(SPACE)/extremes.new $(SPACE)/extremes
	xargs -P 4 -L 1 sh -c '$(SIGNOFF) sim $(CONFIG) space --corner ss_hot,ff_cold \
		--at en="$$0" --at sel_lin="$$1" --at code="$$2" -j 2 --out $(SPACE)/w$$0$$1$$2 \
		> $(SPACE)/w$$0$$1$$2.out 2>&1; echo $$? > $(SPACE)/w$$0$$1$$2.rc' < $(SPACE)/extremes
	tclsh scripts/space.tcl page $(CONFIG) $(SPACE) "make space" doc/performance_space.rst \
		doc/datasheet.rst doc/data/space.csv
	gnuplot scripts/space.gp

# Long records on the model at every corner, with the transistors' IIP3 of
# the last whole run (make signoff) beside them
MODEL_RECORDS := build/model_records
model-records: model
	rm -rf $(MODEL_RECORDS) && mkdir -p $(MODEL_RECORDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 2 \
		--out $(MODEL_RECORDS)/runs > $(MODEL_RECORDS)/runs.out 2>&1; echo $$? > $(MODEL_RECORDS)/runs.rc
	tclsh scripts/model_records.tcl $(MODEL_RECORDS)/runs $(RUNS)/sukhet $(MODEL_RECORDS)/work "make model-records"

# The trim on the model over draws from the spread of its cards on
# fixed-seed mismatch samples at tt
DRAWS := 1000
MODEL_SAMPLES := build/model_samples
model-trim: model
	rm -rf $(MODEL_SAMPLES) && mkdir -p $(MODEL_SAMPLES)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples $(SAMPLES) -j 2 \
		--out $(MODEL_SAMPLES)/runs > $(MODEL_SAMPLES)/runs.out 2>&1; echo $$? > $(MODEL_SAMPLES)/runs.rc
	tclsh scripts/model_trim.tcl $(MODEL_SAMPLES)/runs $(MODEL_SAMPLES)/draws $(DRAWS) "make model-trim"

# Code and POL steps through the sequencer in Icarus at the slow cold
# corner, at the bench's time step and at half of it, two runs at once.
# This bench prints no row, so any non-zero exit of signoff is a failed run.
CODESTEP := build/codestep
CODESTEP_HALF_STEP := 5e-9
CODESTEP_CELLS := "sukhet"
code-step: model
	rm -rf $(CODESTEP) && mkdir -p $(CODESTEP)
	printf '%s\n' 'include = ["signoff/sukhet.toml"]' '' '[[bench]]' 'name = "codestep"' \
		'command = "tclsh benches/codestep.tcl"' 'cell = [$(CODESTEP_CELLS)]' 'minutes = 15' > build/codestep.toml
	$(SIGNOFF) validate build/codestep.toml
	( $(SIGNOFF) sim build/codestep.toml codestep --corner ss_cold -j 1 --out $(CODESTEP)/run \
		> $(CODESTEP)/run.out 2>&1; echo $$? > $(CODESTEP)/run.rc ) & \
	( SUKHET_CODESTEP_STEP=$(CODESTEP_HALF_STEP) $(SIGNOFF) sim build/codestep.toml codestep --corner ss_cold -j 1 \
		--out $(CODESTEP)/half > $(CODESTEP)/half.out 2>&1; echo $$? > $(CODESTEP)/half.rc ) & \
	wait
	tclsh scripts/code_step.tcl build/codestep.toml $(CODESTEP)/run $(CODESTEP)/half "make code-step" doc/code_step.rst

# The datasheet's generated tables from the last whole runs of the mixer
# and of the I/Q pair (make signoff), and its plots from the recorded
# tables in doc/data and the built layout.
DATASHEET_RUN ?= $(RUNS)/sukhet
IQ_DATASHEET_RUN ?= $(RUNS)/sukhet_iq
TOP_RUN ?= $(RUNS)/sukhet_top
datasheet: layout-png
	$(GNUPLOT)
	tclsh scripts/datasheet.tcl $(DATASHEET_RUN) "signoff run signoff/sukhet.toml"
	tclsh scripts/iq_datasheet.tcl $(IQ_DATASHEET_RUN) "signoff run signoff/sukhet_iq.toml"
	tclsh scripts/layout_page.tcl $(TOP_RUN)/report.json build/layout/sukhet.mag "signoff run signoff/sukhet_top.toml"
	gnuplot scripts/datasheet.gp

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

# Every leaf's layout from its Magic script into build/layout, then the
# whole mixer that places them, and a picture of it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := sukhet_core sukhet_rfin sukhet_load sukhet_tail sukhet_loin sukhet_bias sukhet_ifbuf
layout:
	rm -rf build/layout && mkdir -p build
	@for cell in $(LEAVES) sukhet; do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout_$$cell.log 2>&1; \
		test -f build/layout/$$cell.mag || { tail -5 build/layout_$$cell.log; \
			echo "layout: layout/$$cell.tcl stopped before saving, see build/layout_$$cell.log"; exit 1; }; \
	done

layout-png: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/sukhet_core.gds -rd png=doc/layout.png
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/sukhet.gds -rd png=doc/layout_mixer.png -rd width=480
