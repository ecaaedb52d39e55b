PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CIRCUITS := $(wildcard circuits/*.sp)
TYPICAL := build/typical
CROSSINGS ?= build/crossings
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all typical typical-steady typical-startup check test gate-length signoff power-up test-mode startup-100ma blocks crossings clean

all: typical

# Python packages, installed again only when the list changes
PACKAGES := build/requirements.stamp
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# converter at typical, the two runs side by side: steady state at 2.0 V and 50 mA, start-up at
# 1.6 V and 10 mA
typical: $(PACKAGES)
	$(MAKE) -j2 typical-steady typical-startup

typical-steady: $(PACKAGES)
	$(SIGNOFF) sim signoff/boost.toml steady --corner tt --at vdd=2.0 --at iload=0.05 --out $(TYPICAL)/steady
	$(PYTHON) -m kolsense.plot $$(find $(TYPICAL)/steady -name steady.dat | head -n 1) doc/img/steady_tt.png "steady state, tt, 2.0 V, 50 mA"

typical-startup: $(PACKAGES)
	$(SIGNOFF) sim signoff/boost.toml startup --corner tt --at vdd=1.6 --at iload=0.01 --out $(TYPICAL)/startup
	$(PYTHON) -m kolsense.plot $$(find $(TYPICAL)/startup -name startup.dat | head -n 1) doc/img/startup_tt.png "start-up, tt, 1.6 V, 10 mA"

check: test gate-length signoff

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

gate-length: $(PACKAGES)
	$(PYTHON) -m kolsense.gate_length circuits/gate_exceptions.txt $(filter-out circuits/boost.sp,$(CIRCUITS))

# every configuration, whole; SIGNOFF OPEN (listed rows only) exits 0
signoff:
	@for config in $(CONFIGS); do \
	    echo "== $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $${status:-0}

power-up:
	$(SIGNOFF) sim benches/extra.toml power_up --corner tt,ss_cold,ff_hot --at vdd=2.4 --out build/power_up

# converter with TEST high, in trim mode and in operation
test-mode:
	$(SIGNOFF) sim benches/extra.toml test_mode --corner tt,ss_cold,ff_hot --at vdd=2.4 --out build/test_mode

# start-up into 100 mA at the three corners, about an hour of CPU each
startup-100ma:
	$(SIGNOFF) sim benches/extra.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.6 --at iload=0.1 --out build/startup_100ma

# block testbenches at the three corners, one run a corner, because a run over several VIN
# values refuses the testbenches that never use {vdd}
blocks:
	@for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim benches/extra.toml $(BLOCK_BENCHES) --corner $$corner --out build/blocks/$$corner || status=1; \
	done; \
	exit $${status:-0}

# block and sense testbenches once at each crossed corner, outside CI. signoff takes no single
# mismatch sample, so these run on the nominal die (--samples 0).
crossings:
	@mkdir -p $(CROSSINGS)
	@for corner in ss_cold_2v4 ff_hot_1v6 ss_hot_1v6 ss_pbcs ff_pwcs; do \
	    echo "== $$corner"; \
	    $(SIGNOFF) sim benches/crossings.toml sense_trim sense_offset sense_loop $(BLOCK_BENCHES) \
	        --corner $$corner --samples 0 -j 1 --out $(CROSSINGS)/$$corner > $(CROSSINGS)/$$corner.log 2>&1 || status=1; \
	    cat $(CROSSINGS)/$$corner.log; \
	done; \
	exit $${status:-0}

clean:
	rm -rf build
