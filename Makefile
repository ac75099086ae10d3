# duffle-ref: layouts, netlists and sign-off

# PDK_ROOT comes from the environment; the machine's own PDK names another kit
export PDK := ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

PYTHON_EXE ?= python3

SOURCES = $(wildcard leaf/*.mag prim/*.tcl prims/*.tcl prims/*.py)
CONFIGS = signoff/prims.toml signoff/vref.toml

all: layout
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

test: layout
	tclsh tests/run.tcl $(CONFIGS)

kit_lvs: layout
	tclsh tests/kit_lvs/run.tcl $(CONFIGS)

clean:
	rm -rf build

.PHONY: all layout test kit_lvs clean
