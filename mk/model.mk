# lpmodel: the loop model (model/) around the Verilated logic, and its tests (tests/model).
# Paths are relative to the repository root; run make from there.

VERILATOR ?= verilator
MODEL_CXX := g++
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -pedantic
MODEL_OBJ := build/model
MODEL_VDIR := $(MODEL_OBJ)/verilated
# the package first: the modules import it
MODEL_RTL := rtl/mdll_pkg.sv $(filter-out rtl/mdll_pkg.sv,$(sort $(wildcard rtl/*.sv)))
MODEL_VLIBS := $(MODEL_VDIR)/libVmdll_logic.a $(MODEL_VDIR)/libverilated.a
MODEL_VROOT = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

MODEL_LIB_SRC := model/params.cpp model/stages.cpp model/noise.cpp model/logic.cpp \
                 model/loop.cpp model/figures.cpp model/experiments.cpp model/scenarios.cpp model/commands.cpp \
                 tools/measure/psd.cpp tools/measure/table.cpp tools/measure/measure.cpp
MODEL_LIB_OBJ := $(MODEL_LIB_SRC:%.cpp=$(MODEL_OBJ)/%.o)
MODEL_TEST_SRC := $(sort $(wildcard tests/model/*.cpp))
MODEL_TEST_OBJ := $(MODEL_TEST_SRC:%.cpp=$(MODEL_OBJ)/%.o)

.PHONY: model model-test

model: build/bin/lpmodel

# Verilator's own make builds the logic and its runtime at -O2 (its default is -Os).
$(MODEL_VLIBS) $(MODEL_VDIR)/Vmdll_logic.h &: $(MODEL_RTL)
	@mkdir -p $(MODEL_VDIR)
	$(VERILATOR) --cc --build -j 1 --top-module mdll_logic --Mdir $(MODEL_VDIR) \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" $(MODEL_RTL)

$(MODEL_OBJ)/%.o: %.cpp $(MODEL_VDIR)/Vmdll_logic.h
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -Itools/measure -I$(MODEL_VDIR) \
	  -isystem $(MODEL_VROOT)/include -isystem $(MODEL_VROOT)/include/vltstd -MMD -MP -c -o $@ $<

build/bin/lpmodel: $(MODEL_LIB_OBJ) $(MODEL_OBJ)/model/lpmodel.o $(MODEL_VLIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $(MODEL_LIB_OBJ) $(MODEL_OBJ)/model/lpmodel.o \
	  $(MODEL_VLIBS) -pthread

build/bin/lpmodel-test: $(MODEL_LIB_OBJ) $(MODEL_TEST_OBJ) $(MODEL_VLIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $(MODEL_LIB_OBJ) $(MODEL_TEST_OBJ) $(MODEL_VLIBS) -pthread

# Prints one closing line `N passed, M failed`; exits non-zero on any failure.
model-test: build/bin/lpmodel-test build/bin/lpmodel
	@mkdir -p $(MODEL_OBJ)/scratch
	build/bin/lpmodel-test tests/cases/model $(MODEL_OBJ)/scratch

-include $(wildcard $(MODEL_OBJ)/model/*.d $(MODEL_OBJ)/tools/measure/*.d \
                    $(MODEL_OBJ)/tests/model/*.d)
