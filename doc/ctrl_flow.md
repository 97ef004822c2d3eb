# Controller flow

The controller (rtl/ctrl.sv with rtl/ctrl_pkg.sv) is taken through the kit's stock
OpenROAD-flow-scripts flow for ihp-sg13g2 on sg13g2_stdcell, up to detailed routing and fill,
and is then timed one corner at a time. `python3 flow/ctrl_flow.py` runs both, and signoff
runs it as the bench ctrl_flow. The flow works in $SIGNOFF_DIR/flow, or in build/flow when the
script is run by hand, and never inside $FLOW_HOME. Nothing that the flow writes is committed.

The controller synthesises to 423 cells, 106 of them flip-flops. Every switch control sw[i]
is the exclusive-or of a rising-edge and a falling-edge flop, so only one flop moves at each
edge. The kit has no falling-edge flop, and each falling-edge flop gets its own clock inverter.

## Flow settings

flow/ctrl/config.mk sets these, and the platform's defaults hold for the rest.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the flow's own SystemVerilog reader, read_slang built into Yosys |
| CORNERS | slow fast | repair sees both Liberty corners in one session |
| HOLD_SLACK_MARGIN | 0.15 ns | 0.3 ns with 0.2 ns of hold uncertainty ran hold repair into its buffer limit at CTS |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | gives a core of about 170 um, wide enough for the platform's power ring |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | tracks on the cells' own grid |
| FASTROUTE_TCL | layer adjustment 0.3 | global routing leaves 30% of each layer to the detailed router |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| IO_CONSTRAINTS | sw[*] on the top edge, the rest on the bottom edge | the switch controls face the drivers |
| OR_SEED | 1 | fixed seed |

The script sets TMPDIR to /tmp, because Yosys's abc hangs on a long TMPDIR, and NUM_CORES to
2 unless it is set already.

## Corners

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C |

The supplies are the ends of the VDDD range. The slow Liberty is characterised at 125 C, 20 C
above the macro's range. Parasitics are extracted from the routed design with the platform's
rcx_patterns.rules, which hold one RC corner, so both corners use the same parasitics.

## Constraints

flow/ctrl/constraint.sdc gives each value with its reason. The clock is 20 MHz (50 ns) with
both edges used, so most paths have half a period.

| Constraint | Value | Reason |
|---|---|---|
| clock uncertainty | 0.2 ns setup, 0.05 ns hold | |
| decisions dec_th1, dec_mid, dec_th2 | 20 ns late, 2 ns early, after the falling edge | the comparators fire on cmp_clk (sw[39]), which passes a kit buffer and a dac_driver whose slow make puts the comparator clock at mid-swing about 6 ns after the edge at ss_hot. A decision at 0.5 LSB takes 12.6 ns more (comparator_speed). |
| every output | within 2 ns of the edge that launched it | the whole-circuit decks run the controller with no delay of its own, so its clock-to-output delay is taken from the 20 ns in which a copy must settle |
| output load | 20 fF | a kit buffer and its wire |
| rst_n, trim | false path | rst_n is released through the rst_sync pair and every other flop holds its reset value until rst_ok rises. trim is registered once on each edge before any use. |

The 6 ns to the comparator clock comes from dac_driver's bench at ss_hot (make_ns 4.9 ns to
the switch threshold and make_full_ns 7.4 ns to 2.8 V, `signoff sim signoff/rutsar.toml
dac_driver --corner ss_hot,ss_cold,ff_cold,tt`, run folder build/flow_driver, 2026-12-25).

## Timing

After routing, flow/ctrl/sta.tcl loads the routed database into OpenROAD with one corner's
Liberty, reads the SDC, propagates the clock, extracts the parasitics and sets a derate of
0.95 early and 1.05 late. It prints the worst setup and hold slack. It runs once for each
corner, and again at 40 MHz (25 ns) for the 5 MS/s mode.

The switch skew is measured by flow/ctrl/skew.tcl. For each edge of the clock it takes the
latest late arrival and the earliest early arrival at sw[*] over the paths launched by that
edge. Their difference is the skew, so the derate widens it on both sides. The switches of
one phase open and those of the next close on the same edge, and dac_driver keeps at least
1.53 ns between a break and a make at every corner and crossing (switch_guard and
doc/crossings.md). A skew under 0.5 ns therefore keeps the 1 ns guard of the switch timing at
the switches, and the project's row switch_skew holds it there.

## Results

From `signoff sim signoff/rutsar.toml ctrl_flow --corner tt --out build/runs/ctrl_flow`
(2026-12-25). The flow and the four timing runs took 1.6 minutes on two cores.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack, 20 MHz (ns) | 0.584 | 1.285 |
| worst hold slack (ns) | 0.373 | 0.128 |
| switch skew, rising edge (ns) | 0.270 | 0.110 |
| switch skew, falling edge (ns) | 0.269 | 0.110 |
| worst setup slack, 40 MHz (ns) | -8.685 | -8.095 |

| Row | Figure | Limit |
|---|---|---|
| logic_routed (route_violations) | 0 | at most 0 |
| logic_slack_slow (slack_slow_ns) | 0.373 ns | at least 0 |
| logic_slack_fast (slack_fast_ns) | 0.128 ns | at least 0 |
| switch_skew (switch_skew_ns) | 0.270 ns | at most 0.5 ns |

Detailed routing ended with no violation after four passes, and its antenna check found none.
The worst setup path at 20 MHz is an output, sw[38], which arrives 1.22 ns after its edge at the
slow corner. The worst hold path is a code flop's own enable loop at the fast corner. The
largest skew lies between sw[13] and sw[39] (cmp_clk) at the rising edge, both at the slow
corner.

At 40 MHz every failing path starts at a decision input. A half is then 12.5 ns, less than the
20 ns that a decision at 0.5 LSB takes at ss_hot, and less than the 15 ns or so that the driver
and comparator_speed's 10.4 ns give at tt. Every path launched by a register meets 40 MHz, with
0.58 ns at the slow corner. This agrees with the rate_5msps row, which the whole circuit
misses at 40 MHz.

## Planted fault

The fault gated_cmp_clk (tests/cases/ctrl_gated_cmp_clk.patch) gates cmp_clk from CLK instead
of taking it from its own flop pair. Zero-delay simulation cannot tell the two apart: a
comparison by hand in Icarus, sampling the switch controls in the middle of 8000 halves with
random decisions, trim changes and resets, found no difference. In the routed design the
comparator clock then rises about 0.85 ns at the slow corner ahead of the latest switch control
of the same edge. In a copy of the project with the patch applied, `python3 flow/ctrl_flow.py`
printed switch_skew_ns = 0.989 (row switch_skew, at most 0.5 ns) and left the slack rows met.
signoff's own fault run was not made, because it first runs every row of the configuration.

## Not covered

The flow stops after routing and fill. The controller's GDS, KLayout DRC and LVS, and a
gate-level simulation of the routed netlist were not run. The rst_n release and the trim pin
are not timed (see the constraints).
