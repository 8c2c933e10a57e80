# LOOP MODEL
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Werror -MMD -MP
MODEL_BUILD := $(BUILD)/model
MODEL_TOOL := $(BUILD)/bin/bg_model
MODEL_TESTS := $(MODEL_BUILD)/model_tests

# VERILATED CONTROLLER
# Verilator builds its own sources with its own flags, so -Werror stays on ours only.
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_VERILATED_LIBRARIES := $(MODEL_VERILATED)/libVcontroller.a $(MODEL_VERILATED)/libverilated.a
MODEL_INCLUDES := -I. -I$(MODEL_VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include \
	-isystem $(VERILATOR_ROOT_DIR)/include/vltstd

$(MODEL_VERILATED)/libVcontroller.a: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(VERILATOR) --cc --build -j 1 -O3 --Mdir $(MODEL_VERILATED) --top-module controller \
		-CFLAGS -O2 $(RTL_SOURCES) > $(MODEL_BUILD)/verilator.log
$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/libVcontroller.a

# OWN SOURCES
MODEL_LIBRARY_SOURCES := $(filter-out model/bg_model.cpp,$(wildcard model/*.cpp))
MODEL_LIBRARY_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/objects/%.o,$(MODEL_LIBRARY_SOURCES))
MODEL_LIBRARY := $(MODEL_BUILD)/libmodel.a
MODEL_TEST_SOURCES := $(wildcard tests/model/*.cpp)
MODEL_TEST_OBJECTS := $(patsubst tests/model/%.cpp,$(MODEL_BUILD)/test_objects/%.o,$(MODEL_TEST_SOURCES)) \
	$(MEAS_BUILD)/test_objects/check.o
MODEL_LINK := $(MODEL_LIBRARY) $(MEAS_LIBRARY) $(MODEL_VERILATED_LIBRARIES) -pthread

.PHONY: model model-test
all: model
test: model-test

model: $(MODEL_TOOL)

model-test: $(MODEL_TESTS) $(MODEL_TOOL)
	$(MODEL_TESTS) $(MODEL_TOOL) tests/cases/model $(MODEL_BUILD)/scratch

$(MODEL_TOOL): $(MODEL_BUILD)/objects/bg_model.o $(MODEL_LIBRARY) $(MEAS_LIBRARY) $(MODEL_VERILATED_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $< $(MODEL_LINK)

$(MODEL_TESTS): $(MODEL_TEST_OBJECTS) $(MODEL_LIBRARY) $(MEAS_LIBRARY) $(MODEL_VERILATED_LIBRARIES)
	$(MODEL_CXX) -o $@ $(MODEL_TEST_OBJECTS) $(MODEL_LINK)

$(MODEL_LIBRARY): $(MODEL_LIBRARY_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_BUILD)/objects/%.o: model/%.cpp $(MODEL_VERILATED)/libVcontroller.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_BUILD)/test_objects/%.o: tests/model/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

-include $(wildcard $(MODEL_BUILD)/objects/*.d $(MODEL_BUILD)/test_objects/*.d)
