# litlna-sizer: make builds the default specification's block, make test runs the tests and sign-off

PDK ?= sky130A
export PDK
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds $(PDK))
endif

TCLSH ?= tclsh
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIGNOFF ?= signoff

CELLS = lna_amp
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all gmid size schematic layout op test unit signoff clean

GMID_WORKERS ?= 2

all: gmid size layout op

gmid:
	$(TCLSH) flow/gmid.tcl $(GMID_WORKERS)

# sizing and the schematic written from it
size: build/size/lna.tcl

build/size/lna.tcl build/netlist/lna_amp.spice: specs/ism24.tcl flow/size.tcl $(wildcard tcl/litlna/*.tcl) $(wildcard build/gmid/*.tsv)
	$(TCLSH) flow/size.tcl

schematic: build/netlist/lna_amp.spice

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/run.tcl build/size/lna.tcl
	rm -rf build/mag
	CELL=$* $(MAGIC) layout/run.tcl </dev/null
	test -s $@

# operating point at every corner, and the small-signal response against the sizer's prediction
op: size
	$(TCLSH) benches/run_op.tcl
	$(TCLSH) benches/run_ac.tcl tt ss ff

unit:
	$(TCLSH) tests/all.tcl

test: unit all signoff

signoff: size layout
	$(SIGNOFF) run signoff/lna.toml

clean:
	rm -rf build
