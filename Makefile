# kaowake netlists and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# memory undo avoids the clash between xschem runs that start together
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
CORE_LEAVES := kw_opamp kw_bias kw_det
CELLS := kw_lna kw_core kw_bb kw_cmp kw_att

.PHONY: cost long all netlists test chain crossings patterns strong model selftest idle datasheet-plots clean layout layout-png logic flow cosim
.SECONDARY:
all: netlists

netlists: $(addprefix build/,$(addsuffix .spice,$(CELLS)))

build/leaf/%.spice: xschem/%.sch | build/leaf
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/leaf --netlist_filename $*.spice $< >build/leaf/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# kw_core is one layout: its leaves and the hand-written wiring above them
build/kw_core.spice: $(addprefix build/leaf/,$(addsuffix .spice,$(CORE_LEAVES))) spice/kw_core.spice
	cat $^ >$@

build/%.spice: build/leaf/%.spice
	cp $< $@

build/leaf:
	mkdir -p $@

# kw_core drawn: the Magic script, then EXTBlock and the tie and wide-space figures
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/kw_core.gds

# the load bench reads the drawn core's series resistance on the schematic too
netlists: build/kw_core_series.spice
build/kw_core_series.spice: build/layout/kw_core.gds
	@test -f $@ || { rm -f $<; $(MAKE) --no-print-directory $<; }

build/layout/kw_core.gds: layout/kw_core.tcl layout/kw_core_gds.py
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kw_core.tcl >build/layout/magic.log 2>&1 \
		|| { tail -5 build/layout/magic.log; exit 1; }
	@grep -q "^kw_core drawn" build/layout/magic.log || { grep -i "error" build/layout/magic.log; exit 1; }
	@grep "^kw_core drawn\|^row B\|^series" build/layout/magic.log
	$(PYTHON_EXE) layout/kw_core_gds.py $@ | tee build/layout/measure.log

# Magic's extraction comes through kw_core.toml, because kaowake.toml names the merged
# copy as kw_core's extracted netlist and signoff would write that copy back here
build/extracted/kw_core.spice: build/layout/kw_core.gds
	signoff extract signoff/kw_core.toml kw_core

# the extracted core with its parallel units merged, which kaowake.toml simulates
netlists: build/extracted/kw_core_merged.spice
build/extracted/kw_core_merged.spice: build/extracted/kw_core.spice kaowake/reduce.py
	python3 -m kaowake.reduce $< $@

# the op bench probes kw_core's devices, which the extraction renames
netlists: build/op_extracted.sp
build/op_extracted.sp: benches/op.sp benches/gen/op_extracted.py build/kw_core.spice build/extracted/kw_core_merged.spice
	python3 benches/gen/op_extracted.py build/kw_core.spice build/extracted/kw_core_merged.spice benches/op.sp $@

layout-png: doc/kw_core_layout.png

doc/kw_core_layout.png: build/layout/kw_core.gds layout/kw_core_png.py
	GDS=$< PNG=$@ klayout -zz -r layout/kw_core_png.py

test: netlists
	python3 -m pytest -q tests
	signoff run signoff/kw_core.toml
	signoff run signoff/kaowake.toml
	python3 -m kaowake.runcost build/signoff/kw_core build/signoff/kaowake

# one chain run at the typical corner
chain: netlists
	signoff sim signoff/kaowake.toml chain --corner tt --samples 0

# outside CI: block benches at the range crossings, chain patterns and clock phases
crossings: netlists
	sweeps/crossings.sh

patterns: netlists
	sweeps/patterns.sh

# the link model alone at the four corners (the whole sign-off run makes it too)
LONG_CORNERS := tt,ss_hot,ss_cold,ff_cold
model: netlists
	signoff sim signoff/kaowake.toml model --corner $(LONG_CORNERS) --samples 0 -j 4 --out build/model

# outside CI: the receiver in self-test and the supply current with EN low, at the four
# corners, and the long project rows at every corner into doc/long.md (sweeps/long.toml)
long: netlists
	sweeps/long.sh

selftest: netlists cosim
	signoff sim sweeps/long.toml selftest --corner $(LONG_CORNERS) --samples 0 -j 4 --out build/selftest

idle: netlists
	signoff sim sweeps/long.toml idle --corner $(LONG_CORNERS) --samples 0 -j 4 --out build/idle

# the datasheet's plots from a whole sign-off run: its values.csv and the model's records
DATASHEET_VALUES ?= build/signoff/kaowake/spec/values.csv
DATASHEET_MODEL ?= build/signoff/kaowake/spec
datasheet-plots:
	python3 -m kaowake.datasheet_plots --values $(DATASHEET_VALUES) --model $(DATASHEET_MODEL) --out doc/datasheet

# outside CI: the chain at raised RF levels, for the datasheet's largest level
strong: netlists
	sweeps/strong.sh

# self-test logic: Verilator bench against the model, then the Icarus reset test
LOGIC := build/logic
LOGIC_RTL := rtl/kw_selftest.sv

$(LOGIC)/kw_selftest_tb: $(LOGIC_RTL) tb/kw_selftest_tb.cpp tests/cases/selftest_prbs_words.h
	@mkdir -p $(LOGIC)
	verilator --cc --exe --build -j 1 --build-jobs 1 -Wall --top-module kw_selftest \
		--Mdir $(LOGIC)/verilator -CFLAGS "-I$(CURDIR)/tests/cases" \
		-o $(CURDIR)/$@ $(LOGIC_RTL) tb/kw_selftest_tb.cpp >$(LOGIC)/verilator.log 2>&1 \
		|| { tail -20 $(LOGIC)/verilator.log; exit 1; }

# the testbench comes first so that its timescale covers the RTL
$(LOGIC)/kw_selftest_reset.vvp: $(LOGIC_RTL) tb/kw_selftest_reset_tb.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -Wno-timescale -o $@ tb/kw_selftest_reset_tb.sv $(LOGIC_RTL)

# both run before the verdict, so both figures are always printed. A failed case is a figure
# (failures=N, unknown_outputs=N, each bench then exits 1), not a failed simulation: the
# command fails only when a figure is missing or a bench ends in any other way (a crash).
logic: $(LOGIC)/kw_selftest_tb $(LOGIC)/kw_selftest_reset.vvp
	@bench=0; reset=0; \
	$(LOGIC)/kw_selftest_tb tests/cases/selftest_errors.txt >$(LOGIC)/bench.log 2>&1 || bench=$$?; \
	vvp -n $(LOGIC)/kw_selftest_reset.vvp >$(LOGIC)/reset.log 2>&1 || reset=$$?; \
	grep '^FAIL' $(LOGIC)/bench.log | head -20; \
	grep '^failures=' $(LOGIC)/bench.log || { echo "the Verilator bench printed no figure"; bench=2; }; \
	grep '^unknown_outputs=' $(LOGIC)/reset.log || { echo "the reset test printed no figure"; reset=2; }; \
	test $$bench -le 1 -a $$reset -le 1 || { echo "bench exit $$bench, reset test exit $$reset"; exit 1; }

# self-test logic through OpenROAD-flow-scripts to a routed design in build/flow, timed at the
# slow and fast corners; prints setup_slack_ns, hold_slack_ns and route_violations
flow:
	flow/run.sh

# kw_selftest for ngspice's d_cosim (simulation="ivlng"). The .vvp runs in the libvvp
# installed beside ngspice's code models, so it must come from the same Icarus release.
COSIM := build/cosim/kw_selftest_cosim.vvp

cosim: $(COSIM)

$(COSIM): tb/kw_selftest_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s kw_selftest_cosim -o $@ $^

clean:
	rm -rf build

# wall time of each bench run of the last whole run, and their sum in core-minutes
cost:
	python3 -m kaowake.runcost build/signoff/kw_core build/signoff/kaowake
