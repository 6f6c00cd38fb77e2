# Bring-up library for the ctypes shim and the tests
SOURCE_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
BUILD ?= $(abspath $(SOURCE_DIR)../build/sw)
CXX ?= g++
# generic target only: gcc 12.2 miscompiles with host-specific tuning on some hosts
CXXFLAGS ?= -O2 -Wall -Wextra -Werror

.PHONY: all clean

all: $(BUILD)/libbringup.so

$(BUILD)/libbringup.so: $(SOURCE_DIR)bringup.c $(SOURCE_DIR)bringup.h
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -fPIC -shared -x c++ -o $@ $(SOURCE_DIR)bringup.c

clean:
	rm -f $(BUILD)/libbringup.so
