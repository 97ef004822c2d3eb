# Real-number model

The model is SystemVerilog with real-valued nodes, built by Verilator. Its controller is
rtl/ctrl.sv itself, and each analog block is one module in model/ whose parameters come from
block simulations made by the bench that uses the model, at that bench's corner and mismatch
sample. The adc_sndr bench (`python3 -m model.sndr`) runs those simulations, trims the model's
comparators with the production procedure of trim/, converts a sine and prints its SNDR.

| Module | File | Block |
|---|---|---|
| rutsar_model | model/rutsar_model.sv | top level: ctrl, sampler, dac_network, four buffer_copy, three comparator_model |
| sampler | model/sampler.sv | sample_switch and its hold capacitor |
| dac_network | model/dac_network.sv | dac_core: the six unit nodes, cth3 and its plates, every switch |
| buffer_copy | model/buffer_copy.sv | one buffer copy (buf_th1, buf_th2, buf_mid, buf_end) |
| comparator_model | model/comparator_model.sv | one comparator with its trim word |
| model_pkg | model/model_pkg.sv | parameter and noise imports, interpolation over the input level |

The harness (model/harness.cpp) steps CLK one edge at a time. After each edge it strobes the
hold node, then the network, then the comparators, so that every block sees the switch states
of the half that the edge starts and the values that the block before it has just settled. It
reads the parameter file, answers each module's `model_param` call, and draws the noise from
a 64-bit Mersenne twister seeded with the sample's seed through the Box-Muller transform, so a
run repeats exactly. model/device.py drives the harness through a pipe, and its ModelDevice is
a trim device as trim/device.py defines one.

## Equations

Voltages are in volts and node names follow dac_core.

**Sampler.** While SMP is closed the hold node follows VIN. At the opening it keeps

    vin_hold = vin + p(vin) + sigma_ktc * n,    sigma_ktc = sqrt(k T / 1 pF)

where p is piecewise linear through the pedestals at 0.2, 0.6 and 1.0 V and n is a fresh
normal draw. The comparators then see the held node moved by the wiring to the DAC nodes,

    vin_seen = vin_hold + sum over k of c_k (v_k - v_k at the opening)

for k over vth1, vth2, vtop1, vbot1, vtop2 and vbot2 (doc/failures/hold-node-coupling.md).

**Buffer copy.** A buffer's output is its input plus its offset, piecewise linear through the
offsets at 0.2, 0.6 and 1.0 V. A copy is taken once, as its output switch closes, and leaves
the destination at

    node' = b + r (node - b) + e_end,    b = source + offset(source)

with r the share of the step not yet settled when the switch opens and e_end the node's move
as the switch breaks.

**buf_end join.** When buf_end's input leaves buf_mid's output for a holder, the holder moves
by `j (v_bo_m - v_holder)`, and buf_end's copies in that recycle carry the same move.

**Mid pair.** Shorting vtop1 and vbot1 leaves both at `w vtop1 + (1 - w) vbot1`. When the short
opens, vtop1 moves by s_mid and vbot1 sits `split` below it. vtop1 is the node that cmp_mid and
buf_mid read.

**cth3.** Its plates are preset from the nodes that the controller names (PA_*, PB_*) and then
shorted, which leaves both at their mean. Bridging the threshold pair conserves the charge of
each island:

    C_t vth1 + C_p va + C_3 (va - vb) = (C_t + C_p) vth1' + C_3 (vth1' - vth2')
    C_t vth2 + C_p vb + C_3 (vb - va) = (C_t + C_p) vth2' + C_3 (vth2' - vth1')

with C_t = 1 for the threshold node and its loads, C_p = 0 for the plate parasitics and
C_3 = (1/k - 1)/2, where k is the measured ratio of the pair's spread after and before the
share (1/2 when ideal). When the share opens, the upper node moves by s_upper and the lower by
s_lower. The plate parasitics act only through k and the two shifts in this model.

**Comparator.** A decision is

    dec = (inp - inn - V_os(code, T, inp) + sigma(T) n) > 0

with V_os from a table of all 64 trim codes at 0.2, 0.6 and 1.0 V, linear in temperature
between the trim temperature (27 C) and the corner, and sigma the input noise at those two
temperatures. Every decision draws a fresh n, so the noise steps once a clock.

## Parameters

Every parameter comes from ngspice runs in the bench's own folder, on the cells that the
bench lists (comparator, buffer, dac_core from its layout, sample_switch, dac_driver, bias),
with the corner's models, supplies and temperature and the sample's mismatch seed.

| Parameter | Block simulation |
|---|---|
| V_os of each comparator, every code, three levels, 27 C and the corner | DC balance on trim/'s device deck, moved by one noise-free transient bisection at code 32 and 0.6 V |
| sigma at 27 C and at the corner | benches/comparator_noise.sp (.noise, an estimate) |
| buffer offsets at 0.2, 0.6 and 1.0 V | the four buffers loaded as in benches/buffer_offset.sp, input stepped over the three levels |
| r, e_end of each buffer, j | one conversion of dac_core with the four buffers and bias, gate drives along the model's own switch states |
| k, s_upper, s_lower, w, s_mid, split | benches/dac_share.sp at spans of 0.8 V and 0.2 V about 0.6 V |
| p at 0.2, 0.6 and 1.0 V | the circuit of benches/sample_switch.sp, first three openings |
| sigma_ktc | kT/C of 1 pF at the corner's temperature |
| c_k of each DAC node | the opened sample_switch on dac_core with every switch open and 30 fF of comparator gates, each node stepped by 0.2 V in turn; cth3's plates, which no pin reaches, are left out |

**Comparator balance.** With the clock low the clamp devices carry nothing, so the cascode
currents into o1 and o2 are what the latch integrates once the clock rises. The three
references are swept together over 60 mV in 1 mV steps at trim code 32, which gives each
comparator its own sweep because in DC they share only ideal sources and the held input, and the
offset is the input difference at which the two currents are equal. Each trim slice is a long current source that sends its
current into d1 or into VDDA, so every other code follows from the slice currents of one
operating point. The balance leaves the latch's own mismatch out, which moved the offset by up
to 0.9 mV against the transient in the comparison below while the trim steps agreed, so each
comparator's tables are shifted onto a noise-free transient bisection at code 32 (trim/'s
offsets(), window 1.6 mV about the balance, 0.05 mV wide at its end) made on the same deck.

**Share.** An error that grows with the span is a capacitor ratio and one that does not is
charge left by the switches, so the two spans give both. The split is only exact where the
switch charge does not depend on the levels, and the fit extrapolates the smaller spans of
steps 3 and 4.

**Copies.** The harness traces one conversion of 113.5 LSB, whose step codes 1, 3 and 0 make
every buffer copy and make buf_end join both holders. The deck first holds the buffers on with
their output switches open for 100 ns to read each one's offset, then follows the trace half by
half with breaks at each edge and makes 2 ns later. r is a least-squares fit of the error left
at each opening against the step at each closing. e_end is the move 1.5 ns after the break,
before the next phase makes, and j is the holder's move 20 ns after the join over the voltage
between the holder and buf_mid's output.

## Trim and conversion

The model is put in trim mode at 27 C and trim/search.py's trim_search() runs on it unchanged:
a binary search of each 6-bit word from the MSB with two settling clocks and a majority of 32
decisions a step, 6 x (32 + 2) = 204 clocks. The model then leaves trim mode at the corner's
temperature and converts 1024 samples of a 509-cycle sine at -0.5 dBFS about 0.6 V, one sample
a conversion. The SNDR is taken from a coherent FFT without a window, with the signal's two
bins against every other bin but DC.

The bench prints sndr_db, enob, trim_clocks, each trim word, each comparator's untrimmed
offset (code 32, 27 C, 0.6 V) and trimmed offset (its word, the corner, 0.6 V), the latch
shift of each comparator, the noise, and every block parameter. Every block run, the model's
build and the model itself must succeed, or the bench exits non-zero.

## DC balance against transient bisection

`signoff sim crossings/rutsar-crossings.toml comparator_balance --corner tt --samples 4 -j 2`
runs model/balance_check.py, which compares the two methods on trim/'s device deck at 27 C
and 0.6 V, so both see one mismatch draw. The bisection is trim/'s noise-free offsets() with
its untrimmed window (12.8 mV, 0.05 mV at its end).

Offsets are in mV. The step is the mean trim step between codes 16 and 48, in mV a code. The
last column is the largest difference at codes 16 and 48 once the balance has been moved onto
the bisection at code 32, as adc_sndr moves it (signoff sim, run folder
build/runs/balance_tt2, 2026-12-25).

| Sample | Comparator | Balance, code 32 | Bisection, code 32 | Step by balance | Step by bisection | Moved balance against bisection |
|---|---|---|---|---|---|---|
| 1 | 1 | +2.84 | +2.58 | 0.2075 | 0.2047 | 0.06 |
| 1 | 2 | +2.54 | +2.33 | 0.2091 | 0.2078 | 0.03 |
| 1 | 3 | +1.61 | +1.07 | 0.2067 | 0.2062 | 0.03 |
| 2 | 1 | +0.56 | +0.62 | 0.2074 | 0.2047 | 0.06 |
| 2 | 2 | +1.22 | +1.38 | 0.2112 | 0.2078 | 0.08 |
| 2 | 3 | +0.20 | -0.12 | 0.2001 | 0.2000 | 0.02 |
| 3 | 1 | +1.49 | +2.12 | 0.2064 | 0.2016 | 0.09 |
| 3 | 2 | -0.68 | +0.17 | 0.2049 | 0.2016 | 0.07 |
| 3 | 3 | -0.79 | -1.38 | 0.2066 | 0.2062 | 0.02 |
| 4 | 1 | +3.07 | +3.23 | 0.1998 | 0.1969 | 0.07 |
| 4 | 2 | -0.42 | +0.03 | 0.2064 | 0.2047 | 0.03 |
| 4 | 3 | -0.13 | -0.12 | 0.2019 | 0.2000 | 0.04 |

The balance alone misses the offset by up to 0.92 mV (sample 3), and the difference is the same
at every code of a comparator within 0.1 mV, so the trim steps agree and the latch's own
mismatch accounts for the rest. The moved balance stays within 0.09 mV of the bisection, about
twice the bisection's own resolution. The balance of all 64 codes at three levels took 11 to
20 s of wall time on a shared core, the bisection of one code 7 to 14 s, where a bisection
of all 64 codes at three levels would take over half an hour.

## Results

Every figure is from the model, with parameters from schematic blocks and the extracted
dac_core. The runs are `signoff sim signoff/rutsar.toml adc_sndr` on 2026-12-25 with the run
folders named.

| Corner | Samples | SNDR (dB) | Below 43 dB | Run |
|---|---|---|---|---|
| tt | 20 | 38.57 to 43.63 | 19 | build/runs/sndr_tt20 |
| tt | nominal | 41.56 | | build/runs/sndr_tt |
| ss_hot | nominal | 43.70 | | build/runs/sndr_corners |
| ss_cold | nominal | 43.12 | | build/runs/sndr_corners |
| ff_cold | nominal | 39.28 | | build/runs/sndr_corners |
| ff_cold | 20 | 34.64 to 40.07 | 20 | build/runs/sndr_ff20 |
| ss_hot | 20 | 42.12 to 46.18 | 5 | build/runs/sndr_ss20 |
| ss_cold | 20 | 41.73 to 43.71 | 9 | build/runs/sndr_ss20 |

The specification's row of 43 dB in every sample is therefore missed, and so is the stretch row
of 46 dB. A run took 48 to 63 CPU s at tt and 69 to 101 CPU s at the other corners. About 11 s of it was
the Verilator build, 12 to 15 s the conversion of dac_core, and 30 to 35 s at a corner other
than tt the comparator balance and bisection at two temperatures. The model is now built once
by `make all` (build/model/rutsar_model), and the benches refuse a binary that is missing or
older than a source of the model. Samples 1 and 2 at tt then took 48 and 45 s of wall time on
one otherwise idle core (signoff sim, build/runs/sn, 2026-12-25).

`python3 -m model.budget FOLDER` takes one group of parameters at a time out of a run's model
and converts the same sine again. Its first line reproduces the bench's figure.

| Model | tt nominal | tt sample 19 | ss_hot nominal | ff_cold nominal | ff_cold sample 10 |
|---|---|---|---|---|---|
| every source | 41.56 | 38.57 | 43.70 | 39.28 | 34.64 |
| without the buf_end join | 44.67 | 44.75 | 46.75 | 39.49 | 39.59 |
| without the copy-end shifts | 41.89 | 38.59 | 43.48 | 40.41 | 34.78 |
| without the share shifts | 42.83 | 38.66 | 43.93 | 44.61 | 35.66 |
| without the pedestal | 41.34 | 38.44 | 43.56 | 39.21 | 34.77 |
| without the buffer offsets | 41.49 | 38.51 | 43.73 | 39.29 | 34.74 |

Sample 19 is the worst at tt and sample 10 the worst at ff_cold. Each line takes out one group,
so the lines do not add up.

The buf_end join (4.4% of the voltage between the holder and buf_mid's output at tt) costs 3 to
6 dB in every case but ff_cold nominal. At ff_cold the share shifts dominate: dac_share on dac_core
alone leaves the step-1 mid 2.57 mV high at a span of 0.8 V and 3.74 mV high at 0.2 V, which the
fit carries to the smaller spans as a 4.1 mV shift at each mid short.

The comparator's trim reference then moved onto a replica of its pair, and the sign-off run of
a clean clone of cc59fb2 (2026-12-25) gave, over 20 samples at each corner: 38.56 to 44.53 dB
at tt (19 below 43 dB), 42.15 to 46.39 dB at ss_hot (4 below), 42.06 to 43.70 dB at ss_cold
(9 below) and 34.60 to 40.17 dB at ff_cold (all 20 below), 58 to 114 CPU s a run. The worst
sample is sample 10 at ff_cold, as before.

## Agreement with the transistors

model/agreement.py gives the model's codes for any DC inputs at a corner, with the trim words
fixed at code 32 as adc_dc fixes them. As a post script of adc_dc (`post = "python3 -m
model.agreement"`), it reads code_a and code_b from the deck's run.log, converts the same two
inputs of the run's dc_group on a model whose parameters come from that run's own block
simulations (in the subfolder model of the run folder), and prints agreement_lsb, the larger
of the two code differences. It prints nothing at 40 MHz, because the model's halves have no
length. adc_dc's netlist holds every block that the model needs. A deck's post script is given
a SIGNOFF_HEADER path where no file was written, so the block simulations take the models,
options and temperature from the lines that signoff wrote at the top of the deck's run.sp.
The post script on the tt run of dc_group 1 (build/runs/dc_ext_tt_g1, 2026-12-25, run by hand
with the run's environment) gave model codes 0 and 13 against the transistors' 0 and 13, so
agreement_lsb = 0, in 51 CPU s.

In the sign-off run of a clean clone of 8ce7274 (2026-12-25) the post script ran after 31 of
the 32 runs of dc_codes. The worst difference was 2 LSB at tt (dc_group 7), 2 at ss_hot
(dc_group 1), 1 at ss_cold and 4 at ff_cold (dc_group 2: model 41, transistors 45), so the
row model_agreement is not met. At ff_cold the model is off by 2 to 4 LSB in every group but
1 and 5. The share shifts, which the two-span fit carries to the smaller spans and which
dominate the model at ff_cold, are its least certain parameters, but no run has yet tied
this disagreement to them.

`python3 -m model.probe FOLDER VOLTS` prints the model's lower threshold, mid and upper
threshold at each comparison of one conversion against their ideal values. On the model of the
ff_cold run of dc_group 2 (signoff sim, build/runs/dc_ff2, 2026-12-25) it gives +1.05, +2.57 and
+1.93 mV at step 1 for 45.5 LSB. A copy of the same transistor deck that saves the DAC nodes
gives -4.1, +4.1 and -2.6 mV at step 1, so the two already part at the quarter points after the
first share, before any copy. The transistors' held input also drops by 2.5 to 2.9 mV at the
step-1 recycle (doc/failures/hold-node-coupling.md), which the model does not have. dac_share
on dac_core alone puts the ff_cold quarter points within 0.6 mV, so the step-1 difference comes
from what the whole circuit adds to the share: the real buffer and comparator inputs in place
of the deck's fixed capacitors, and the drivers. A copy of dac_share with the four buffers
themselves, idle, in place of the fixed 43.6 fF loads (hand runs, 2026-12-25) puts the step-1
quarter points at -1.93 and -2.58 mV at tt and -1.40 and -2.30 mV at ff_cold, against -0.26
and -0.65 mV and +0.59 and -0.42 mV with the fixed loads, and splits the mid pair by 9.0 mV at
tt. The buffers' inputs are thus about half of the step-1 difference. With that copy in the
model's share parameters, the post script on the ff_cold run of dc_group 2 gave 3 LSB in place
of 4 (model 42, transistors 45), and the model's own step-1 quarter points did not move as the
block figures did, which is not understood, so the model keeps the bench's fixed loads.

With the hold coupling in the model and the new sampling switch and trim-switch shields in the
circuit, adc_dc gave agreement_lsb 1 at tt, dc_group 7 (model 192 and 237, transistors 192
and 238; signoff sim, build/runs/dc_tt7_hc),
where the sign-off run of 8ce7274 gave 2, and still 4 at ff_cold, dc_group 2 (model 16 and 41,
transistors 17 and 45; build/runs/dc_ff2_hc), both 2026-12-25.

model/trim_check.py is the model_trim bench. It takes only the comparators from block
simulations, trims the model with trim/search.py at 27 C and prints the worst residual at the
corner at 0.2, 0.6 and 1.0 V (row model_trim_offset). At tt it gave 0.17 mV (signoff sim,
build/runs/model_trim_tt, 2026-12-25) in 33 CPU s.

model/ramp.py converts a slow ramp, eight inputs a code, on the model of `make all` with the parameters and
trim words of one adc_sndr run folder, for the datasheet's transfer curve (`make plots`).

## What the model leaves out

The model has no time inside a half. Buffer settling enters only as the residual when the
output switch opens, and the error of a copy at 20 ns (the reference_settling row) is not
used. The source shift of a waking buffer, comparator kickback, the idle buffers' tracking of
their floating nodes and the trim switches' own charge in trim mode are not modelled. The
comparator noise is an estimate from .noise at the latch nodes, because ngspice has no
periodic noise analysis.
