CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := ../../build/bin

.PHONY: all test

all: $(BIN)/golvane-netcheck

$(BIN)/golvane-netcheck: netcheck.cpp
	mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: $(BIN)/golvane-netcheck
	./netcheck_test.sh $(BIN)/golvane-netcheck
