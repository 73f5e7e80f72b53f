# Measurement command, loop model and their tests
CXX ?= g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
BUILD = ../build/model
BIN = ../build/bin
VERILATOR ?= verilator
VERILATED = $(BUILD)/verilated
RTL = $(wildcard ../rtl/*.sv)
MODEL_OBJECTS = $(BUILD)/loop.o $(BUILD)/params.o $(BUILD)/analysis.o
MEASURE_OBJECTS = $(BUILD)/measure.o $(BUILD)/text.o

all: $(BIN)/lanemeasure $(BIN)/lanemodel

$(BUILD)/%.o: %.cpp measure.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/loop.o $(BUILD)/params.o $(BUILD)/lanemodel.o: loop.hpp params.hpp controller.hpp analysis.hpp
$(BUILD)/analysis.o: analysis.hpp

$(BUILD)/test_%.o: tests/test_%.cpp tests/check.hpp measure.hpp loop.hpp params.hpp controller.hpp analysis.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -I. -c $< -o $@

$(BUILD)/tuning.o $(BUILD)/lanemeasure.o $(BUILD)/test_tuning.o: tuning.hpp
$(BUILD)/ringfit.o $(BUILD)/lanemeasure.o $(BUILD)/test_ringfit.o: ringfit.hpp
$(BUILD)/text.o $(BUILD)/measure.o $(BUILD)/tuning.o $(BUILD)/ringfit.o $(BUILD)/lanemeasure.o: text.hpp
$(BUILD)/test_measure.o $(BUILD)/test_tuning.o $(BUILD)/test_ringfit.o: tests/command.hpp

$(BIN)/lanemeasure: $(BUILD)/lanemeasure.o $(MEASURE_OBJECTS) $(BUILD)/tuning.o $(BUILD)/ringfit.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

# Verilate the controller into a library, stopping on an empty rtl folder
$(VERILATED)/Vlanectl__ALL.a: $(RTL) | $(BUILD)
	@test -n "$(RTL)" || { echo "model: no controller sources in ../rtl"; exit 1; }
	$(VERILATOR) --cc --build --build-jobs 1 -O3 --top-module lanectl -Mdir $(VERILATED) \
		-CFLAGS "-std=c++17 -O2" $(RTL)

$(BUILD)/controller.o: controller.cpp controller.hpp $(VERILATED)/Vlanectl__ALL.a
	$(CXX) $(CXXFLAGS) -I$(VERILATED) -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include -c $< -o $@

$(BIN)/lanemodel: $(BUILD)/lanemodel.o $(BUILD)/controller.o $(MODEL_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ $(VERILATED)/Vlanectl__ALL.a $(VERILATED)/libverilated.a -pthread -o $@

$(BUILD)/test_measure: $(BUILD)/test_measure.o $(MEASURE_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_loop: $(BUILD)/test_loop.o $(MODEL_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_analysis: $(BUILD)/test_analysis.o $(BUILD)/analysis.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_tuning: $(BUILD)/test_tuning.o $(BUILD)/tuning.o $(MEASURE_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_ringfit: $(BUILD)/test_ringfit.o $(BUILD)/ringfit.o $(MEASURE_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

# Run every unit test, the measurement tests with the command itself for the exit codes
test: $(BUILD)/test_measure $(BUILD)/test_loop $(BUILD)/test_analysis $(BUILD)/test_tuning $(BUILD)/test_ringfit $(BIN)/lanemeasure $(BIN)/lanemodel
	$(BUILD)/test_measure $(BIN)/lanemeasure
	$(BUILD)/test_tuning $(BIN)/lanemeasure
	$(BUILD)/test_ringfit $(BIN)/lanemeasure
	$(BUILD)/test_loop $(BIN)/lanemodel
	$(BUILD)/test_analysis

$(BUILD) $(BIN):
	mkdir -p $@

clean:
	rm -rf $(BUILD) $(BIN)/lanemeasure $(BIN)/lanemodel

.PHONY: all test clean
