# ---------------------------------------------------------------------------
# Makefile  user commands of moorgainstage
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  ?= python3
PYTHON_EXE ?= python3
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := ota cmfb caparray clkgen switches topplate
GDS     := $(DRAWN:%=build/layout/%.gds)
MERGE   := ota clkgen switches topplate
MERGED  := $(MERGE:%=build/merged/%.spice)
CORNER  ?= tt
TEMP    ?= 27
DIE     ?= mc01
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml signoff/extract.toml,$(CONFIGS))
MACRO   := signoff/moorgainstage.toml
BLOCKS  := $(filter-out $(MACRO),$(RUNS))

.PHONY: sim trim check test gds merged signoff pending layout model crossings logic flow

# The macro's configuration names the drawn layouts and the merged netlists,
# so every command that simulates the macro builds them first.
sim: $(GDS) $(MERGED)
	$(PYTHON) -m moorgainstage.simcli --corner '$(CORNER)' --temp '$(TEMP)'

trim: $(GDS) $(MERGED)
	$(PYTHON) -m moorgainstage.trimrun --die '$(DIE)' --out build/trim/$(DIE).txt

check: test $(GDS) $(MERGED) signoff pending

test:
	$(PYTHON) -m pytest -q tests

# The block configurations are short and mostly one process each, so they run
# one after another beside the macro's sign-off and print after it.
signoff:
	@mkdir -p build; \
	( status=0; for config in $(BLOCKS); do \
	    signoff run -j 2 $$config > build/signoff-$$(basename $$config .toml).log 2>&1 || status=1; \
	  done; exit $$status ) & blocks=$$!; \
	signoff run $(MACRO) | tee build/signoff-moorgainstage.log; macro=$$?; \
	wait $$blocks; side=$$?; \
	for config in $(BLOCKS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	test $$macro -eq 0 -a $$side -eq 0

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ---------------------------------------------------------------------------
# Trim controller
# ---------------------------------------------------------------------------

logic:
	$(PYTHON) -m moorgainstage.logicrun

flow:
	$(PYTHON) -m moorgainstage.flowrun

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

gds: $(GDS)

merged: $(MERGED)

# Magic leaves EXTBlock off the rppd bodies, so it is added to every written
# GDS (a block without resistors is left as it is).
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null
	$(PYTHON_EXE) layout/extblock.py $@
	@test -s $@

# The macro simulates the OTA, clkgen, switches and top-plate cell from their
# capacitance-only extraction with the fingers of each schematic instance
# merged back into one device, which runs at about the schematic's speed. The
# schematic gives the instance count of every group.
build/merged/%.spice: build/layout/%.gds spice/%.spice moorgainstage/fingers.py
	signoff extract signoff/extract.toml $*
	$(PYTHON) -m moorgainstage.fingers build/extracted/$*.spice spice/$*.spice $@

layout: $(GDS) $(MERGED)
	@mkdir -p build; status=0; for block in $(DRAWN); do \
	  signoff run signoff/$$block.toml | tee build/signoff-$$block.log || status=1; \
	done; exit $$status

# short benches at the crossings of the ranges, outside CI
crossings: $(GDS) $(MERGED)
	$(PYTHON) -m moorgainstage.crossings --record doc/crossings.rst

# ---------------------------------------------------------------------------
# Error-and-noise model
# ---------------------------------------------------------------------------

model: $(GDS) $(MERGED)
	$(PYTHON) -m moorgainstage.modelfit --corner '$(CORNER)' --temp '$(TEMP)'

# long records from the model at every corner, outside CI
.PHONY: model-linearity model-spectrum model-rate
model-linearity model-spectrum model-rate: $(GDS) $(MERGED)
	$(PYTHON) -m moorgainstage.modelrecords --record $(@:model-%=%) --doc doc/model_records.rst
