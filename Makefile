# Mauve make targets, driven by scripts/flow.tcl

TCLSH ?= tclsh

.PHONY: all build test convergence layout layout-png clean

all:
	$(TCLSH) scripts/flow.tcl main

build:
	$(TCLSH) scripts/flow.tcl build

test:
	$(TCLSH) scripts/flow.tcl test

convergence:
	$(TCLSH) scripts/flow.tcl convergence

layout:
	$(TCLSH) scripts/flow.tcl layout

layout-png: layout
	$(TCLSH) scripts/flow.tcl layout-png

clean:
	rm -rf build
