# ----------------------------------------------------------------------------
# Makefile   Builds, tests and signs off Potash-Front
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
IVERILOG := iverilog -g2012 -Wall

# abc writes its scratch files under TMPDIR
export TMPDIR := /tmp

SYNTH := read_slang rtl/pf_seq.sv; \
         synth -top pf_seq -flatten; \
         dfflibmap -liberty $(LIBERTY); \
         abc -liberty $(LIBERTY); \
         hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
         opt_clean -purge; \
         stat -liberty $(LIBERTY); \
         write_json build/pf_seq.json; \
         write_verilog -noattr build/pf_seq_gates.v

CONFIGS  := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

.PHONY: all seq_sim clean deps receive test pytest signoff

GDS      := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/draw.py,$(wildcard layout/*.py)))

all: build/pf_seq.vvp build/pf_seq_cells.spice $(GDS)

build:
	mkdir -p build

# ----------------------------------------------------------------------------
# Set-up, main run and tests
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

receive: deps all
	signoff sim signoff/potash_front.toml receive --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

# each configuration whole, with the wall and CPU time it took
signoff: deps all
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    /usr/bin/time -f "$$config: %e s wall, %U s user, %S s system" signoff run $$config \
	        || exit $$?; \
	done

test: pytest signoff

# ----------------------------------------------------------------------------
# Icarus images
# ----------------------------------------------------------------------------

build/pf_seq.vvp: rtl/pf_seq.sv | build
	$(IVERILOG) -o $@ $<

build/pf_seq_tb.vvp: rtl/pf_seq.sv rtl/pf_seq_tb.sv | build
	$(IVERILOG) -o $@ $^

seq_sim:
	bash benches/seq_sim.sh

# The kit's delay gates alone, because the whole cell file stops Icarus under
# -gspecify, which the SDF annotation of the delay gates needs
build/pf_pllctl_cells.v: | build
	awk '/^`timescale/ { scale = $$0 } \
	     /^module sg13g2_dlygate4sd[13]_1 / { print scale; keep = 1 } \
	     keep { print } /^endmodule/ { keep = 0 }' \
	    $(STDCELL)/verilog/sg13g2_stdcell.v > $@

build/pf_pllctl_tb.vvp: rtl/pf_pllctl.sv rtl/pf_pllctl_tb.sv build/pf_pllctl_cells.v | build
	$(IVERILOG) -gspecify -o $@ $^

.PHONY: pll_sim

pll_sim:
	bash benches/pll_sim.sh

# Co-simulation image with the delay gates at the typical corner, the slew
# and load as benches/pll_sim.sh takes them
PLLCTL_COSIM := rtl/pf_pllctl_cosim.sv rtl/pf_pllctl.sv build/pf_pllctl_cells.v

build/pf_pllctl_typ.sdf: potash/liberty.py $(LIBERTY) | build
	$(PYTHON) -m potash.liberty $(LIBERTY) $@

build/pf_pllctl.vvp: $(PLLCTL_COSIM) build/pf_pllctl_typ.sdf | build
	$(IVERILOG) -gspecify -s pf_pllctl_cosim \
	    -DPF_PLLCTL_SDF='"$(abspath build/pf_pllctl_typ.sdf)"' -o $@ $(PLLCTL_COSIM)

# ----------------------------------------------------------------------------
# Cell netlist
# ----------------------------------------------------------------------------

build/pf_seq.json: rtl/pf_seq.sv | build
	yosys -q -l build/pf_seq_synth.log -p '$(SYNTH)'

build/pf_seq_cells.spice: build/pf_seq.json tools/seq_spice.py
	$(PYTHON) tools/seq_spice.py build/pf_seq.json $(CELLS) $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# the interpreter that carries the klayout module
PYTHON_EXE ?= $(PYTHON)

# The kit's PCell library writes its preprocessed modules to fixed names in
# the temporary folder and deletes them, so two scripts run at once race
# there: each run gets a folder of its own.
build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) $< $@; rc=$$?; rm -rf $$tmp; exit $$rc

clean:
	rm -f build/pf_seq.vvp build/pf_seq_tb.vvp build/pf_seq.json build/pf_seq_gates.v \
	      build/pf_seq_synth.log build/pf_seq_cells.spice $(GDS)

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------

.PHONY: crossings

crossings: all
	$(PYTHON) tools/crossings.py

# ----------------------------------------------------------------------------
# Long transistor runs and datasheet plots, outside CI
# ----------------------------------------------------------------------------

.PHONY: twotone gain_trim plots pll_lock pll_codes

twotone: deps all
	$(PYTHON) tools/twotone.py

gain_trim: deps all
	$(PYTHON) tools/gain_trim.py

plots: deps all
	$(PYTHON) tools/plot_datasheet.py

pll_lock: deps all build/pf_pllctl.vvp
	$(PYTHON) tools/pll_lock.py

pll_codes: deps all
	$(PYTHON) tools/pll_codes.py
