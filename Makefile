# Mauve make targets, driven by scripts/flow.tcl

TCLSH ?= tclsh

.PHONY: all build test convergence crossings clean

all:
	$(TCLSH) scripts/flow.tcl main

build:
	$(TCLSH) scripts/flow.tcl build

test:
	$(TCLSH) scripts/flow.tcl test

convergence:
	$(TCLSH) scripts/flow.tcl convergence

crossings:
	$(TCLSH) scripts/flow.tcl crossings

clean:
	rm -rf build
