TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGIC   ?= magic
CONFIG  := signoff/phaser.toml
CORE    := signoff/vm_core.toml
TRIMDIR := build/signoff/phaser.sim.trim/spec/trim
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: trim test check pending layout layout-png

trim: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0
	@for f in $(TRIMDIR)/tt_*/results.md; do echo "== $$f"; cat "$$f"; done

test:
	$(TCLSH) tests/all.tcl

# the layout is built from source before either configuration is judged
check: test layout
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
