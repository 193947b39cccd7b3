# Eldstack: simulation, tables and checks
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test layout signoff crossings excess plots tables clean datasheet mismatch ranges

# chain and current saving at typical
sim: layout
	signoff sim signoff/eldstack.toml chain --corner tt
	signoff sim signoff/eldstack.toml ratio --corner tt

check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# drawn core and its extraction for simulation, parallel fingers merged into m
layout:
	$(PYTHON) layout/core.py
	@mkdir -p build/pex; rm -f build/pex/core.spice
	cd build/pex && $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1
	@grep -q '^\.subckt core ' build/pex/core.spice || { echo "extraction of core failed, see build/pex/extract.log" >&2; exit 1; }

# Every configuration, with its wall and CPU minutes; a failed one fails the target after all have run.
# time puts a line of its own ahead of the figures when the command fails, so only the last line is read.
# The release bars are on, so nothing may stand open in signoff/pending but an out-of-reach row.
RELEASE ?= --release
signoff: layout
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -f '%e %U %S' -o build/time.txt signoff run $(RELEASE) $$config || status=1; \
	  set -- $$(tail -n 1 build/time.txt); wall=$$1; user=$$2; system=$$3; \
	  awk -v c=$$config -v w=$$wall -v u=$$user -v s=$$system \
	    'BEGIN { printf "%s: %.1f wall minutes, %.1f CPU minutes\n", c, w / 60, (u + s) / 60 }' | tee -a build/minutes.txt; \
	done; exit $$status

# Crossings of the corner ranges, once and outside CI. Chain runs at each corner's own supply,
# because vx_error's own 3.0 and 3.6 V would otherwise run beside it.
CROSSINGS = signoff sim crossings/eldstack.toml $(if $(JOBS),-j $(JOBS))
crossings:
	@status=0; \
	$(CROSSINGS) stress hardkey enable surge --corner ss_cold_3v6 --out build/crossings/slow_cold || status=1; \
	$(CROSSINGS) chain --corner ff_hot_3v0,ss_cold_rc_low,ss_hot_rc_low --samples 0 --at vdd=3.0 --out build/crossings/chain_3v0 || status=1; \
	$(CROSSINGS) chain --corner ff_cold_rc_high,ff_hot_rc_high --samples 0 --at vdd=3.6 --out build/crossings/chain_3v6 || status=1; \
	$(CROSSINGS) chain --corner sf,fs --samples 0 --at vdd=3.3 --out build/crossings/chain_3v3 || status=1; \
	$(CROSSINGS) loop --corner ff_hot_3v0,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high --out build/crossings/loop || status=1; \
	$(CROSSINGS) stress hardkey --corner ff_hot_rc_high --out build/crossings/fast_hot_rc_high || status=1; \
	$(CROSSINGS) step startup --corner ff_hot_3v0 --out build/crossings/fast_hot || status=1; \
	exit $$status

# Largest excess of drv1's current over drv2's at a partial carrier, which sizes the APR's sink
excess: layout
	$(CROSSINGS) excess --corner tt,ss_hot,ff_cold,ss_cold,ss_cold_3v6 --out build/excess

plots: layout
	$(PYTHON) doc/plots/core_layout.py

# Chain mismatch at tt and ss_cold, once and outside CI (about 600 runs, each corner's own run at every supply
# besides its samples). One call, because --out empties its folder first; values.csv then holds a duty_mismatch
# value for the samples of both corners. signoff seeds sample N with N at every corner, so a sample's draw is the
# same at tt and ss_cold, each through its own models. The summary is written even when runs fail.
MISMATCH_SAMPLES = 100
MISMATCH_SUPPLIES = 3.0,3.3,3.6
MISMATCH_CORNERS = tt,ss_cold
mismatch:
	@status=0; \
	signoff sim signoff/eldstack.toml chain --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	  --at vdd=$(MISMATCH_SUPPLIES) --out build/mismatch $(if $(JOBS),-j $(JOBS)) || status=1; \
	$(PYTHON) doc/plots/mismatch.py build/mismatch --samples $(MISMATCH_SAMPLES) --supplies $(MISMATCH_SUPPLIES) \
	  --corners $(MISMATCH_CORNERS) || status=1; \
	exit $$status

# Operating ranges and absolute maximum ratings, once and outside CI: the carrier level in 1 dB steps from -6 to
# +6 dB, the carrier frequency, a load step with the carrier running, and the battery above its range. Each part
# has its own folder, because --out empties its folder first. The summary is written even when runs fail.
# signoff sim also exits non-zero when a row is missed, which the battery runs past the rating must do, so their
# status is left to ranges.py, which fails on any run of the grid that is missing or gave no figures.
RANGE_CORNERS = tt,ss_hot,ff_cold,ss_cold
RANGE_LEVELS = 0.4511,0.5061,0.5679,0.6372,0.7149,0.8021,0.9,1.01,1.133,1.271,1.426,1.6,1.796
RANGE_FREQUENCIES = 1.5e9,1.7e9,1.9e9,2.1e9,2.4e9
RANGE_BATTERY_CORNERS = ss_cold,ff_cold
RANGE_BATTERIES = 3.6,3.7,3.8,3.9,4.0
RANGES = signoff sim ranges/eldstack.toml $(if $(JOBS),-j $(JOBS))
RANGE_GRID = --corners $(RANGE_CORNERS) --battery-corners $(RANGE_BATTERY_CORNERS) --levels $(RANGE_LEVELS) \
  --frequencies $(RANGE_FREQUENCIES) --batteries $(RANGE_BATTERIES)
ranges: layout
	@status=0; \
	$(RANGES) level --corner $(RANGE_CORNERS) --at emf=$(RANGE_LEVELS) --out build/ranges/level || status=1; \
	$(RANGES) level --corner $(RANGE_CORNERS) --at freq=$(RANGE_FREQUENCIES) --out build/ranges/frequency || status=1; \
	$(RANGES) loadstep --corner $(RANGE_CORNERS) --out build/ranges/loadstep || status=1; \
	$(RANGES) stress enable --corner $(RANGE_BATTERY_CORNERS) --at vdd=$(RANGE_BATTERIES) --out build/ranges/battery/vdd; \
	$(RANGES) surge --corner $(RANGE_BATTERY_CORNERS) --at v_high=$(RANGE_BATTERIES) --out build/ranges/battery/surge; \
	$(PYTHON) doc/plots/ranges.py build/ranges $(RANGE_GRID) || status=1; \
	exit $$status

# datasheet tables and curves from a signoff run's folder, the mismatch run and the range runs
RUN ?= build/signoff/eldstack
LABEL ?=
RANGES_LABEL ?=
datasheet:
	$(PYTHON) doc/plots/datasheet.py --run $(RUN) --label "$(LABEL)" --mismatch build/mismatch \
	  --samples $(MISMATCH_SAMPLES) --supplies $(MISMATCH_SUPPLIES) --corners $(MISMATCH_CORNERS)
	$(PYTHON) doc/plots/ranges.py build/ranges $(RANGE_GRID) --label "$(RANGES_LABEL)" --datasheet doc/datasheet.md
	$(PYTHON) doc/plots/chain.py --run $(RUN)/spec/chain/tt --out doc/plots/chain_tt.png

tables:
	$(PYTHON) -m sizing

clean:
	rm -rf build
