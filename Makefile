PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all check test signoff main records sweep crossings recorded clean

all: check

check: test
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	signoff run signoff/bowsprit_lo.toml

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/bowsprit_lo.toml

main:
	signoff sim signoff/bowsprit_lo.toml tran --corner tt

records:
	$(PYTHON) tools/records.py characterise

sweep:
	$(PYTHON) tools/records.py sweep
	$(PYTHON) tools/records.py sweep --configuration signoff/crossings.toml --corners slow_hot fast_cold fast_hot_low ss_fast_passives ff_slow_passives

crossings:
	$(PYTHON) tools/records.py crossings

recorded:
	$(PYTHON) tools/records.py recorded

clean:
	rm -rf build

# drawn core
.PHONY: layout pictures
layout: build/layout/colpitts.gds build/layout/tuning_pair.gds
pictures: doc/colpitts_layout.png doc/tuning_pair_layout.png

build/layout/colpitts.gds: build/layout/npn13G2_nx4.gds
build/layout/tuning_pair.gds: build/layout/npn13G2_nx10.gds

build/layout/npn13G2_nx%.gds: layout/npn.py
	$(PYTHON_EXE) layout/npn.py $* $@

# Magic waits for input after a script error, so it reads /dev/null, and a missing GDS fails the target.
build/layout/%.gds: layout/%.tcl
	rm -f $@
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || true
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $* $@
