# litlna-sizer: make builds the default specification's block, make test runs the tests and sign-off.
# SPEC and BUILD select another specification and its own build folder.

PDK ?= sky130A
export PDK
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds $(PDK))
endif

TCLSH ?= tclsh
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIGNOFF ?= signoff
SPEC ?= specs/ism24.tcl
BUILD ?= build
# a specification that cannot be read stops every target with one message (make clean aside)
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(wildcard $(SPEC)),)
$(error specification $(SPEC) cannot be read)
endif
endif
GMID_WORKERS ?= 2
FLOWARGS = -spec $(SPEC) -build $(BUILD)

SPIRALS = spiral_l1 spiral_l2
CELLS = lna_amp bias_pnp lna_bias $(SPIRALS)
GDS = $(CELLS:%=$(BUILD)/gds/%.gds)
SIZING = $(BUILD)/size/lna.tcl
NETLIST = $(BUILD)/netlist/lna_amp.spice
TOP = $(BUILD)/netlist/lna.spice
BIASNET = $(BUILD)/netlist/lna_bias.spice $(BUILD)/netlist/bias_pnp.spice
PACKAGE = $(wildcard tcl/litlna/*.tcl)

# the gm/ID tables that the specification needs, as files; a specification that cannot be read
# leaves a name that no recipe makes, so the gm/ID step itself reports the error
TABLES := $(shell $(TCLSH) flow/gmid.tcl $(FLOWARGS) list 2>/dev/null)
ifeq ($(strip $(TABLES)),)
TABLES = $(BUILD)/gmid/unlisted
endif

# specifications of tests/cases that are sized, drawn and judged by drc, lvs and pex
CASES = $(basename $(notdir $(wildcard tests/cases/spec_*.tcl)))

.PHONY: all gmid size schematic layout allowance extracted op axes bench bias-table diffusion doc test unit signoff cases tracked clean
.DELETE_ON_ERROR:

all: gmid size layout allowance extracted op

gmid: $(TABLES)

$(TABLES) &: $(SPEC) flow/gmid.tcl flow/common.tcl tcl/litlna/gmid.tcl tcl/litlna/kit.tcl tcl/litlna/spec.tcl tcl/litlna/diffusion.tcl models/diffusion.tcl
	$(TCLSH) flow/gmid.tcl $(FLOWARGS) -workers $(GMID_WORKERS)

# the source and drain stripe widths of the kit's MOSFET generator, which the schematics and the
# gm/ID tables' reference device take for their junctions: Magic draws and extracts one- and
# two-finger devices in $(BUILD)/diffusion and flow/diffusion.tcl writes the committed
# models/diffusion.tcl (run it after a change of the kit or of lay::mos's generator options)
diffusion:
	$(TCLSH) flow/diffusion.tcl -build $(BUILD)

# sizing and the schematics of lna_amp and lna written from it
size: $(SIZING)

$(SIZING) $(NETLIST) $(TOP) $(BIASNET) &: $(SPEC) flow/size.tcl flow/common.tcl $(PACKAGE) $(TABLES) layout/allowance.tcl models/lna_bias_table.tcl models/diffusion.tcl
	$(TCLSH) flow/size.tcl $(FLOWARGS)

schematic: $(NETLIST) $(TOP)

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.tcl layout/lib.tcl layout/run.tcl $(SIZING)
	rm -rf $(BUILD)/mag $@
	BUILD=$(BUILD) CELL=$* $(MAGIC) layout/run.tcl </dev/null
	test -s $@

# lna_bias places the emitter pair from its GDS
$(BUILD)/gds/lna_bias.gds: $(BUILD)/gds/bias_pnp.gds

# tank spirals, with the inductor marker added to the GDS that Magic writes, each read back and
# held to the sizing
PYTHON_EXE ?= python3

$(SPIRALS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: layout/%.tcl layout/spiral.tcl layout/marker.py layout/readback.py flow/readback.tcl layout/lib.tcl layout/run.tcl $(SIZING) $(SPEC)
	rm -f $@
	BUILD=$(BUILD) SPEC=$(SPEC) CELL=$* $(MAGIC) layout/run.tcl </dev/null
	test -s $@
	$(PYTHON_EXE) layout/marker.py $@ $*
	PYTHON_EXE=$(PYTHON_EXE) $(TCLSH) flow/readback.tcl $(FLOWARGS) $*

# the layout's capacitance and route resistance from lna_amp's extraction with resistance, held to
# the committed allowance that the sizer reads (flow/allowance.tcl -write replaces it)
allowance: $(GDS)
	$(SIGNOFF) extract signoff/lna.toml lna_amp -D build=$(BUILD) --to $(BUILD)/extracted
	$(TCLSH) flow/allowance.tcl $(FLOWARGS)

# lna_amp's extraction with resistance beside the schematic and the prediction
extracted: allowance
	$(TCLSH) benches/run_extracted.tcl $(FLOWARGS) tt ss ff

# operating point at every corner; the small-signal response, the noise terms, the compression
# point and the gain-control sweep against the sizer's prediction
op: $(SIZING) $(NETLIST)
	$(TCLSH) benches/run_op.tcl $(FLOWARGS)
	$(TCLSH) benches/run_ac.tcl $(FLOWARGS) tt ss ff
	$(TCLSH) benches/run_noise.tcl $(FLOWARGS) tt ss
	$(TCLSH) benches/run_p1db.tcl $(FLOWARGS) tt ss ff
	$(TCLSH) benches/run_span.tcl $(FLOWARGS) tt ss ff

# the benches of make op on the default specification and on every specification of tests/cases
# (spec_* and axis_*), each in its own folder under $(BUILD)/axes, and the table of their figures
# and verdicts in $(BUILD)/axes/table.md; a case that misses is a row of the table, not an error.
# Outside CI; make -j3 axes runs three cases at a time
AXES = $(basename $(notdir $(wildcard tests/cases/spec_*.tcl tests/cases/axis_*.tcl)))

axes: axis-default $(AXES:%=axis-%)
	$(TCLSH) flow/axes.tcl -table $(BUILD)/axes/table.md $(BUILD)/axes/default $(AXES:%=$(BUILD)/axes/%)

axis-default:
	$(TCLSH) flow/axes.tcl -spec $(SPEC) -build $(BUILD)/axes/default -workers $(GMID_WORKERS)

axis-%:
	$(TCLSH) flow/axes.tcl -spec tests/cases/$*.tcl -build $(BUILD)/axes/$* -workers $(GMID_WORKERS)

# the characterisation of lna_bias that the sizer reads, from the bias bench at every corner of the
# specification; run it after a change of the bias cell, then make size
bias-table: $(SIZING) $(BIASNET)
	$(TCLSH) flow/bias_table.tcl $(FLOWARGS)

# the long form of the signoff benches (lit::bench) at tt, ss, ff, sf and fs, each with 30
# mismatch samples from seed 7, into $(BUILD)/bench/table.md; outside CI
BENCH_WORKERS ?= 2

bench: $(SIZING) $(NETLIST) $(TOP)
	$(TCLSH) flow/bench.tcl $(FLOWARGS) -corners all -mc 30 -seed 7 -workers $(BENCH_WORKERS)

# the generated tables of the design notes, written from the sizing
doc: $(SIZING)
	$(TCLSH) doc/tables.tcl $(FLOWARGS)

unit:
	$(TCLSH) tests/all.tcl

test: unit all signoff cases tracked

# no target may change a file of the checkout: every output belongs under build/
tracked: unit all signoff cases
	@changed="$$(git status --porcelain)"; \
	if [ -n "$$changed" ]; then echo "the build changed the checkout:" >&2; echo "$$changed" >&2; exit 1; fi

signoff: $(SIZING) $(NETLIST) $(TOP) $(GDS)
	$(SIGNOFF) run signoff/lna.toml

# each case in its own build folder, with its own sign-off folder
cases: $(CASES:%=case-%)

case-%:
	$(MAKE) --no-print-directory SPEC=tests/cases/$*.tcl BUILD=build/cases/$* layout
	$(SIGNOFF) run signoff/lna.toml --only drc,lvs,pex -D build=build/cases/$* -D variant=-$* \
		--out build/cases/$*/signoff

clean:
	rm -rf build
