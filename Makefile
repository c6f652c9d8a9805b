PYTHON ?= python3
CONFIG := signoff/westrim.toml
STAMP := build/.setup

.PHONY: all setup model pytest signoff test loop vco kick monitor_fe bench clean

all: test

# SETUP
$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(STAMP)

# MODEL
build/model/osc.osdi: model/osc.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/osc.osdi

# TESTS
pytest: setup model
	$(PYTHON) -m pytest -q

signoff: setup model
	signoff run $(CONFIG)

test: pytest signoff

# MAIN JOB
loop: setup model
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/westrim.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# BENCHES AT TYPICAL
vco kick monitor_fe: setup model
	signoff sim $(CONFIG) $@ --corner tt

bench: setup model
	signoff sim $(CONFIG) $(B) --corner $(or $(CORNER),tt)

clean:
	rm -rf build spec
