# Mauve make targets, driven by scripts/flow.tcl

TCLSH ?= tclsh

.PHONY: all build test convergence crossings board-sweep trim-sweep trim-corners trim-map trim-power layout extract layout-png model records records-gather plots clean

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

board-sweep:
	$(TCLSH) scripts/flow.tcl board-sweep

trim-sweep:
	$(TCLSH) scripts/flow.tcl trim-sweep

trim-corners:
	$(TCLSH) scripts/flow.tcl trim-corners

trim-map:
	$(TCLSH) scripts/flow.tcl trim-map

trim-power:
	$(TCLSH) scripts/flow.tcl trim-power

layout:
	$(TCLSH) scripts/flow.tcl layout

extract: layout
	$(TCLSH) scripts/flow.tcl extract

layout-png: layout
	$(TCLSH) scripts/flow.tcl layout-png

model:
	$(TCLSH) scripts/flow.tcl model

records:
	$(TCLSH) scripts/flow.tcl records

records-gather:
	$(TCLSH) scripts/flow.tcl records-gather

plots:
	$(TCLSH) scripts/flow.tcl plots

clean:
	rm -rf build
