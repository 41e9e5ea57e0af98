# kw_selftest: the OpenROAD flow

`make flow` runs flow/run.sh, which takes rtl/kw_selftest.sv through OpenROAD-flow-scripts ($FLOW_HOME, /opt/orfs/flow) on ihp-sg13g2 to a routed design in build/flow, then times it and prints three figures, which the bench `flow` of signoff/kaowake.toml judges (rows logic_setup, logic_hold, logic_routed). Every run starts from an empty build/flow.

| Step | What runs |
|---|---|
| flow | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/kw_selftest/config.mk route`, NUM_CORES=2: synthesis through read_slang, floorplan, placement, clock tree, global and detailed routing, fillers |
| extraction | flow/extract.tcl: OpenRCX with the platform's rules (RCX_RULES), as the flow's final report would, into build/flow/kw_selftest.spef; counts the cells |
| timing | flow/timing.tcl, once for slow and once for fast, each in its own openroad session with only that corner's Liberty of sg13g2_stdcell: the SDC with the clock propagated, the SPEF, 5% derate late and early on cells and nets, then `report_worst_slack` |
| figures | `python3 -m kaowake.flow` (kaowake/flow.py): the worst setup and hold slack over both corners, and the detailed router's last count of violations, which must agree with its DRC report |

A failed step, a missing report, a parasitic missing on a driven net or a number that does not parse ends the script non-zero with no figure on stdout. tests/test_flow.py checks the parsing on report excerpts in tests/cases/flow_*; it does not run the flow.

## Settings

config.mk follows the kit's traps in `signoff help closing`: CORNERS = slow fast with SLOW_LIB_FILES and FAST_LIB_FILES, CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100, tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/kw_selftest/make_tracks.tcl) with a layer adjustment of 0.3 (fastroute.tcl), fillers without decap cells, HOLD_SLACK_MARGIN 0.1 ns, and SKIP_CTS_REPAIR_TIMING with post_cts.tcl, which reads the SDC again with the tree built and repairs both corners. The core is 100.3 x 102.1 um (27 rows), 20.2 um or more inside a die of 140.6 x 147.4 um, for the power ring. OR_SEED is 7.

The SDC (flow/kw_selftest/constraint.sdc) clocks CLK at 125 ns with 0.5 ns of setup and 0.05 ns of hold uncertainty. DOUT comes from kw_cmp's latch on the same CLK, so it is timed against CLK: at most half a period after the edge (the comparator decides in 3.9 to 6.2 ns for 1 mV of overdrive) and at least 0 ns, which keeps the comparator's own delay as hold margin. RST_N, ST_EN and ZERO go to two-flop synchronisers; each has a 10 ns bound to its first stage (set_max_delay -ignore_clock_latency) and no hold check. Every output must settle within half a period of the edge. The SDC carries the 5% derate too, so that the flow repairs against it.

## Results

Run of `make -s --no-print-directory flow` on commit bf1982f, 2026-12-26, with NUM_CORES=2 while other runs loaded the machine (load average about 11 on 8 cores); `signoff sim signoff/kaowake.toml flow --corner tt --out /work/runs/flow-sim` on the same commit printed the same figures and found logic_setup, logic_hold and logic_routed met.

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns | 9.645 | slow; the 10 ns bound from RST_N to reset_pipe[0]; fast 9.855 |
| hold_slack_ns | 0.107 | fast, strobe_pipe[0] to strobe_pipe[1]; slow 0.314 |
| route_violations | 0 | after 4 iterations of the detailed router |
| wall time | 81 s | of which 33 s detailed routing, 7 s global routing |
| cells | 366 | fillers left out: 65 flip-flops, 17 clock buffers, 15 dummy loads of the clock tree, 9 port buffers, 5 hold buffers, 255 others |
| cell area | 5,998.4 um2 | 59% of the core |

The worst setup path on the clock itself, DOUT into error_count, keeps 60.41 ns at slow beyond the 62.5 ns given to the comparator. The worst removal slack, reset_n's release at prbs[3], is 0.262 ns at fast. Yosys alone maps the RTL to 309 cells (5,467 um2); the clock tree, the port buffers and the hold repair add the rest.

Every run of this configuration, six with the three on bf1982f, gave the same three figures; the two whose router logs were compared also routed alike (102, 13, 25 and 0 violations by iteration, 7,409 um of wire).

Traps met on the way are in doc/notes/kw_selftest-flow-traps.md.

Not run: the flow's finish stage (metal fill, GDS, its final report), its DRC and its LVS (`make lvs` fails as installed). The routed design is judged here only by the detailed router's own check and by timing; it is not yet in the receiver's layout.
