# Seglatch build, tests and sign-off

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = signoff/xc_pump.toml
GENERATED_MAG = xc_switch

.PHONY: all layout mag test tcltest signoff clean

all: layout signoff

# Draw every generated cell into build/mag
layout: $(GENERATED_MAG:%=build/mag/%.mag)

build/mag/%.mag: mag/%.tcl layout/tiles.tcl
	@mkdir -p build/mag
	MAG_OUT=build/mag $(MAGIC) $< > build/mag/$*.out 2>&1 || { cat build/mag/$*.out; exit 1; }

# Copy freshly drawn cells over the committed ones
mag: layout
	for cell in $(GENERATED_MAG); do cp build/mag/$$cell.mag mag/$$cell.mag; done

test: tcltest signoff

tcltest: layout
	tclsh tests/all.tcl

# Run sign-off on every configuration and print its run time
signoff:
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
