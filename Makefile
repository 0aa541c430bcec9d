PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all check test signoff main records drift q_attempt sweep aim crossings recorded bad_inputs model_maps plots envelope seed clean

all: check

CONFIGURATIONS = bowsprit_lo crossings colpitts tuning_pair
CROSSING_CORNERS = slow_hot fast_cold fast_hot_low ss_fast_passives ff_slow_passives

# every configuration runs, and a failure in any of them fails the target
check: test layout
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@status=0; for name in $(CONFIGURATIONS); do signoff run signoff/$$name.toml || status=1; done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/bowsprit_lo.toml

main: layout
	signoff sim signoff/bowsprit_lo.toml tran --corner tt

records: layout
	$(PYTHON) tools/records.py characterise

drift: layout
	$(PYTHON) tools/records.py drift

q_attempt: layout
	$(PYTHON) tools/records.py q_attempt

sweep: layout
	$(PYTHON) tools/records.py sweep
	$(PYTHON) tools/records.py sweep --configuration signoff/crossings.toml --corners $(CROSSING_CORNERS)

# the aim runs alone, from the codes and band frequencies that make sweep recorded
aim: layout
	$(PYTHON) tools/records.py aim
	$(PYTHON) tools/records.py aim --configuration signoff/crossings.toml --corners $(CROSSING_CORNERS)

crossings: layout
	$(PYTHON) tools/records.py crossings

recorded: layout
	$(PYTHON) tools/records.py recorded

bad_inputs: layout
	$(PYTHON) tools/bad_inputs.py record

# the model's fits at each corner and temperature, and its frequency and power maps over every code and vtune
model_maps: layout
	$(PYTHON) tools/model.py maps

# datasheet plots from the records, and the start-up envelope record at tt
plots:
	$(PYTHON) tools/plots.py

envelope: layout
	$(PYTHON) tools/plots.py envelope

seed:
	$(PYTHON) tools/seed_burst.py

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
