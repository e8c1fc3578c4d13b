# guidebeam_phaser
#   make trim    build the 64-state table at tt and apply it; prints the results table
#   make test    the trim's tcltest cases
#   make check   the tests, then signoff on the whole configuration, then the pending list
# signoff (the project's sign-off tool) must be on PATH; only SIGNOFF PASS is signed off.

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/phaser.toml
TRIMDIR := build/signoff/phaser.sim.trim/spec/trim/tt

.PHONY: trim test check pending

trim:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	@cat $(TRIMDIR)/results.md

test:
	$(TCLSH) tests/all.tcl

check: test
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

pending:
	@cat signoff/pending
