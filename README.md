# rutsar

rutsar is an 8-bit, 2.5 MS/s successive-approximation ADC hard macro for IHP SG13G2. It
resolves two bits in each clock: three comparators compare the held input with the quarter,
mid and three-quarter points of the interval still open, and a charge-recycling reference
DAC then moves those three points to the quarter points of the chosen quarter. Four steps
give eight bits, and a conversion takes eight clocks of 20 MHz. The macro digitises laser
bias and photodiode power in the monitor channel of an optical-link transceiver, and each
comparator has a 6-bit offset trim that is set in production.

```
 VIN --1k--> sample_switch --vin_hold--------------+-----------+-----------+
                                                    |           |           |
 VREF1, VREF2 --> dac_core (6 x C, cth3, switches)  cmp_th1     cmp_mid     cmp_th2 <-- TRIM_* words
                  vth1 vth2 vtop1 vbot1 vtop2 vbot2    |           |           |
                   |    |    |         \    /          +-----+-----+-----------+
                buf_th1 buf_th2 buf_mid  buf_end             | decisions
                   outputs copy onto the DAC nodes     ctrl (SystemVerilog, VDDD)
 IBIAS --> bias --> buffers, comparator tails                | 40 switch controls
                                                       sg13g2_buf_2 --> dac_driver --> switch gates
```

## Pins

rutsar.spice carries these pins in this order.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| VIN | in | analog | input, 0.2 to 1.0 V, from a 1 kohm source |
| VREF1, VREF2 | in | analog | 1.0 V and 0.2 V references, each with 100 nF to VSSA on the board |
| IBIAS | in | analog | 10 uA bias current into the macro |
| CLK | in | VDDD | 20 MHz conversion clock (40 MHz in the 5 MS/s mode) |
| RST_N | in | VDDD | asynchronous reset, low active; hold it low for at least 5 us after VDDA, VDDD, VREF1, VREF2 and IBIAS reach their levels, since conversions started sooner give wrong codes (row startup_wait) |
| TRIM | in | VDDD | trim mode |
| TRIM_TH1_5 to TRIM_TH1_0, TRIM_MID_5 to TRIM_MID_0, TRIM_TH2_5 to TRIM_TH2_0 | in | VDDD | comparator trim words, offset binary with code 32 as zero trim |
| CODE_7 to CODE_0 | out | VDDD | result, valid while DONE is high; in trim mode CODE_2 to CODE_0 carry the raw decisions of cmp_th2, cmp_mid and cmp_th1 |
| DONE | out | VDDD | high for one clock per conversion, and for each decision in trim mode |
| VDDA, VSSA | supply | analog | 3.3 V (3.0 to 3.6 V) and its ground |
| VDDD, VSSD | supply | digital | 1.2 V (1.08 to 1.32 V) and its ground, common with VSSA in the substrate |

## Results

"Sign-off run" is `signoff run signoff/rutsar.toml` from `.ci/run` in a clean clone of commit
dc53fdb on 2026-12-26. Its whole-circuit decks hold the dac_core extracted from its layout, and
the other blocks are schematic netlists. The rows dc_codes and model_agreement come from the
same in a clean clone of ea0bb50 (2026-12-26), where adc_dc runs at trtol 3 at 20 MHz (CPU
time, below); that run gave every other figure of this table again, the sndr figures within
0.02 dB. The row reference_settling comes from the same in a clean clone of 8bc7171
(2026-12-26), where dac_settle converts its stretched code paths in a run of its own and
dac_thresholds the same paths at 20 MHz; that run gave every other figure of this table as the
run of ea0bb50 did.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| conversion_tt (adc_sine) | at most 1 LSB | 0.78 LSB, met | tt | sign-off run, transistors, extracted dac_core |
| power (adc_sine) | at most 2.7 mW | 3.08 mW, not met | tt | sign-off run |
| dc_codes (adc_dc) | at most 1 LSB | at most 1 LSB in 29 runs, 2 LSB at tt dc_group 6 (160 for 162) and at ff_cold dc_groups 5 and 6, not met; at tt it also fails on inputs across full scale other than these sixteen | 8 groups at 4 corners | sign-off run |
| model_agreement (adc_dc with model.agreement) | at most 1 LSB | worst 2 / 2 / 1 / 4 LSB at tt / ss_hot / ss_cold / ff_cold, not met | 8 groups at 4 corners | sign-off run |
| rate_5msps (stretch) | at most 1 LSB | 1 to 18 LSB, dc_group 5 stopped on a timestep, not met | tt, 8 groups at 40 MHz | sign-off run |
| sndr (adc_sndr, model) | at least 43 dB in each of 20 samples | worst 39.10 / 42.55 / 41.73 / 35.91 dB, 59 of 79 samples below (tt sample 8 gave no value), not met | tt / ss_hot / ss_cold / ff_cold | sign-off run, model with parameters from schematic blocks and the extracted dac_core |
| sndr_stretch | at least 46 dB | not measured, tt sample 8 gave no value; none of the other 79 samples reaches 46 dB (45.73 dB at best, ss_hot) | all four | sign-off run |
| comparator_offset (comparator_trim) | at most 1.5 mV | 0.525 mV worst of 20 samples, met | tt, residual from -40 to 105 C | sign-off run, schematic |
| comparator_offset_untrimmed | reported | sigma 1.96 / 1.14 / 1.64 mV (comparators 1 / 2 / 3, 20 samples) | tt | sign-off run |
| buffer_offset | sigma at most 0.7 mV | 0.493 mV at 0.2, 0.6 and 1.0 V, met | tt, 20 samples | sign-off run, schematic |
| buffer_phase_margin (buffer_ac) | at least 55 deg | 70.5 / 74.0 / 72.8 / 65.9 deg, met | tt / ss_hot / ss_cold / ff_cold | sign-off run |
| reference_settling (dac_settle) | at most 0.5 mV at 20 ns | 5.06 / 12.94 / 6.71 / 5.15 mV, not met | tt / ss_hot / ss_cold / ff_cold | sign-off run of 8bc7171, extracted dac_core, final value from stretched holds of the same conversion |
| logic_bench, logic_reset (ctrl_bench) | 0 | 0 failures, 0 unknown bits, met | no corner | sign-off run |
| logic_slack_slow, logic_slack_fast, logic_routed (ctrl_flow) | at least 0 ns, 0 violations | 0.373 ns, 0.128 ns, 0 violations, met | slow and fast Liberty | sign-off run |
| threshold_accuracy (own row, dac_thresholds) | at most 0.5 LSB | 1.92 / 1.76 / 1.66 / 2.27 LSB, not met | tt / ss_hot / ss_cold / ff_cold | sign-off run |
| startup_wait (own row, comparator_startup) | at most 5 us | 3.41 / 3.91 / 2.71 / 3.06 us, met | tt / ss_hot / ss_cold / ff_cold | signoff sim at each corner, 2026-12-26, schematic |
| trim_mode_decisions (own row) | at least 1 | 1, met | tt | sign-off run, transistors |
| cosim_bit_order (own row) | 0 errors | 0, met | tt | sign-off run |
| model_trim_offset (own row, model_trim) | at most 1.5 mV | 0.17 / 0.20 / 0.17 / 0.15 mV, met | tt / ss_hot / ss_cold / ff_cold | sign-off run, model |
| comparator_noise (own row) | at most 0.5 mV rms | 0.23 / 0.28 / 0.20 / 0.19 mV, an estimate from .noise, met | tt / ss_hot / ss_cold / ff_cold | sign-off run |
| sample_pedestal (own row) | within 1.5 mV | +0.37 / +0.73 / +0.49 / +0.73 mV worst, met with 30 fF in place of the comparators and dac_core; with them on vin_hold it fails 1.5 mV at tt, ss_cold and ff_cold | tt / ss_hot / ss_cold / ff_cold | sign-off run, schematic |
| switch_guard (own row, dac_driver) | at least 1 ns | 2.46 / 3.73 / 2.23 / 1.63 ns, met | tt / ss_hot / ss_cold / ff_cold | sign-off run |
| buffer_idle_phase_margin (own row) | at least 45 deg | 57.1 / 58.4 / 63.6 / 53.3 deg, met with two open switches and an ideal input; in the top level it fails 45 deg at ff_cold | tt / ss_hot / ss_cold / ff_cold | sign-off run |
| buffer_offset_th1, _th2, _mid, _end (own rows, buffer_offset_top) | sigma at most 0.7 mV | buf_th1 0.66 / 0.69 / 0.62 / 0.63, buf_th2 0.56 / 0.59 / 0.53 / 0.54, buf_mid 0.63 / 0.64 / 0.60 / 0.61, buf_end 0.54 / 0.57 / 0.51 / 0.52 mV, met | tt / ss_hot / ss_cold / ff_cold, 20 samples | sign-off run, schematic |
| switch_skew (own row, ctrl_flow) | at most 0.5 ns | 0.27 ns, met | slow and fast Liberty | sign-off run |
| quarter_points (signoff/dac_core.toml, dac_share) | at most 1.18 mV | 0.58 to 0.83 mV, met | four corners | sign-off run of dac_core.toml, dac_core extracted alone |
| copy end, source shift and join (dac_thresholds, copy end also dac_settle) | 0.1 / 0.1 / 0.4 mV (budget) | copy end 1.43 / 1.99 / 1.24 / 2.18 mV, worst source shift 4.61 / 3.48 / 3.24 / 3.62 mV, join 4.61 / 3.00 / 3.24 / 3.57 mV | tt / ss_hot / ss_cold / ff_cold | sign-off run |
| quarter points after the step-1 share (dac_thresholds) | | 4.76 / 4.14 / 3.46 / 4.36 mV first conversion, 4.06 / 4.01 / 3.36 / 4.25 mV in steady state | tt / ss_hot / ss_cold / ff_cold | sign-off run |
| smallest break-to-make gap (dac_thresholds) | at least 1 ns (plan) | 2.31 / 3.46 / 1.98 / 1.56 ns | tt / ss_hot / ss_cold / ff_cold | sign-off run |

The five planted faults of the two configurations, each a patch in tests/cases/ applied to a copy
(dac_core_unmatched_wire on quarter_points, dac_driver_short_delay on switch_guard,
comparator_msb_slice_swapped on model_trim_offset, ctrl_swap_stuck on logic_bench and
gated_cmp_clk on switch_skew), were each caught by their rows in the sign-off run.

Block figures from the cells' own benches (signoff sim, schematic, nominal devices):

| Block | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| dac_driver | break-to-make guard (ns) | 2.46 | 3.73 | 2.23 | 1.63 |
| sample_switch | track time constant (ns), with 30 fF in place of the comparators and dac_core; longer at every corner with them on vin_hold | 1.67 | 1.93 | 1.82 | 1.47 |
| comparator | input noise, estimate from .noise at the latch nodes (mV rms) | 0.23 | 0.28 | 0.19 | 0.19 |
| comparator | decision at 0.5 LSB after a hard decision of the other sign (ns), comparator_speed | 10.4 | 12.6 | 11.2 | 8.7 |
| comparator | vin_hold shift, two references stepped 200 mV across it (mV) | -0.04 | -0.12 | 0.01 | 0.00 |
| buffer | supply idle / on (uA) | 121 / 466 | 119 / 458 | 119 / 433 | 124 / 461 |
| buffer | start-up after a 200 ns supply ramp (us) | 0.56 | 0.63 | 0.57 | 0.53 |

The comparator rows come from comparator_noise and comparator_speed (signoff sim, 2026-12-24).
After the comparator's trim reference moved onto a replica of its pair, comparator_noise gave
the same figures and comparator_speed 10.42 ns at tt (signoff sim, build/runs/cnoise_b and
cspeed_tt_b, 2026-12-25; doc/failures/comparator-trim-temperature.md). The buffer rows come from
buffer_step (signoff sim of crossings/rutsar-crossings.toml at tt, build/runs/bst_fin_tt, and the
same deck by hand with the header that signoff writes for each other corner, build/explore/fin,
2026-12-26).

With the extracted dac_core the whole circuit keeps every code of adc_sine within 0.78 LSB at tt.
With trim words 16 / 48 / 16 at code 100 and 48 / 16 / 48 at code 160, RST_N released 5 us
after a 100 ns ramp gave 99 and 159 from the first conversion on, as in steady state (adc_dc
with those words and inputs, extracted dac_core, tt, by hand, 2026-12-26).
The threshold nodes are still 1.7 to 2.3 LSB off at compare time over dac_thresholds' code paths.
buf_end's join moves a holder 3.0 to 4.6 mV at step 2, and the model puts most of the lost SNDR on
it (doc/model.md). A narrower pair for buf_end and a cascode on
every buffer's pair were tried and not adopted (doc/failures/buffer-end-narrow-pair.md,
doc/failures/buffer-end-join.md).

## Power

Average power of each block over the eight conversions of adc_sine at tt, from one transient with
a 0 V meter in every supply pin of the top level (`make power-table`, tools/power_table.py, on the
adc_sine run of 2026-12-24, run folder build/power/blocks, 2026-12-25). The meters add up to the
bench's own figure, 3.00 mW, against the specification's 2.7 mW. The table was made before the
comparator's replica trim reference, the extracted dac_core and the present buffer. The sign-off
run gives 3.08 mW in all, and the table has not been made again.

| Block | Supply | Power (uW) | Plan (uW) |
|---|---|---|---|
| buf_th1, buf_th2, buf_mid, buf_end | VDDA | 630, 665, 590, 606 (2491 together) | 1150 |
| cmp_th1, cmp_mid, cmp_th2 | VDDA | 122 each (367 together) | 300 |
| sequencer: level shifters and switch drivers | VDDA | 104 | 150 |
| sequencer: result buffers (controller in cosimulation, not counted) | VDDD | 5 | 50 |
| bias (the 10 uA IBIAS taken at VDDA) | IBIAS | 33 | 200 |
| dac_core, net of VREF1 and VREF2 | VREF1, VREF2 | 5 | |
| sample_switch | VDDA | 0 | |
| total | | 3004 | 1850 |

The buffers take 83% of the total. Each idles at about 121 uA and draws 466 uA when on, so their
idle current is what the power row turns on.

## Error budget

Errors are budgeted at the step-4 thresholds, where an LSB is 3.125 mV. A DC input in mid-code
keeps its code within one LSB while the sum stays under 1.5 LSB (4.7 mV); a sine sample keeps
conversion_tt while it stays under 1 LSB. The targets are those of the plan, with the sampling
pedestal added. Figures are from the sign-off run (dc53fdb, extracted dac_core) unless another
run is named.

| Error source | Target | Measured (tt / ss_hot / ss_cold / ff_cold) |
|---|---|---|
| capacitor ratio with node loads, quarter points after the step-1 share | 0.25 LSB (0.8 mV) | 4.76 / 4.14 / 3.46 / 4.36 mV in the whole circuit (first conversion); 0.58 to 0.83 mV on dac_core alone (dac_share) |
| switch charge left on a node at each copy end | 0.1 mV | 1.43 / 1.99 / 1.24 / 2.18 mV |
| comparator kickback on vin_hold, other comparators driven hard | 0.3 mV | -0.04 / -0.12 / 0.01 / 0.00 mV (comparator_kick, signoff sim) |
| buf_end joining its holder | 0.4 mV | 4.61 / 3.00 / 3.24 / 3.57 mV |
| settling of each copy 20 ns after its recycle edge | 0.25 mV (row 0.5) | 5.06 / 12.94 / 6.71 / 5.15 mV |
| buffer offset, sigma | 0.5 mV (row 0.7) | 0.493 mV (tt, samples 1 to 20); 0.545 / 0.567 / 0.522 / 0.527 mV over samples 1 to 100, by hand (doc/failures/buffer-offset-sigma.md) |
| comparator offset after trim | 0.75 mV (row 1.5) | 0.525 mV worst of 20 samples (tt, -40 to 105 C) |
| comparator noise, rms | 0.5 mV with kT/C | 0.23 / 0.28 / 0.19 / 0.19 mV, an estimate from .noise |
| kT/C of the 1 pF hold, rms | | 0.064 mV at 27 C |
| sampling pedestal on vin_hold, 0.2 to 1.0 V | 0.5 LSB (1.5 mV, row sample_pedestal) | -0.31 to +0.37 / +0.18 to +0.73 / -0.19 to +0.49 / -0.71 to +0.73 mV (sample_switch, signoff sim, build/runs/ped_5, 2026-12-25) with 30 fF in place of the comparators and dac_core; with them on vin_hold it fails 1.5 mV at tt, ss_cold and ff_cold |

The switch's gate now falls through a resistor in its own driver, so most of the channel
charge leaves through the source side and the pedestal no longer follows the overdrive. With
30 fF on vin_hold in place of the three comparators and dac_core, as sample_switch loads it, it
stays within 0.73 mV at every corner and 0.90 mV at every crossing
(doc/failures/sample-pedestal-ff-cold.md). With the top level's own load on vin_hold it fails
1.5 mV at tt, ss_cold and ff_cold, and the track time constant is longer at every corner; no
bench of the project carries that load yet. The held input also moves when the DAC nodes swing
through the wiring between them (doc/failures/hold-node-coupling.md), which this table does not
yet carry. The copy chain's entries (copy end, join, settling)
are each several times their targets and set the threshold errors of 1.7 to 2.3 LSB.

## Using it

Two commands set everything up on a fresh machine and run it:

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the cosimulated controller, then runs the main bench (`adc_sine`, eight conversions of a full-scale sine from power-up) at the typical corner |
| `make test` | builds everything, runs the unit tests, then `signoff run` on each configuration in signoff/, with one run more at a time than the machine has cores, and prints signoff/pending |

`bash .ci/run` installs what the tests need and calls `make test`; CI runs exactly that.

`make layout` draws dac_core into build/layout/dac_core.gds, and signoff/dac_core.toml judges it
(DRC, LVS, extraction and the step-1 share on the extracted core). tools/layout_rules.py, the
project's own measure of LU.b and of the spaces beside wide lines, runs on that layout from
`make test`, through tests/test_layout_rules.py, and from `make layout-rules`.

The project needs `signoff`, the sign-off tool installed on this machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check which failed is
listed in signoff/pending with its reason; nothing listed there is met.

It also uses ngspice 45 with the IHP SG13G2 models under PDK_ROOT, xschem (netlists from the
schematics), Verilator through ngspice's vlnggen (the controller in d_cosim), Icarus Verilog
(the controller's conversion check) and pytest.

## Benches

Each bench is a plain ngspice deck in benches/, except comparator_trim, which is the production
trim procedure of trim/ driving ngspice. signoff/rutsar.toml and signoff/dac_core.toml run the
benches of CI; crossings/rutsar-crossings.toml holds the crossing corners and the benches that
run only by hand (`signoff sim crossings/rutsar-crossings.toml BENCH --corner tt`).

| Bench | What it runs | Figures it prints | Rows, where it runs |
|---|---|---|---|
| adc_dc | whole circuit from zero supplies and a reset, two DC inputs of the sixteen (dc_group 1 to 8) | code_a, code_b, code_error_lsb | dc_codes, rate_5msps (fclk_mhz 40); CI, crossings |
| adc_sine | whole circuit, eight conversions of a full-scale sine from power-up | code_error_lsb, power_mw | conversion_tt, power; CI, `make sim`, `make power-table` |
| trim_mode | whole circuit in trim mode, trim words two codes either side of the nominal flip point | trim_span | trim_mode_decisions; CI |
| cosim_probe | the controller in d_cosim through sg13g2_buf_2 and a dac_driver, bit order and echo | count_errors, echo_errors, driver_errors | cosim_bit_order; CI |
| dac_settle | whole circuit on four code paths that recycle every code at steps 1 to 3, each hold half after a recycle stretched to 100 ns for its final value | error_mv, copy_end_mv | reference_settling; CI |
| dac_thresholds | the same four code paths at 20 MHz | threshold_error_lsb, copy_end_mv, source_shift_mv, join_mv, quarter_first_mv, quarter_steady_mv, gap_min_ns | threshold_accuracy; CI |
| dac_share | the step-1 share on dac_core alone, buffer and comparator inputs as loads | upper_error_mv, lower_error_mv, mid_error_mv, mid_split_mv, quarter_error_mv | quarter_points (dac_core.toml); CI, crossings |
| comparator_trim | trim procedure on three comparators, 20 mismatch samples, then the residual from -40 to 105 C at 0.2, 0.6 and 1.0 V | noise_sigma_mv, trim_word_N, offset_untrimmed_mv, offset_trimmed_mv, largest_trim_steps, largest_trim_residual_mv | comparator_offset, comparator_offset_untrimmed; CI |
| comparator_noise | .noise of one comparator at its latch nodes, integrated over the decision time (an estimate) | t_int_ns, top_mhz, gain, density_nv, noise_mv | comparator_noise; CI |
| comparator_speed | three comparators, decisions at 0.5 LSB after a hard decision of the other sign | decision_ns | crossings |
| comparator_startup | four comparators with trim words 0 and 63 on two bias blocks, flip points bisected at full supplies, then decisions 0.2 mV either side of them after a 100 ns ramp from zero | wait_us, vtn_excess_mv, vtn_peak_v, vtn_settled_v, flip_word0_mv, flip_word63_mv | startup_wait; CI |
| comparator_kick | one comparator 0.5 LSB from its threshold on 1 pF sources, the other two driven hard both ways | kick_mv, kick_during_mv, redrive_shift_mv, marginal_errors, driven_correct, supply_ua | by hand |
| buffer_offset | one buffer, 20 mismatch samples at 0.2, 0.6 and 1.0 V | offset_mv, load_error_mv | buffer_offset; CI |
| buffer_offset_top | buf_th1, buf_th2, buf_mid and buf_end as rutsar.spice places them, on the bias block, 20 mismatch samples at 0.6 V | offset_th1_mv, offset_th2_mv, offset_mid_mv, offset_end_mv | buffer_offset_th1 to buffer_offset_end; CI |
| buffer_ac | the closed buffer by Tian's double injection at inn, on and idle, with the DAC and comparator loads | phase_margin_deg, crossover_mhz, phase_135_mhz, idle_phase_margin_deg, idle_crossover_mhz, input_cap_on_ff, input_cap_idle_ff | buffer_phase_margin, buffer_idle_phase_margin; CI, crossings |
| buffer_step | buffer start-up from a supply ramp, wake-up steps up and down, idle tracking | startup_us, settle_error_mv and its parts, idle_track_mv, input_kick_mv, source_kick_mv, supply_idle_ua, supply_on_ua | by hand |
| sample_switch | the sampling switch with its hold capacitor from a 1 kohm source, tracking and pedestal at 0.2, 0.6 and 1.0 V | track_tau_ns, track_error_mv, pedestal_mv, pedestal_low_mv, droop_uv_per_us | sample_pedestal; CI, crossings |
| dac_driver | one level shifter and driver pair into a switch gate | guard_ns, energy_pj, static_na, switch_vtn_v, switch_vtp_v | switch_guard; CI, crossings |
| bias_check | the bias block's branch currents | worst_error_pct, bias_power_mw | crossings |
| adc_sndr | command (`python3 -m model.sndr`): block simulations of the comparators, buffers, dac_core, sample_switch and bias at the run's corner and sample, the production trim on the real-number model, then 1024 samples of a 509-cycle sine at -0.5 dBFS | sndr_db, enob, trim words, untrimmed and trimmed offsets, every model parameter | sndr, sndr_stretch; CI |
| model_trim | command (`python3 -m model.trim_check`): comparator tables from block simulations, the production trim on the model, residual at the corner | trimmed_offset_mv, trim words | model_trim_offset; CI |
| comparator_balance | command: DC balance of the comparator against noise-free transient bisection (doc/model.md) | offsets and trim steps by both methods | by hand (crossings configuration) |
| ctrl_bench | command (`python3 benches/ctrl_bench.py`): the controller around the ideal charge model in Verilator at 20 and 40 MHz, every code, swap flag, trim entry and exit, and the Icarus reset test | failures, unknown_outputs | logic_bench, logic_reset; CI |
| ctrl_flow | command (`python3 flow/ctrl_flow.py`): rtl/ctrl.sv through the kit's OpenROAD flow to routing, then each corner alone with a 5% derate (doc/ctrl_flow.md) | route_violations, slack_slow_ns, slack_fast_ns, switch_skew_ns | logic_routed, logic_slack_slow, logic_slack_fast, switch_skew; CI |

adc_dc runs `python3 -m model.agreement` after each 20 MHz run, which converts the same two inputs
on the model with parameters from that run's own block simulations and prints agreement_lsb
(row model_agreement).

## Layout of the repository

| Path | Content |
|---|---|
| xschem/ | the analog leaf cells as xschem schematics |
| cells/ | their SPICE netlists, generated by `make netlists` |
| rutsar.spice | the macro's top level, with the pins of the pin table |
| sequencer.spice | the cosimulated controller, its result buffers and one drive for each switch control |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-number model of the macro under Verilator with its benches (doc/model.md), and the ideal charge model that the controller's benches use |
| flow/ | the controller's OpenROAD flow and its timing scripts (doc/ctrl_flow.md) |
| benches/ | ngspice testbenches |
| trim/ | the production trim procedure and its ngspice device |
| tools/ | scripts that type out the regular schematics (dac_core, comparator), the power table by block (power_table.py) and the measure of the layout's own rules (layout_rules.py) |
| layout/ | the Magic script that draws dac_core (doc/dac_core_layout.md) |
| crossings/ | the configuration of the crossing runs, outside CI (`make crossings`, results in doc/crossings.md) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review table, notes on the model, the flow, the layout and the crossings, and notes on design failures |

## CPU time

Wall time of each run in the sign-off run of a clean clone of 8bc7171 (`.ci/run`, 2026-12-26)
on this machine, eight cores with nine runs at a time (`make test` gives signoff one run more
than the machine has cores). Eight ngspice runs at once each take about 1.65 times as long as
one alone (six copies of a trim device deck beside two other runs, 48 s against 29 s), so the
eight cores give about five cores' work, and the same deck can take a third longer from one
hour to the next.

| Bench | Runs | Minutes a run | Limit (`minutes`, doubled by `patience = 2`) |
|---|---|---|---|
| adc_dc | 40 (8 groups at 4 corners, 8 more at 40 MHz) | 1.3 (a timestep stop) to 10.0 | 20 |
| adc_dc's post, the model's agreement | 32 (20 MHz runs) | 0 to 1.7, the first of each corner running the block simulations three at a time and the others waiting for it | with its run |
| adc_sine | 1 | 26.8 | 30 |
| adc_sndr | 80 (20 samples at 4 corners) | 1.0 to 2.6 | 4 |
| trim_mode | 1 | 14.8 | 15 |
| dac_settle | 4 | 25.3 to 29.3 | 30 |
| dac_thresholds | 4 | 24.4 to 29.2 | 30 |
| comparator_trim | 20 (tt samples) | 6.7 to 7.9 | 8 |
| model_trim | 4 | 0.6 to 1.1 | 4 |
| ctrl_flow | 1 | 3.2 | 10 |
| ctrl_bench | 1 | 0.5 | 3 |
| comparator_noise | 4 | under 0.1 | 2 |
| buffer_offset | 60 (20 samples at 3 inputs) | under 0.1 | 2 |
| buffer_offset_top | 80 (20 samples at 4 corners) | 0.1 | 3 |
| buffer_ac, dac_driver, sample_switch | 4 each | 0.4 to 1.1 | 3 |
| cosim_probe | 1 | 1.1 | 3 |
| comparator_startup | 4 | 4.1 to 6.1, one after another from 55 minutes (run of 569ae03) | 20 |

The runs add up to about 890 CPU minutes, and the whole of `.ci/run` took 105 minutes (6328 s),
of which the rows took 101 and the planted faults 3. signoff starts the runs in the order of the
rows, so the reference DAC benches start last, at 70 minutes, and set the end. That is over the
45 minutes asked of CI (the specification aims at 30) and is listed in signoff/pending.
comparator_startup came later: in `.ci/run` in a clean clone of 569ae03 (2026-12-27) its four
runs took 4.1 to 6.1 minutes each beside the reference DAC benches, which started at 52
minutes in that run, and the whole took 87 minutes (5237 s).

What cut the time (doc/failures/ci-time.md):

- dac_settle's 20 MHz conversions and its stretched conversions are two runs, dac_thresholds and
  dac_settle, that run side by side at the end, each from power-up.
- adc_dc's post runs the model's block simulations once a corner, three decks at a time, and the
  other dc_groups of the corner read its parameter file.
- The model's comparator balance sweeps the three references together, in 1 mV steps.
- ngspice cuts trtol from 7 to 1 for the whole circuit when a deck holds the d_cosim controller
  and its bridges. adc_dc at 20 MHz and adc_sine run at trtol 3 (`set xtrtol=3`): at tt,
  dc_group 6, every dac node stayed within 0.29 mV of trtol 1 at each compare with the same
  codes, in a fifth less time (hand runs, 2026-12-26). The 40 MHz runs keep trtol 1, where trtol
  3 moved a node by 1.0 mV and a code by one.
- adc_dc's transient ends 5 ns after the second code is read, 17.5 clocks after the reset.

dac_settle and dac_thresholds keep trtol 1 and reltol 1e-4: at tt, error_mv was 5.09 / 5.23 /
5.37 / 5.76 mV at trtol 1 / 2 / 3 / 7 (hand runs, 2026-12-26), and with reltol 1e-3 join_mv
moved from 4.15 to 5.08 mV (signoff sim, build/runs/ds_base and ds_r3, 2026-12-25), too much
against rows of 0.5 mV. The model is built once by `make all` in place of once a run.
