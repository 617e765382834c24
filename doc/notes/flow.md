# Logic flow

The logic top `soalo_logic`, from the sources listed as LOGIC_RTL in the Makefile, goes through the stock OpenROAD-flow-scripts flow for sky130hd installed at $FLOW_HOME. `flow/flow.py` is the command bench `flow` of signoff/soalo.toml (`make flow`). It runs the flow from synthesis to the routed and merged GDS and the flow's KLayout DRC in its run folder, simulates the routed netlist in lock for the switching activity, times the routed block at the slow and fast corners, takes its power at the typical one and prints the figures. Work, logs, reports and results stay under the run folder (`orfs/`), which every run empties first, because make follows the sources but not the configuration.

## Flow settings

`flow/config.mk` is the design configuration for $FLOW_HOME/Makefile. Every stage is the stock one. The settings below differ from the platform's defaults.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the sources are SystemVerilog |
| ADDER_MAP_FILE | empty | the kit's full adders make ripple carries (see the failure notes) |
| DONT_USE_CELLS | sky130_fd_sc_hd__maj3_1, _2, _4 added | the majority cell is the slowest carry gate at the slow corner |
| LIB_FILES | the slow Liberty, for synthesis | the slow corner binds |
| ABC_CLOCK_PERIOD_IN_PS | 10000 | the stock rule reads the SDC's period in ns as ps |
| CORNERS | slow fast | sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.05 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.62 | |
| OR_SEED | 7 | |
| SKIP_CTS_REPAIR_TIMING | 1 | the repair after the tree runs in `flow/post_cts.tcl` |
| POST_CTS_TCL | `flow/post_cts.tcl` | reads the SDC again with the tree built, so that port budgets count from it, then repairs and legalises |
| PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | `flow/padding.tcl` | one site clear on each side of every sky130_fd_sc_hd__conb_1 before each legalisation, because a tie cell beside some cells breaks npc.2 |
| PRE_DETAIL_ROUTE_TCL | `flow/detail_route.tcl` | the same padding, and the first routing pass reuses the global router's pin access |
| FASTROUTE_TCL | `flow/fastroute.tcl` | global routing capacity taken down by 0.8 on met1, 0.4 on met2 and 0.1 above |
| DETAILED_ROUTE_ARGS | `-or_seed 7 -droute_end_iter 64 -verbose 1 -no_pin_access` | |
| USE_FILL, SKIP_REPORT_METRICS, PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | 0, 1, empty, empty | no metal fill, stage metrics or grid drop analysis, which no figure reads |

Routing, the antenna check and repair, RC extraction with the platform's OpenRCX rules, the GDS merge and the KLayout DRC all run as stock. The flow's `make lvs` is not run, because it fails as installed.

## Constraints

`flow/constraint.sdc` names ports and leaf pins only. It sources the sign-off tool's `sdc.tcl`, so every port delay counts from the register nearest the mean clock arrival once the tree is built, and from the ideal clock before it.

| item | value |
|---|---|
| reference | 10 ns, both edges used (the modulator's word register and the synchroniser run on the falling edge) |
| div_out | 4 ns, the fastest divider output in calibration; it clocks only the Gray counter |
| uncertainty | 0.1 ns setup, 0.05 ns hold, for the reference oscillator's jitter of a few ps with margin |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| inputs | driven by sky130_fd_sc_hd__buf_2, clocks included |
| outputs | 10 fF |
| address, write_data, write_enable | input delay 0.5 to 4.0 ns from the rising edge |
| read_data, status | output delay 0.0 to 4.0 ns |
| rst_n | input delay 0.3 to 1.5 ns, from the integrator's reset synchroniser |
| band, gain, trim, force_select, pfd_enable, bias_enable | output delay 0.0 to 2.0 ns |
| word | output delay -0.35 to 3.5 ns |

The word changes on the falling edge, and the divider's word register takes it on d, which leads div_out by the retiming's latency, while div_out lies within the modulator's wander of the rising reference edge. The word must settle 3.5 ns before that edge and hold 0.35 ns past it, from the divider bench's leads of d at every corner, the modulator's wander over the channels and the register's setup and hold (divider notes, Word hand-off).

The Gray count is the only path from div_out into the reference domain. The clocks are asynchronous, so that path is bounded by a maximum delay of one div_out period without clock latency, with no hold check (design review, finding 34). The release of rst_n is asynchronous to div_out, and its paths to the Gray counter get the same bound and no removal check.

## Figures

`flow/report.tcl` runs once for each corner, in its own OpenROAD session with that corner's Liberty alone, on the routed block with its extracted parasitics. The same extraction serves every corner. Setup and hold slack take every check, so recovery and removal and the bounded crossings count as well. The activity comes from `flow/activity_tb.sv`, the routed netlist in Icarus with the kit's cell models (`-DFUNCTIONAL -DUNIT_DELAY=#1`). The testbench writes the channel 16.4, band 34 and gain code 34 with manual band and gain, and enable. Once the pfd is enabled, its divider counts an oscillator at exactly 16.4 reference periods from the word that it loads on each of its edges, so the modulator runs and lock is reached. The 10 us after lock are dumped, and the run fails unless the word spans both sides of 16 and lock holds. report_power reads the dump at the typical corner, and the run fails if any pin is left without activity from it.

The figures below come from `signoff sim signoff/soalo.toml flow` (the command of `make flow`) on 2026-12-22 at commit 2895fba, whose RTL registers the modulator's first sum, the gain trim's product and the band search's comparisons ahead of their use (see the last failure note). They are taken on the routed layout with its extracted parasitics. The worst setup path is in the slow corner and the worst hold path in the fast one. Lock came 18.9 us after reset, and 10 us of activity in lock were dumped.

| figure | value | row |
|---|---|---|
| setup_slack_ns | 0.143 | logic_setup_slack, at least 0, met |
| hold_slack_ns | 0.108 | logic_hold_slack, at least 0, met |
| violations | 0 (routing 0, antenna 0, DRC 0) | logic_routed, at most 0, met |
| power_mw | 5.20 | logic_power, at most 50, met |
| area_um2 | 39509, standard cells without fill, taps and diodes | |
| cells | 4418 | |

With the analog supply power of the loop bench in lock at tt, 17.26 mW (clean-clone run at e2cfded), the goal total_power_mw comes to about 22.5 mW against 50 mW. signoff computes it from the two figures of its own run.

The run took 632 CPU-seconds and 399 s of wall time on 2 cores, beside four crossing runs and an oscillator sweep on the other six.

## Electrical violations

flow.violations, the figure of row logic_routed, adds six counts of the routed block. The detailed router's violations come from its report, which must list as many as its log counted last. The antenna check's are the nets of the routing step's last check, and the DRC's the markers of the KLayout report. Slew, capacitance and fanout violations are counted at the slow and at the fast corner, each in the report session of its corner, and the larger count of each limit enters the sum. The limits are those of each corner's Liberty file and of the constraints. The kit's Liberty files give a 1.5 ns transition limit and pin capacitance limits but no fanout limit, and the constraints set none, so the fanout count stays 0 until a limit is set.

The session writes the violator tables of `report_check_types -max_slew -max_capacitance -max_fanout -violators` and then OpenSTA's own count of each limit (`sta::max_slew_violation_count` and its two siblings) into `electrical_<corner>.rpt`. The count lines are always written, so a block without violations gives a report of three zero counts rather than an empty file. The bench fails when a report is missing, when a line is neither a table line nor a count, when a count is missing or given twice, and when a table lists a different number of pins than its count. The bench prints each count as its own figure (routing_violations, antenna_violations, drc_violations, slew_violations, capacitance_violations and fanout_violations) ahead of their sum.

`signoff sim signoff/soalo.toml flow` at commit 2a16fad, on the routed layout with its extracted parasitics, gave no violation of any kind. Both corners reported 0 slew, 0 capacitance and 0 fanout violations.

| figure | value |
|---|---|
| setup_slack_ns | 0.0517 |
| hold_slack_ns | 0.1114 |
| routing, antenna, DRC violations | 0, 0, 0 |
| slew, capacitance, fanout violations | 0, 0, 0 |
| violations | 0 |
| power_mw | 5.1825 |
| area_um2, cells | 38242, 4257 |

The run locked 18.9 us after reset and took 1187 CPU-seconds and 788 s of wall time on cores 6 and 7, which it shared with a model bench run for most of that time.

## Run time

The flow runs on 2 cores (NUM_CORES = 2, so OpenROAD's and the router's threads), and the KLayout DRC deck asks for 4 threads of its own but used 1.2 on average. The times below are those of the same run, with the machine shared by other runs.

| step | wall (s) | CPU (s) |
|---|---|---|
| synthesis | 13 | 13 |
| floorplan and placement | 31 | 46 |
| clock tree and repair | 23 | 49 |
| global routing (pin access 82 s, timing repair 77 s) | 191 | 342 |
| detailed routing, one pass | 147 | 260 |
| fill cells, GDS merge, extraction | 11 | 12 |
| KLayout DRC | 48 | 60 |
| activity simulation and the three report sessions | 31 | 34 |
| whole bench | 495 | 816 |

The table above is of the run before the RTL change, at 8.3 minutes and 13.6 CPU-minutes. With the RTL change the repair after global routing has nothing left to repair, and the run at 2895fba took 6.6 minutes and 10.5 CPU-minutes, still over the aim of 4 minutes and 8 CPU-minutes. Pin access alone takes about 85 s and 170 CPU-seconds on this design of 4,892 cells, against 15 s for the 528 instances of the platform's gcd example on this machine. Each pass of the detailed router takes about a CPU-minute, and the router needs four to six. While the setup slack stays negative, the timing repair after global routing runs until it gives up (77 s). A net that breaks the antenna rule after detailed routing adds a second routing pass with its own pin access. In the run before the antenna margin was raised to 60%, one net did, and the bench took 634 s and 1084 CPU-seconds.

## Failure notes

**Ripple adders.** With the platform's adder map, synthesis built the modulator's three chained accumulators (24, 16 and 8 bits in one cycle) from the kit's full adders. The path from the first residue to the third took 19.8 ns at the slow corner, and the repair left -9.3 ns. Without the map, Yosys and ABC build the adders from gates. The majority cell, which ABC then chose for the carries, takes about 0.7 ns a stage at the slow corner, so it is not used either.

**Period read as picoseconds.** The stock rule takes the first `-period` of the SDC as ABC_CLOCK_PERIOD_IN_PS, so 10 ns became 10 ps. The configuration sets 10000. The platform's ABC script uses no delay target, so this changed no netlist.

**Padding by Liberty cell.** `set_placement_padding -masters [get_lib_cells ...]` stopped detailed placement with DPL-0039, since the command takes master names. The padding names sky130_fd_sc_hd__conb_1 itself.

**Pin access and routing time.** The first full run took 735 s and 1210 CPU-seconds, 1,000 of them in routing. Pin access ran three times, about 90 s and 180 CPU-seconds each: in the global routing step, in the detailed routing step, and again after the antenna repair of that step inserted a diode. The detailed router began with 1,830 shorts and spacing faults, 797 of them on met1, and took six passes of about a CPU-minute each. With less met1 for the global routes (`flow/fastroute.tcl`) it began with 886 to 1,100. The detailed router now reuses the access points that the global routing step stores (`-no_pin_access`).

**Router abort on new diodes.** With `-no_pin_access` on every pass, the pass after the post-routing antenna repair aborted (an assertion in the pin access table), because the two diodes that the repair had inserted had no access points. `flow/detail_route.tcl` keeps the option for the first pass only. The antenna repair after global routing now also takes nets within 60% of the ratio (`flow/antennas.tcl`). With 30%, one net still broke the rule after detailed routing and cost the second pass. With 60%, 18 more diodes and 10 jumpers went in after global routing, and the router needed one pass.

**No corner option for the worst slack.** This OpenSTA has no `-corner` on report_worst_slack and report_power. `flow/report.tcl` runs in a session of its own for each corner, with that corner's Liberty alone, as sign-off does.

**Antenna diodes without activity.** The routed netlist that the flow writes leaves out the antenna diodes, so their pins get no activity from the simulation. The power figure accepts exactly those pins and fails on any other pin left without activity.

**Electrical report unread.** The report session wrote each corner's slew, capacitance and fanout violators, and the bench never read them, so a routed block with electrical violations reported 0. The session now appends OpenSTA's counts, and the bench adds them to flow.violations.

**Stale results.** make follows the sources and the SDC but not the configuration, and a folder kept from an earlier run was rerun from synthesis on a changed SDC while a changed configuration went unnoticed. Every run now starts from an empty folder.

**Setup slack at the slow corner.** In the run before the RTL change, the routed block misses setup by 0.76 ns at the slow corner, on 16 endpoints of three modules. Every one is a single-cycle path of the RTL. The modulator's paths start at registers that change every cycle, so no exception can cover them. The gain trim's and the band search's start at the channel register, which changes only on a write, and a write of the channel restarts the calibration. A multicycle exception from that register would need this shown for every state, and none is set.

| endpoints | worst slack (ns) | worst path |
|---|---|---|
| gain_trim remainder, 5 bits | -0.76 | from the channel register, through channel[28:16] times the gain constant plus the chord, into the remainder in one cycle |
| mash carry3 and residue3, 4 bits; residue2, 1 bit | -0.55 | through the three chained accumulators in one cycle, from the LFSR, the first residue (-0.51), the channel and the dither enable |
| band_search band, 6 bits | -0.43 | from the channel register, through the comparisons with the target and the choice of neighbour, into the band |

The paths are 11 to 12 ns long at ss_100C_1v60 with the 5% derate, against the 10 ns period. These attempts did not close them. They are listed with the worst slack after the clock tree (placement parasitics) or of the synthesised netlist with ideal clocks.

| attempt | worst slack |
|---|---|
| stock synthesis with the kit's full adders | -9.3 ns after global routing |
| without the adder map | -1.40 ns after the tree |
| also without the majority cell | -0.86 ns after the tree, -0.90 ns after synthesis |
| also mapped on the slow Liberty | -0.73 ns after synthesis, -0.81 ns after the tree with the setup uncertainty lowered from 0.2 to 0.1 ns |
| wrapped adders, Sklansky or Kogge-Stone | -3.8 and -4.1 ns after synthesis, and the stage after it needs OPENROAD_HIERARCHICAL |
| SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL | -0.81 ns after the tree, 2.0 times the run time to that point |
| repair_timing again after the tree, phases WNS, WNS TNS or LAST_GASP | -0.60 ns at best |

The failing paths needed a change in the RTL. The gain trim now registers the channel's product with its constant a cycle ahead, the band search registers its comparisons in a state of their own before it chooses, and the modulator registers its first sum a cycle ahead, so that only the second and third adders sit between registers (`doc/notes/mash.md`, First sum registered ahead). The modulator's words are unchanged, and the logic bench gave 12 cases and no failure (development run at 2895fba). The next run met setup by 0.143 ns.

**Word constraint and the modulator's half-cycle path.** With the word's output delays at 3.5 and -0.35 ns, timed against the load edges on d (divider notes, Word hand-off), the flow run at 488e47b met hold by 0.100 ns and missed setup by 0.098 ns. The failing path runs from carry1 on the rising edge through the recombination and the integer add into the word register's bit 4 on the falling edge, in half a reference period. The same RTL with the old delays of 1.5 and -1.3 ns met setup by 0.052 ns on that path, so the path is already short, and the tighter output delay on the same register moved the placement and sizing that it depends on. The recombination is now registered with the carries on the rising edge, which leaves only the integer part's adder in the half period (`doc/notes/mash.md`, Recombination registered with the carries). The flow bench at 4583890 then met setup by 0.173 ns and hold by 0.112 ns, with 0 violations, 5.22 mW, 38806 um2 and 4344 cells, in 721 CPU-seconds and 447 s of wall time.
