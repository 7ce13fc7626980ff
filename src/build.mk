CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -fPIC -Wall
TCL_INCLUDE ?= /usr/include/tcl8.6
EIGEN_INCLUDE ?= /usr/include/eigen3
NUMERIC_SOURCES = src/twinpin_numeric.cpp src/liberty_lexer.cpp src/twinpin_fit.cpp

build/twinpin_numeric.so: $(NUMERIC_SOURCES) src/build.mk
	mkdir -p build
	$(CXX) $(CXXFLAGS) -shared -DUSE_TCL_STUBS -I$(TCL_INCLUDE) -I$(EIGEN_INCLUDE) -o $@ $(NUMERIC_SOURCES) -ltclstub8.6
