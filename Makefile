# granite-seal: views, figures and checks

CELLS := grtap_dh grrng_ro_x1 grpuf_sram_x1 grrng_mlatch_x1
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ROOT := $(CURDIR)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
MERGED := $(CELLS:%=build/merged/%.spice)
KIT_RING_CELLS := sg13g2_nand2_1 sg13g2_inv_1 sg13g2_buf_2
KITREF_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_ebufn_2
UPSET_CELLS := sg13g2_dlhq_1
HOLDER_CELLS := sg13g2_sighold
KIT_EXTRACTED := $(sort $(KIT_RING_CELLS:%=build/extracted/%.spice) $(KITREF_CELLS:%=build/extracted/%.spice) \
	$(UPSET_CELLS:%=build/extracted/%.spice) $(HOLDER_CELLS:%=build/extracted/%.spice))
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
CHAR := $(wildcard char/*.tcl) tools/read.tcl tools/ngspice.tcl tools/text.tcl
VERILOG := $(CELLS:%=build/verilog/%.v)
KITREF_VERILOG := $(KITREF_CELLS:%=build/kitref/verilog/%.v)
LAYOUT_LIB := $(wildcard layout/lib/*.tcl) layout/build.tcl

.PHONY: all gds lef extract views char verilog kitref block figures check signoff test update-views \
	trim-study trim-extracted clean

# Keep the raw LEF that Magic writes beside the GDS
.SECONDARY:

all: views

views: gds lef

gds: $(GDS)

lef: $(LEF)

extract: $(EXTRACTED) $(MERGED) $(KIT_EXTRACTED)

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
	signoff extract signoff/grlib.toml -D merged= $*

# The same netlists with identical parallel fingers merged, which signoff simulates. The
# characteriser keeps Magic's own, on which the leakage runs' nodesets hold both stored states of
# the latch (on the merged one the operating point falls into the other state).
build/merged/%.spice: build/extracted/%.spice tools/merge_parallel.tcl
	tclsh tools/merge_parallel.tcl $< $@

# kit cells for the kit ring, the calibration, the upset bench and the held-read test, extracted
# from the kit's layouts
$(KIT_EXTRACTED): signoff/grlib.toml
	signoff extract signoff/grlib.toml -D merged= $(basename $(notdir $@))

# Liberty of every corner from one characterisation run
char: build/liberty/done

build/liberty/done: $(CHAR) $(EXTRACTED) $(CELLS:%=lef/%.lef) benches/grrng_ro.sp signoff/grlib.limits.toml
	tclsh char/char.tcl char/grlib.tcl build/liberty build/char/grlib --jobs $(JOBS)
	touch $@

verilog: $(VERILOG)

build/verilog/grrng_ro_x1.v: cells/grrng_ro_x1.v build/liberty/done
	tclsh char/verilog.tcl grrng_ro_x1 $< 'build/liberty/grlib_%s.lib' signoff/grlib.limits.toml $@ \
		--parameter HALF_PERIOD=ro_half_period_ns

build/verilog/%.v: cells/%.v build/liberty/done
	tclsh char/verilog.tcl $* $< 'build/liberty/grlib_%s.lib' signoff/grlib.limits.toml $@

# The same characteriser on kit cells, held to the kit's Liberty by signoff/kitref.toml
kitref: build/kitref/liberty/done $(KITREF_VERILOG)

build/kitref/liberty/done: $(CHAR) char/kitref.tcl $(KITREF_CELLS:%=build/extracted/%.spice) signoff/grlib.limits.toml
	tclsh char/char.tcl char/kitref.tcl build/kitref/liberty build/char/kitref --jobs $(JOBS)
	touch $@

build/kitref/verilog/%.v: char/kit/%.v build/kitref/liberty/done
	tclsh char/verilog.tcl $* $< 'build/kitref/liberty/kitref_%s.lib' signoff/grlib.limits.toml $@

# seal_block through OpenROAD-flow-scripts into build/block, then timed at every corner
block: build/block/timing/summary.md

BLOCK_FLOW := block/config.mk block/seal_block.v block/seal_block.sdc block/keep_taps.tcl \
	block/reserve_tap_sites.tcl block/place_taps.tcl block/place_puf_array.tcl block/place_latch.tcl

# The flow's make runs with -j1 whatever our own -j is. Its floorplan target wants
# 2_1_floorplan.sdc, which only the floorplan step's script writes and no rule makes, so a
# parallel flow make stops on that missing target before synthesis is done. The flow's tools
# take their threads from NUM_CORES instead.
build/block/6_final.odb: $(BLOCK_FLOW) $(GDS) $(LEF) lef/grlib_site.lef $(CORNERS:%=liberty/grlib_%.lib)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf build/block
	mkdir -p build/block build/costs/block
	$(TIMED) build/costs/block/flow.cost $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/block/config.mk \
		WORK_HOME=$(ROOT)/build/block RESULTS_DIR=$(ROOT)/build/block NUM_CORES=$(JOBS) \
		> build/block/flow.out 2>&1 || { tail -30 build/block/flow.out; exit 1; }

build/block/timing/summary.md: build/block/6_final.odb block/timing.tcl block/sta_corner.tcl signoff/grlib.limits.toml
	mkdir -p build/costs/block
	$(TIMED) build/costs/block/timing.cost tclsh block/timing.tcl build/block build/block/timing

# Copy rebuilt views over the committed ones, after a layout or characteriser change
update-views: lef char verilog
	cp $(LEF) lef/
	cp $(CORNERS:%=build/liberty/grlib_%.lib) liberty/
	cp $(VERILOG) verilog/

figures: build/kit_ring/report.md

build/kit_ring/report.md: benches/kit_ring.tcl tools/text.tcl tools/read.tcl tools/ngspice.tcl build/extracted/grrng_ro_x1.spice $(KIT_EXTRACTED) lef/grrng_ro_x1.lef
	tclsh benches/kit_ring.tcl

# Our own tests, each a target with a scratch folder of its own under build/tests and its
# processor time in build/costs/tests
CHECK_TESTS := kit_ring ro_model puf_model ro_bench puf_power puf_upset puf_repeat mlatch \
	char_units char block block_identity block_entropy merge costs cost_table
LAYOUT_TESTS := frame lef_post layout_checks
TIMED = /usr/bin/time -f "processor_seconds %U %S %e" -o

check: $(LAYOUT_TESTS:%=test-%) $(CHECK_TESTS:%=test-%)

build/costs/tests:
	mkdir -p $@

test-frame: views extract char verilog kitref block | build/costs/tests
	$(TIMED) build/costs/tests/frame.cost $(PYTHON_EXE) tests/test_frame.py

test-lef_post: views | build/costs/tests
	$(TIMED) build/costs/tests/lef_post.cost tclsh tests/test_lef_post.tcl

test-layout_checks: | build/costs/tests
	mkdir -p build/tests
	$(TIMED) build/costs/tests/layout_checks.cost magic -dnull -noconsole -rcfile $(MAGICRC) \
		tests/test_layout_checks.tcl > build/tests/layout_checks.out 2>&1 \
		|| { grep -E "^(pass|FAIL)" build/tests/layout_checks.out; tail -3 build/tests/layout_checks.out; exit 1; }
	grep -E "^(pass|FAIL|[0-9]+ passed)" build/tests/layout_checks.out

$(CHECK_TESTS:%=test-%): test-%: views extract char verilog kitref block | build/costs/tests
	$(TIMED) build/costs/tests/$*.cost tclsh tests/test_$*.tcl

.PHONY: $(LAYOUT_TESTS:%=test-%) $(CHECK_TESTS:%=test-%)

# The entropy latch's trim study on its schematic, which writes doc/trim_study.rst. It takes about
# six processor hours, so CI does not run it.
trim-study:
	tclsh study/grrng_trim_study.tcl doc/trim_study.rst build/trim_study --jobs $(JOBS)

# Both tt sweeps of the extracted mode, the schematic as it stands and the extracted netlist, and
# the study page's section of them
trim-extracted:
	tclsh study/grrng_trim_study.tcl doc/trim_study.rst build/trim_study --extracted --jobs $(JOBS)

signoff: views block
	signoff run signoff/grlib.toml

# The whole check, stage by stage with times, and the processor time of each cell, bench and test.
# The characterisation, the kit calibration and the block run side by side, since the block reads
# only the committed Liberty. The block's records stay with its build, which reruns only when its
# inputs change.
test:
	rm -rf build/costs/stages build/costs/tests
	tools/stage.sh layout $(MAKE) -j$(JOBS) views
	tools/stage.sh extraction $(MAKE) extract
	tools/stage.sh characterisation-calibration-block $(MAKE) -j3 --output-sync=target char verilog kitref block
	tools/stage.sh kit-calibration-signoff signoff run signoff/kitref.toml
	tools/stage.sh own-tests $(MAKE) -j$(JOBS) --output-sync=target check
	tools/stage.sh figures $(MAKE) figures
	tools/stage.sh signoff signoff run signoff/grlib.toml
	tclsh tools/cost_table.tcl build signoff/grlib.toml

clean:
	rm -rf build
