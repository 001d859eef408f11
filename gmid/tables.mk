# gm/ID and gate-delay tables under build/gmid, never committed.
# Every device at every corner, on all cores, one ngspice thread a run.

GMID_ROOT := build/gmid
GMID_STAMP := $(GMID_ROOT)/.stamp
GMID_SOURCES := gmid/kit.py gmid/spice.py gmid/sweep.py gmid/lookup.py gmid/delay.py gmid/cli.py

.PHONY: tables
tables: $(GMID_STAMP)

$(GMID_STAMP): $(GMID_SOURCES)
	python3 -m gmid.sweep --all --jobs $(JOBS) --out $(GMID_ROOT)
	python3 -m gmid.delay --all --jobs $(JOBS) --out $(GMID_ROOT)
	touch $@
