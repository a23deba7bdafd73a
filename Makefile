# Build and check targets for the regulator macro

RTL_BUILD := build/rtl
IVERILOG  := iverilog -g2012
PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIG    := signoff/ldo.toml
SHELL     := /bin/bash
.SHELLFLAGS := -o pipefail -c

# VTARGET in 0.25 mV steps over one code step near the tt trim code, then beyond codes 0 and 31
TRIM_STEPS := 1.3980,1.39825,1.3985,1.39875,1.3990,1.39925,1.3995,1.39975,1.4000,1.40025,1.4005,1.40075,1.4010
TRIM_ENDS  := 1.3400,1.4620

.PHONY: all trim rtl logic-smoke logic-bench logic-flow unit test trim-steps crossings model-params model-records vin-ramp load-slew plots regulation datasheet-table layout clean

all: trim

# main job: the trim search on transistors at tt, printing the code and the trimmed output
trim: rtl layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

rtl: $(RTL_BUILD)/ldo_trim_cosim.vvp

$(RTL_BUILD)/ldo_trim_cosim.vvp: rtl/ldo_trim_ctrl.sv rtl/ldo_trim_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s ldo_trim_cosim -o $@ $^

logic-smoke: $(RTL_BUILD)/ldo_trim_ctrl_tb
	vvp -n $< > $(RTL_BUILD)/ldo_trim_ctrl_tb.log; status=$$?; cat $(RTL_BUILD)/ldo_trim_ctrl_tb.log; exit $$status

$(RTL_BUILD)/ldo_trim_ctrl_tb: tests/ldo_trim_ctrl_tb.sv rtl/ldo_trim_ctrl.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s ldo_trim_ctrl_tb -o $@ $^

# trim logic around the model, and its reset test, into build/logic
logic-bench:
	sh tools/logic_bench.sh

# trim logic through the stock OpenROAD flow into build/flow, printing its slack and routing figures
FLOW_GDS := build/flow/results/sky130hd/ldo_trim_ctrl/base/6_final.gds

logic-flow: $(FLOW_GDS)

$(FLOW_GDS): rtl/ldo_trim_ctrl.sv flow/config.mk flow/constraint.sdc flow/timing.tcl flow/run.sh tools/flow_figures.py
	sh flow/run.sh

doc/ldo_trim_ctrl_layout.png: $(FLOW_GDS) flow/layout_png.py
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_GDS) -rd png=$@
	test $$(stat -c %s $@) -lt 153600

cells/ldo_ladder.spice: tools/gen_ladder.py
	$(PYTHON) tools/gen_ladder.py

benches/bench_code.spice: tools/gen_bench_code.py
	$(PYTHON) tools/gen_bench_code.py

unit:
	$(PYTHON) -m pytest -q tests

# what CI runs: own tests, logic smoke test, the drawn cells and their sign-offs, then the whole sign-off
test: rtl unit logic-smoke layout
	mkdir -p build
	$(SIGNOFF) run signoff/ldo_core.toml 2>&1 | tee build/signoff_core.log
	$(SIGNOFF) run signoff/ldo_bias.toml 2>&1 | tee build/signoff_bias.log
	$(SIGNOFF) run signoff/ldo_ladder.toml 2>&1 | tee build/signoff_ladder.log
	$(SIGNOFF) run signoff/ldo_comparator.toml 2>&1 | tee build/signoff_comparator.log
	$(SIGNOFF) run signoff/ldo_analog.toml 2>&1 | tee build/signoff_analog.log
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff_run.log
	$(PYTHON) tools/crossover_table.py build/signoff/ldo/spec
	$(PYTHON) tools/psrr_table.py build/signoff/ldo/spec
	$(PYTHON) tools/bench_times.py build/signoff/ldo
	@echo "--- signoff/pending"
	@cat signoff/pending

# crossings that the five sign-off corners and their sweeps leave out; not in CI
# sf and fs at both temperatures and supplies, then typical passives at 27 C at ss and ff
crossings: rtl layout
	mkdir -p build/crossings
	rm -f build/crossings.log
	for bench in loop psrr noise iq startup trim; do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner sf,fs --at temp=-40,125 --at vdd=1.71,1.98 \
	    --out build/crossings/$$bench-mixed 2>&1 | tee -a build/crossings.log; \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner ss_typical,ff_typical --at temp=27 --at vdd=1.71,1.98 \
	    --out build/crossings/$$bench-typical 2>&1 | tee -a build/crossings.log; \
	done

# model parameters at tt, copied from the model bench's run
model-params: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	cp build/signoff/ldo.sim.model/spec/model/tt/ldo_params.txt model/params_tt.txt

# model against transistors at tt: rejection from 100 Hz to 125 MHz and the output over the codes
model-records: rtl layout
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) model_records --corner tt --out build/records/model 2>&1 | tee build/records/model.log

# records outside CI: VIN ramps under EN high and the datasheet's curves at three corners, load steps and
# regulation at all five
RECORDS := records/records.toml
SIGNOFF_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
PLOT_CORNERS := tt,ss_cold,ff_hot
LOAD_EDGES := 3u,10u,30u,100u,300u
PLOT_PYTHON := build/plot-venv/bin/python

vin-ramp: rtl layout
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) vin_ramp --corner $(PLOT_CORNERS) --at ramp=30u,300u,1m --at iload=2m,10m \
	  --out build/records/vin_ramp 2>&1 | tee build/records/vin_ramp.log

# 2 to 10 mA load steps over a range of edge times, for the datasheet's load-slew rule, then 0.5 mA steps at tt
load-slew: rtl layout
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) load_slew --corner $(SIGNOFF_CORNERS) --at edge=$(LOAD_EDGES) \
	  --out build/records/load_slew 2>&1 | tee build/records/load_slew.log
	$(SIGNOFF) sim $(RECORDS) load_slew --corner tt --at istep=0.5m --at edge=1u,10u \
	  --out build/records/load_small 2>&1 | tee build/records/load_small.log

plots: rtl layout $(PLOT_PYTHON)
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) curves step_curves line_curves --corner $(PLOT_CORNERS) --out build/records/curves 2>&1 | tee build/records/curves.log
	# start-up at each corner's own temperature and supply, which the row's sweep leaves out at tt
	$(SIGNOFF) sim $(RECORDS) startup --corner tt --at temp=27 --at vdd=1.8 --out build/records/startup_tt 2>&1 | tee build/records/startup.log
	$(SIGNOFF) sim $(RECORDS) startup --corner ss_cold --at temp=-40 --at vdd=1.71 --out build/records/startup_ss_cold 2>&1 | tee -a build/records/startup.log
	$(SIGNOFF) sim $(RECORDS) startup --corner ff_hot --at temp=125 --at vdd=1.98 --out build/records/startup_ff_hot 2>&1 | tee -a build/records/startup.log
	$(PLOT_PYTHON) tools/plot_curves.py

# line and load regulation at the five corners, tabled in doc/datasheet_regulation.rst
REGULATION_RUN ?= ``make regulation`` on commit $(shell git describe --always --dirty)

regulation: layout
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) regulation --corner $(SIGNOFF_CORNERS) --out build/records/regulation 2>&1 | tee build/records/regulation.log
	$(PYTHON) tools/regulation_table.py build/records/regulation "$(REGULATION_RUN)" > build/records/regulation.rst
	cp build/records/regulation.rst doc/datasheet_regulation.rst

$(PLOT_PYTHON):
	python3 -m venv --system-site-packages build/plot-venv
	build/plot-venv/bin/python -m pip install -q matplotlib

# the datasheet's electrical table from the last whole run; RUN names that run
datasheet-table:
	test -n "$(RUN)"
	$(PYTHON) tools/datasheet_table.py build/signoff/ldo/spec/values.csv signoff/ldo.limits.toml "$(RUN)" > doc/datasheet_table.rst

# the drawn cells, each by one Magic script into build/layout/CELL.gds, with its log in build/layout/CELL.log
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCKS := ldo_core ldo_bias ldo_ladder ldo_comparator

layout: build/layout/ldo_analog.gds

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1 </dev/null
	test -s $@

# the macro places the blocks' GDS and writes its LEF beside its GDS
build/layout/ldo_analog.gds: $(BLOCKS:%=build/layout/%.gds)

trim-steps: rtl layout
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --at vtarget=$(TRIM_STEPS) 2>&1 | tee build/trim_steps.log
	# targets outside the code range miss their rows by design; the search must end at code 0 and code 31
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --at vtarget=$(TRIM_ENDS) > build/trim_ends.log 2>&1 || true
	cat build/trim_ends.log
	grep -q 'vtarget=1.34: .*, code=0,' build/trim_ends.log
	grep -q 'vtarget=1.462: .*, code=31,' build/trim_ends.log

clean:
	rm -rf build
