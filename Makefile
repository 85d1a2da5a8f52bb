# zamfly

CORNER ?= tt
W ?= 4
STEP ?= phase
SIGNOFF ?= signoff
CONFIG := signoff/zamfly.toml
PYTHON ?= python3

# A whole-IP ngspice run holds about 2.7 GB, so sign-off runs at most six benches at once in 24 GB.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

CORNERS := tt ss ff
WORDS := 4 4.25 4.5 4.75 5 5.25 5.5 5.75 6

.PHONY: loop word droop lock lock_cap selector comparator vco pump noise logic unit test model model-test layout datasheet clean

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

# Test the measurement code
unit:
	$(PYTHON) -m pytest -v tests

# Pass the tests: unit tests, then every sign-off configuration
test: unit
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

layout datasheet:
	@echo "make: the $@ target is not built yet (see signoff/pending)"; exit 2

clean:
	rm -rf build
