# espalier-tx

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

CORNER ?= tt
CHANNEL ?= long

BUILD := build
BIN := $(BUILD)/bin
OBJ := $(BUILD)/obj
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
export PDK_ROOT ?= /opt/pdk

BINS :=
TESTS :=

.PHONY: all tools test
all: tools

include $(sort $(wildcard mk/*.mk))

tools: $(BINS)
test: $(TESTS)

$(BIN) $(OBJ):
	mkdir -p $@
