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

.PHONY: all gmid schematic layout op test unit signoff clean

GMID_WORKERS ?= 2

all: gmid schematic layout op

gmid:
	$(TCLSH) flow/gmid.tcl $(GMID_WORKERS)

schematic: build/schematic/lna_amp.spice

build/schematic/lna_amp.spice: layout/lna_amp_sizes.tcl schematic/write_lna_amp.tcl tcl/litlna/amp.tcl
	$(TCLSH) schematic/write_lna_amp.tcl $@

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/%_sizes.tcl layout/lib.tcl layout/run.tcl
	rm -rf build/mag
	CELL=$* $(MAGIC) layout/run.tcl </dev/null
	test -s $@

op: schematic
	$(TCLSH) benches/run_op.tcl

unit:
	$(TCLSH) tests/all.tcl

test: unit all signoff

signoff: schematic layout
	$(SIGNOFF) run signoff/lna.toml

clean:
	rm -rf build
