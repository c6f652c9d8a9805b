PYTHON ?= python3
CONFIG := signoff/westrim.toml
# Every configuration in signoff/ but the locked limits it includes.
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))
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

# Each configuration runs even when one before it fails, and any failure fails the target.
signoff: setup model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# MAIN JOB
# signoff sim exits non-zero whenever a row misses, so its status is ignored here. The plot step
# reads the run's own cycle tables and fails when the simulation did not complete.
loop: setup model
	-signoff sim $(CONFIG) loop --corner tt --out build/signoff/loop-tt
	$(PYTHON) benches/plot_lock.py build/signoff/loop-tt/spec/loop/tt doc/plots/lock_tt.png

# BENCHES AT TYPICAL
vco kick monitor_fe: setup model
	signoff sim $(CONFIG) $@ --corner tt

bench: setup model
	signoff sim $(CONFIG) $(B) --corner $(or $(CORNER),tt)

clean:
	rm -rf build spec

# LOCK
# Whole-deck lock runs until settled, each over an hour of CPU, so they stay outside CI. The
# three corners run side by side, one ngspice each; figures land in build/loop/long-CORNER.
LONG_CORNERS := tt ss ff

.PHONY: lock-long loop-tolerance agreement-trim-ends $(addprefix lock-long-,$(LONG_CORNERS))

lock-long: setup model
	$(MAKE) -j3 $(addprefix lock-long-,$(LONG_CORNERS))

$(addprefix lock-long-,$(LONG_CORNERS)):
	$(PYTHON) benches/loop.py long --corner $(@:lock-long-%=%) --folder build/loop/long-$(@:lock-long-%=%)

# The tt settling run again at ten times tighter tolerances and half the step. BASE names a tt
# loop bench run folder, whose settling run and fit are then reused.
loop-tolerance: setup model
	$(PYTHON) benches/loop.py tolerance --folder build/loop/tolerance $(if $(BASE),--base $(BASE))

# The ten-cycle run and model step at ICP2_MIN and ICP2_MAX (design review R7), from the fit and
# settled vctrl of the loop bench run at CORNER in BASE.
agreement-trim-ends: setup model
	test -n "$(BASE)" || { echo "BASE names a loop bench run folder"; exit 1; }
	ends=$$($(PYTHON) -c "from model import codes; print(codes.ICP2_MIN, codes.ICP2_MAX)") || exit 1; \
	for code in $$ends; do \
	  $(PYTHON) benches/loop.py ten --corner $(or $(CORNER),tt) --icp2 $$code \
	    --folder build/loop/r7-$(or $(CORNER),tt)-$$code --base $(BASE) || exit 1; \
	done

# LOGIC
LOGIC_RTL := rtl/westrim_pkg.sv rtl/westrim_sync.sv rtl/westrim_fb_count.sv rtl/westrim_lock.sv \
             rtl/westrim_regs.sv rtl/westrim_ref_watch.sv rtl/westrim_monitor.sv rtl/westrim_ctrl.sv \
             rtl/westrim_ctrl_cosim.sv
COSIM := build/cosim/westrim_ctrl_cosim.so

.PHONY: logic cosim logic-synth cold-start supply-step

logic: setup
	$(PYTHON) benches/logic.py

# vlnggen names the library after its first .v source, so with .sv sources it writes ".so".
# ngspice exits 0 when Verilator fails, hence the test for the library.
$(COSIM): $(LOGIC_RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wno-fatal --top-module westrim_ctrl_cosim \
		$(addprefix ../../,$(LOGIC_RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so
	mv build/cosim/.so $@

cosim: $(COSIM)

# Cold start at tt in the model deck with the logic, from reset through band search, lock, the
# monitor's calibration and first estimate and the trim's first steps, 1200 us; outside CI. The
# deck writes MON_N = 1 (N = 1024, the least the register allows, with M and K scaled by it),
# which puts the first estimate about 660 us after lock instead of about 2.6 ms at the reset
# value of 4; nothing else the logic runs on is shortened.
cold-start: setup model $(COSIM)
	$(PYTHON) benches/cold_sequence.py --folder build/cold_sequence --cycles 300000 \
		--plot doc/plots/cold_sequence_tt.png

# Supply step S1 at ss, N = 16, in the same deck, from reset at the nominal ss supply. Once
# locked: 5% down at 30 us, back at 40 us, 5% up at 50 us and back at 60 us, each with a 1 ns
# edge between reference edges. It fails where a band search starts after lock, the band moves
# or lock is not regained within 1 us, and where a step comes before the first lock.
supply-step: setup model $(COSIM)
	$(PYTHON) benches/cold_sequence.py --folder build/supply_step --corner ss --cycles 18750 \
		--supply-step 30.0012 0.95 --supply-step 40.0012 1.0 --supply-step 50.0012 1.05 \
		--supply-step 60.0012 1.0

# Synthesis check of rtl/ with generic cells: no latch and no error.
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(filter-out rtl/westrim_ctrl_cosim.sv,$(LOGIC_RTL)) --top westrim_ctrl; \
		synth -top westrim_ctrl; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

# CROSSINGS
# Each block's shortest bench once at the four crossings of the specification's ranges and at ss
# and ff beside them, one signoff sim a run; outside CI, about 4 CPU hours on one core. Figures
# land in build/crossings.
.PHONY: crossings

crossings: setup
	$(PYTHON) benches/crossings.py

# CROSSING ROWS
# The crossing cases kept as rows (signoff/crossings.toml): the vco, clamp and pump benches at
# the four crossings, as their own sign-off run into build/signoff/crossings. make test runs it
# too; this target runs it alone.
.PHONY: crossings-signoff

crossings-signoff: setup model
	signoff run signoff/crossings.toml

# RIPPLE SWEEP
# Ripple-on runs of the whole deck at tt, each from the saved state of a ripple bench run
# (BASE, or a fresh tt bench run), two side by side, several CPU hours in all. The bench's status
# is ignored, because a missed row still leaves its saved state; the sweep fails without it.
# Results, failures too, go to build/ripple/sweep.json and doc/plots/ripple_sweep.png.
RIPPLE_BASE = $(or $(BASE),build/signoff/ripple-tt/spec/ripple/tt)

.PHONY: ripple ripple-sweep

# The ripple bench at one corner, as the sign-off run has it.
ripple: setup model
	signoff sim $(CONFIG) ripple --corner $(or $(CORNER),tt) --out build/signoff/ripple-$(or $(CORNER),tt)

ripple-sweep: setup model
	$(if $(BASE),,-signoff sim $(CONFIG) ripple --corner tt --out build/signoff/ripple-tt)
	RIPPLE_JOBS=2 $(PYTHON) benches/ripple.py sweep --base $(RIPPLE_BASE) \
		--folder build/ripple/sweep --out build/ripple/sweep.json
	$(PYTHON) benches/plot_ripple.py build/ripple/sweep.json doc/plots/ripple_sweep.png

# RING STOP
# The closed loop at N = 16 from a stopped ring (vdd - vctrl 0.15 V, stop at 0.25 V) at tt, ss and
# ff from model/fits, through restart to relock (design review W3); about 3 CPU minutes, outside
# the sign-off run. Figures print at the end; runs land in build/ring_stop.
.PHONY: ring-stop

ring-stop: setup model
	$(PYTHON) model/ring_stop.py --folder build/ring_stop

# TRIM PLOT
# The trim through the RTL on the noise budget's tables of a tt model bench run (BASE, its run
# folder), with the estimate at every code; about 6 CPU minutes. Writes doc/plots/trim_tt.png.
TRIM_BASE = $(or $(BASE),build/signoff/model-tt/spec/model/tt)

.PHONY: trim-plot

trim-plot: setup
	$(PYTHON) model/trim.py build/trim/plot-tt $(TRIM_BASE)/trim/table_n10.txt \
		$(TRIM_BASE)/trim/table_n16.txt noise_budget 1
	$(PYTHON) benches/plot_trim.py build/trim/plot-tt/trim_study.json doc/plots/trim_tt.png
