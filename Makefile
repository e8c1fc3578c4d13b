# guidebeam_phaser
#   make trim    build the 64-state table at tt (1.8 V, 27 C) and apply it at the four
#                supply and temperature extremes of the trim rows; prints the results
#   make test    the trim's tcltest cases
#   make check   the tests, then signoff on the whole configuration, then the pending list
# signoff (the project's sign-off tool) must be on PATH; only SIGNOFF PASS is signed off.

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/phaser.toml
TRIMDIR := build/signoff/phaser.sim.trim/spec/trim

.PHONY: trim test check pending layout layout-png

trim:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0
	@for f in $(TRIMDIR)/tt_*/results.md; do echo "== $$f"; cat "$$f"; done

test:
	$(TCLSH) tests/all.tcl

check: test
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

pending:
	@cat signoff/pending

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vm_core.tcl

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/vm_core.gds doc/vm_core_layout.png
