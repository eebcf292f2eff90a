# Burlix and wurx build

SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export OMP_NUM_THREADS := 1

CELLS := wurx_detector
LAYOUTS := $(CELLS:%=build/layout/%.gds)

.PHONY: all views schematics netlists layouts test check save-views clean

all: views
	./bin/burlix bench wurx_detector_op tt

views: netlists layouts

schematics:
	./bin/burlix views build

netlists: schematics
	./bin/burlix netlist

layouts: $(LAYOUTS)

# Draw a leaf cell and add the resistor marker Magic leaves out
build/layout/%.gds: layout/%.tcl design/wurx.tcl layout/extblock.py
	@echo "layout: drawing $*"
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.magic.log 2>&1 \
		|| { tail -20 build/layout/$*.magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

test: views
	tclsh tests/all.tcl

# Run the own tests, then sign-off, then print what is still open
check: views
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/wurx.toml || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Copy the rebuilt schematics, symbols and testbenches over the committed ones
save-views: schematics
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/bench/*.sch bench/

clean:
	rm -rf build
