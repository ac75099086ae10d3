# duffle-ref: layouts, netlists and sign-off

# PDK_ROOT comes from the environment; the machine's own PDK names another kit
export PDK := ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

PYTHON_EXE ?= python3

SOURCES = $(wildcard leaf/*.mag prim/*.tcl prims/*.tcl prims/npn_layers.py) vref/sizes.tcl vref/netlist.tcl
CONFIGS = signoff/prims.toml signoff/vref.toml

all: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

layout: build/prims.stamp

build/prims.stamp: $(SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	@rm -rf build/gds_magic build/gds
	@$(MAGIC) prims/build.tcl > build/prims.log 2>&1 || { grep '^prims:' build/prims.log; exit 1; }
	@mkdir -p build/gds
	@for gds in build/gds_magic/*.gds; do \
	    $(PYTHON_EXE) prims/npn_layers.py $$gds build/gds/$$(basename $$gds) || exit 1; \
	done
	@touch $@

# the reference's arrays from the committed sizes: the floorplan's area
# table, then each array's layout and netlist into build/vref
arrays: build/vref.stamp

build/vref.stamp: $(SOURCES) vref/floorplan.tcl vref/arrays.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@tclsh vref/floorplan.tcl area
	@rm -rf build/vref/gds_magic build/vref/gds
	@mkdir -p build/vref
	@PRIMS_INSTANCES=vref/arrays.tcl PRIMS_BUILD=build/vref $(MAGIC) prims/build.tcl > build/vref/arrays.log 2>&1 \
	    || { grep '^prims:' build/vref/arrays.log; exit 1; }
	@mkdir -p build/vref/gds
	@for gds in build/vref/gds_magic/*.gds; do \
	    $(PYTHON_EXE) prims/npn_layers.py $$gds build/vref/gds/$$(basename $$gds) || exit 1; \
	done
	@touch $@

# the top cell vref: the arrays placed and wired (vref/top.tcl)
top: build/vref/top.stamp

build/vref/top.stamp: build/vref.stamp vref/top.tcl vref/draw_top.tcl
	@$(MAGIC) vref/draw_top.tcl > build/vref/top.log 2>&1 || { grep '^vref/draw_top.tcl:' build/vref/top.log; exit 1; }
	@$(PYTHON_EXE) prims/npn_layers.py build/vref/gds_magic/vref.gds build/vref/gds/vref.gds
	@tclsh vref/top.tcl structured build/vref/spice/vref_structured.spice
	@touch $@

# the project's extraction of vref, which signoff simulates: Magic's from
# signoff extract (its -D extraction="" leaves the project's out) with the
# parallel fingers merged (vref/merge.tcl)
extracted: build/vref/extracted/vref.spice

build/vref/extracted/vref.spice: build/vref/top.stamp build/spice/vref.spice vref/merge.tcl
	@signoff extract signoff/vref.toml vref -D extraction="" > build/vref/extract.log 2>&1 || { cat build/vref/extract.log; exit 1; }
	@mkdir -p build/vref/extracted
	@tclsh vref/merge.tcl build/extracted/vref.spice $@

# all that signoff reads, without running it: the faults build with this
build: layout arrays top netlist extracted

# studies on the netlist that signs off, each result with the netlist's
# checksum (char/extracted.tcl); make test checks the checksums
studies: build
	tclsh char/extracted.tcl run

# schematic of the reference from the committed sizes; make sizes re-solves them
netlist: build/spice/vref.spice

build/spice/vref.spice: vref/sizes.tcl vref/netlist.tcl
	@mkdir -p build/spice
	@tclsh vref/netlist.tcl vref/sizes.tcl $@

sizes:
	tclsh vref/sizing.tcl

test: build
	tclsh tests/run.tcl $(CONFIGS)

# layout pictures for doc/primitives.rst and doc/layout.rst, the top cell included
PICTURES = pair_abba_nmos pair_abba_pmos pair_2d_nmos pair_1to16_nmos pair_1to4_nmos \
    mirror_1to4_nmos mirror_legs_pmos stack_16_nmos stack_64_nmos \
    pair_3to12_strings_nmos pair_96to3_centre_nmos mirror_1to2_strings_nmos stack_48_narrow_pmos \
    legs_pg_pmos

ARRAY_PICTURES = vref_legs vref_source vref_mr1 vref_s1 vref_s2 vref_m4 vref_tail1 vref_cascodes \
    vref_a1_load vref_a1_input vref_msu vref_startup

pictures: layout arrays top
	@mkdir -p doc/pictures
	@for cell in $(PICTURES); do \
	    $(PYTHON_EXE) prims/picture.py build/gds/$$cell.gds doc/pictures/$$cell.png 900 || exit 1; \
	done
	@for cell in $(ARRAY_PICTURES); do \
	    $(PYTHON_EXE) prims/picture.py build/vref/gds/$$cell.gds doc/pictures/$$cell.png 900 || exit 1; \
	done
	@$(PYTHON_EXE) prims/picture.py build/vref/gds/vref.gds doc/pictures/vref.png 1400

# Bode plot of the loop-gain study's worst point; needs the run folders of make char
bode:
	@PYTHON_EXE=$(PYTHON_EXE) tclsh char/stability.tcl plot

# Device characterisation; char/results/*.tcl are committed. A script that
# exits 1 on a check listed as miss:char:SCRIPT in signoff/pending has
# written its results and lets the others run; any other failure stops.
CHAR = vth0 triode subthreshold mismatch noise1f stability noise psrr

char:
	@start=$$(date +%s); \
	for script in $(CHAR); do \
	    echo "== char/$$script.tcl"; tclsh char/$$script.tcl; status=$$?; \
	    if [ $$status -eq 1 ] && grep -q "^miss:char:$$script " signoff/pending; then \
	        echo "char/$$script.tcl: listed miss (miss:char:$$script in signoff/pending)"; \
	    elif [ $$status -ne 0 ]; then exit 1; fi; \
	done; \
	echo "make char: $$(( $$(date +%s) - start )) s wall"

kit_lvs: build
	tclsh tests/kit_lvs/run.tcl $(CONFIGS)

clean:
	rm -rf build

.PHONY: all build top extracted studies layout arrays netlist sizes test pictures bode char kit_lvs clean
