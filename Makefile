# duffle-ref: layouts, netlists and sign-off

# PDK_ROOT comes from the environment; the machine's own PDK names another kit
export PDK := ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

SOURCES = $(wildcard leaf/*.mag prim/*.tcl prims/*.tcl)
CONFIGS = signoff/prims.toml signoff/vref.toml

all: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

layout: build/prims.stamp

build/prims.stamp: $(SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	@$(MAGIC) prims/build.tcl > build/prims.log 2>&1 || { grep '^prims:' build/prims.log; exit 1; }
	@touch $@

test: layout
	tclsh tests/run.tcl $(CONFIGS)

clean:
	rm -rf build

.PHONY: all layout test clean
