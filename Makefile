TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGIC   ?= magic
CONFIG  := signoff/phaser.toml
CORE    := signoff/vm_core.toml
TRIMDIR := build/signoff/phaser.sim.trim/spec/trim
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FLOWDIR := $(CURDIR)/build/flow
FLOW_CORES ?= 3

.PHONY: trim test check pending layout layout-png flow

trim: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0
	@for f in $(TRIMDIR)/tt_*/results.md; do echo "== $$f"; cat "$$f"; done

test:
	$(TCLSH) tests/all.tcl

# the layouts are built from source before either configuration is judged
check: test layout flow
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

pending:
	@cat signoff/pending

layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vm_core.tcl

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/vm_core.gds doc/vm_core_layout.png

# the controller through the kit's stock sky130hd flow, always from a clean folder
flow:
	rm -rf $(FLOWDIR)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(FLOWDIR) NUM_CORES=$(FLOW_CORES)
