PYTHON ?= python3

.PHONY: all check test signoff main records sweep clean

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

clean:
	rm -rf build

# drawn core
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/tuning_pair.gds

build/layout/npn13G2_nx%.gds: layout/npn.py
	$(PYTHON_EXE) layout/npn.py $* $@

build/layout/tuning_pair.gds: layout/tuning_pair.tcl build/layout/npn13G2_nx10.gds
	$(MAGIC) layout/tuning_pair.tcl < /dev/null

doc/tuning_pair_layout.png: build/layout/tuning_pair.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py tuning_pair $@
