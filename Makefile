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
