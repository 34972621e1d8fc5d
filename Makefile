# Seglatch build, tests and sign-off

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
# Sign-off configurations, in the order that make test and make signoff run them
CONFIGS = signoff/sd_pump.toml signoff/xc_pump.toml signoff/vpp_monitor.toml signoff/xc_pump_13m56.toml
SIGNOFF_RUNS = $(CONFIGS:signoff/%.toml=signoff-%)
# The configuration that make test runs on one core beside the tests; the others run one at a
#   time on both cores, so that no configuration shares a core with another run
BESIDE_TESTS = signoff-sd_pump
GENERATED_MAG = xc_switch mim_unit vpp_monitor sd_diode xc_switch_13m56
BUILT_MAG = xc_branch xc_stage xc_pump sd_stage sd_pump
# Cells of the 13.56 MHz pump, tiled by the scripts of xc_pump from its entry in layout/pumps.tcl
VARIANT_MAG = xc_stage_13m56 xc_pump_13m56
RING_CELLS = xc_switch xc_branch xc_stage xc_pump sd_diode sd_stage sd_pump xc_switch_13m56 $(VARIANT_MAG)

.PHONY: all layout gds lef lef-commit mag sweeps tcltest-run model size confirm reach warm warm-peer warm-13m56 variant-search load110 crossings monitor-crossings monitor-candidate monitor-dropout mc400 study peer datasheet va test tcltest check-rings signoff $(SIGNOFF_RUNS) clean

all: layout gds signoff

# Draw every generated leaf cell into build/leaf and every tiled cell into build/mag
#   The tiled cells read the committed leaves from mag/, so build/mag holds no leaf of its own.
layout: $(GENERATED_MAG:%=build/leaf/%.mag) $(BUILT_MAG:%=build/mag/%.mag) $(VARIANT_MAG:%=build/mag/%.mag)

# Magic exits with 0 after a script error, so a run passes only when it wrote its cell and
#   printed neither a script error nor a subcell it could not read.
MAGIC_RUN = rm -f $@; $(MAGIC) $< > $(@:.mag=.out) 2>&1; \
	if [ ! -f $@ ] || grep -E "^Error parsing|^File .* couldn't be read" $(@:.mag=.out); then \
	    cat $(@:.mag=.out); echo "$@: the Magic run failed" >&2; exit 1; fi

build/leaf/%.mag: layout/%.tcl layout/tiles.tcl
	@mkdir -p build/leaf
	MAG_OUT=build/leaf $(MAGIC_RUN)

build/leaf/xc_switch.mag: layout/xc_switch_sizes.tcl
build/leaf/xc_switch_13m56.mag: layout/xc_switch.tcl layout/xc_switch_13m56_sizes.tcl

build/mag/xc_branch.mag: layout/xc_branch.tcl layout/tiles.tcl layout/pumps.tcl mag/mim_unit.mag
build/mag/xc_stage.mag: layout/xc_stage.tcl layout/tiles.tcl layout/pumps.tcl mag/xc_switch.mag \
    build/leaf/xc_switch.mag build/mag/xc_branch.mag
build/mag/xc_pump.mag: layout/xc_pump.tcl layout/tiles.tcl layout/pumps.tcl build/mag/xc_stage.mag
build/mag/xc_stage_13m56.mag: layout/tiles.tcl mag/xc_switch_13m56.mag build/leaf/xc_switch_13m56.mag \
    build/mag/xc_branch.mag
build/mag/xc_pump_13m56.mag: layout/tiles.tcl build/mag/xc_stage_13m56.mag
build/mag/sd_stage.mag: layout/sd_stage.tcl layout/tiles.tcl mag/sd_diode.mag build/leaf/sd_diode.mag \
    build/mag/xc_branch.mag
build/mag/sd_pump.mag: layout/sd_pump.tcl layout/tiles.tcl mag/sd_diode.mag build/leaf/sd_diode.mag \
    build/mag/sd_stage.mag

# Export the pump's name in PUMP, which the scripts of xc_pump read, so that a PUMP of the
#   caller's is not taken
#   An assignment in front of MAGIC_RUN would reach only its first command, the rm.
$(BUILT_MAG:%=build/mag/%.mag): build/mag/%.mag: layout/%.tcl
	@mkdir -p build/mag
	export MAG_OUT=build/mag PUMP=xc_pump; $(MAGIC_RUN)

$(VARIANT_MAG:%=build/mag/%.mag): build/mag/%_13m56.mag: layout/%.tcl layout/pumps.tcl
	@mkdir -p build/mag
	export MAG_OUT=build/mag PUMP=xc_pump_13m56; $(MAGIC_RUN)

# Write the pumps' LEF abstracts, which signoff compares with the committed lef/xc_pump.lef
#   and lef/xc_pump_13m56.lef
lef: build/lef/xc_pump.lef build/lef/xc_pump_13m56.lef

build/lef/%.lef: build/mag/%.mag layout/write_lef.tcl layout/tiles.tcl
	@mkdir -p build/lef
	rm -f $@; LEF_CELL=$* LEF_OUT=build/lef $(MAGIC) layout/write_lef.tcl > build/lef/$*.out 2>&1 || { cat build/lef/$*.out; exit 1; }; test -f $@

# Copy the LEFs just built over the committed ones, after a change to a pump's layout
lef-commit: build/lef/xc_pump.lef build/lef/xc_pump_13m56.lef
	cp build/lef/xc_pump.lef lef/xc_pump.lef
	cp build/lef/xc_pump_13m56.lef lef/xc_pump_13m56.lef

# Write GDS of the cells that the wells and rings check reads
gds: $(RING_CELLS:%=build/gds/%.gds)

build/gds/xc_switch.gds: build/leaf/xc_switch.mag
build/gds/xc_switch_13m56.gds: build/leaf/xc_switch_13m56.mag
build/gds/sd_diode.gds: build/leaf/sd_diode.mag
build/gds/%.gds: build/mag/%.mag layout/write_gds.tcl layout/tiles.tcl
	@mkdir -p build/gds
	rm -f $@; GDS_CELL=$* GDS_OUT=build/gds $(MAGIC) layout/write_gds.tcl > build/gds/$*.out 2>&1 || { cat build/gds/$*.out; exit 1; }; test -f $@
build/gds/%.gds: build/leaf/%.mag layout/write_gds.tcl layout/tiles.tcl
	@mkdir -p build/gds
	rm -f $@; GDS_CELL=$* GDS_OUT=build/gds $(MAGIC) layout/write_gds.tcl > build/gds/$*.out 2>&1 || { cat build/gds/$*.out; exit 1; }; test -f $@

# Copy freshly drawn leaf cells over the committed ones, write the switch's schematic from
#   the sizes that its layout is drawn from, and the 13.56 MHz pump's schematics and its
#   stopped and start-up decks from its parameters
mag: layout
	for cell in $(GENERATED_MAG); do cp build/leaf/$$cell.mag mag/$$cell.mag; done
	tclsh netlist/switch.tcl
	tclsh netlist/switch.tcl layout/xc_switch_13m56_sizes.tcl netlist/xc_switch_13m56.spice
	tclsh netlist/pump.tcl xc_pump_13m56
	tclsh bench/decks.tcl xc_pump_13m56

# Sweep the extracted switch, extract its parameters and size the switches
sweeps: layout
	signoff extract signoff/xc_pump.toml xc_switch xc_branch xc_pump
	signoff extract signoff/sd_pump.toml sd_pump
	tclsh model/sweep.tcl

model: sweeps
	tclsh model/extract.tcl

size:
	tclsh model/size.tcl

confirm:
	tclsh model/confirm.tcl hold=1.6 sf_cold:8:2:10:10 sf_cold:8:3:10:10 sf_cold:8:4:10:10 sf_cold:8:6:10:10 \
	    sf_cold:6:4:10:10 sf_cold:10:4:10:10 fs_cold:8:4:10:10 fs_cold:6:4:10:10 ss_cold:8:4:10:10 \
	    ss_cold:6:4:10:10 ff_hot:8:2:10:10 ff_hot:8:3:10:10 ff_hot:8:4:10:10 ff_hot:8:6:10:10 \
	    ff_hot:10:4:10:10 ff_hot_high:8:4:10:10

# Search the sizes for the 360 mV load crossing with the model, and hold three of them on the schematic
reach:
	tclsh study/reach.tcl -vdd 0.36
	tclsh model/confirm.tcl hold=1.6 vdd=0.36 ss_cold:8:4:10:10 ss_cold:12:4:10:10 ss_cold:12:8:10:10 \
	    sf_cold:8:4:10:10 sf_cold:4:12:10:10 sf_cold:12:8:10:10

# Record the settled levels that the held bench starts from, outside CI
#   Run again whenever the pump changes: a test compares the digest of the extracted pump.
#   WARM_FLAGS="-resume 1" keeps the conditions that a broken-off run finished with the same command.
warm: layout
	tclsh study/warm.tcl $(WARM_FLAGS)

# Record the settled levels of the Dickson peer for its held rows, outside CI
warm-peer: layout
	tclsh study/warm.tcl -cell sd_pump $(WARM_FLAGS)

# Record the settled levels of the 13.56 MHz pump for its held rows, at 13.56 MHz, outside CI
warm-13m56: layout
	tclsh study/warm.tcl -cell xc_pump_13m56 $(WARM_FLAGS)

# Search the 13.56 MHz pump's stage count, branch units and switch fingers on the schematic,
#   outside CI; VARIANT_FLAGS="-resume 1" keeps every run that finished with the same command
variant-search:
	tclsh study/variant.tcl search -workers 2 $(VARIANT_FLAGS)

# Run the load and open rows and their held rows at every crossing of the corners, outside CI
#   CROSSINGS_FLAGS="-resume 1" keeps every run that finished with the same command and printed its figure.
crossings: layout
	tclsh study/crossings.tcl $(CROSSINGS_FLAGS)

# Run the monitor's ramp bench at every crossing of the corners, outside CI
#   MONITOR_FLAGS="-resume 1" keeps every corner that finished with the same command.
monitor-crossings: layout
	tclsh study/monitor_crossings.tcl $(MONITOR_FLAGS)

# Run the ramp bench on the monitor's schematic at all thirteen conditions, outside CI
monitor-candidate:
	tclsh study/monitor_crossings.tcl -candidate 1 $(MONITOR_FLAGS)

# Run the dropout bench on the extracted pump and monitor at the monitor's five corners, outside CI
#   The clocks stop for 300 cycles and for 100; each run prints its figures into
#   build/monitor_dropout/STOPPED_CORNER.log, and a run whose load never comes off fails.
#   make -j6 monitor-dropout runs six at a time.
DROPOUT_RUNS = $(foreach s,300 100,$(foreach c,tt ss_cold ff_hot sf_cold fs_cold,$(s)_$(c)))
.PHONY: $(DROPOUT_RUNS:%=monitor-dropout-%)
monitor-dropout: $(DROPOUT_RUNS:%=monitor-dropout-%)
$(DROPOUT_RUNS:%=monitor-dropout-%): monitor-dropout-%: layout
	@mkdir -p build/monitor_dropout
	signoff sim signoff/monitor_crossings.toml dropout --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
		--samples 0 --at stopped=$(firstword $(subst _, ,$*)) --out build/monitor_dropout/$* -j 1 \
		> build/monitor_dropout/$*.log 2>&1 || { cat build/monitor_dropout/$*.log; exit 1; }
	@cat build/monitor_dropout/$*.log

# Run 400 mismatch samples of the held load row at tt and at the corner with the least margin
#   MC400_FLAGS="-resume 1" keeps every corner that finished with the same command.
mc400: layout
	tclsh study/mc400.tcl $(MC400_FLAGS)

# Print the model against the extracted pump at the reference's three conditions, outside CI
#   STUDY_FLAGS="-resume 1" keeps every run that finished with the same command, and
#   STUDY_FLAGS="-cycles 8" checks the flow quickly.
study: layout
	tclsh study/model_study.tcl $(STUDY_FLAGS)

# Print the Dickson peer against the cross-coupled pump at the reference's conditions, outside CI
#   PEER_FLAGS="-resume 1" keeps every run that finished with the same command.
peer: layout
	tclsh study/peer.tcl $(PEER_FLAGS)

# Run the extracted load bench at 110 nA for the model tests
load110: layout
	tclsh study/load_at.tcl 1.1e-7 tests/cases/extracted_load_110na.txt

# Write the datasheet's tables and plots from the last sign-off run, outside CI
#   It runs the sweeps and start-up runs that are missing or were made from another pump.
#   DATASHEET_FLAGS="-simulate all" runs them all again.
datasheet: layout
	tclsh study/datasheet.tcl $(DATASHEET_FLAGS)

# Compile the Verilog-A pump model for ngspice
#   OpenVAF compiles for the host's processor unless told otherwise, so generic is asked for.
va:
	@mkdir -p build/va
	openvaf --target_cpu generic veriloga/xc_pump.va -o build/va/xc_pump.osdi

# Run the tests and every sign-off configuration: the tests on one core beside the cheapest
#   configuration on the other, then each other configuration alone on both cores
#   Two runs that share a core each take more processor time than alone, and every
#   configuration's processor time is held to its share (Run budget).
test: layout gds lef sweeps
	@status=0; \
	$(MAKE) -j2 -k --output-sync=target tcltest-run check-rings $(BESIDE_TESTS) SIGNOFF_FLAGS="-j 1" || status=1; \
	for run in $(filter-out $(BESIDE_TESTS),$(SIGNOFF_RUNS)); do $(MAKE) $$run || status=1; done; \
	exit $$status

tcltest: layout gds sweeps
	$(MAKE) tcltest-run

tcltest-run:
	tclsh tests/all.tcl

check-rings: gds
	@for cell in $(RING_CELLS); do \
	    rings=build/mag/$$cell.rings; [ -f $$rings ] || rings=build/leaf/$$cell.rings; \
	    $(PYTHON) layout/check_wells_rings.py build/gds/$$cell.gds $$rings || exit 1; \
	done

# Run sign-off on every configuration, one at a time on all the cores that signoff is given, and
#   print each one's run and processor time
signoff: layout lef
	@status=0; \
	for run in $(SIGNOFF_RUNS); do $(MAKE) $$run || status=1; done; \
	exit $$status

$(SIGNOFF_RUNS): signoff-%:
	@/usr/bin/time -f "signoff run signoff/$*.toml took %e s, and %U s user and %S s system processor time" \
	    signoff run signoff/$*.toml $(SIGNOFF_FLAGS)

clean:
	rm -rf build
