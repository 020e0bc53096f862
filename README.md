# Cutazi

Cutazi is an auto-zeroed switched-capacitor current-sense amplifier for per-core power
telemetry, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It reads a shunt or droop voltage at
gain 16 (±18 mV) or gain 4 (±75 mV) and drives a single-ended output about VCM into 1 pF,
valid in every amplify phase of a 500 kHz clock. A 6-bit trim DAC, set by an on-chip
search (successive approximation followed by tracking), removes the offset that auto-zero leaves.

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
  bias: IBIAS 10 uA -> tail, folding and output sources, cascode gates, VX, Rz gate replica, DAC reference
```

After a rising edge on CAL the logic forces gain 16 and the input short, waits two periods,
and runs two searches, the second with the latch inputs swapped and its decision inverted.
Each search sets bits 5 to 0 with one latch decision a bit and then tracks the threshold for
128 periods: each decision steps the code up or down by one, and the trial codes are summed.
The mean code of each search is its estimate, and the rounded mean of the two is held. Because
every tracking decision counts, the held code repeats within half a step when each decision
carries the noise of a real latch (120 uVrms referred to the input). CAL_CLIP rises if either
estimate rounds to 0 or 63, and CAL_DONE rises 272 periods (about 545 us) after CAL. The code
is found at 27 C and 1.2 V, read from TRIM and stored outside the IP, and TRIM_LOAD writes it
back after power-up.

## Results

Figures from the CI run of 744059b on 2026-12-27 (`.ci/run` on a clean clone with an empty HOME
and PYTHON_EXE unset, which runs `signoff run` on `signoff/core.toml`, `signoff/cutazi.toml` and
`signoff/cutazi_crossings.toml`; corners tt, ss_hot, ss_cold and ff_cold, the 16-sample mismatch
run at tt, and the two crossings of "Crossing rows"). "Limit" is the
specification's, "Worst" the worst corner or sample. The view column says what was simulated:
"extracted core" is the drawn core extracted by Magic (capacitance only) with the blocks around
it from their schematics, "schematic" is every block from its schematic, and "model" the
real-number model in Icarus. signoff prints each row of `signoff/cutazi.toml` as "on the
schematic", because the blocks outside the core are not drawn. The core in those runs is the
extracted one (each run's `cells.spice` reads "core, extracted by Magic").

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| gain_error_g16 | at most 2.0 % | 0.19 % | ss_cold | extracted core |
| gain_error_g4 | at most 2.0 % | 0.58 % | ff_cold | extracted core |
| offset_g16 | at most 250 uV | 30.9 uV | ss_cold | extracted core |
| offset_g16_mismatch | at most 250 uV | 25.5 uV | tt, sample 1 of 16 | extracted core, mismatch run |
| offset_g16_untrimmed | reported | 85.0 to 180.3 uV | 4 corners | extracted core (132.3 uV at tt) |
| offset_g4 | reported | 11.3 to 20.5 uV | 4 corners | extracted core (20.5 uV at tt) |
| dc_gain | at least 64 dB | 77.6 dB | ss_hot | extracted core |
| phase_margin_az | at least 55 deg | 71.1 deg | ff_cold, gain-4 setting | extracted core |
| phase_margin_amplify | at least 55 deg | 82.2 deg | ss_cold | extracted core |
| settling_g16 | at most 800 ns | 651 ns | ss_hot | extracted core |
| noise_g16 | at most 120 uVrms | 110.3 uVrms | tt | extracted core, a .noise estimate |
| supply_current | at most 240 uA | 225.4 uA | tt | extracted core |
| startup | 0 failures | 0 | every corner | extracted core |
| function_tt, function | 0 misses | 0 | every corner | extracted core |
| dac_reference_stability | at least 55 deg | 68.4 deg | ff_cold | schematic (the DAC is not drawn) |
| model_agreement | at most 2.0 mV | 0.22 mV | tt | model against the extracted core |
| logic_bench | 0 failures | 0 | no corner | model and RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL in Icarus |
| flow_routing | 0 violations | 0 | flow's slow and fast corners | routed logic |
| flow_setup | at least 0 ns | 18.13 ns | slow | routed logic, 5 % derate |
| flow_hold | at least 0 ns | 0.101 ns | fast | routed logic, 5 % derate |
| core_phase_margin_az | at least 55 deg | 73.3 deg | ff_cold | extracted core alone (`signoff/core.toml`) |
| supply_rejection (own) | at least 46 dB | 53.1 dB | ss_hot, gain 4, 2.23 MHz | extracted core |
| supply_rejection_tt (own) | at least 46 dB | 58.3 dB | tt, gain 4, 2.23 MHz | extracted core |
| ground_rejection (own) | reported | 22.8 dB | tt, gain 4, 2.23 MHz | extracted core |
| phase_margin_az_crossing (own) | at least 55 deg | 67.4 deg | ss_cold_bcs_cm08, gain-16 setting | extracted core (`signoff/cutazi_crossings.toml`) |

Every configuration gives SIGNOFF PASS. `signoff/cutazi.toml` meets its 20 locked rows and the
project's two ripple rows and catches its four planted faults, `signoff/core.toml` its row and
its layout fault, and `signoff/cutazi_crossings.toml` its one row. The stretch rows of the
specification (gain error at most 1.0 %, offset after trim at most 100 uV) are met at every
corner and sample. `signoff/pending` is empty.

The search found code 29 at tt, 30 at ss_hot and ss_cold and 28 at ff_cold, with both estimates
equal (28.5 at tt), and CAL_CLIP stayed low everywhere. The system bench's largest error was
1.48 mV at ff_cold against its window. Over the mismatch run the codes were 28 and 29 and the
offset before trim 108.2 to 176.7 uV.

The drawn core passes the kit's DRC with no error and LVS against `circuit/core.spice` in the
same run, and it covers 0.173 mm2 (`core.area_um2` 172,790). The wiring capacitance from X to
OUT and `fb` is 2.07 fF against the plan's 0.3 fF, a stretch row of `signoff/core.toml` that
signoff prints as missed in every run. The gain rows that it moves are met with margin.

Offset drift with the code held from 27 C and 1.2 V is in `doc/offset_drift.rst` (schematic,
`make offset-drift`, circuit of 744059b): every process found code 32, and the offset after trim
stays within 17.3 uV over 1.08 to 1.32 V and 0 to 105 C at the tt, ff, ss, sf and fs
processes. The crossings of process, supply, temperature and passives are in
`doc/crossings.rst` (`make crossings`, circuit of 744059b, on the schematic but for the loop
bench at the two crossings of `signoff/cutazi_crossings.toml`, which runs on the extracted core).
The trim step drifts 6.5 to 12.7 % over temperature, against the plan's 5 %, which costs a part
only in proportion to its trim. At slow_cold the loop and DAC-loop benches gave no figure, because the operating point of
the schematic was not found there ("Crossings on the folded OTA" in `doc/design_notes.rst`). The
runs that no row holds are in `doc/review_runs.rst`.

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
| ota | circuit/ota.spice | NMOS pair folded through PMOS sources and cascodes onto a cascoded NMOS mirror, NMOS second stage with a PMOS source on OUT, Cc and the triode Rz |
| caps | circuit/caps.spice | Csp and Csn 16 Cu each, Cf and Cfy 1 + 3 Cu (typed out by circuit/caps_gen.py) |
| range | circuit/range.spice | range switches and the idle-plate holds |
| core | circuit/core.spice | ota, caps, range, S3 and S3b with half-size dummies, S4, S5 |
| tgate | circuit/tgate.spice | transmission gate, split into fingers of 5 um or less |
| inswitch | circuit/inswitch.spice | S1p, S1n, the calibration short, S2 and the plate anchors |
| clkgen | circuit/clkgen.spice | nonoverlapping phases from sg13g2 cells |
| dac | circuit/dac.spice | 6-bit steering current DAC with a gm-tracking unit |
| latch | circuit/latch.spice | input swap, sampling switches, StrongARM and set-reset latch |
| bias | circuit/bias.spice | cascoded mirror tree with a start-up device, PMOS gates referred to VDD, VX with its decoupling, the Rz gate replica and the DAC reference |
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
| loop | phase margins in auto-zero at both range settings (the worse is `pm_az_deg`) and in both amplify ranges, DC gain (Tian probe), Rz gm6 and the amplify-phase slow pole | AC deck, post |
| dac_loop | phase margin of the trim DAC's reference loop in phi2 | AC deck, post |
| noise | the phi1 sampled term and the amplify term, a .noise estimate | deck |
| supply | average VDD current over two periods | deck |
| startup | supply ramps of 1 and 10 us: every bias node and the DAC unit current against their design ranges, and OUT against VCM + G Vin | `measure.startup` |
| system | calibration at the corner, four levels in each range, RANGE moved inside a phi2, common mode moved between phases | deck, post |
| offset | offset before trim, both search estimates and the held code, offset after trim at gain 16 and gain 4 | `measure.offset` |
| model | the model's parameters from block runs, the largest settled-output difference between the whole circuit and the model on a 32-step ramp in each range, and the full-scale step at gain 16 on both | `measure.model`, tt only |
| logic | failed checks of the calibration around the model, unknown outputs after reset | `measure.logic`, Icarus, no corner |
| flow | routing violations, worst setup and hold slack at the slow and fast corners | `flow/run.py`, OpenROAD, no corner |
| ripple | 10 mV of sine on VDD at 730 kHz and 2.23 MHz at gain 16 (+9 mV) and at 2.23 MHz at gain 4 (+37.5 mV): the largest move of OUT at the end of phi2 against the quiet phase before each window, referred to the input, and the rejection | deck, post `measure.ripple` |
| ripple_tt | the same for VDD at 230 kHz (gain 16) and at all three frequencies (gain 4 at +37.5 mV), and for ripple on the IP's VSS pin against the bench ground in both ranges | deck, post, tt only |

The offset bench searches at 27 C and 1.2 V and holds the code at the corner. At tt and in
its mismatch samples the search condition is the corner itself, so search and hold run in one
transient there, and at the other corners they are two processes. The offset and system benches
elaborate the logic with two tracking decisions and one vote a bit (`build/rtl/cal_short.vvp`,
which `make rtl` builds), because a transient has no device noise and any even tracking length
then gives the same estimate, half a code above the lower of the two codes that the search
dithers between. `make calibration` runs the product length once on transistors at tt, outside
CI (see "Calibration logic"). d_cosim runs once in an ngspice process, so the offset and
start-up benches run one process a transient.

### Ripple benches

`benches/ripple.sp` (every corner) and `benches/ripple_tt.sp` (tt) put 10 mV of sine on the IP's
VDD, or on its VSS, in windows. The bench at every corner holds gain 16 at 730 kHz and 2.23 MHz
and gain 4 at 2.23 MHz, which is the worst case referred to the input (see "Supply rejection" in
`doc/design_notes.rst`). Code 29 is loaded through TRIM_LOAD. It only sets the quiet level
of OUT, from which every move is measured. Each window starts 250 ns into the phi1 of its first
amplify phase at phase 0, carries a whole number of cycles that covers six periods, and so stops
at a zero crossing. The frequencies of 230 kHz, 730 kHz and 2.23 MHz sit 230 kHz off a harmonic
of the clock, so the phase that the end of phi2 samples moves by about 166 degrees each period.
Ripple on a harmonic would be sampled at one phase (design review, P3). The samples of one
window alternate in sign, and their envelope advances by about 14 degrees a period, so six
periods see 72 degrees of it. The largest sample can then read as little as 0.81 of the peak
(1.8 dB), depending on where the window starts.

`measure/ripple.py` samples OUT 20 ns before each rising CLK edge that ends a phi2. A window's
move is the largest difference between an amplify phase inside it and the quiet phase before
it, its reference. The move over the nominal gain is the input-referred move, and the rejection
is 20 log10 of 10 mV over that. RANGE and the input change only in a quiet phi2, and one quiet
period passes before the next reference. A window takes eight periods: six inside, one in which
the sine stops, and the next reference. With start-up and the range change, ripple_tt runs for
165 us.

In ripple_tt the IP's VSS pin is its own node, driven by a source against the bench ground, and
that ground stays the reference of the inputs, VCM, IBIAS, the clock, the load and every logic
pin. The deck includes `benches/include/fixture.spice`, the harness without the IP, and places
the IP itself. `benches/include/harness.spice` includes the same fixture, so the other benches
are unchanged. One behavioural source makes the supply ramp and the ripple, because a ripple
source in series with the ramp's source took eight times the Newton iterations.

The measurement fails when the record does not hold the schedule: a missing column, too few
amplify phases, a CLK edge more than 10 ns from its place, a rail more than 20 uV from its
windows' sine at a point of the record or 100 uV between points, or a quiet level further than
20 % of G Vin from VCM + G Vin. The last check tells a wrong range or a swapped input from an
offset.

| Figure | Meaning |
|---|---|
| `RAIL_gGAIN_FREQ_uv`, `RAIL_gGAIN_FREQ_db` | input-referred move and rejection of one window, for example `vdd_g16_730k_uv` |
| `vdd_uv`, `vdd_rejection_db` | largest move and least rejection of the VDD windows |
| `vss_uv`, `vss_rejection_db` | the same for the VSS windows (ripple_tt) |
| `quiet_spread_uv` | largest spread of the reference levels among windows of one gain and input, input-referred |

| Row | Figure | Bound | Corners |
|---|---|---|---|
| supply_rejection | `ripple.vdd_rejection_db` | at least 46 dB | every corner |
| supply_rejection_tt | `ripple_tt.vdd_rejection_db` | at least 46 dB | tt |
| ground_rejection | `ripple_tt.vss_rejection_db` | reported | tt |

The rows are the project's own, in `signoff/cutazi.toml`. The circuit of 2328dee missed the
first two by a wide margin, because the OTA's second stage was a PMOS whose source is VDD. The
OTA is now folded (see "Supply rejection" in `doc/design_notes.rst`). The old figures come from
`signoff sim` of each bench on the circuit of 2328dee, the new ones from the CI run of 744059b
(extracted core):

| Window | 2328dee, tt | 2328dee, ss_hot | 744059b, tt | 744059b, worst corner |
|---|---|---|---|---|
| vdd_g16_730k | 352.4 uV, 29.06 dB | 532.7 uV, 25.47 dB | 11.9 uV, 58.5 dB | 14.1 uV, 57.0 dB (ff_cold) |
| vdd_g16_2230k | 318.7 uV, 29.93 dB | 494.4 uV, 26.12 dB | 6.1 uV, 64.3 dB | 6.8 uV, 63.4 dB (ss_hot) |
| vdd_g4_2230k | 708.7 uV, 22.99 dB | | 12.2 uV, 58.3 dB | 22.2 uV, 53.1 dB (ss_hot) |
| vdd_g16_230k | 81.5 uV, 41.77 dB | | 8.8 uV, 61.1 dB | |
| vdd_g4_230k | 101.1 uV, 39.90 dB | | 5.5 uV, 65.1 dB | |
| vdd_g4_730k | 397.2 uV, 28.02 dB | | 7.7 uV, 62.3 dB | |
| vss_g16_230k | 36.7 uV, 48.72 dB | | 89.2 uV, 41.0 dB | |
| vss_g16_730k | 44.6 uV, 47.01 dB | | 356.2 uV, 29.0 dB | |
| vss_g16_2230k | 6.6 uV, 63.55 dB | | 331.7 uV, 29.6 dB | |
| vss_g4_230k | 63.6 uV, 43.93 dB | | 121.9 uV, 38.3 dB | |
| vss_g4_730k | 80.1 uV, 41.92 dB | | 400.2 uV, 28.0 dB | |
| vss_g4_2230k | 29.2 uV, 50.70 dB | | 727.3 uV, 22.8 dB | |

The folded OTA moves the weakness to VSS: its driver's source is VSS now, so ground bounce
against the reference of the input and VCM reaches OUT as VDD ripple did before. That row is
reported only, and the datasheet asks for the input's and VCM's reference at the IP's VSS.

The quiet spread was 0.009 uV (ripple) and 0.011 uV (ripple_tt) at tt and 0.68 uV at ss_hot on
the circuit of 2328dee, and at most 0.045 uV in the CI run of 744059b. At ss_hot the end of phase 2 was
still 345 uV short of the settled OUT and phase 3 was 11 uV short, so the first window of the
ripple bench starts in phase 4.

### Crossing rows

`signoff/cutazi_crossings.toml` runs the loop bench on the extracted core at two crossings
outside the locked corners: ss, 1.08 V, 0 C with bcs passives, and the input common mode at
0.4 V (`ss_cold_bcs_cm04`) and at 0.8 V (`ss_cold_bcs_cm08`). There the MIM Cc is smallest
while the second pole is slowest, and S1 conducts best, so more of Cs loads OUT through S3.
Its row, `phase_margin_az_crossing`, is the project's own and holds the worse auto-zero margin
of the two range settings to the specification's 55 deg. The circuit of 8f7216b missed it with
53.6 deg, and the node 1 replica in the bias now tracks Rz over process ("Auto-zero margin at
slow and cold with fast passives" in `doc/design_notes.rst`).

### Time of each bench

CPU time (user plus sys) of the CI run of 744059b, taken by `python3 -m measure.cputime` around
`.ci/run` on an AMD EPYC machine with 8 cores, which reads every process of the run from /proc
each half second and charges it to the run folder that it works in. The whole run took 218.9
CPU-minutes (`time`: 217.9 user and 1.8 sys) and 40.4 minutes of wall time. The CPU reference
(`cpu-reference/run` of the shared tools) printed 7.71 s just before the run and 7.72 s just
after, so the run is about 1,700 references against the budget of 1,000. On 2 cores it would
need about 110 minutes of CI's 120. The CI run of 7446f59 took 253.5 CPU-minutes on the same
kind of machine, with the reference reading 6.92 to 8.37 s that day. The crossing configuration
adds 1.1 CPU-minutes and the loop bench's second auto-zero run 0.3. The budget stays missed, and
bringing CI under it is still open work.

| Configuration | Bench | Runs | CPU-min |
|---|---|---|---|
| cutazi | offset | 4 corners, 16 samples at tt | 82.1 |
| cutazi | planted faults | dac_loop, model, logic and startup again, at their corners | 32.5 |
| cutazi | system | 4 | 24.1 |
| cutazi | ripple | 4 | 17.1 |
| cutazi | startup | 4 (two ramps each) | 14.6 |
| cutazi | model | 1 (seven ngspice runs) | 13.9 |
| cutazi | ripple_tt | 1 | 12.6 |
| cutazi | gain | 4 | 5.1 |
| cutazi | settling | 4 | 4.4 |
| cutazi | logic | 1 (Icarus) | 2.4 |
| cutazi | loop | 4 | 1.5 |
| cutazi_crossings | loop | 2 | 1.1 |
| cutazi | dac_loop | 4 | 0.7 |
| cutazi | supply | 1 | 0.6 |
| cutazi | noise | 1 | 0.2 |
| core | core_loop, drc, lvs, pex, core_xout and the layout fault | | 0.9 |
| | `make all`, pytest, signoff itself and the flow | | 3.4 |

The samples account for 217.3 of the 218.9 CPU-minutes. The flow bench runs the OpenROAD flow
from `$FLOW_HOME`, so the sampler charges its processes to the last row.

## Model

`model/cutazi.sv` (`cutazi_model`) is a real-number model of the front end for Icarus. In phi1
OUT moves to VX, and the input plates take INP - INN as phi1 ends (zero while the calibration
short is asserted). In phi2 OUT moves to

    OUT = VCM + G (Vin + Vos) + (code - 32) Vtrim / (beta (1 + 1 / (beta A0)))

first at the slew limit of the range and then with one settling pole. G comes from the charge
that phi1 leaves on X, on Y and on the two input plates. In phi2 the plates are joined and
float, and the loop keeps X - Y near zero, so X and Y move together. For each volt of INP - INN
let X and Y move by u, the joined plates by b and OUT by g:

    X:      (cs + cf + cx) u - cs b - cf g     = -cs_sample / 2
    Y:      (csn + cyo + cy) u - csn b - cyo g = csn_sample / 2
    plates: (cs + csn + cb) b - (cs + csn) u   = (cs_sample - csn_sample) / 2
    G = g / (1 + 1 / (beta A0))

With matched X and Y networks each half gives Cs / 2Cf and G is Cs/Cf. The X/Y imbalance
(cf + cx against cy) and the coupling from Y to OUT (cyo) are what lift the gain of the
switched circuit above the capacitor ratio, by 1.2 % and 0.4 % at gain 16.

The model has no supply input. The ripple benches move OUT by at most 22.2 uV at the input for
10 mV on VDD, far below what the model bench resolves against its 2 mV agreement, so a rejection
term would be a figure that no comparison checks.

Every parameter is a plusarg with the typical value as its default. The model bench
(`measure/model.py`, tt only) makes them from block runs of the front end on the extracted
core, each its own ngspice process on the same cells and seed, and takes none from the runs that
it compares. It then runs a 32-step ramp from -FS to +FS in each range on the whole circuit with
the logic (code 12 loaded through TRIM_LOAD) and the same ramp and code on the model. Each level
is set while the input switches are open, and OUT is compared 20 ns before each phi2 ends. In the
CI run of 744059b:

| Parameter | Value | Block run |
|---|---|---|
| A0 | 14710 (83.4 dB) | `gain.sp`, CLK held high, AC at 1 Hz |
| beta, gain 16 and 4 | 0.05079, 0.1714 | `gain.sp`, CLK held low, AC at 100 kHz |
| cs_sample, csn_sample | 3219.7, 3219.5 fF | `caps.sp`, CLK held high, AC at 1 kHz, INP then INN driven |
| cs, csn, cb | 3222.2, 3223.5, 1107.0 fF | `caps.sp`, CLK held low at gain 16, joined plates driven |
| cf, gain 16 and 4 | 203.69, 810.97 fF | `caps.sp`, OUT driven, current into X |
| cyo, gain 16 and 4 | 0.81, 4.87 fF | `caps.sp`, OUT driven, current into Y |
| cx, gain 16 and 4 | 399.0, 499.2 fF | `caps.sp`, X and Y driven together |
| cy, gain 16 and 4 | 577.8, 1280.4 fF | `caps.sp`, X and Y driven together |
| tau, gain 16 and 4, phi1 | 81.2, 25.5, 5.2 ns | `step.sp`, the -FS step of each range and the auto-zero step |
| slew, gain 16 and 4, phi1 | 8.4, 34.2, 104 V/us | `step.sp`, the same steps |
| Vtrim at the OTA input | -33.28 uV a code (-40.8 uV at the input at gain 16) | `trim.sp`, CLK held low, code 0 and each bit |
| Vos at code 32, gain 16 and 4 | -132.2 uV, -122.8 uV | `offset.sp`, switched front end, input shorted |
| VX | 0.60019 V | `offset.sp` |

The capacitor run is made at 1 kHz, because at 100 kHz the first stage's output follows OUT
through Cc and Y's coupling to OUT reads 1.21 fF instead of 0.81. The capacitances give G of
16.051 and 4.0223 before the finite-gain factor and 16.030 and 4.0207 with it, against capacitor
ratios cs / cf of 15.819 and 3.973.

The model agrees with the transistors within 0.22 mV at gain 16 and 0.03 mV at gain 4
(`model.error_mv` 0.224 against 2.0). Beside the ramp the bench compares the last phase of the gain-16
ramp, +FS from VX, as a waveform, which gives the model no parameter: the transistors reach
1 mV of their final value 442.1 ns into phi2 and the model 462.9 ns, and the largest
difference between the two waveforms is 10.8 mV (`model.step_g16_difference_mv`). The planted fault `tests/faults/circuit_dac_phase.patch` swaps
phi2 and phi2b on the DAC, so auto-zero takes the trim in and the amplify phase shows it
reversed. The static trim run then reads no step, and model_agreement catches the fault (12.8 mV
at gain 16 on a patched copy). The trim transfer of the block run is plotted in the datasheet.

## Calibration logic

`rtl/cal.sv` is the calibration search with named ports. d_cosim needs one input and one
output vector, so `rtl/cal_cosim.sv` packs the ports in the node order of
`circuit/logic.spice`, and `make rtl` compiles the two into `build/rtl/cal.vvp` (the product)
and `build/rtl/cal_short.vvp` (two tracking decisions, for the transistor benches), with
`build/rtl/logic_short.spice`, the wrapper that loads the latter.

| Parameter | Product | Short | Function |
|---|---|---|---|
| VOTES | 1 | 1 | latch decisions for each bit of the successive approximation |
| TRACK | 128 | 2 | tracking decisions after each search, a power of two |

Counting the first falling CLK edge after CAL rises as edge 0, the short and the latch clock
are asserted on edge 2, edges 3 and 4 settle, and edge 4 applies code 32. Each later falling
edge takes one decision: bits 5 to 0 of the first search on edges 5 to 10, its tracking on 11
to 138 (swap rises on 138), the second search's bits on 139 to 144 and its tracking on 145 to
272, and CAL_DONE rises on edge 272. The short logic ends on edge 20.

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
offset and Gaussian noise of 120 uVrms referred to the input (the specification's noise limit,
so a noisier front end stays inside the case, from `$dist_normal` with a seed a run), and drives
q 30 ns into phi1. q is unknown in phi2 while the latch is clocked, so a decision read at the
wrong edge shows up. A reference search in the testbench takes the same decisions and checks
every trial code of both searches and their tracking, the CAL synchroniser, the short, the latch
clock and gain 16, the swap, CAL_DONE within 300 periods of CAL, CAL_CLIP, the held code,
TRIM_LOAD (ignored during calibration), RANGE during and after calibration, and an asynchronous
reset. Each failed check counts one in `logic.failures`. The model runs with a 20 ns step of
OUT, which reads the same settled output as 1 ns and takes a twentieth of the time.

The cases are 200 runs each at true codes 24.3, 31.6, 40.7 and 32.0 (the bit-5 threshold),
whose held codes must scatter by 0.5 LSB or less with a mean error of 19 uV or less (design
review R3 and C2). Twenty runs each at -8 and 71 must end with CAL_CLIP and the code at the
rail, and twenty each at 0.5 and 62.5, where the latch offset takes one search alone to the
rail, must show CAL_CLIP following that search. `tb/reset_tb.sv` asserts RST_N with every
other input unknown while the clock runs, and `logic.unknown_outputs` counts the outputs that
are not 0 or 1.

The tracking length was chosen with this bench (`doc/design_notes.rst`, "Calibration noise in
the logic bench"). At 32 and 64 decisions a search the spread missed 0.5 LSB, and 128 meets it
at every case. Three votes a bit gave the same spread for 24 more periods. The case at 31.6 has
the least margin (0.493 LSB), because a rounded code cannot stay within half a step of a true
code near a half code.

The planted logic fault `tests/faults/logic_clip_reset.patch` leaves CAL_CLIP out of the
reset, and the reset test counts it as one unknown output (`signoff sim signoff/cutazi.toml
logic` on a patched copy).

`make calibration` runs the product logic once on transistors at tt, outside CI (`signoff sim
benches/calibration.toml calibration --corner tt`, extracted core, about 34 CPU-minutes). Its
run was made on 5c833e3, whose circuits, logic and calibration configuration are those of
1beea91. Both
searches dithered between codes 28 and 29 for their 128 tracking decisions, so each estimate
was 28.5 and the held code 29, the same as with the short logic. CAL_DONE rose 272.25 periods
(544.5 us) after CAL, CAL_CLIP stayed low, and code 29 left -9.50 uV at gain 16 and 22.44 uV
at gain 4 against -128.72 uV at code 32. That run was made on the OTA with the PMOS second stage
and was not repeated on the folded OTA.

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

From the CI run of 1beea91 (the logic bench on the model, the flow on the kit's standard cells).

| Row | Limit | Figure |
|---|---|---|
| logic_bench | 0 failures | 0 |
| logic_reset | 0 unknown outputs | 0 |
| flow_routing | 0 violations | 0 |
| flow_setup | at least 0 ns | 18.13 ns (slow, the reset's 20 ns bound), 19.22 ns (fast) |
| flow_hold | at least 0 ns | 0.380 ns (slow), 0.101 ns (fast) |

| Case | True code | Code sigma | Mean code error | CAL_CLIP |
|---|---|---|---|---|
| code24 | 24.3 | 0.408 LSB | -3.6 uV | 0 of 200 |
| code32 | 31.6 | 0.493 LSB | -0.4 uV | 0 of 200 |
| code40 | 40.7 | 0.425 LSB | 2.6 uV | 0 of 200 |
| bit5 | 32.0 | 0.200 LSB | -0.8 uV | 0 of 200 |
| rail_low, rail_high | -8, 71 | | | 20 of 20 each, code at the rail |
| near_low, near_high | 0.5, 62.5 | | | 20 of 20 each, after the search that clipped |

The model's trim step in this bench is 39.9 uV a code at the input, and CAL_DONE came 272.95
periods after CAL at the latest (the CAL edge falls at seven places in the period). Synthesis
gives 594 cells with 63 flip-flops, most of them the two 13-bit sums and the tracking count
(287 and 41 with the vote search).

## Layout

The core (OTA, compensation, range switches, S3 to S5 and the capacitor array) is drawn by
`layout/core.py` with the kit's PCells, and `make layout` writes `build/gds/core.gds` and runs
`layout/rules.py`, our own check of the latch-up tie distance (LU.b) and wide-line spacing on
every part of the layout. `doc/core_layout.png` is rendered from it by `layout/plot.py`.

The script takes every size from the circuit files, so a change of the schematic needs no
change to the drawing unless a device is added. The input pair, the folding sources, their
cascodes, the mirror and its cascodes are each interdigitated, S3 and S3b sit mirrored about
their dummies, and the capacitor units form a common-centroid 7 x 7 grid inside a ring of
dummies. Every terminal rises on Metal3 to a Metal4 bus between the device row and the array.
Each plate net of the array runs between grounded tracks on the bus and between grounded lines
in the array, to keep X away from OUT.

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
crossings of process, supply, temperature and passives in `benches/crossings.toml`, and the loop
bench at the crossings of `signoff/cutazi_crossings.toml` (about 40 minutes on two cores, outside
CI), and writes `doc/crossings.rst` from the results.

`make plots` draws the datasheet's curves into `doc/plots/` from the run folders of a signoff
run and of `make offset-drift`. It needs matplotlib, which CI does not install.

`make flow` takes the calibration logic through the OpenROAD flow into `build/flow` and prints
its routing violations and slacks. `make calibration` runs the product calibration once on
transistors at tt (about 34 CPU-minutes, outside CI).

Every script, the layout among them, runs in `python3`, whatever PYTHON_EXE says. signoff sets
PYTHON_EXE to its own interpreter when it rebuilds the layout of a fault, and that interpreter
has no gdstk, so `.ci/install` puts gdstk (and klayout where it is missing) into `python3`.

`python3 -m measure.cputime --out FILE -- COMMAND` runs a command and totals the CPU time of its
processes by the sign-off run folder that each one works in, from /proc every half second. The
table of CPU time by bench below was made this way around `.ci/run`.
