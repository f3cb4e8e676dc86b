CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

BIN := ../../build/bin
OBJ := ../../build/measure
CASES := ../../tests/cases/measure

LIBRARY := $(addprefix $(OBJ)/,table.o signal.o figures.o commands.o)
HEADERS := $(wildcard *.hpp)

all: $(BIN)/golvane-measure

$(BIN)/golvane-measure: $(LIBRARY) $(OBJ)/main.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/test_measure: $(LIBRARY) $(OBJ)/test_measure.o
	$(CXX) $(CXXFLAGS) -o $@ $^

test: $(BIN)/golvane-measure $(OBJ)/test_measure
	$(OBJ)/test_measure $(CASES)

$(OBJ)/%.o: %.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN) $(OBJ):
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(BIN)/golvane-measure

.PHONY: all test clean
