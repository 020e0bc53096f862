# Cutazi

Cutazi is an auto-zeroed switched-capacitor current-sense amplifier for per-core power
telemetry, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It reads a shunt or droop voltage at
gain 16 (±18 mV) or gain 4 (±75 mV) and drives a single-ended output about VCM into 1 pF,
valid in every amplify phase of a 500 kHz clock. A 6-bit trim DAC, set by an on-chip
successive-approximation search, removes the offset that auto-zero leaves.

This is the first cut: every analog block is transistors, the calibration logic runs in
ngspice through d_cosim, and the whole circuit does its job at typical. Nothing is drawn yet,
so every figure below is from the schematic.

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

Every figure is from the schematic with estimated wire loads, in the run named beside it.
"Limit" is the specification's. The configuration is `signoff/cutazi.toml`.

Figures from the CI run of this revision on 2026-12-25 (`.ci/run` on a clean clone, which
runs `signoff run signoff/cutazi.toml`; schematic; corners tt, ss_hot, ss_cold and ff_cold,
and the 16-sample mismatch run at tt). "Worst" is the worst corner that gave a value.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_error_g16 | at most 2.0 % | 2.05 % | ss_hot | missed (0.73 % at tt); not measured at ff_cold; pending |
| gain_error_g4 | at most 2.0 % | 0.59 % | ss_hot | met where measured; not measured at ff_cold; pending |
| offset_g16 | at most 250 uV | 170 uV | ff_cold | met (6 uV at tt) |
| offset_g16_mismatch | at most 250 uV | 35.7 uV | tt, 16 samples | met |
| offset_g16_untrimmed | reported | 556 uV | ff_cold | 273 uV at tt |
| offset_g4 | reported | 234 uV | ff_cold | 16 uV at tt |
| dc_gain | at least 64 dB | 60.8 dB | ss_hot | missed (64.2 dB at tt); pending |
| phase_margin_az | at least 55 deg | 79.7 deg | ff_cold | met |
| phase_margin_amplify | at least 55 deg | 91.5 deg | ff_cold | met |
| settling_g16 | at most 800 ns | 584 ns | ss_hot | met |
| noise_g16 | at most 120 uVrms | 116.7 uVrms | tt | met, a .noise estimate (sampled 112.6, amplify 30.8) |
| supply_current | at most 240 uA | 203.7 uA | tt | met |
| startup | 0 failures | 0 | every corner | met |
| function_tt | 0 misses | 0 | tt | met: code 40, worst amplify phase 1.35 mV from G Vin |
| function | 0 misses | 0 | tt, ss_hot, ss_cold | worst phase 4.66 mV at ss_hot; not measured at ff_cold; pending |

In that run the gain and system decks stopped at ff_cold inside a falling CLK edge. The
table predates the cascoded OTA, the 0.1 ns PWL clock and the DAC loop bench. Single-bench
runs since then (`signoff sim`, schematic, in `doc/design_notes.rst`) give a DC gain of
79.9 dB or more, gain errors of 0.93 % (gain 16) and 0.69 % (gain 4) at worst, 109.3 uVrms
of noise at tt, a DAC loop margin of 67.9 deg or more, and no miss in the system deck at any
of the four corners.
The loop bench also prints Rz gm6 (3.74 at ff_cold to 4.92 at ss_cold, 4.27 at tt) and the
amplify-phase slow pole at gain 16 (35 kHz at ss_cold to 217 kHz at ff_cold).
The runs that no row holds are in `doc/review_runs.rst`.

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
| logic | circuit/logic.spice, rtl/cal.sv | d_cosim wrapper with kit buffers, and the calibration search |

The OTA sizes come from `sizing/ota_sizing.py`, which reads gm/ID, gm/gds, fT and current
density tables that `benches/gmid.sp` sweeps at tt and the corners (`make sizing` prints
them).

## Benches

Each bench feeds the IP through 1 kOhm with 1 ns edges, loads OUT with 1 pF and the latch,
takes IBIAS from a current source and VCM through 100 Ohm with 10 pF of decoupling, and follows the corner through
`{vdd}` and `{vin_cm}`. The whole-circuit benches start from zero with a 100 ns supply ramp.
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

The offset bench searches at 27 C and 1.2 V and then holds the code at the corner. Its
search logic is elaborated with VOTES = 1, because a transient has no device noise and seven
identical decisions give the same bit as one. d_cosim runs once in an ngspice process, so
the offset and start-up benches run one process a transient.

### Time of each bench

The wall time of each bench's runs in the CI run of this revision (`.ci/run` on a clean clone,
2026-12-25), read from the times of the files in each run folder. ngspice runs one thread and
up to eight runs shared the 8 cores, so each figure is close to the CPU time of its runs. The
whole CI run took 37 minutes, over the 30 that CI aims at (listed as `ci_time` in
signoff/pending).

| Bench | Runs | Total | Longest run |
|---|---|---|---|
| gain | 4 | 6.3 min | 1.8 min (ss_hot) |
| loop | 4 | 1.2 min | 0.4 min (ss_cold) |
| noise | 1 | 0.1 min | 0.1 min |
| offset | 20 (4 corners, 16 samples at tt) | 98.2 min | 6.3 min (tt sample 8, made twice) |
| settling | 4 | 5.2 min | 1.4 min (tt) |
| startup | 4 | 17.8 min | 4.8 min (ff_cold) |
| supply | 1 | 1.0 min | 1.0 min |
| system | 4 | 71.8 min | 23.7 min (tt) |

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
