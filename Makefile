# Burlix and wurx build

SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export OMP_NUM_THREADS := 1

CELLS := wurx_detector wurx_bias
RESISTOR_CELLS := wurx_detector
DESIGN := $(wildcard design/wurx/*.tcl design/wurx/*/*.tcl)
LAYOUTS := $(CELLS:%=build/layout/%.gds)
CORNERS := tt ss_cold ff_hot sf fs
TABLES := $(foreach device,sg13_lv_nmos sg13_lv_pmos,$(CORNERS:%=build/tables/$(device)_%.tsv))
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

VENV := build/venv
CACE_VERSION := 2.13.0
# Name the interpreter, because the python3 that PATH finds first decides
# whether tkinter, which CACE imports through matplotlib, is there
CACE_PYTHON ?= /usr/bin/python3

.PHONY: all views schematics netlists layouts tables plots test check save-views clean
.PHONY: cace-install datasheet study save-study report save-docs size

all: views
	./bin/burlix bench wurx_detector_op tt

BIAS := build/design/detector_bias.tcl

views: netlists layouts $(BIAS)

# Derive the detector's bias at every corner
$(BIAS): $(DESIGN) burlix/peak.tcl burlix/design.tcl signoff/wurx.limits.toml
	./bin/burlix bias

schematics:
	./bin/burlix views build

netlists: schematics
	./bin/burlix netlist

layouts: $(LAYOUTS)

# Draw a leaf cell and add the resistor marker Magic leaves out
build/layout/%.gds: layout/%.tcl layout/magic.tcl $(DESIGN) layout/extblock.py
	@echo "layout: drawing $*"
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.magic.log 2>&1 \
		|| { tail -20 build/layout/$*.magic.log; rm -f $@; exit 1; }
	$(if $(filter $*,$(RESISTOR_CELLS)),$(PYTHON_EXE) layout/extblock.py $@ || { rm -f $@; exit 1; })

# Sweep each device at each corner, one ngspice process per core
tables:
	@begin=$$(date +%s); $(MAKE) -j$(CORES) $(TABLES) && echo "tables: took $$(( $$(date +%s) - begin )) s"

build/tables/sg13_lv_nmos_%.tsv: burlix/table.tcl burlix/kit.tcl signoff/wurx.limits.toml
	./bin/burlix characterise sg13_lv_nmos $*

build/tables/sg13_lv_pmos_%.tsv: burlix/table.tcl burlix/kit.tcl signoff/wurx.limits.toml
	./bin/burlix characterise sg13_lv_pmos $*

# Install CACE into a venv of its own, and say so plainly when it fails
#
# Run cace --version before anything else uses it, because without tkinter
# the install succeeds and every CACE run dies later on its import.
cace-install: $(VENV)/bin/cace

$(VENV)/bin/cace:
	@echo "cace: installing CACE $(CACE_VERSION) into $(VENV) with $(CACE_PYTHON)"
	@mkdir -p build
	@{ $(CACE_PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --disable-pip-version-check cace==$(CACE_VERSION); } \
		> build/cace-install.log 2>&1 \
		|| { tail -20 build/cace-install.log; echo "cace: CACE did not install (log in build/cace-install.log)"; rm -rf $(VENV); exit 1; }
	@$(VENV)/bin/cace --version > build/cace-version.log 2>&1 \
		|| { tail -5 build/cace-version.log; echo "cace: cace --version failed, so CACE can't run with $(CACE_PYTHON) (Debian's python3-tk gives it tkinter)"; rm -rf $(VENV); exit 1; }
	@echo "cace: installed $$(cat build/cace-version.log)"

# Run every cell's datasheet, or its bench on the plain path where CACE is missing
# Go on past a failed sheet, and exit with 1 if any failed, else 3 if any was not judged
datasheet: netlists $(BIAS)
	@status=0; \
	for sheet in cace/wurx_detector.yaml cace/wurx_bias.yaml; do \
		echo "./bin/burlix datasheet $$sheet"; \
		./bin/burlix datasheet $$sheet; code=$$?; \
		if [ $$code -eq 1 ] || [ $$status -eq 0 ]; then status=$$code; fi; \
	done; \
	exit $$status

# Study the detector's size at tt
study: tables
	@begin=$$(date +%s); ./bin/burlix study && echo "study: took $$(( $$(date +%s) - begin )) s"

# Copy the study's choice, table and plot over the committed ones
save-study: study
	cp build/study/detector_choice.tcl design/wurx/detector/choice.tcl
	cp build/study/detector_study_table.rst doc/
	cp build/study/detector_cell_study.rst doc/tables/
	cp build/study/detector_study.png doc/plots/

# Write the document tables of the plain path
report: netlists $(BIAS)
	@begin=$$(date +%s); ./bin/burlix report && echo "report: took $$(( $$(date +%s) - begin )) s"

# Size the chain and the bias cell from the detector's measured figures
size: netlists tables $(BIAS)
	@begin=$$(date +%s); ./bin/burlix size && echo "size: took $$(( $$(date +%s) - begin )) s"

# Copy the document tables over the committed ones, the sign-off figures from the last sign-off run
save-docs: report
	./bin/burlix report-signoff
	cp build/doc/detector_signoff.rst build/doc/detector_imbalance.rst build/doc/detector_bias_law.rst build/doc/wurx_detector_op.rst doc/tables/
	cp build/doc/bias_signoff.rst doc/tables/
	cp build/doc/detector_measured.tcl design/wurx/detector/measured.tcl
	$(MAKE) size
	cp build/doc/budget.rst build/doc/bias_size.rst doc/tables/

# Draw the table plots kept in doc/plots
plots: tables
	./bin/burlix plot sg13_lv_nmos tt doc/plots
	./bin/burlix plot sg13_lv_pmos tt doc/plots

test: views tables cace-install
	tclsh tests/all.tcl

# Run the own tests, then sign-off, then print what is still open
check: views tables study report size cace-install
	@status=0; begin=$$(date +%s); \
	tclsh tests/all.tcl || status=1; \
	echo "check: the own tests took $$(( $$(date +%s) - begin )) s"; begin=$$(date +%s); \
	signoff run signoff/wurx.toml || status=1; \
	echo "check: sign-off took $$(( $$(date +%s) - begin )) s"; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Copy the rebuilt schematics, symbols and testbenches over the committed ones
save-views: schematics
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/bench/*.sch bench/

clean:
	rm -rf build
