# MEASUREMENT TOOL
MEAS_CXX ?= g++
MEAS_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Werror -MMD -MP
MEAS_BUILD := $(BUILD)/meas

MEAS_LIBRARY_SOURCES := $(filter-out meas/bg_measure.cpp,$(wildcard meas/*.cpp))
MEAS_LIBRARY_OBJECTS := $(patsubst meas/%.cpp,$(MEAS_BUILD)/objects/%.o,$(MEAS_LIBRARY_SOURCES))
MEAS_LIBRARY := $(MEAS_BUILD)/libmeas.a
MEAS_TOOL := $(BUILD)/bin/bg_measure

MEAS_TEST_SOURCES := $(wildcard tests/meas/*.cpp)
MEAS_TEST_OBJECTS := $(patsubst tests/meas/%.cpp,$(MEAS_BUILD)/test_objects/%.o,$(MEAS_TEST_SOURCES))
MEAS_TESTS := $(MEAS_BUILD)/meas_tests

.PHONY: meas meas-test
all: meas
test: meas-test

meas: $(MEAS_TOOL)

meas-test: $(MEAS_TESTS) $(MEAS_TOOL)
	$(MEAS_TESTS) $(MEAS_TOOL) tests/cases/meas $(MEAS_BUILD)/scratch

$(MEAS_TOOL): $(MEAS_BUILD)/objects/bg_measure.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(MEAS_CXX) -o $@ $^

$(MEAS_TESTS): $(MEAS_TEST_OBJECTS) $(MEAS_LIBRARY)
	$(MEAS_CXX) -o $@ $^

$(MEAS_LIBRARY): $(MEAS_LIBRARY_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MEAS_BUILD)/objects/%.o: meas/%.cpp
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -c $< -o $@

$(MEAS_BUILD)/test_objects/%.o: tests/meas/%.cpp
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -I. -c $< -o $@

-include $(wildcard $(MEAS_BUILD)/objects/*.d $(MEAS_BUILD)/test_objects/*.d)
