# Eldstack: simulation, tables and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test signoff tables clean

# chain and current saving at typical
sim:
	signoff sim signoff/eldstack.toml chain --corner tt
	signoff sim signoff/eldstack.toml ratio --corner tt

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration, each timed; a failed one fails the target after all have run
signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  elapsed=$$(( $$(date +%s) - start )); \
	  printf 'wall minutes of %s: %d.%d\n' $$config $$((elapsed / 60)) $$((elapsed % 60 / 6)) | tee -a build/wall-times.txt; \
	done; exit $$status

tables:
	$(PYTHON) -m sizing

clean:
	rm -rf build
