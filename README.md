# Cutazi

Cutazi is an auto-zeroed switched-capacitor current-sense amplifier for per-core power
telemetry, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It reads a shunt or droop voltage at
gain 16 (±18 mV) or gain 4 (±75 mV) and drives a single-ended output about VCM into 1 pF,
valid in every amplify phase of a 500 kHz clock. A 6-bit trim DAC, set by an on-chip
successive-approximation search, removes the offset that auto-zero leaves.

The datasheet, with the pins, the electrical characteristics, the timing and the production
trim procedure, is `doc/datasheet.rst`.

Every analog block is transistors, the calibration logic runs in ngspice through d_cosim,
and the amplifier core (OTA, compensation, range switches, S3 to S5 and the capacitor array) is
drawn, checked and extracted. The benches of the whole circuit simulate the extracted core with
the other blocks from their schematics, and every transistor row of the specification is met
at the four locked corners and over the mismatch run.

## How it works

Each 2 us clock period has an auto-zero phase (phi1, CLK high) and an amplify phase (phi2).
In phi1 the OTA is closed in unity feedback through S3, so X settles to the OTA's own input
level VX plus its offset, while both input plates sample INP and INN at the same instant.
In phi2 the two input plates are joined, and the charge moves onto Cf, so

    OUT = VCM + (Cs / Cf) (INP - INN)

with both inputs as they were when phi1 ended. The OTA's + input Y carries a matched copy
of the network (Csn from the INN plate, Cfy to VCM, S3b to VX), so a common-mode move of the
inputs reaches X and Y alike and OUT does not follow it. RANGE selects Cf = 1 Cu (gain 16)
or 4 Cu (gain 4), with Cs = 16 Cu and Cu = 200 fF; the idle units are held at VX and VCM.

```
            phi1                 Cs 16Cu          Cf 1|4Cu
  INP --[S1p]--+ botp --------||------+ X ----------||------+ cfo
               |                      |                     +--[S4 phi1]-- VCM
             [S2 phi2]                +--[S3 phi1e]-- fb ---+--[S5 phi2]--+
               |                      |                                   |
  INN --[S1n]--+ botn --------||------+ Y             +-------+           |
            phi1                 Csn 16Cu |  +---------|- OTA  |-- out ---+--- OUT (1 pF)
                                          +--|---------|+      |          |
                           Cfy 1|4Cu to VCM, S3b to VX +---+---+   hold switches, StrongARM
                                                           |       against VCM -> rtl/cal.sv
                                     trim DAC into the first-stage load, phi2 only
  clkgen (sg13g2 cells): CLK -> phi1, phi1e, phi2, hold and their complements
  bias: IBIAS 10 uA -> tail and sink, cascode gates, VX, Rz gate replica, DAC reference
```

After a rising edge on CAL the logic forces gain 16 and the input short, waits two periods,
and runs two searches over bits 5 to 0, the second with the latch inputs swapped and its
decision inverted. Each bit is the majority of seven latch decisions (VOTES). The rounded
mean of the two codes is held, CAL_CLIP rises if a search ended at 0 or 63, and CAL_DONE
rises after about 88 periods (176 us). The code is found at 27 C and 1.2 V, read from TRIM
and stored outside the IP, and TRIM_LOAD writes it back after power-up.

## Results

Figures from the CI run of ccc23c3 on 2026-12-26 (`.ci/run` on a clean clone with an empty HOME,
which runs `signoff run` on `signoff/core.toml` and `signoff/cutazi.toml`; corners tt, ss_hot,
ss_cold and ff_cold, and the 16-sample mismatch run at tt). "Limit" is the specification's,
"Worst" the worst corner or sample. The view column says what was simulated: "extracted core"
is the drawn core extracted by Magic (capacitance only) with the blocks around it from their
schematics, "schematic" is every block from its schematic, and "model" the real-number model
in Icarus. signoff prints each row of `signoff/cutazi.toml` as "on the schematic", because the
blocks outside the core are not drawn; the core in those runs is the extracted one (the runs'
`cells.spice` reads "core, extracted by Magic"), and a 'tool:' row in `signoff/pending` says so.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| gain_error_g16 | at most 2.0 % | 0.22 % | ss_cold | extracted core |
| gain_error_g4 | at most 2.0 % | 0.60 % | ff_cold | extracted core |
| offset_g16 | at most 250 uV | 39.2 uV | ss_hot | extracted core |
| offset_g16_mismatch | at most 250 uV | 31.2 uV | tt, sample 11 of 16 | extracted core, mismatch run |
| offset_g16_untrimmed | reported | 80.6 to 179 uV | 4 corners | extracted core (129 uV at tt) |
| offset_g4 | reported | 33.1 to 74.3 uV | 4 corners | extracted core (69.6 uV at tt) |
| dc_gain | at least 64 dB | 80.0 dB | ss_hot | extracted core |
| phase_margin_az | at least 55 deg | 70.5 deg | ff_cold | extracted core |
| phase_margin_amplify | at least 55 deg | 78.7 deg | ss_cold | extracted core |
| settling_g16 | at most 800 ns | 672 ns | ss_hot | extracted core |
| noise_g16 | at most 120 uVrms | 109.9 uVrms | tt | extracted core, a .noise estimate |
| supply_current | at most 240 uA | 193.4 uA | tt | extracted core |
| startup | 0 failures | 0 | every corner | extracted core |
| function_tt, function | 0 misses | 0 | every corner | extracted core |
| dac_reference_stability | at least 55 deg | 67.9 deg | ff_cold | schematic (the DAC is not drawn) |
| model_agreement | at most 2.0 mV | 0.43 mV | tt, gain 4 (0.09 mV at gain 16) | model against the extracted core |
| logic_bench | 0 failures | 4, missed | no corner | model and RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL in Icarus |
| flow_routing | 0 violations | 0 | flow's slow and fast corners | routed logic |
| flow_setup | at least 0 ns | 18.53 ns | slow | routed logic, 5 % derate |
| flow_hold | at least 0 ns | 0.100 ns | fast | routed logic, 5 % derate |
| core_phase_margin_az | at least 55 deg | 71.2 deg | ff_cold | extracted core alone (`signoff/core.toml`) |

`signoff/core.toml` gives SIGNOFF PASS. `signoff/cutazi.toml` gives SIGNOFF OPEN with 19 of its
20 rows met, every planted fault caught, and one row open: logic_bench, whose held code scatters
by 0.82 to 0.84 LSB against the 0.5 LSB of the offset budget (see "Calibration logic" below and
`doc/design_notes.rst`). It stands in `signoff/pending` with its three recorded attempts.

The drawn core passes the kit's DRC with no error and LVS against `circuit/core.spice` in the
same run, and it covers 0.170 mm2. The wiring capacitance from X to OUT and `fb` is 2.07 fF
against the plan's 0.3 fF, a stretch row of `signoff/core.toml` that signoff prints as missed
in every run; the gain rows that it moves are met with margin.

Offset drift with the code held from 27 C and 1.2 V is in `doc/offset_drift.rst` (schematic,
`make offset-drift`): at most 44.9 uV over 1.08 to 1.32 V and 0 to 105 C at the tt, ff, ss, sf
and fs processes. The crossings of process, supply, temperature and passives are in
`doc/crossings.rst` (schematic, `make crossings`). Every block works at every crossing, and the
trim step drifts 5.1 to 8.9 % over temperature at four of them, against the plan's 5 %, which
the drift run shows to cost at most a few uV at the codes found. The runs that no row holds
are in `doc/review_runs.rst`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | shunt voltage, common mode 0.4 to 0.8 V, through 1 kOhm |
| VCM | analog in | 0.6 V output reference |
| IBIAS | analog in | 10 uA sunk by the IP |
| OUT | analog out | VCM + G (INP - INN), valid in phi2, 1 pF load |
| CLK | digital in | 500 kHz, 50 % duty, high is phi1 |
| RANGE | digital in | 1 selects gain 16, 0 gain 4, registered on the rising CLK edge |
| CAL | digital in | a rising edge starts calibration |
| RST_N | digital in | asynchronous reset of the logic |
| TRIM_IN[5:0], TRIM_LOAD | digital in | production code load |
| TRIM[5:0], CAL_DONE, CAL_CLIP | digital out | held code, calibration ended, a search ended at 0 or 63 |

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | circuit/ota.spice | NMOS pair, cascoded PMOS mirror load, PMOS second stage, Cc and the triode Rz |
| caps | circuit/caps.spice | Csp and Csn 16 Cu each, Cf and Cfy 1 + 3 Cu (typed out by circuit/caps_gen.py) |
| range | circuit/range.spice | range switches and the idle-plate holds |
| core | circuit/core.spice | ota, caps, range, S3 and S3b with half-size dummies, S4, S5 |
| tgate | circuit/tgate.spice | transmission gate, split into fingers of 5 um or less |
| inswitch | circuit/inswitch.spice | S1p, S1n, the calibration short, S2 and the plate anchors |
| clkgen | circuit/clkgen.spice | nonoverlapping phases from sg13g2 cells |
| dac | circuit/dac.spice | 6-bit steering current DAC with a gm-tracking unit |
| latch | circuit/latch.spice | input swap, sampling switches, StrongARM and set-reset latch |
| bias | circuit/bias.spice | cascoded mirror tree, VX with its decoupling, the Rz gate replica and the DAC reference |
| afe, cutazi | circuit/afe.spice, circuit/cutazi.spice | all analog blocks, and the top level with the logic |
| logic | circuit/logic.spice, rtl/cal_cosim.sv, rtl/cal.sv | d_cosim wrapper with kit buffers, the vector wrapper, and the calibration search |

The OTA sizes come from `sizing/ota_sizing.py`, which reads gm/ID, gm/gds, fT and current
density tables that `benches/gmid.sp` sweeps at tt and the corners (`make sizing` prints
them).

## Benches

Each bench feeds the IP through 1 kOhm with 1 ns edges, loads OUT with 1 pF and the latch,
takes IBIAS from a current source and VCM through 100 Ohm with 10 pF of decoupling, and follows the corner through
`{vdd}` and `{vin_cm}`. The whole-circuit benches start from zero with a 100 ns supply ramp, and take CLK from
`benches/include/clock.spice`, which `clock_gen.py` types out period by period with each
1 ns edge cut into ten 0.1 ns segments, because a step across a plain linear edge could run
the Newton iterate to NaN (`doc/design_notes.rst`, "Stops inside the falling clock edges").
The loop, DAC loop and noise benches hold CLK static and run the front end with its own
clock generator. `benches/include/static_phases.spice` starts each stage at the level that
the held CLK gives it and pins the range latch, and each operating point is checked for the
intended phase. Every configuration runs `reltol=1e-4
method=gear rshunt=1e12`; `doc/design_notes.rst` says why.

| Bench | Prints | Kind |
|---|---|---|
| gain | gain error at full scale in both ranges | deck, post `measure.post` |
| settling | 1 mV settling from OUT at VX to +FS and to -FS, from the phi2 edge | deck, post |
| loop | phase margins in auto-zero and both amplify ranges, DC gain (Tian probe), Rz gm6 and the amplify-phase slow pole | AC deck, post |
| dac_loop | phase margin of the trim DAC's reference loop in phi2 | AC deck, post |
| noise | the phi1 sampled term and the amplify term, a .noise estimate | deck |
| supply | average VDD current over two periods | deck |
| startup | supply ramps of 1 and 10 us against the design ranges and VCM + G Vin | `measure.startup` |
| system | calibration at the corner, four levels in each range, RANGE moved inside a phi2, common mode moved between phases | deck, post |
| offset | offset before trim, both search codes, offset after trim at gain 16 and gain 4 | `measure.offset` |
| model | the model's parameters from block runs, and the largest settled-output difference between the whole circuit and the model on a 32-step ramp in each range | `measure.model`, tt only |
| logic | failed checks of the calibration around the model, unknown outputs after reset | `measure.logic`, Icarus, no corner |
| flow | routing violations, worst setup and hold slack at the slow and fast corners | `flow/run.py`, OpenROAD, no corner |

The offset bench searches at 27 C and 1.2 V and then holds the code at the corner. Its
search logic is elaborated with VOTES = 1, because a transient has no device noise and seven
identical decisions give the same bit as one. d_cosim runs once in an ngspice process, so
the offset and start-up benches run one process a transient.

### Time of each bench

The wall time of each bench's runs in the CI run of ccc23c3, read from the times of the files
in each run folder. ngspice runs one thread and up to eight runs shared the 8 cores, so each
figure is close to the CPU time of its runs (the model and logic benches run two processes at
once). The whole CI run took 29.5 minutes, and signoff's faults line gives 388 s for the three
planted faults of `signoff/cutazi.toml`. The next CI run, of eb8cf53 (documents and the plot
script only), gave the same figures in 31.5 minutes, so the run now sits at the 30 minutes that
CI aims at, give or take the load of the machine.

| Bench | Runs | Total | Longest run |
|---|---|---|---|
| dac_loop | 4 | 1.1 min | 0.5 min (ff_cold) |
| flow | 1 | 2.1 min | 2.1 min |
| gain | 4 | 6.2 min | 1.7 min (ss_cold) |
| logic | 1 | 4.3 min | 4.3 min |
| loop | 4 | 2.3 min | 0.7 min (ss_cold) |
| model | 1 | 7.0 min | 7.0 min |
| noise | 1 | 0.2 min | 0.2 min |
| offset | 20 (4 corners, 16 samples at tt) | 64.1 min | 3.4 min (tt sample 5) |
| settling | 4 | 37.9 min | 9.7 min (ff_cold) |
| startup | 4 | 11.5 min | 3.0 min (ff_cold) |
| supply | 1 | 9.8 min | 9.8 min |
| system | 4 | 90.7 min | 22.9 min (ss_cold) |

## Model

`model/cutazi.sv` (`cutazi_model`) is a real-number model of the front end for Icarus. In phi1
OUT moves to VX, and the input plates take INP - INN as phi1 ends (zero while the calibration
short is asserted). In phi2 OUT moves to

    OUT = VCM + G (Vin + Vos + (code - 32) Vtrim / (beta Cs/Cf)),   G = (Cs/Cf) / (1 + 1 / (beta A0))

first at the slew limit and then with one settling pole, on a 1 ns step. Every parameter is a
plusarg with a typical default. The model bench (`measure/model.py`, tt only) makes them from
block runs of the front end on the extracted core, each its own ngspice process on the same
cells and seed, and then runs a 32-step ramp from -FS to +FS in each range on the whole circuit
with the logic (code 12 loaded through TRIM_LOAD) and the same ramp and code on the model. Each
level is set while the input switches are open, and OUT is compared 20 ns before each phi2
ends. In the CI run of ccc23c3:

| Parameter | Value | Block run |
|---|---|---|
| A0 | 24430 (87.8 dB) | `gain.sp`, static auto-zero phase, AC at 1 Hz |
| beta, gain 16 and 4 | 0.0508, 0.171 | `gain.sp`, static amplify phase, AC at 100 kHz |
| Cs/Cf, gain 16 and 4 | 16.046, 4.022 | `step.sp`, switched front end at -FS and +FS, finite-gain term taken out |
| tau, gain 16 and 4 | 77.8 ns, 23.4 ns | `step.sp` |
| tau in phi1 | 7.5 ns | `step.sp` |
| slew | 20.5 V/us, the larger of the steps at gain 16 (7.1) and gain 4 (20.5) | `step.sp` |
| Vtrim at the OTA input | -32.44 uV a code (-39.8 uV at the input at gain 16) | `trim.sp`, static amplify phase, code 0 and each bit |
| Vos at code 32, gain 16 and 4 | -128.8 uV, -118.8 uV | `offset.sp`, switched front end, input shorted |
| VX | 0.59999 V | `offset.sp` |

The model agrees with the transistors within 0.09 mV at gain 16 and 0.43 mV at gain 4
(`model.error_mv` 0.43 against 2.0). What is left at gain 4 is a bow toward +FS that a linear
model does not carry. The planted fault `tests/faults/circuit_dac_phase.patch` swaps phi2 and
phi2b on the DAC, so auto-zero takes the trim in and the amplify phase shows it reversed; the
static trim run then reads no step, and model_agreement catches the fault at 12.9 mV. The trim
transfer of the block run is plotted in the datasheet.

## Calibration logic

`rtl/cal.sv` is the calibration search with named ports. d_cosim needs one input and one
output vector, so `rtl/cal_cosim.sv` packs the ports in the node order of
`circuit/logic.spice`, and `make rtl` compiles the two into `build/rtl/cal.vvp` and, with one
vote a bit, `build/rtl/cal_votes1.vvp`.

| Port | Direction | Function |
|---|---|---|
| clk | in | CLK, high in phi1 |
| rst_n | in | asynchronous reset |
| cal | in | a rising edge starts calibration, through a synchroniser on the falling edge |
| range | in | RANGE pin |
| q | in | latch decision, valid in phi1 |
| trim_in[5:0], trim_load | in | production code, taken on a falling edge while idle |
| trim[5:0] | out | code on the DAC: the trial code during a search, the held code otherwise |
| g16 | out | registered range on the rising edge, 1 during calibration |
| short_in, swap, en | out | input short, latch inputs swapped (second search), latch clock enable |
| trim_out[5:0] | out | held code, to the TRIM pins |
| cal_done, cal_clip | out | calibration ended, a search ended at 0 or 63 |

### Logic bench and reset test

`measure/logic.py` compiles `tb/cal_tb.sv` with `rtl/cal.sv` and the model `model/cutazi.sv`
in Icarus. The testbench first sets the code itself, with gain 16 and the short, to find the
true code of the case where OUT crosses VCM, and then runs seeded calibrations. Its latch
samples OUT against VCM 2 ns before phi2 ends (inputs swapped while swap is high), adds 2 mV of
offset and Gaussian noise of 109.9 uVrms referred to the input (the noise bench's sampled
figure at tt, from `$dist_normal` with a seed a run), and drives q 30 ns into phi1. q is
unknown in phi2 while the latch is clocked, so a decision read at the wrong edge shows up. A
reference search in the testbench takes the same decisions and checks every trial code, the
CAL synchroniser, the short, the latch clock and gain 16, both searches and the swap, CAL_DONE,
CAL_CLIP, the held code, TRIM_LOAD (ignored during calibration), RANGE during and after
calibration, and an asynchronous reset. Each failed check counts one in `logic.failures`.

The cases are 200 runs each at true codes 24.3, 31.6, 40.7 and 32.0 (the bit-5 threshold),
whose held codes must scatter by 0.5 LSB or less with a mean error of 19 uV or less (design
review R3 and C2). Twenty runs each at -8 and 71 must end with CAL_CLIP and the code at the
rail, and twenty each at 0.5 and 62.5, where the latch offset takes one search alone to the
rail, must show CAL_CLIP following that search. `tb/reset_tb.sv` asserts RST_N with every
other input unknown while the clock runs, and `logic.unknown_outputs` counts the outputs that
are not 0 or 1.

The planted logic fault `tests/faults/logic_clip_reset.patch` leaves CAL_CLIP out of the
reset, and the reset test counts it as one unknown output (`signoff sim signoff/cutazi.toml
logic` on a patched copy). The slip of a second search whose decision is not inverted is caught
by the sequence checks too (125 failures in three runs of one case, Icarus on a patched copy).

### OpenROAD flow

`flow/run.py` runs the stock flow on `rtl/cal.sv` with `flow/config.mk` and `flow/cal.sdc`
(platform ihp-sg13g2 under `$FLOW_HOME`, slang front end, slow and fast corners repaired, two
cores), in the run folder or in `build/flow` when run by hand (`make flow`). It then times the
routed netlist in OpenSTA one corner at a time, with the flow's SPEF and a 5 % derate, and
prints the worst of the two.

| Port | Constraint | Why |
|---|---|---|
| clk | 2000 ns, high first | 500 kHz, phi1 high |
| q | 2 to 50 ns after the rising edge, read on the falling edge | the latch resolves early in phi1 and holds until the next rising edge |
| range | 0 to 500 ns after the falling edge, read on the rising edge | RANGE moves inside phi2 |
| trim_in, trim_load | 0 to 200 ns after the rising edge | loaded from outside |
| rst_n, cal | 20 ns from the pin, no hold check | asynchronous |
| g16 | at the pin 20 ns before the falling edge | the range latch takes it while phi1 is high |
| trim, short_in, swap, en | at the pin 850 ns before the rising edge | the DAC, the short and OUT settle in phi2 before the latch samples |
| trim_out, cal_done, cal_clip | at the pin 400 ns before the rising edge | pins |

### Results

From the CI run of ccc23c3 (the logic bench on the model, the flow on the kit's standard cells);
`signoff sim signoff/cutazi.toml logic flow` gives the same figures.

| Row | Limit | Figure |
|---|---|---|
| logic_bench | 0 failures | 4: code sigma 0.82 to 0.84 LSB against 0.5, every sequence check passed |
| logic_reset | 0 unknown outputs | 0 |
| flow_routing | 0 violations | 0 |
| flow_setup | at least 0 ns | 18.53 ns (slow, the reset's 20 ns bound) |
| flow_hold | at least 0 ns | 0.100 ns (fast) |

Synthesis gives 287 cells with 41 flip-flops. The flow takes about 2 minutes and the logic
bench about 4.5 minutes, each on two cores. The code spread is a design failure of the search, not of the bench, and `doc/design_notes.rst`
("Calibration noise in the logic bench") gives its cause and the attempts.

## Layout

The core (OTA, compensation, range switches, S3 to S5 and the capacitor array) is drawn by
`layout/core.py` with the kit's PCells, and `make layout` writes `build/gds/core.gds` and runs
`layout/rules.py`, our own check of the latch-up tie distance (LU.b) and wide-line spacing on
every part of the layout. `doc/core_layout.png` is rendered from it by `layout/plot.py`.

The script takes every size from the circuit files, so a change of the schematic needs no
change to the drawing unless a device is added. The input pair, its cascodes and the mirror are
interdigitated, S3 and S3b sit mirrored about their dummies, and the capacitor units form a
common-centroid 7 x 7 grid inside a ring of dummies. Every terminal rises on Metal3 to a Metal4
bus between the device row and the array. Each plate net of the array runs between grounded
tracks on the bus and between grounded lines in the array, to keep X away from OUT.

`signoff/core.toml` holds the drawn core to DRC, LVS and extraction, and runs its own row on the
extracted netlist:

| Bench | Prints | Kind |
|---|---|---|
| core_loop | phase margin, unity-gain frequency and DC gain of the core alone in auto-zero, with the clock generator, bias, DAC and latch around it | AC deck, post `measure.post` |
| core_xout | wiring capacitance from X to OUT (with `fb`) and to the feedback plate `cfo` | `measure.xout` on the extracted netlist |

In `signoff/cutazi.toml` the core is listed with its layout, so every bench of the whole circuit
simulates the extracted core in place of ota, caps and range.

## Sign-off

`signoff` is a tool that this project needs and does not build: it runs the benches at every
corner and the mismatch run, and holds each figure to the locked limits in
`signoff/cutazi.limits.toml`. Only a last line of SIGNOFF PASS is signed off. Until then the
rows and parts not yet met stand in `signoff/pending`, which CI prints.

## Commands

On a fresh machine with the kit under PDK_ROOT, ngspice, Icarus and signoff:

    make setup system     # installs, builds, and runs the whole circuit at typical,
                          # printing the output of each amplify phase
    .ci/run               # installs, builds, runs pytest and signoff on every configuration

`make review` runs the design-review checks that no row holds. Their results are in
`doc/review_runs.rst`, the review itself in `doc/design_review.rst`, and the failures met on
the way in `doc/design_notes.rst`. `make crossings` runs each block's shortest bench at the
crossings of process, supply, temperature and passives in `benches/crossings.toml` (about a
quarter of an hour on two cores, outside CI) and writes `doc/crossings.rst` from the results.

`make plots` draws the datasheet's curves into `doc/plots/` from the run folders of a signoff
run and of `make offset-drift`. It needs matplotlib, which CI does not install.

`make flow` takes the calibration logic through the OpenROAD flow into `build/flow` and prints
its routing violations and slacks.
