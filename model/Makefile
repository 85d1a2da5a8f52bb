# Loop model

BUILD := ../build/model
VERILATED := $(BUILD)/verilated
CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator
RTL := $(sort $(wildcard ../rtl/*.sv))

LIBRARY := $(BUILD)/libzamfly_model.a
LIBRARY_OBJECTS := $(addprefix $(BUILD)/,blocks.o pll.o loop.o measure.o)
TESTS := $(sort $(wildcard tests/test_*.cpp))

# The cold start needs the Verilated logic and its harness; without them the model still builds,
# and every command that needs a cold start fails with a message.
HAVE_LOGIC := $(if $(and $(wildcard harness.cpp),$(RTL)),yes)
LOGIC_LIBRARY := $(VERILATED)/Vzamfly_logic__ALL.a
VERILATOR_INCLUDE = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include
LOGIC_FLAGS = -I$(VERILATED) -I$(VERILATOR_INCLUDE) -I$(VERILATOR_INCLUDE)/vltstd
LOGIC_LINK = $(LOGIC_LIBRARY) $(VERILATED)/libverilated.a -pthread -latomic

PROGRAMS := $(BUILD)/zamfly_model $(BUILD)/model_tests
ifneq ($(wildcard logic_bench.cpp),)
  ifeq ($(HAVE_LOGIC),yes)
    PROGRAMS += $(BUILD)/logic_bench
  endif
endif
ifneq ($(wildcard latency.cpp),)
  PROGRAMS += $(BUILD)/latency
endif

.PHONY: all model test clean
all: $(PROGRAMS)
model: $(BUILD)/zamfly_model

$(BUILD):
	mkdir -p $@

# Model library
$(BUILD)/%.o: %.cpp pll.hpp loop.hpp measure.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIBRARY): $(LIBRARY_OBJECTS)
	rm -f $@
	ar rcs $@ $^

# Verilated logic
$(LOGIC_LIBRARY): $(RTL) logic_bench.vlt | $(BUILD)
	$(VERILATOR) --cc --build -j 1 -O2 --top-module zamfly_logic --Mdir $(VERILATED) logic_bench.vlt $(RTL)

$(BUILD)/harness.o: harness.cpp harness.hpp pll.hpp $(LOGIC_LIBRARY)
	$(CXX) $(CXXFLAGS) $(LOGIC_FLAGS) -c $< -o $@

# Command line
ifeq ($(HAVE_LOGIC),yes)
$(BUILD)/zamfly_model: main.cpp $(BUILD)/harness.o $(LIBRARY) $(LOGIC_LIBRARY)
	$(CXX) $(CXXFLAGS) -DZAMFLY_HAVE_LOGIC main.cpp $(BUILD)/harness.o $(LIBRARY) $(LOGIC_LINK) -o $@
else
$(BUILD)/zamfly_model: main.cpp $(LIBRARY) $(wildcard harness.cpp)
	$(CXX) $(CXXFLAGS) main.cpp $(LIBRARY) -o $@
endif

# Logic bench
$(BUILD)/logic_bench: logic_bench.cpp $(BUILD)/harness.o $(LIBRARY) $(LOGIC_LIBRARY)
	$(CXX) $(CXXFLAGS) $(LOGIC_FLAGS) logic_bench.cpp $(BUILD)/harness.o $(LIBRARY) $(LOGIC_LINK) -o $@

# Latency sweep
$(BUILD)/latency: latency.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) latency.cpp -o $@

# Model tests
$(BUILD)/model_tests: $(TESTS) tests/check.hpp $(LIBRARY)
	$(CXX) $(CXXFLAGS) -I. $(TESTS) $(LIBRARY) -o $@

test: $(BUILD)/model_tests $(BUILD)/zamfly_model
	$(BUILD)/model_tests

clean:
	rm -rf $(BUILD)
