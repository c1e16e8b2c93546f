# granite-seal: views, figures and checks

CELLS := grtap_dh grrng_ro_x1
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ROOT := $(CURDIR)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_RING_CELLS := sg13g2_nand2_1 sg13g2_inv_1 sg13g2_buf_2
KIT_EXTRACTED := $(KIT_RING_CELLS:%=build/extracted/%.spice)
LAYOUT_LIB := $(wildcard layout/lib/*.tcl) layout/build.tcl

.PHONY: all gds lef extract views figures check signoff test update-views clean

# Keep the raw LEF that Magic writes beside the GDS
.SECONDARY:

all: views

views: gds lef

gds: $(GDS)

lef: $(LEF)

extract: $(EXTRACTED) $(KIT_EXTRACTED)

# Magic runs in a folder of its own per cell, so no .mag of another run is read back.
build/gds/%.gds build/lef/raw/%.lef: layout/%.tcl $(LAYOUT_LIB)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -rf build/magic/$*
	mkdir -p build/magic/$* build/gds build/lef/raw
	cd build/magic/$* && ROOT=$(ROOT) CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(ROOT)/layout/build.tcl > magic.out 2>&1 \
		|| { tail -20 magic.out; exit 1; }

build/lef/%.lef: build/lef/raw/%.lef tools/lef_post.tcl
	tclsh tools/lef_post.tcl $< $@

build/extracted/%.spice: build/gds/%.gds cells/%.cdl signoff/grlib.toml
	signoff extract signoff/grlib.toml $*

# kit cells for the kit ring, extracted from the kit's layouts
$(KIT_EXTRACTED): signoff/grlib.toml
	signoff extract signoff/grlib.toml $(basename $(notdir $@))

# Copy rebuilt views over the committed ones, after a layout change
update-views: lef
	cp $(LEF) lef/

figures: build/kit_ring/report.md

build/kit_ring/report.md: benches/kit_ring.tcl tools/text.tcl build/extracted/grrng_ro_x1.spice $(KIT_EXTRACTED) lef/grrng_ro_x1.lef
	tclsh benches/kit_ring.tcl

check: views extract
	$(PYTHON_EXE) tests/test_frame.py
	tclsh tests/test_lef_post.tcl
	mkdir -p build/tests
	magic -dnull -noconsole -rcfile $(MAGICRC) tests/test_layout_checks.tcl > build/tests/layout_checks.out 2>&1 \
		|| { grep -E "^(pass|FAIL)" build/tests/layout_checks.out; tail -3 build/tests/layout_checks.out; exit 1; }
	grep -E "^(pass|FAIL|[0-9]+ passed)" build/tests/layout_checks.out
	tclsh tests/test_kit_ring.tcl
	tclsh tests/test_ro_model.tcl
	tclsh tests/test_ro_bench.tcl

signoff: views
	signoff run signoff/grlib.toml

# The whole check, stage by stage with times
test:
	tools/stage.sh layout $(MAKE) -j$(JOBS) views
	tools/stage.sh extraction $(MAKE) extract
	tools/stage.sh own-tests $(MAKE) check
	tools/stage.sh figures $(MAKE) figures
	tools/stage.sh signoff signoff run signoff/grlib.toml

clean:
	rm -rf build
