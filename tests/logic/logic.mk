# CONTROLLER BENCH
LOGIC_BUILD := $(BUILD)/logic
LOGIC_BENCH := $(BUILD)/bin/bg_logic
LOGIC_TESTS := $(LOGIC_BUILD)/logic_tests
LOGIC_CXXFLAGS := $(MODEL_CXXFLAGS) $(MODEL_INCLUDES)

.PHONY: logic logic-test
all: logic
test: logic-test

logic: $(LOGIC_BENCH)

logic-test: $(LOGIC_TESTS)
	$(LOGIC_TESTS)

$(LOGIC_BENCH): $(LOGIC_BUILD)/logic_bench.o $(LOGIC_BUILD)/trace.o $(MODEL_LIBRARY) $(MEAS_LIBRARY) $(MODEL_VERILATED_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $(LOGIC_BUILD)/logic_bench.o $(LOGIC_BUILD)/trace.o $(MODEL_LINK)

$(LOGIC_TESTS): $(LOGIC_BUILD)/test_trace.o $(LOGIC_BUILD)/trace.o
	$(MODEL_CXX) -o $@ $^

$(LOGIC_BUILD)/%.o: tests/logic/%.cpp $(MODEL_VERILATED)/libVcontroller.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(LOGIC_CXXFLAGS) -c $< -o $@

-include $(wildcard $(LOGIC_BUILD)/*.d)
