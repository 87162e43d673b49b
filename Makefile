# =============================================================================
# Makefile                 dll_x4 netlists, benches, tests and runs
# =============================================================================

PDK_ROOT  ?= /opt/pdk
SYSTEM_PY ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    := signoff/dll.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt
BENCH     ?= vcdl

CELLS     := inbuf vcdl_stage tapbuf rbias pdcp loopcap combiner outbuf div2 phsamp vwin
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlist layout layout-plot sim run loop75 pdcp-sweep test signoff crossings logic logic-synth dev clean
all: netlist

# Benches call python3 by name, so the environment's interpreter goes first on PATH.
export PATH := $(abspath $(VENV))/bin:$(PATH)

# ----------------------------------------------------------------------------- python
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------- netlists
netlist: $(NETLISTS)

# xschem comments out its top cell's .subckt lines; they are restored so that
# plain ngspice decks can include the file. The undo setting avoids failed
# netlists when many xschem processes start together.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

# ----------------------------------------------------------------------------- layout
# Magic draws pdcp from layout/pdcp.tcl in build/layout, where it also leaves
# the device cells. Magic keeps going after a Tcl error, so its log is searched.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/netlist/pdcp.spice
	@mkdir -p build/layout
	rm -f build/layout/*.gds build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pdcp.tcl </dev/null >pdcp.log 2>&1
	@if grep -q "^Error" build/layout/pdcp.log || [ ! -s build/layout/pdcp.gds ]; then grep -B2 -A8 "^Error" build/layout/pdcp.log; echo "layout: Magic failed, see build/layout/pdcp.log"; exit 1; fi

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/pdcp_plot.py build/layout/pdcp.gds doc/plots/pdcp_layout.png

# ----------------------------------------------------------------------------- benches
sim: netlist venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The model and the closed loop at typical, their figures and plots
# signoff sim exits non-zero on a missed row as on a failed run, so every bench runs and
# the plots are made before the exit status reports either.
run: netlist venv layout
	status=0; for bench in vcdl model loop; do signoff sim $(CONFIG) $$bench --corner tt || status=1; done; \
	$(PYTHON) -m dllx4.plots --vcdl build/signoff/dll.sim.vcdl/spec/vcdl/tt \
	    --model build/signoff/dll.sim.model/spec/model/tt --loop build/signoff/dll.sim.loop/spec/loop/tt || status=1; \
	[ $$status = 0 ] || echo "run: a bench failed or missed a row at tt (its lines above; signoff/pending lists the known misses)"; \
	exit $$status

# The closed loop and its model at the slow end of the reference range, at
# typical, outside CI
loop75: netlist venv layout
	DLL_FREF_MHZ=75 signoff sim $(CONFIG) loop --corner tt -j 2 --out build/loop75

# Each block's shortest bench at the corner crossings, outside CI; the table
# lands in build/crossings/spec/table.md and is recorded in the README.
CROSSINGS        := ss_cold,ff_hot,tt_rc_high,tt_rc_low
CROSSING_BENCHES := vcdl pdcp combiner div2 phsamp vwin rbias biasstep
crossings: netlist venv layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings

# The comparator under mismatch at eleven points, on the schematic, outside
# CI; the table is recorded in doc/pdcp_sweep.rst.
pdcp-sweep: netlist venv layout
	signoff sim benches/pdcp_sweep.toml pdcp --corner tt --schematic -j 3 --out build/pdcp_sweep

# ----------------------------------------------------------------------------- logic
logic: venv
	$(PYTHON) benches/logic.py

logic-synth:
	yosys -q -p "read_slang rtl/dll_ctrl.sv; synth -top dll_ctrl; select -assert-none t:\$$*latch*"

# A development deck on behavioural stand-ins, outside sign-off
dev: venv
	@mkdir -p build/dev
	cd build/dev && ngspice -b ../../benches/dev/loop_behavioural.sp >loop_behavioural.log
	$(PYTHON) benches/dev/loop_behavioural.py build/dev/loop_behavioural.txt

signoff: netlist venv layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------- tests
# Both configurations run whole and side by side. signoff's -j counts one core
# a bench run, so the model and loop benches run their ngspice decks one at a
# time (DLLX4_WORKERS), and the two -j add up to the machine's cores.
CORES     := $(shell nproc)
PDCP_JOBS := $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))
DLL_JOBS  := $(shell echo $$(( $(CORES) - $(PDCP_JOBS) > 0 ? $(CORES) - $(PDCP_JOBS) : 1 )))

test: netlist venv layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	status=0; \
	DLLX4_WORKERS=1 signoff run signoff/dll.toml -j $(DLL_JOBS) >build/logs/dll.log 2>&1 & dll=$$!; \
	signoff run signoff/pdcp.toml -j $(PDCP_JOBS) >build/logs/pdcp.log 2>&1 & pdcp=$$!; \
	wait $$dll || status=1; wait $$pdcp || status=1; \
	echo "---------------- signoff/dll.toml"; cat build/logs/dll.log; \
	echo "---------------- signoff/pdcp.toml"; cat build/logs/pdcp.log; \
	echo "---------------- signoff/pending"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------- clean
clean:
	rm -rf build
