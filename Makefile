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

# Without a -j of its own, make hands the tools to a second make on every core. Only the tools
# build runs in parallel, so the bench targets that need them still run one at a time.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
tools:
	@$(MAKE) --no-print-directory -j$(shell nproc) tools
else
tools: $(BINS)
endif
test: $(TESTS)

$(BIN) $(OBJ):
	mkdir -p $@
