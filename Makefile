# ----------------------------------------------------------------------
# Makefile  Donquad simulation, tests and sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test check clean

# filter at tt, code 32, both ranges
sim:
	$(SIGNOFF) sim signoff/donquad.toml response --corner tt

test:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whole whatever the verdict, because signoff
# shows only its keys with a colon
check: test
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "signoff/pending (open rows and parts not built yet):"; \
	cat signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build spec
