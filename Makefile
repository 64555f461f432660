# ============================================================================
# Makefile  mill-vernier top-level targets
# ============================================================================
CONFIG  := signoff/mill-vernier.toml
# the environment .ci/run builds, where there is one
PYTHON  ?= $(if $(wildcard build/venv/bin/python3),build/venv/bin/python3,python3)
SIGNOFF ?= signoff

.PHONY: loop loop-full tdc-sweep test pytest signoff pending rtl bringup logic clean

# ---- main job: the loop at the typical corner --------------------------------
loop:
	CORNER=typ PYTHONPATH=. $(PYTHON) benches/loop.py
	PYTHONPATH=. $(PYTHON) benches/plot_loop.py build/loop/typ/settle/lock_summary.npz doc/plots/lock_typ.png \
	  --title "settling run at typ from a 52 ps phase error: transistor TDC, refbuf and bias, behavioural DCO and divider (benches/loop.py)"

# The whole 40-cycle transistor deck from the settling run's start takes hours: never part of CI.
loop-full:
	CORNER=typ PYTHONPATH=. $(PYTHON) benches/loop_trans.py --full

# The R/2-step sweep of +/-1.28 ns takes hours a corner: never part of CI. Its decks of twelve
# conversions run JOBS at a time; FIRST and LAST narrow it.
tdc-sweep:
	CORNER=$(or $(CORNER),typ) JOBS=$(or $(JOBS),1) PYTHONPATH=. $(PYTHON) benches/tdc.py --sweep \
	  $(or $(FIRST),-1280) $(or $(LAST),1280)

# ---- tests -------------------------------------------------------------------
pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: rows not met yet, and parts not built yet =="
	@cat signoff/pending

# pytest and sign-off both run and the pending list is printed whatever they gave.
test:
	@rc=0; $(MAKE) --no-print-directory pytest || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(MAKE) --no-print-directory pending; exit $$rc

rtl:
	$(MAKE) -C rtl lint synth

# ---- logic bench and bring-up code ---------------------------------------------
BRINGUP_CFLAGS := -std=c99 -Wall -Wextra -Werror -O2 -fPIC

bringup: build/c/libbringup.so

# Built under a private name and renamed, because the logic and loop benches can build it at once.
build/c/libbringup.so: c/bringup.c c/bringup.h
	mkdir -p build/c
	gcc $(BRINGUP_CFLAGS) -shared -o $@.$$$$ c/bringup.c && mv -f $@.$$$$ $@

logic: bringup
	PYTHONPATH=. $(PYTHON) benches/logic.py

clean:
	rm -rf build
