SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists cosim test pytest signoff clean r1-record r5-record r5-carry-record l1-record l3-record crossings-bank \
	cpu-record layout layout-plot bank-model-record crossings-blocks crossings-tx l1-reference-record l1-free-record ratings-record \
	trim-record model-record phase-noise-record power-up-record power-record crossings-divide \
	states-record

all: netlists

netlists: $(NETLISTS) build/netlist/bigilt_analog.spice build/netlist/bigilt.spice cosim

# The top levels are SPICE over the blocks, which signoff supplies as cells, so the core
# comes extracted.
build/netlist/bigilt_analog.spice build/netlist/bigilt.spice: build/netlist/%.spice: spice/%.spice
	@mkdir -p build/netlist
	cp $< $@

# CONTROLLER IN D_COSIM
# Icarus builds of the controller and of the function bench's post-trim wrapper, for ngspice's ivlng.
RTL := rtl/bigilt_edge_counter.sv rtl/bigilt_ctrl.sv

cosim: build/cosim/bigilt_ctrl.vvp build/cosim/bigilt_ctrl_trimmed.vvp

build/cosim/bigilt_ctrl.vvp: $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -s bigilt_ctrl -o $@ $(RTL)

build/cosim/bigilt_ctrl_trimmed.vvp: $(RTL) benches/cosim/bigilt_ctrl_trimmed.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s bigilt_ctrl_trimmed -o $@ $(RTL) benches/cosim/bigilt_ctrl_trimmed.sv

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# DRAWN CORE
# Magic loads a stale .mag of the same name instead of drawing anew, so the folder is emptied first.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/core.gds build/extracted/core_sim.spice

build/layout/core.gds: $(wildcard layout/*.tcl) layout/resistor_marks.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/core_magic.gds || { tail -20 build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/resistor_marks.py build/layout/core_magic.gds $@

# Magic's extraction, with each device's parallel fingers merged, is what the benches simulate.
build/extracted/core_sim.spice: build/layout/core.gds build/netlist/core.spice layout/extract.tcl layout/reduce_extracted.py
	@mkdir -p build/extracted
	rm -f build/extracted/*.ext
	cp build/layout/core.gds build/extracted/core.gds
	cd build/extracted && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl < /dev/null > magic.log 2>&1
	@test -s build/extracted/core_magic.spice || { tail -20 build/extracted/magic.log; echo "magic wrote no extraction"; exit 1; }
	$(PYTHON) layout/reduce_extracted.py build/extracted/core_magic.spice build/netlist/core.spice $@

layout-plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png 900 900

# The datasheet's plots, from the records in runs/ only
.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, so the drawn core's checks take no wall time of their own.
signoff: netlists layout
	@start=$$(date +%s); \
	  signoff run signoff/core.toml -j 4 > build/signoff_core.log 2>&1 & core=$$!; \
	  status=0; signoff run signoff/bigilt.toml -j 48 || status=$$?; \
	  wait $$core || status=$$?; cat build/signoff_core.log; \
	  echo $$(( $$(date +%s) - start )) > build/signoff_wall_s.txt; \
	  echo "signoff run took $$(cat build/signoff_wall_s.txt) s"; exit $$status

# Needs a finished `make signoff`; run outside CI and commit runs/cpu.csv (CI_WALL: .ci/run's seconds).
cpu-record:
	$(PYTHON) runs/collect_cpu.py $(CI_WALL)

test: netlists pytest signoff

clean:
	rm -rf build

# RECORDED RUNS
# Outside CI: each writes its record in runs/, failures too. Each builds the layout first, because
# the records that hold the core simulate its extraction.
RECORD = signoff sim benches/records.toml

define record
	@mkdir -p runs
	{ echo "# $(RECORD) $(1) --corner typical, $$(date -u +%F)"; \
	  $(RECORD) $(1) --corner typical --samples 0; \
	  cat build/signoff/records.sim.$(1)/spec/$(1)/typical/command.log; } > runs/$(2) 2>&1 || true
	cat runs/$(2)
endef

r1-record: netlists layout
	$(call record,series_lm,r1_series_resonance.txt)

# One corner after another, because each run of these benches starts two ngspice processes.
define record_corners
	@mkdir -p runs
	{ for corner in $(3); do \
	    echo "# $(RECORD) $(1) --corner $$corner, $$(date -u +%F)"; \
	    $(RECORD) $(1) --corner $$corner --samples 0 --out build/signoff/records.$(1).$$corner; \
	    cat build/signoff/records.$(1).$$corner/spec/$(1)/$$corner/command.log; \
	  done; } > runs/$(2) 2>&1 || true
	cat runs/$(2)
endef

r5-record: netlists layout
	$(call record,settling,r5_settling.txt)

r5-carry-record: netlists layout
	$(call record,carry,r5_carry.txt)

l1-record: netlists layout
	$(call record_corners,frequency_method,l1_frequency_method.txt,typical slow_cold fast_hot)

# The bank bench's capacitor model against all 128 codes, the three corners at once
bank-model-record: netlists layout
	@mkdir -p runs build/records
	for corner in typical slow_cold fast_hot; do \
	  $(RECORD) bank_model --corner $$corner --samples 0 --out build/signoff/records.bank_model.$$corner \
	    > build/records/bank_model.$$corner.txt 2>&1 & done; wait
	{ for corner in typical slow_cold fast_hot; do \
	    echo "# $(RECORD) bank_model --corner $$corner --samples 0, $$(date -u +%F)"; \
	    cat build/records/bank_model.$$corner.txt; \
	    cat build/signoff/records.bank_model.$$corner/spec/bank_model/$$corner/command.log; done; } > runs/bank_model.txt
	cat runs/bank_model.txt

l3-record: netlists layout
	@mkdir -p runs
	{ echo "# $(RECORD) switch_stress --corner fast_hot, $$(date -u +%F)"; \
	  $(RECORD) switch_stress --corner fast_hot --samples 0; \
	  grep -E '^v[a-z_]+code[0-9]+ =' build/signoff/records.sim.switch_stress/spec/switch_stress/fast_hot/run.log; } > runs/l3_switch_stress.txt 2>&1 || true
	cat runs/l3_switch_stress.txt

# The bank bench at each crossing of the specification's ranges, two corners at a time
# (CROSSING_JOBS=1 leaves a core free for another run)
CROSSING_JOBS ?= 2
CROSSINGS = cross_ss_high_supply cross_ff_low_supply cross_ss_bcs cross_ff_wcs \
	cross_ss_coil_low cross_ss_coil_high cross_ff_coil_low cross_ff_coil_high

crossings-bank: netlists layout
	@mkdir -p runs build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSING_JOBS) -I CORNER sh -c \
	  'signoff sim benches/crossings.toml bank --corner CORNER --samples 0 --out build/signoff/crossings.CORNER > build/crossings/CORNER.txt 2>&1 || true'
	{ echo "# signoff sim benches/crossings.toml bank --corner NAME --samples 0, $$(date -u +%F)"; \
	  for corner in $(CROSSINGS); do cat build/crossings/$$corner.txt; \
	    grep -h '^post:' build/signoff/crossings.$$corner/spec/bank/$$corner/*.log 2>/dev/null || true; done; } > runs/crossings_bank.txt
	cat runs/crossings_bank.txt

# The other blocks' shortest benches at every crossing, and tx at the two supply crossings.
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),startup:$(corner): stability:$(corner): prescaler:$(corner):)
CROSSING_TX = $(foreach corner,cross_ss_high_supply cross_ff_low_supply,tx:$(corner):offset_mhz=-6 tx:$(corner):offset_mhz=6)

# $(1) configuration, $(2) record file, $(3) runs as BENCH:CORNER:AT, JOBS at a time; a fourth
# argument keeps the benches' comment lines, where the tables are
JOBS ?= 2

define parallel_runs
	@mkdir -p runs build/records
	printf '%s\n' $(3) | xargs -P $(JOBS) -I RUN sh -c 'set -- $$(echo RUN | tr : " "); \
	  signoff sim $(1) $$1 --corner $$2 --samples 0 $${3:+--at $$3} \
	    --out build/signoff/records.$$1.$$2$${3:+.$$3} > build/records/$$1.$$2$${3:+.$$3}.txt 2>&1 || true'
	{ echo "# signoff sim $(1) BENCH --corner NAME --samples 0 [--at ...], $$(date -u +%F)"; \
	  for run in $(3); do set -- $$(echo $$run | tr : " "); cat build/records/$$1.$$2$${3:+.$$3}.txt; \
	    $(if $(4),cat,grep -v '^#') build/signoff/records.$$1.$$2$${3:+.$$3}/spec/$$1/*/command.log 2>/dev/null || true; done; } > runs/$(2)
	cat runs/$(2)
endef

crossings-blocks: netlists layout
	$(call parallel_runs,benches/crossings.toml,crossings_blocks.txt,$(CROSSING_RUNS))

crossings-tx: netlists layout
	$(call parallel_runs,benches/crossings.toml,crossings_tx.txt,$(CROSSING_TX))

# The reference alone at the keyed benches' step against 2 ps, and the largest device voltages of
# the whole transmitter over transmit, both keying edges and calibration at fast_hot, codes 0 and
# 127, pwr 7 and 0. The ratings runs name the PO's inner nodes, which only the schematic core has.
l1-reference-record: netlists layout
	$(call parallel_runs,benches/records.toml,l1_reference_method.txt,\
	  reference_method:typical: reference_method:slow_cold: reference_method:fast_hot:)

l1-free-record: netlists layout
	$(call parallel_runs,benches/records.toml,l1_free_method.txt,\
	  free_method:typical: free_method:slow_cold: free_method:fast_hot:)

ratings-record: netlists layout
	$(call parallel_runs,benches/records.toml --schematic,l3_ratings.txt,ratings:fast_hot:code=0 ratings:fast_hot:code=127 \
	  ratings_low:fast_hot:code=0 ratings_low:fast_hot:code=127)

# Output power, efficiency and lock at every power code, +6 MHz, three corners
POWER_RUNS = $(foreach corner,typical slow_cold fast_hot,$(foreach code,0 1 2 3 4 5 6 7,power:$(corner):power_code=$(code)))

power-record: netlists layout
	$(call parallel_runs,benches/records.toml,power.txt,$(POWER_RUNS))

# The divide bench at the lowest power code at every crossing
DIVIDE_CROSSINGS = $(foreach corner,$(CROSSINGS),divide:$(corner):code=0 divide:$(corner):code=127)

crossings-divide: netlists layout
	$(call parallel_runs,benches/crossings.toml,crossings_divide.txt,$(DIVIDE_CROSSINGS))

# One keyed run at typical, +6 MHz, and its supply currents over each reference cycle
SUPPLY_OUT = build/signoff/records.supply
.PHONY: supply-record

supply-record: netlists layout
	@mkdir -p runs
	{ echo "# $(RECORD) supply --corner typical --samples 0 --at offset_mhz=6, $$(date -u +%F)"; \
	  $(RECORD) supply --corner typical --samples 0 --at offset_mhz=6 --out $(SUPPLY_OUT); \
	  cat $(SUPPLY_OUT)/spec/supply/typical*/command.log; \
	  cat $(SUPPLY_OUT)/spec/supply/typical*/supply_table.txt; } > runs/supply.txt 2>&1 || true
	cat runs/supply.txt

# Bias, reference, amplitude detector, reference prescaler and controller (d_cosim) from a supply
# ramp with en high and from an en edge, at three corners and two fixed steps. Each run writes the
# ref_div edges after the release in the form that the logic bench replays.
POWER_UP_RUNS = $(foreach corner,typical slow_cold fast_hot,$(foreach step,5 50,power_up:$(corner):step_ps=$(step)))

power-up-record: netlists layout
	$(call parallel_runs,benches/records.toml,power_up.txt,$(POWER_UP_RUNS),comments)

# The PO's f0 in both trim states, in the fixture and in bigilt_analog, at each corner's operating code
STATES_RUNS = states:typical:code=64 states:slow_cold:code=43 states:fast_hot:code=92

states-record: netlists layout
	$(call parallel_runs,benches/records.toml,states.txt,$(STATES_RUNS),comments)

# The trim bench's coil sweep and the model bench's trajectories, for the datasheet's plots
trim-record: netlists layout
	$(call parallel_runs,signoff/bigilt.toml,trim.txt,trim:typical: trim:slow_cold: trim:fast_hot:,comments)

model-record: netlists layout
	$(call parallel_runs,signoff/bigilt.toml,model_lock.txt,model:typical:offset_mhz=6 model:typical:offset_mhz=-6,comments)

# Phase noise estimate: both decks at three corners, two runs at a time, then the estimate of each
# corner from their figures (runs/phase_noise.txt, and runs/phase_noise.csv for the plot). The PO
# runs at each corner's operating code in the tx bench.
PHASE_NOISE_CODES = typical:63 slow_cold:42 fast_hot:90
PHASE_NOISE_RUNS = $(foreach pair,$(subst :,@,$(PHASE_NOISE_CODES)),\
	phase_noise_po:$(word 1,$(subst @, ,$(pair))):code=$(word 2,$(subst @, ,$(pair))) \
	phase_noise_reference:$(word 1,$(subst @, ,$(pair))):)

phase-noise-record: netlists layout
	@mkdir -p runs build/records
	rm -rf build/signoff/records.phase_noise_* build/records/phase_noise_*
	printf '%s\n' $(PHASE_NOISE_RUNS) | xargs -P 2 -I RUN sh -c 'set -- $$(echo RUN | tr : " "); \
	  signoff sim benches/records.toml $$1 --corner $$2 --samples 0 $${3:+--at $$3} \
	    --out build/signoff/records.$$1.$$2$${3:+.$$3} > build/records/$$1.$$2$${3:+.$$3}.txt 2>&1 || true'
	PYTHONPATH=. $(PYTHON) benches/phase_noise_record.py runs/phase_noise.txt runs/phase_noise.csv \
	  $(PHASE_NOISE_CODES); status=$$?; cat runs/phase_noise.txt; exit $$status
