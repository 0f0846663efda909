# ---------------------------------------------------------------------------
# Makefile  user commands of moorgainstage
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  ?= python3
CORNER  ?= tt
TEMP    ?= 27
DIE     ?= mc01
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim trim check test signoff pending layout model

sim:
	$(PYTHON) -m moorgainstage.simcli --corner '$(CORNER)' --temp '$(TEMP)'

trim:
	$(PYTHON) -m moorgainstage.trimrun --die '$(DIE)' --out build/trim/$(DIE).txt

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; for config in $(RUNS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

layout:
	@echo "make layout: the layout of ota, cmfb and caparray is not built yet" >&2; exit 1

model:
	@echo "make model: the error-and-noise model is not built yet" >&2; exit 1
