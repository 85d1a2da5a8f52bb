# zamfly

CORNER ?= tt
W ?= 4
STEP ?= phase
SIGNOFF ?= signoff
CONFIG := signoff/zamfly.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
# The layout scripts need the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# The benches' own runs wait in the memory ledger for their gigabytes, so sign-off can keep a bench on
# every core; a bench waiting for memory then leaves its core to a small deck.
JOBS ?= $(shell nproc)

CORNERS := tt ss ff
WORDS := 4 4.25 4.5 4.75 5 5.25 5.5 5.75 6

.PHONY: loop word droop lock lock_cap selector comparator vco pump noise logic flow unit test model model-test layout datasheet clean

GOALS := $(or $(MAKECMDGOALS),loop)

# Refuse a corner or word outside the specification before anything runs
ifneq ($(filter loop word droop lock lock_cap selector comparator vco pump noise model,$(GOALS)),)
  ifneq ($(words $(CORNER)) $(filter $(CORNER),$(CORNERS)),1 $(CORNER))
    $(error CORNER must be one of $(CORNERS), not '$(CORNER)')
  endif
endif
ifneq ($(filter model,$(GOALS)),)
  ifneq ($(words $(STEP)) $(filter $(STEP),phase frequency),1 $(STEP))
    $(error STEP must be phase or frequency, not '$(STEP)')
  endif
endif
ifneq ($(filter loop word,$(GOALS)),)
  ifneq ($(words $(W)) $(filter $(W),$(WORDS)),1 $(W))
    $(error W must be 4 to 6 in quarter steps (4, 4.25 ... 6), not '$(W)')
  endif
endif

FOLLOW := $(PYTHON) benches/follow.py

# Run the whole IP on transistors until it has settled, showing its progress
loop:
	@$(FOLLOW) $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at word=$(W) --out build/loop/$(CORNER)

# Show the mean frequency and narrowest pulse of one word
word:
	@$(FOLLOW) $(SIGNOFF) sim $(CONFIG) word --corner $(CORNER) --at word=$(W) --out build/word/$(CORNER)

# Run the comparator and selector under a supply dip
droop:
	@$(FOLLOW) $(SIGNOFF) sim $(CONFIG) droop --corner $(CORNER) --out build/droop/$(CORNER)

# Run one block bench at one corner
lock lock_cap selector comparator vco pump noise:
	@$(FOLLOW) $(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/$@/$(CORNER)

# Run the logic bench around the model and the reset test
logic:
	$(PYTHON) benches/logic.py

# Run the stock OpenROAD flow on the logic and time the routed design at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# Test the measurement code
unit:
	$(PYTHON) -m pytest -v tests

# Pass the tests: unit tests, the layout from its script, then every sign-off configuration
test: unit layout
	@echo "make: open items in signoff/pending"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

# Measure the blocks at the corner, then step the model's loop
model:
	@$(FOLLOW) $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	build/model/zamfly_model step $(STEP) build/model/$(CORNER)/spec/model/$(CORNER)/blocks.txt

# Build the model and run its own tests
model-test:
	$(MAKE) -C model test

# Draw the phase mux, extract it, and print its area and phase-line loads
layout:
	@mkdir -p build/layout
	@rm -f build/layout/phase_mux.gds
	@echo "make: drawing the phase mux (log in build/layout/magic.log)"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/phase_mux.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/phase_mux.gds || { tail -20 build/layout/magic.log; echo "make: no GDS written"; exit 1; }
	@echo "make: writing build/layout/phase_mux_lvs.spice, the schematic without its wire estimates"
	@grep -v -e '^Cw_' -e '^\* wire estimates' spice/phase_mux.spice > build/layout/phase_mux_lvs.spice
	@echo "make: extracting build/extracted/phase_mux.spice"
	@$(SIGNOFF) extract signoff/phase_mux.toml phase_mux
	@$(LAYOUT_PYTHON) layout/wire_loads.py build/extracted/phase_mux.spice --gds build/layout/phase_mux.gds

# Build doc/datasheet.md and its plots from the last sign-off run (RUN, and COMMIT when RUN is not in this tree)
RUN ?= build/signoff/zamfly
datasheet:
	@$(PYTHON) doc/datasheet.py $(RUN) $(if $(COMMIT),--commit $(COMMIT))

clean:
	rm -rf build
