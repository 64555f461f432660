# mill-vernier: top-level targets.
#   make loop    the main job: the typical-corner transistor loop and its results
#   make test    the tests: pytest, then the whole sign-off (signoff run), then the pending list
CONFIG  := signoff/mill-vernier.toml
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: loop test pytest signoff pending rtl plots clean

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner typ

pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: rows not met yet, and parts not built yet =="
	@cat signoff/pending

# pytest and sign-off both run; the pending list is printed whatever they gave, and the
# target fails when either failed.
test:
	@rc=0; $(MAKE) --no-print-directory pytest || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(MAKE) --no-print-directory pending; exit $$rc

rtl:
	$(MAKE) -C rtl lint synth

clean:
	rm -rf build
