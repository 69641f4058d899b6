# Logic flow

The logic (hemclock_logic and the modules it uses) goes through the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform. `make flow` runs `flow/run.py`, which empties build/flow, runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` from the RTL into it, and then times the routed database itself. Nothing is written into the source tree or under $FLOW_HOME.

After the flow, the script opens 6_final.odb with the flow's own SPEF (OpenRCX, one RC corner) in one OpenROAD session for each Liberty corner and reads flow/constraint.sdc again, with clocks propagated and recovery and removal checks switched on. The slack of a corner is the worst of all max checks (setup, recovery, max delay, outputs) and all min checks (hold, removal). The script fails when the flow fails or when a report, a figure or a number in it is missing or can't be read.

| figure | source |
|---|---|
| violations | routing DRC count after the last detailed route iteration (5_route_drc.rpt, checked against the router's log) plus antenna net violations of the final check_antennas |
| slack_slow_ns, slack_fast_ns | flow/final_sta.tcl on the routed database, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5 % derate |
| area_um2, cell_area_um2 | routed core area, and the area of every cell except the fillers |
| cells | instances except the fillers |
| power_mw | report_power at typical (1.2 V, 25 C) with both clocks at 125 MHz, as in lock, and every net toggling 0.1 times a clock cycle (set_power_activity -global). It is an estimate with no simulated activity |
| cpu_minutes | user plus system time of the flow and the three OpenROAD sessions, from /usr/bin/time |

## Clocks and constraints

CKREF is a clock of 8 ns on its port. FB is a clock of 6.0 ns on its port, and the CKL registers (ckl = ~fb) take its falling edge, so they are timed at 6.0 ns, which is the top band over N = 23 at slow. The FB rising registers (the divider's P and group, and the band search's FB count) get the half cycle from CKL. A 5 % derate (early 0.95, late 1.05) applies to cells and nets at both corners.

| ports | constraint |
|---|---|
| reg_write, reg_address, reg_wdata, reg_rdata | CKREF, 2.0 ns outside at most and 0.1 ns at least |
| restart, band, locked, cal_failed | CKREF, 2.0 ns outside |
| early | FB rising, 1.0 ns, so the BBPD sign leaves 2 ns to CKL at the 6 ns period |
| p, g | FB rising, 3.0 ns, half an FB period for the divider cells to read them |
| fine, prop | CKL, 1.0 ns, since the tank retunes at any time |
| dtc | FB rising, 0.3 ns, as the DTC takes the code on CKD rising, which comes with FB rising in lock |

Every crossing keeps a bound (set_max_delay -ignore_clock_latency) and loses its hold check. The synchroniser first stages and the Gray counts are bound to one CKL period (6 ns), and the settings that reach CKL through the handshake's direct path, together with the restart and the CKL-side clear, to one CKREF period (8 ns), since the datapath reads them only while restart holds FB still. The snapshot of CKL values is bound to 8 ns on its way to CKREF. The external reset is asynchronous to both clocks and is bound to 8 ns. The handshake's loaded flag gets two CKL cycles, because it rises on the edge at which the copy takes the shadow, so the settings mux keeps its value. Each exception has its reason beside it in the SDC.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL uses SystemVerilog packages and structs |
| SYNTH_OPERATIONS_ARGS | -booth | with the default Kogge-Stone carry map, ABC ran for more than ten CPU minutes inside synthesis and was stopped. Booth multipliers and Yosys' own carry chains synthesise in 36 s |
| REMOVE_ABC_BUFFERS | 1 | the timing repair before placement only resizes gates on an unbuffered netlist, and it spent minutes on the reset's fanout |
| CORNERS | slow fast | repair sees slow setup and fast hold in one session |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1, 0.05 ns | margin for the difference between the flow's multi-corner session and the single-corner timing afterwards |
| TNS_END_PERCENT, SKIP_LAST_GASP, SKIP_INCREMENTAL_REPAIR | 5, 1, 1 | repair after the tree and in global routing cost 8 and 11 CPU minutes in the first run, with setup far from closing |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.6 | the first run at 45 % ended at 56 % after buffering and needed 40 CPU minutes of detailed routing |
| MAKE_TRACKS | 0.48 by 0.42 um on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | keeps global routing from filling tracks that the detailed router needs |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree as well |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the signoff manual (closing, ihp-sg13g2) lists decap cells in the fill as a trap on this kit |

## Results

| run | violations | slack_slow_ns | slack_fast_ns | core area, cell area (um2) | cells | power_mw | CPU minutes |
|---|---|---|---|---|---|---|---|
| attempt 1 | 0 | -10.51 | -4.05 | 425 049, 236 026 | 18 999 | 18.6 | 64.8 |
| attempt 2 | 0 | -10.54 | -4.11 | 546 633, 233 250 | 18 867 | 18.6 | 53.5 |
| attempt 3 (timing only) | 0 | -10.51 | -2.83 | as attempt 1 | | | 0.2 |
| attempt 4 | 0 | -10.41 | -2.81 | 546 633, 233 375 | 18 837 | 18.6 | 51.3 |
| attempt 5 (RTL with the dither gain control) | 0 | -11.46 | -3.25 | 615 201, 263 723 | 21 769 | 20.7 | 82.1 (6 threads) |

Routing is clean in every run, so the violations row is met. The slack rows are not: the slow corner misses by about 10.4 ns and the fast one by 2.8 ns. The flow's CPU is over five times the 10 minutes of the plan, and most of it is detailed routing of about 19 000 cells.

At 51 to 54 CPU minutes a run, the flow would take CI from 174.7 (the sign-off run of commit 52f8f71) to about 226 CPU minutes, over the 180 allowed. It is therefore not a bench of signoff/hemclock.toml. It runs as `make flow`, and its rows (route_violations, slack_slow, slack_fast) stand in signoff/pending with the figures of the runs above. The CPU will not fall far while the logic has about 19 000 cells. The largest parts are the DTC path's 21 by 20 multiplier and the band search's 40-bit arithmetic, which are also the two worst timing paths.

![Routed logic of attempt 2](../plots/flow_routing.png)

The plot is the flow's own final_routing picture of attempt 2, scaled down to 550 pixels.

## Attempts

**Attempt 1.** The first complete run, with CORE_UTILIZATION 45, no limit on repair, and the first SDC (without the snapshot in the quasi-static settings, the merged Gray bit, or the two cycles from the loaded flag). Command `make -f /opt/orfs/flow/Makefile DESIGN_CONFIG=$ROOT/flow/config.mk WORK_HOME=$ROOT/build/flow NUM_CORES=2` from build/flow under /usr/bin/time, with ROOT the project's root (2026-12-23, 01:54 to 02:31 UTC), then flow/final_sta.tcl at each corner. The figures are in the table. Detailed routing took 40 of the 65 CPU minutes, the global router's repair 11 and the repair after the tree 8.

**Attempt 2.** The repair limits and the lower utilization of the table above, same RTL and SDC as attempt 1. Command `NUM_CORES=2 python3 flow/run.py` (2026-12-23, from 02:39 UTC). Both clean in routing, and the slack moved by less than 0.1 ns. The CPU fell from 65 to 54 minutes, as the repair after the tree took 3 minutes and global routing 4, but detailed routing still took 40 CPU minutes (20 minutes on 2 cores). The cells sit in a cluster of about 60 % density in a larger core (plot below), so the router's work did not fall with the utilization.

**Attempt 3.** The SDC as committed: the fine code's snapshot (snapshot.value_ckref) joins the quasi-static settings, the merged top bit of the reference Gray count is named with the Gray bits, and the loaded flag gets two CKL cycles. flow/final_sta.tcl timed attempt 1's routed database with it at both corners (2026-12-23, 02:58 UTC). Setup at fast improved from -4.05 to -2.83 ns, and slow stays at -10.51 ns because the DTC path sets it. 

**Attempt 4.** The whole flow with the committed configuration and SDC, command `NUM_CORES=2 python3 flow/run.py` (2026-12-23, 03:08 to 03:37 UTC). Repair now saw the crossings as bounded and the loaded flag's two cycles, and the slack came within 0.1 ns of attempt 3's, so the RTL sets it.

**Attempt 5.** The RTL of attempts 1 to 4 was that of the logic before the dither gain control, the fine sigma-delta and the filter's both-outcome form. The same configuration ran on the RTL with them (commit 0f16dca, `NUM_CORES=6 python3 flow/run.py` at the lowest priority beside a CI run, 2026-12-23, 03:38 to 04:10 UTC). Routing is still clean. The logic grew to 21 769 cells and 263 723 um2 of cells, and the slow slack fell to -11.46 ns, where the restart register and the DTC path to the dtc port lead. Six threads took 82 CPU minutes against 51 on two.

## Failing paths

These are the worst paths of attempt 3 at slow (attempt 4 agrees within 0.1 ns), grouped by start and end.

| path | slack (ns) | what it needs |
|---|---|---|
| residual_delayed or the DTC settings (crossing.copy) to the dtc port | -10.5 | the 21 by 20 multiplier, the rounding and the offset sum lie between CKL and CKD, about 3 ns. The product must be registered (dtc_path.sv, loop_logic.sv), which moves the DTC code by one CKL against the residual, so the residual must be taken one CKL earlier to keep the alignment with P |
| settings (crossing.copy) and restart to datapath.filter.integral and fine_reg | -4.3, -3.8 | the variable Ki shift and the gear's shifts in front of the integral's adder (pi_filter.sv). Registering Ki and the gear step from the next gear leaves one adder between the sign and the codes |
| crossing.copy to p, g and the MASH registers | -3.6 to -2.1 | the settings mux and the word into the MASH adders. Registered settings on the CKL side (hemclock_pkg.sv, register_block.sv) would remove the mux from these paths |
| search.gray_second and crossing.shadow to search.remainder | -3.2 | the band search's 40-bit division step on CKREF (band_search.sv). It can take two CKREF cycles a step, as the search waits 64 cycles or more anyway |
| early to loop_gain.kp and to dtc_calibration | -2.5, -2.4 | the sign's path into the gain control's correlation and the LMS counters (gain_control.sv, lms.sv). The sign should be registered on CKL first, as the PI filter does |
| registers.word to p and g | -2.7 | the start modulus (word plus start trim) through the divider control's output mux, used only before the first FB edge |
| control.restart to restart | -2.0 | the restart register takes the falling CKREF edge, so the port gets half a period less its 2 ns outside, and the same net drives about 170 inputs of the handshake. A copy of the register for the port alone would do (sequencer.sv) |

## Problems met

**ABC did not finish.** The stock synthesis maps adders with a Kogge-Stone carry network, and ABC then ran for more than ten CPU minutes on this logic (both runs were stopped). Booth multipliers without the extra map synthesise in 36 s and 14 700 cells.

**Repair before placement.** The floorplan step's timing repair worked on the unplaced, unbuffered netlist and spent minutes on the reset's fanout of 1000 flops (slack -19.7 ns from a recovery time of 4.7 ns at an unbuffered slew). ABC's buffers are now removed instead, and placement buffers the nets.

**Slack read as zero.** OpenSTA's worst_slack returns seconds, so the first figures printed -0.0000 ns. final_sta.tcl now scales them to ns, and the parser rejects any slack beyond 1000 ns, which is what an unconstrained check gives.

**Crossings that the first SDC missed.** Synthesis merged the top bit of the reference Gray count with the binary count's, so one Gray bit started at lock.reference_count[7] and was timed as a synchronous path. The fine code's snapshot enters settings_next in the sequencer and reaches the CKL registers through the direct path of the handshake, which the first SDC timed as a synchronous CKREF to CKL path (-8.5 ns). Both are now named in the SDC.
