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

# Debian packages of the build, the tests and the plots, installed when missing
DEBIAN_PACKAGES := g++ make gawk libfftw3-dev doctest-dev gnuplot-nox python3 time
DEBIAN_STATUS := $(shell mk/debian.sh $(DEBIAN_PACKAGES) >&2; echo $$?)
ifneq ($(DEBIAN_STATUS),0)
$(error the Debian packages $(DEBIAN_PACKAGES) are needed and could not be installed)
endif

.PHONY: all tools test
all: tools

include $(sort $(wildcard mk/*.mk))

tools: $(BINS)
test: $(TESTS)

$(BIN) $(OBJ):
	mkdir -p $@
