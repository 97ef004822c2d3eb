# rutsar datasheet

rutsar is an 8-bit, 2.5 MS/s successive-approximation ADC hard macro for IHP SG13G2. It
resolves two bits in each clock. Three comparators compare the held input with the quarter, mid
and three-quarter points of the interval still open, and a charge-recycling reference DAC then
moves those three points to the quarter points of the chosen quarter. Four such steps give eight
bits, so a conversion takes eight clocks of 20 MHz. The macro digitises laser bias and
photodiode power in the monitor channel of an optical-link transceiver. Each comparator has a
6-bit offset trim word that is set once in production.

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

## Operation

The DAC holds seven capacitors in three groups. The mid pair (vtop1, vbot1) is shorted to make
the midpoint, the holder pair (vtop2, vbot2) keeps the interval's upper and lower ends, and the
threshold pair (vth1, vth2) is bridged by the half unit cth3 so that the two nodes settle at the
quarter points. After each decision two of the four unity-gain buffers copy the chosen quarter's
ends onto the nodes that the next step needs, and the other two stay idle with their loops
closed at a trickle current. Which of vth1 and vth2 is the upper node changes from step to step,
and the controller keeps that as its swap flag.

In step 1 the ends are the VREF1 and VREF2 pins. buf_end selects vtop2 or vbot2 and rests on
buf_mid's output between uses.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | in | analog | input, 0.2 to 1.0 V, from a 1 kohm source |
| VREF1, VREF2 | in | analog | 1.0 V and 0.2 V references, each with 100 nF to VSSA on the board |
| IBIAS | in | analog | 10 uA bias current into the macro |
| CLK | in | VDDD | 20 MHz conversion clock (40 MHz in the 5 MS/s mode) |
| RST_N | in | VDDD | asynchronous reset, active low; hold it low for at least 5 us after VDDA, VDDD, VREF1, VREF2 and IBIAS reach their levels |
| TRIM | in | VDDD | trim mode |
| TRIM_TH1_5 to TRIM_TH1_0 | in | VDDD | trim word of cmp_th1, offset binary with code 32 as zero trim |
| TRIM_MID_5 to TRIM_MID_0 | in | VDDD | trim word of cmp_mid |
| TRIM_TH2_5 to TRIM_TH2_0 | in | VDDD | trim word of cmp_th2 |
| CODE_7 to CODE_0 | out | VDDD | result, valid while DONE is high. In trim mode CODE_2 to CODE_0 carry the raw decisions of cmp_th2, cmp_mid and cmp_th1. |
| DONE | out | VDDD | high for one clock per conversion, and for each decision in trim mode |
| VDDA, VSSA | supply | analog | 3.3 V (3.0 to 3.6 V) and its ground |
| VDDD, VSSD | supply | digital | 1.2 V (1.08 to 1.32 V) and its ground |

## Operating conditions

| Parameter | Value |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Start-up | hold RST_N low for at least 5 us after VDDA, VDDD, VREF1, VREF2 and IBIAS reach their levels. Conversions started sooner give wrong codes, because the buffers and the comparators' trim reference are still settling. After a 100 ns ramp, comparators with trim words 0 and 63 decide right 0.2 mV either side of their settled flip points from 3.41 / 3.91 / 2.71 / 3.06 us at tt / ss_hot / ss_cold / ff_cold (comparator_startup, row startup_wait, signoff sim, 2026-12-26). The whole-circuit benches hold every trim word at 32, where the trim reference's excess cancels, and release RST_N 0.8 us after a 200 ns ramp. |
| Input range | VREF2 to VREF1 (0.2 to 1.0 V), 1 LSB = 3.125 mV |
| Clock | 20 MHz (2.5 MS/s), 40 MHz in the 5 MS/s mode |

The four corners of every figure below are tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V,
105 C), ss_cold (3.0 V, 1.08 V, -40 C) and ff_cold (3.6 V, 1.32 V, -40 C), with the passives
moving with the transistors (wcs at ss, bcs at ff).

## Electrical characteristics

Every figure names its corner and where it comes from: transistors with the dac_core extracted
from its layout (extracted), schematic netlists (schematic) or the real-number model (model).
Run S1 is `signoff run signoff/rutsar.toml` in a clean clone of cc59fb2 on 2026-12-25, run S2
the same in a clean clone of 8ce7274, which names the schematic that the rows of adc_dc need.
The circuit and benches of the two commits are the same. Run S3 is the same in a clean clone of
a31a33b, after the sampling switch got its own gate driver, the trim switches their shields and
the model its hold coupling; a figure that S3 changed names S3. Run S4 is the same in a clean
clone of dc53fdb on 2026-12-26, with the buffer's mirror, folding sinks and pair sized for its
offset; a figure that S4 changed names S4. Run S5 is the same in a clean clone of ea0bb50 on
2026-12-26, with adc_dc and adc_sine at trtol 3; a figure that S5 changed names S5. Run S6 is the
same in a clean clone of 8bc7171 on 2026-12-26, where dac_settle converts its four stretched
code paths in a run of its own from power-up and dac_thresholds the same paths at 20 MHz; a
figure that S6 changed names S6. Limits in the second column are those of the specification and of the project's own rows.

| Parameter | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| Resolution | | 8 bits | | | |
| Conversion rate | | 2.5 MS/s, eight clocks of 20 MHz | | | |
| Code error, eight conversions of a full-scale sine from power-up | at most 1 LSB | 0.78 LSB | tt | extracted | S3 |
| Code error, sixteen DC inputs | at most 1 LSB | at most 1 LSB in 29 runs, 2 LSB at tt dc_group 6 and ff_cold dc_groups 5 and 6, not met; at tt it also fails on inputs across full scale other than these sixteen | four corners | extracted | S5 |
| Code error at 5 MS/s (40 MHz clock), stretch | at most 1 LSB | 1 to 18 LSB | tt | extracted | S1 |
| SNDR, 509-cycle sine at -0.5 dBFS, worst of 20 trimmed samples | at least 43 dB | 39.10 (19 samples) / 42.55 / 41.73 / 35.91 dB | tt / ss_hot / ss_cold / ff_cold | model | S4 |
| DNL and INL, trimmed, 2048-point ramp | | 1.6 and 4.4 LSB worst, 48 missing codes | ff_cold, worst adc_sndr sample (sample 10) | model | S4, `make plots` |
| Model against transistors, sixteen DC inputs | at most 1 LSB | worst 2 / 2 / 1 / 4 LSB at tt / ss_hot / ss_cold / ff_cold, not met | four corners | model and extracted | S5 |
| Total power at 2.5 MS/s | at most 2.7 mW | 3.08 mW | tt | extracted | S4 |
| Comparator offset after trim at 27 C, -40 to 105 C, 0.2 to 1.0 V, worst of 20 samples | at most 1.5 mV | 0.525 mV | tt models | schematic | S1 |
| Comparator offset before trim, sigma of 20 samples | reported | 1.96 / 1.14 / 1.64 mV (cmp_th1 / cmp_mid / cmp_th2) | tt | schematic | S1 |
| Comparator trim step | | about 0.2 mV a code, 6 bits | tt | schematic | doc/model.md |
| Comparator input noise, rms, an estimate from .noise | at most 0.5 mV | 0.23 / 0.28 / 0.20 / 0.19 mV | tt / ss_hot / ss_cold / ff_cold | schematic | S1 |
| Comparator decision at 0.5 LSB | | 10.4 ns | tt | schematic | comparator_speed, build/runs/cspeed_tt_b |
| Buffer offset, sigma of 20 samples at 0.2, 0.6 and 1.0 V | at most 0.7 mV | 0.493 mV | tt | schematic | S4 |
| Buffer offset of buf_th1, buf_th2, buf_mid and buf_end on the bias block, sigma of 20 samples at 0.6 V | at most 0.7 mV | 0.51 to 0.69 mV | four corners | schematic | S4 |
| Buffer phase margin into the DAC and comparator load | at least 55 deg | 70.5 / 74.0 / 72.8 / 65.9 deg | tt / ss_hot / ss_cold / ff_cold | schematic | S4 |
| Idle buffer phase margin | at least 45 deg | 57.1 / 58.4 / 63.6 / 53.3 deg with two open switches and an ideal input; in the top level it fails 45 deg at ff_cold | tt / ss_hot / ss_cold / ff_cold | schematic | S4 |
| Recycled node error 20 ns after its recycle edge | at most 0.5 mV | 5.06 / 12.94 / 6.71 / 5.15 mV | tt / ss_hot / ss_cold / ff_cold | extracted | S6 |
| Threshold error at compare time | at most 0.5 LSB | 1.92 / 1.76 / 1.66 / 2.27 LSB | tt / ss_hot / ss_cold / ff_cold | extracted | S4 |
| Quarter points after the step-1 share, dac_core alone | at most 1.18 mV | 0.58 to 0.83 mV | four corners | extracted | signoff run of signoff/dac_core.toml in S4 |
| Sampling pedestal, 0.2 to 1.0 V | within 1.5 mV | +0.37 / +0.73 / +0.49 / +0.73 mV with 30 fF in place of the comparators and dac_core; with them on vin_hold it fails 1.5 mV at tt, ss_cold and ff_cold | tt / ss_hot / ss_cold / ff_cold | schematic | S3 |
| Track time constant with the 1 kohm source | | 1.67 / 1.93 / 1.82 / 1.47 ns with 30 fF in place of the comparators and dac_core; longer at every corner with them on vin_hold | tt / ss_hot / ss_cold / ff_cold | schematic | S1 |
| Break-to-make guard of a switch driver | at least 1 ns | 2.46 / 3.73 / 2.23 / 1.63 ns | tt / ss_hot / ss_cold / ff_cold | schematic | S1 |
| Controller slack with a 5% derate, routed | at least 0 ns | 0.373 ns slow, 0.128 ns fast | sg13g2_stdcell slow and fast | routed | S1 |
| Routed skew between switch controls | at most 0.5 ns | 0.27 ns | slow and fast | routed | S1 |
| Trim test time | | 204 clocks, 10.2 us at 20 MHz | | model and schematic | S1 |

The rows that miss their limits are listed in signoff/pending with their reasons. The noise of a
clocked comparator is an estimate from .noise at its latch nodes, because ngspice has no periodic
noise analysis, and the SNDR takes its comparator noise from that estimate.

## Timing

Half-clock h0 starts at a rising CLK edge. Every switch opens on its edge, and the switches of
the next phase close at least 1 ns later, a guard that comes from the break-fast, make-slow
drivers. The comparator clock rises one guard after the share switches open.

| Halves | Phase | Action |
|---|---|---|
| h0, h1 | track | sampling switch closed, DAC nodes reset from VREF1 and VREF2, cth3's plates on VREF1 and VREF2 in h0 and shorted in h1, DONE high and CODE valid |
| h2, h6, h10, h14 | share | the sampling switch opens at the start of h2 (the sampling edge), mid pair shorted, cth3 bridged |
| h3, h7, h11, h15 | compare | comparator clock high, decisions held in each comparator's SR latch |
| h4 h5, h8 h9, h12 h13 | recycle | decisions registered, two buffers on in the first half, cth3 preset and shorted, buffers hold in the second half |

CODE is registered at the end of h15. After TRIM falls the controller restarts at a track clock
and raises DONE only after a whole conversion. At 40 MHz the same sequence runs in halves of
12.5 ns.

## Power

Average power of each block at tt over the eight conversions of adc_sine, from one transient with
a meter in every supply pin (`make power-table`, run of 2026-12-24 on the schematic dac_core and
the former comparator trim reference). That run gave 3.00 mW in all. Run S1, with the extracted
dac_core and the replica-biased trim reference, gave 3.09 mW in all, and run S4, with the present
buffer, 3.08 mW. The table by block has not been made again for either.

| Block | Supply | Power (uW) |
|---|---|---|
| buf_th1, buf_th2, buf_mid, buf_end | VDDA | 630, 665, 590, 606 (2491 together) |
| cmp_th1, cmp_mid, cmp_th2 | VDDA | 122 each (367 together) |
| level shifters and switch drivers | VDDA | 104 |
| result buffers (controller in cosimulation, not counted) | VDDD | 5 |
| bias (the 10 uA IBIAS taken at VDDA) | IBIAS | 33 |
| dac_core, net of VREF1 and VREF2 | VREF1, VREF2 | 5 |
| sample_switch | VDDA | 0 |
| total | | 3004 |

Each buffer idles at about 121 uA and draws 466 uA when on, so the idle buffers set most of the
total.

## Trim procedure

Each comparator's offset is trimmed once at 27 C by the tester, with the procedure of trim/
(`trim.search.trim_search`). All three comparators are trimmed at once.

1. Hold VIN at 0.6 V through the 1 kohm source and raise TRIM. The sampling switch stays closed,
   each comparator's reference input is shorted to vin_hold by its trim switch, and every
   comparator fires once a clock. DONE pulses with each decision, and CODE_0, CODE_1 and CODE_2
   carry the decisions of cmp_th1, cmp_mid and cmp_th2.
2. Start every word at 0.
3. For each bit from bit 5 down to bit 0, write each word with that bit set, clock twice and
   discard both decisions, then clock 32 times and count the ones of each comparator.
4. A comparator that gave 16 or more ones is past its flip point with the trial word, so its
   bit stays cleared. Otherwise the bit is kept.
5. After bit 0 the words are the codes of the flip points. Write them to the TRIM_* pins (or
   fuses) and lower TRIM. The first DONE after that comes once a whole conversion with a full
   track has finished.

The procedure takes 6 x (2 + 32) = 204 clocks, 10.2 us at 20 MHz, besides the time to set up
the input and supplies. A missing or garbled reply from the device stops it with an error.

In run S1 the procedure on the schematic comparators with 20 mismatch samples at tt found words
from 13 to 59, and left at most 0.525 mV from -40 to 105 C. On the model at each corner with
nominal devices it left 0.15 to 0.20 mV (row model_trim_offset).

## Plots

The plots are made by `make plots` (tools/datasheet_plots.py) from the run folders named under
each.

![Transfer curve of the model with DNL and INL](transfer.png)

The transfer curve comes from the model of the worst adc_sndr sample of run S4, trimmed, with a
ramp of eight inputs a code (model/ramp.py). The steps near codes 64, 128 and 192 are the step-1
boundaries, where the quarter points carry the share and join errors of the first recycle.

![Spectrum of the worst adc_sndr sample](spectrum.png)

The spectrum is that of the worst adc_sndr sample of run S4 (1024 samples, no window).

![A recycled node settling](settling.png)

The worst recycled node of dac_settle at tt in run S4, against its final value from the
stretched hold of the same run, with the 0.5 mV band and the 20 ns mark.

## Layout

The DAC core (dac_core) is drawn by layout/dac_core.tcl in Magic: the six units and two dummy
units in a ring around cth3, each pair point-symmetric about it, every switch beside its
capacitor, 178.8 um by 227.5 um. doc/dac_core_layout.md gives the placement and the extracted
loads.

![dac_core layout](dac_core_layout.png)
