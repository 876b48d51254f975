# Stock flow of the self-test controller

The March C- controller goes through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2, from the SystemVerilog in rtl/ to a routed and filled layout, at 100 MHz. `python3 flow/run_flow.py` (or `make flow`) runs the whole flow with flow/config.mk and flow/constraint.sdc, in $SIGNOFF_DIR when signoff runs it as the command bench flow and in build/flow/run/ by hand. Nothing is written under $FLOW_HOME. It then times the routed design at the slow and fast corners with flow/sta.tcl, runs the self-test testbench and the reset test again on the routed netlist (6_final.v with the kit's Verilog cell models, zero delay), and prints the figures below. It exits non-zero if a flow step fails, if the detailed router's report and its metrics disagree on the violation count, or if the timing log does not reach its end with all four slacks.

## Settings

| setting | value | why |
| --- | --- | --- |
| synthesis front end | SYNTH_HDL_FRONTEND = slang | the RTL is SystemVerilog |
| corners | CORNERS = slow fast, with sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C | the stock flow repairs only one corner otherwise |
| repair margins | SETUP_SLACK_MARGIN = 0.1 ns, HOLD_SLACK_MARGIN = 0.1 ns | headroom over the derated slack |
| clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| repair after the tree | SKIP_CTS_REPAIR_TIMING = 1, with flow/post_cts.tcl as POST_CTS_TCL | the SDC is read again once the tree is built (below), then repair_timing and detailed placement run |
| tracks | flow/make_tracks.tcl, 0.48 um across and 0.42 um up on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| global routing | flow/fastroute.tcl, layer adjustment 0.3 | |
| fill | FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| floorplan | CORE_UTILIZATION = 35, PLACE_DENSITY = 0.60 | |
| threads | NUM_CORES = 2 | |

## Constraints

The clock is 10 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty. Cells and nets are derated by 5% early and late (set_timing_derate 0.95 and 1.05), in the flow and in the final timing. Inputs are driven by sg13g2_buf_4, outputs carry 10 fF, and the fanout limit is 8.

The macro's CLK is a sink of the same clock tree, so every port counts from the mean clock arrival at the controller's registers (`at_mean_arrival` from signoff's SDC helper). Before the tree that is the clock itself, and after it a reference pin on the register nearest the mean.

| ports | max delay | min delay | from |
| --- | --- | --- | --- |
| mem_addr, mem_din, mem_we, mem_tm (output) | 0.22 ns (macro setup) | 0.04 ns (the macro's hold of -0.04 ns) | worst over the macro's inputs at ss_cold and fs_cold (doc/setup_hold.md) |
| mem_dout (input) | 2.74 ns | 1.27 ns | worst access (ss_cold) and fastest access (fs_cold), read bench with the extracted slice |
| rst_n, start, addr, din, we, tm (input) | 2.0 ns | 0 | 20% of the period from the system side |
| done, fail, fail_addr (output) | 2.0 ns | 0 | the same |

The macro's setup and hold come from `make setup-hold` on transistors with the extracted slice: the worst setup over ADDR, DIN, WE and TM is 0.22 ns (ss_cold), and the worst hold is -0.04 ns (fs_cold), so an input may change up to 40 ps before the edge. The functional inputs reach mem_* through the controller's idle mux, so the hold also applies from an input that may change right at the edge. A first run with estimates of 0.6 ns and 0.3 ns needed 46 hold buffers. With the measured figures the flow inserts 2 delay cells.

## Results

From `signoff sim signoff/sram32x8.toml flow --corner tt --out build/me/flow -j 1` with the measured constraints. The tt in the command only names the run. The figures come from the slow and fast Liberty corners, timed on the final database with the flow's own parasitics (6_final.spef, OpenRCX) and the SDC's derate.

| figure | limit | result |
| --- | --- | --- |
| flow.route_violations, detailed route | at most 0 | 0 |
| flow.setup_slack_slow_ns | at least 0 | 5.383 ns |
| flow.hold_slack_slow_ns | at least 0 | 0.306 ns |
| flow.setup_slack_fast_ns | at least 0 | 6.389 ns |
| flow.hold_slack_fast_ns | at least 0 | 0.092 ns (tm to mem_tm through the idle mux, against the macro's hold) |
| flow.gate_failures, self-test testbench on the routed netlist (own row) | at most 0 | 0 |
| flow.gate_unknown_outputs, reset test on the routed netlist (own row) | at most 0 | 0 |

| design | figure |
| --- | --- |
| standard cells | 232 without fill and taps, of which 25 flip-flops and 2 delay cells |
| cell area | 3,242 um2 |
| core and die | 7,845 um2 and 15,851 um2 |
| clock skew | 0.23 ns (setup) |

The run took 73 s of wall time. The first run, with the estimated macro constraints, took 72 s of wall time and 89 s of CPU (75 s user, 13 s system), 25 s of which were detailed routing, and gave 277 cells and 3,968 um2.
