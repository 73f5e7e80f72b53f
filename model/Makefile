# Measurement command and its tests
CXX ?= g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
BUILD = ../build/model
BIN = ../build/bin

all: $(BIN)/lanemeasure

$(BUILD)/%.o: %.cpp measure.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/test_measure.o: tests/test_measure.cpp measure.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -I. -c $< -o $@

$(BIN)/lanemeasure: $(BUILD)/lanemeasure.o $(BUILD)/measure.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_measure: $(BUILD)/test_measure.o $(BUILD)/measure.o
	$(CXX) $(CXXFLAGS) $^ -o $@

# Run the unit tests, with the command itself for the exit codes
test: $(BUILD)/test_measure $(BIN)/lanemeasure
	$(BUILD)/test_measure $(BIN)/lanemeasure

$(BUILD) $(BIN):
	mkdir -p $@

clean:
	rm -rf $(BUILD) $(BIN)/lanemeasure

.PHONY: all test clean
