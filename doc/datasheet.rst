Cutazi datasheet
================

Cutazi is an auto-zeroed switched-capacitor amplifier for current sensing. It
reads the small voltage across a shunt, or the droop across a supply rail, and
gives it to an ADC or comparator as a single-ended voltage about VCM. It is
meant for per-core power telemetry on an accelerator die, with one Cutazi on
each core's shunt or supply. It is made in IHP SG13G2 with sg13_lv MOS and
runs from 1.2 V.

The gain is 16 (input range +-18 mV) or 4 (+-75 mV), chosen by RANGE. The
output is valid in every amplify phase of a 500 kHz clock and drives 1 pF.
Auto-zero removes the OTA's offset and 1/f noise in every period, and a 6-bit
trim DAC removes what auto-zero leaves. The trim code is found once at
production test by an on-chip search, stored outside the IP and loaded again
after every power-up.

Operation
---------

Each 2 us clock period has an auto-zero phase (phi1, CLK high) and an amplify
phase (phi2, CLK low). In phi1 the OTA is closed in unity feedback through S3,
so its summing node X settles to its own input level plus its offset, while
the two input plates sample INP and INN. At the falling CLK edge both inputs
are held. In phi2 the two input plates are joined, their charge moves onto the
feedback capacitor Cf, and

::

    OUT = VCM + (Cs / Cf) (INP - INN)

with Cs = 16 Cu, Cf = 1 Cu at gain 16 and 4 Cu at gain 4, and Cu = 200 fF. X
returns to the same level in both phases, so the OTA's offset and its slow
noise cancel. The OTA's non-inverting input Y carries a matched copy of the
network, so a common-mode move of the inputs reaches X and Y alike and does
not appear at OUT.

The trim DAC adds a current to one side of the OTA's first-stage load in phi2
only, so auto-zero cannot cancel it. It moves the input-referred offset by
40.8 uV a code at gain 16, which gives about +-1.3 mV around mid-scale
(code 32), and a higher code lowers OUT (the model bench's trim run at tt,
extracted core, CI run of 744059b).

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Block
     - File
     - Function
   * - ota
     - circuit/ota.spice
     - two-stage Miller OTA with a cascoded NMOS pair and a triode MOS nulling
       resistor
   * - caps, range
     - circuit/caps.spice, circuit/range.spice
     - common-centroid cap_cmim array and the RANGE switches
   * - core
     - circuit/core.spice
     - OTA, capacitor array, range switches and S3 to S5, drawn and extracted
   * - inswitch
     - circuit/inswitch.spice
     - S1, S2, the calibration short and the plate anchors
   * - clkgen
     - circuit/clkgen.spice
     - nonoverlapping phases from sg13g2 cells
   * - bias
     - circuit/bias.spice
     - cascoded mirror tree from IBIAS, VX, the Rz gate and the DAC reference
   * - dac
     - circuit/dac.spice
     - 6-bit steering current DAC into the first-stage load
   * - latch
     - circuit/latch.spice
     - sampling switches, input swap and StrongARM comparator of OUT with VCM
   * - logic
     - rtl/cal.sv, circuit/logic.spice
     - calibration search, trim register and load port

Pins
----

The top level is ``.subckt cutazi`` in circuit/cutazi.spice, with the ports
in this order: ``vdd vss inp inn vcm ibias out clk range cal rst_n trim_in0 to
trim_in5 trim_load trim0 to trim5 cal_done cal_clip``. Digital pins swing from
VSS to VDD. The digital outputs are driven by sg13g2_buf_1 cells.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - analog in
     - input pair, from a source of about 1 kOhm on each side
   * - VCM
     - analog in
     - 0.6 V output reference (the benches drive it through 100 Ohm with
       10 pF)
   * - IBIAS
     - analog in
     - 10 uA sunk by the IP
   * - OUT
     - analog out
     - VCM + G (INP - INN), valid in phi2, for 1 pF
   * - CLK
     - digital in
     - 500 kHz, 50 % duty, high is phi1 (auto-zero)
   * - RANGE
     - digital in
     - 1 selects gain 16, 0 selects gain 4, registered on the rising CLK edge
   * - CAL
     - digital in
     - a rising edge starts calibration
   * - RST_N
     - digital in
     - asynchronous reset of the logic, active low
   * - TRIM_IN[5:0]
     - digital in
     - trim code to load
   * - TRIM_LOAD
     - digital in
     - loads TRIM_IN into the trim register on each falling CLK edge while
       high
   * - TRIM[5:0]
     - digital out
     - trim register, the code the DAC uses outside calibration
   * - CAL_DONE
     - digital out
     - high once calibration has ended, low from the next CAL edge or reset
   * - CAL_CLIP
     - digital out
     - high when either search of the last calibration ended at code 0 or 63

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - 0 C
     - 27 C
     - 105 C
   * - CLK frequency (50 % duty)
     -
     - 500 kHz
     -
   * - IBIAS
     -
     - 10 uA
     -
   * - VCM
     -
     - 0.6 V
     -
   * - Input common mode
     - 0.4 V
     -
     - 0.8 V
   * - Differential input, gain 16
     - -18 mV
     -
     - +18 mV
   * - Differential input, gain 4
     - -75 mV
     -
     - +75 mV
   * - Source resistance on INP and INN
     -
     - 1 kOhm
     -
   * - Load on OUT
     -
     - 1 pF
     -

The process corners that every figure below was simulated at are tt (1.2 V,
27 C), ss_hot (1.08 V, 105 C, input common mode 0.4 V), ss_cold (1.08 V, 0 C)
and ff_cold (1.32 V, 0 C, input common mode 0.8 V). The slow corners use the
kit's worst-case resistors and capacitors and ff_cold its best case.

Electrical characteristics
--------------------------

Each figure names its view and its run. "Extracted core" means the drawn core
extracted by Magic (capacitance only) with every other block from its
schematic, "schematic" means every block from its schematic, and "model" the
real-number model of model/cutazi.sv. The limits are the specification's.

The runs are:

* CI: the CI run of 744059b on 2026-12-27 (``.ci/run`` on a clean clone,
  which runs ``signoff run`` on signoff/cutazi.toml, signoff/core.toml and
  signoff/cutazi_crossings.toml) at tt, ss_hot, ss_cold and ff_cold, with the
  16-sample mismatch run at tt and the two crossings of
  signoff/cutazi_crossings.toml. Its tt runs give the typical column.
* Drift: ``make offset-drift`` on the circuit of 744059b, the code found at
  27 C and 1.2 V and held at 1.08 and 1.32 V with 0 and 105 C, at the tt, ff,
  ss, sf and fs processes.

.. list-table::
   :header-rows: 1
   :widths: 24 12 11 12 11 16 14

   * - Parameter
     - Limit
     - Worst
     - Worst at
     - Typical (tt)
     - View
     - Run
   * - Gain error, gain 16, before gain calibration
     - at most 2.0 %
     - 0.19 %
     - ss_cold
     - 0.18 %
     - extracted core
     - CI
   * - Gain error, gain 4, before gain calibration
     - at most 2.0 %
     - 0.58 %
     - ff_cold
     - 0.54 %
     - extracted core
     - CI
   * - Input offset at gain 16 after auto-zero and trim
     - at most 250 uV
     - 30.9 uV
     - ss_cold
     - 11.2 uV
     - extracted core
     - CI
   * - The same over the mismatch run
     - at most 250 uV
     - 25.5 uV
     - tt, sample 1 of 16
     -
     - extracted core
     - CI
   * - Input offset at gain 16 after auto-zero, before trim
     - reported
     - 85.0 to 180.3 uV
     - four corners
     - 132.3 uV
     - extracted core
     - CI
   * - Input offset at gain 4 with the gain-16 code
     - reported
     - 11.3 to 20.5 uV
     - four corners
     - 20.5 uV
     - extracted core
     - CI
   * - Offset after trim over supply and temperature
     - at most 250 uV
     - 17.3 uV
     - ss, 1.20 V, 27 C
     - 14.5 uV
     - schematic
     - Drift
   * - OTA open-loop DC gain
     - at least 64 dB
     - 77.6 dB
     - ss_hot
     - 83.4 dB
     - extracted core
     - CI
   * - Phase margin, auto-zero phase, 1 pF, worse range setting
     - at least 55 deg
     - 71.1 deg
     - ff_cold
     - 78.3 deg
     - extracted core
     - CI
   * - The same at ss, 1.08 V, 0 C, bcs passives, input at 0.4 and 0.8 V
     - at least 55 deg
     - 67.4 deg
     - input at 0.8 V, gain-16 setting (67.5 deg at 0.4 V)
     -
     - extracted core
     - CI
   * - Phase margin, amplify phase, worse range, 1 pF
     - at least 55 deg
     - 82.2 deg
     - ss_cold
     - 90.4 deg
     - extracted core
     - CI
   * - Phase margin of the core alone, auto-zero, 1 pF
     - at least 55 deg
     - 73.3 deg
     - ff_cold
     - 78.8 deg
     - extracted core
     - CI
   * - Settling of a full-scale step at gain 16 to 1 mV
     - at most 800 ns
     - 651 ns
     - ss_hot
     - 455 ns
     - extracted core
     - CI
   * - Input-referred noise at gain 16, a .noise estimate
     - at most 120 uVrms
     - 110.3 uVrms
     - tt only
     - 110.3 uVrms
     - extracted core
     - CI
   * - Supply current
     - at most 240 uA
     - 225.4 uA
     - tt only
     - 225.4 uA
     - extracted core
     - CI
   * - Start-up after supply ramps of 1 and 10 us
     - 0 failures
     - 0
     - every corner
     - 0
     - extracted core
     - CI
   * - Whole circuit with calibration, amplify phases off their limit
     - 0 misses
     - 0
     - every corner
     - 0
     - extracted core
     - CI
   * - Phase margin of the trim DAC's reference loop
     - at least 55 deg
     - 68.4 deg
     - ff_cold
     - 69.7 deg
     - schematic (the DAC is not drawn)
     - CI
   * - Model against transistors, settled output on a 32-step ramp in each
       range
     - at most 2.0 mV
     - 0.22 mV
     - tt only, gain 16
     - 0.22 mV
     - model against the extracted core
     - CI (model)
   * - Failed checks of the calibration bench around the model
     - 0
     - 0
     - no corner
     - 0
     - model and RTL in Icarus
     - CI (logic)
   * - Unknown logic outputs after reset (Icarus)
     - 0
     - 0
     - no corner
     - 0
     - RTL
     - CI (logic)
   * - Routing violations of the logic, stock OpenROAD flow
     - 0
     - 0
     - slow and fast
     - 0
     - routed logic
     - CI (flow)
   * - Setup slack of the logic, slow and fast corners, 5 % derate
     - at least 0 ns
     - 18.13 ns
     - slow
     -
     - routed logic
     - CI (flow)
   * - Hold slack of the logic, slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.101 ns
     - fast
     -
     - routed logic
     - CI (flow)

The calibration bench holds the code within half a step. With 120 uVrms of
noise on each latch decision and 2 mV of latch offset, the held code scatters
by 0.20 to 0.49 LSB over 200 seeded calibrations at each of four true codes,
against the 0.5 LSB that the offset budget allows for it. A transient has no
device noise, so the offset rows above do not contain this spread.

The specification's stretch rows are met at every corner: gain error at most
1.0 % in both ranges and offset after trim at most 100 uV, also over the
mismatch run. The offset rows use a search elaborated with two tracking
decisions, because a transient has no device noise. The noise figure is the sum in
power of two .noise runs with each phase held static (ngspice has no periodic
noise analysis): 105.3 uVrms sampled in phi1 and 33.0 uVrms from the amplify
phase. The drawn core covers 0.173 mm2 and passes the kit's DRC and LVS.

Supply rejection
----------------

With 10 mV (peak) of sine on VDD, OUT at the end of phi2 moves by the
figures below, referred to the input, and the rejection is 20 log10 of 10 mV
over that move. The input is held at half of full scale (+9 mV at gain 16,
+37.5 mV at gain 4) with code 29 loaded. Each window carries six periods of
ripple, and the frequencies sit 230 kHz off a harmonic of the clock so that
the sampled phase moves from period to period. The bound of 46 dB (50 uV) is
the project's own, at every frequency, range and corner. Runs: the ripple and ripple_tt benches in the CI run of 744059b, extracted core.

.. list-table::
   :header-rows: 1

   * - Ripple on
     - Gain
     - 230 kHz
     - 730 kHz
     - 2.23 MHz
     - Corner
   * - VDD
     - 16
     - 61.1 dB
     - 58.5 dB
     - 64.3 dB
     - tt
   * - VDD
     - 4
     - 65.1 dB
     - 62.3 dB
     - 58.3 dB
     - tt
   * - VDD
     - 16
     -
     - 57.0 to 61.8 dB
     - 63.4 to 66.8 dB
     - ss_hot, ss_cold, ff_cold
   * - VDD
     - 4
     -
     -
     - 53.1 to 60.7 dB
     - ss_hot, ss_cold, ff_cold
   * - VSS
     - 16
     - 41.0 dB
     - 29.0 dB
     - 29.6 dB
     - tt, reported
   * - VSS
     - 4
     - 38.3 dB
     - 28.0 dB
     - 22.8 dB
     - tt, reported

The least VDD rejection is 53.1 dB (22.2 uV) at gain 4, 2.23 MHz and ss_hot.
Every PMOS gate of the OTA is referred to VDD, so a supply move reaches OUT
only through the output conductance of its current sources and through the
small error with which vbp follows VDD. Ground bounce is another matter (see
"Limitations").

Timing
------

::

              |<---------------- one period, 2 us --------------->|
    CLK     __/'''''''''''''''''''''''''\_________________________/'''''
              |  phi1, auto-zero        |  phi2, amplify          |
    RANGE     ^ registered
    INP, INN                            ^ sampled
    OUT          near VCM               |  moves to the new level
                                        |  within 1 mV in 455 ns ^ read here,
                                        |  (tt), 651 ns (ss_hot)   20 ns before
                                                                   the edge

The input is sampled at the falling CLK edge, and OUT holds the result from
the end of that phi2's settling until the next rising CLK edge. In phi1 OUT
returns close to VCM, so every amplify phase steps from there and the full
settling time applies to every reading. The benches read OUT 20 ns before the
rising CLK edge. Inside the IP, phi1e opens S3 at least 0.30 ns before phi1
opens S1 and S4, and phi1 and phi2 never overlap, with gaps of 0.40 ns or
more (``make review``, clkgen_timing at tt, ss_cold and ff_cold, schematic).

RANGE is registered on the rising CLK edge, and the range switches move only
once phi2 is low, so a new gain applies from the amplify phase after the next
rising edge. A RANGE change inside a phi2 does not disturb that phase (the
system bench moves RANGE 300 ns into a phi2 and counted no miss at any
corner). Calibration forces gain 16 whatever RANGE is.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Timing
   * - CAL rising edge to the start of the search
     - synchronised by three flip-flops on falling CLK edges, then two periods
       of settling with the input shorted
   * - CAL high time
     - across at least one falling CLK edge (2 us is enough). CAL must also
       be low at a falling edge before it rises, so a second calibration
       needs CAL low for a period in between.
   * - CAL rising edge to CAL_DONE rising
     - on the 273rd falling CLK edge after CAL rises, 544 to 546 us at
       500 kHz (544.5 us in the product calibration run at tt,
       ``make calibration``)
   * - CAL during calibration
     - ignored
   * - TRIM_LOAD
     - high across at least one falling CLK edge, with TRIM_IN steady around
       that edge. It is ignored while calibration runs.
   * - Code from TRIM_LOAD to the DAC
     - from the falling CLK edge that loads it, so the phi2 that begins there
       uses the new code
   * - RST_N low
     - trim register 32 (mid-scale), CAL_DONE and CAL_CLIP low, gain 4 until
       the first rising CLK edge registers RANGE
   * - After the supply ramp
     - supply current and VX in their working ranges 10 us after the ramp,
       and from the fifth amplify phase after RST_N rises OUT is within the
       output window and within 1 mV of the tenth phase (start-up bench,
       ramps of 1 and 10 us, every corner)

During calibration OUT does not follow the input, because the IP shorts its
input and applies trial codes. The search runs twice, the second time with the
latch inputs swapped. Each time it sets the six bits with one latch decision a
bit and then tracks the threshold for 128 periods, stepping the code by one on
each decision, and its estimate is the mean of the codes it tried. The trim
register takes the rounded mean of the two estimates. With 120 uVrms of noise
on each latch decision the held code scatters by at most 0.49 LSB (the logic
bench, model).

Production trim
---------------

The trim code must be found at 27 C and 1.2 V, because the offset left after
trim was characterised with the code from that point held over the whole
supply and temperature range. The part is not calibrated again in the field.

At test:

1. Power the part at VDD = 1.2 V and 27 C with CLK at 500 kHz, IBIAS and VCM
   applied, and INP and INN inside the common-mode range. The input level does
   not matter, because calibration shorts the input inside the IP.
2. Hold RST_N low until the supply has settled, then release it and wait
   five clock periods (10 us).
3. Raise CAL and keep it high across at least one falling CLK edge.
4. Wait until CAL_DONE is high (546 us at 500 kHz is always enough).
5. Read TRIM[5:0] and CAL_CLIP.
6. If CAL_CLIP is low, store the TRIM code in the product's non-volatile
   memory (fuses or OTP outside the IP).

After every power-up:

1. Hold RST_N low while the supply ramps, then release it.
2. Set TRIM_IN[5:0] to the stored code.
3. Raise TRIM_LOAD across at least one falling CLK edge, then lower it.
4. Read TRIM[5:0] back and compare it with the stored code. OUT is valid
   from the first amplify phase that uses the code, but not before the fifth
   amplify phase after RST_N rises.

CAL_CLIP high means that the estimate of at least one of the two searches
rounds to code 0 or 63, so the offset before trim lies at or beyond the edge of
the trim range and the stored code may leave more than 250 uV. Repeat steps 3 to 5 once. If
CAL_CLIP is high again, reject the part. The largest offset before trim in
the CI run was 180 uV against a trim range of about +-1.27 mV, so a clip
points to a defect rather than to normal spread.

Curves
------

The curves are drawn by ``measure/plots.py`` (``make plots``) from the tables
that the benches write into their run folders, and the small print under each
names the run folder and its view. Every curve but the drift comes from the run
folders of the CI run of 744059b (its build/signoff folder in the clean clone).

.. figure:: plots/settling_ss_hot.png

   Full-scale steps at gain 16 at ss_hot, from OUT near VCM to +FS and to
   -FS, and the error against the final value with the 1 mV band (settling
   bench, CI, extracted core).

.. figure:: plots/loop_az.png

   Loop gain of the auto-zero phase at both range settings, at tt, at
   ff_cold and at the crossing of ss, 1.08 V, 0 C, bcs passives and 0.8 V of
   input common mode (loop bench, CI, extracted core).

.. figure:: plots/loop_amplify.png

   Loop gain of the amplify phase in both ranges at tt and at ss_cold, the
   corner with the least margin (the same runs).

.. figure:: plots/noise_tt.png

   Input-referred noise density at gain 16 at tt, each term from a .noise
   run with its phase held static, and their sum in power. The terms
   integrate to the 105.3 and 33.0 uVrms of the noise row (noise bench, CI,
   extracted core).

.. figure:: plots/offset_drift.png

   Offset after trim at gain 16 with the code found at 27 C and 1.2 V and
   held at each end of the supply and temperature range, at the tt, ff, ss,
   sf and fs processes (``make offset-drift``, a make target outside CI,
   schematic, circuit of 744059b). Every process found code 32, and the
   largest figure is 17.3 uV (ss, 1.20 V, 27 C).

.. figure:: plots/trim_transfer.png

   Input-referred offset at gain 16 against the trim code at tt, from the
   model bench's static run of the front end with the DAC (code 0 and each
   bit alone, summed), which gives the model its trim step of -40.8 uV a code
   (model bench, CI, extracted core).

.. figure:: plots/ripple.png

   Input-referred rejection of 10 mV of ripple on VDD at tt and at the
   corner with the least rejection, for both ranges, with ripple on VSS at
   tt beside it (the ripple and ripple_tt benches in the CI run of 744059b, extracted core).

.. figure:: core_layout.png

   The drawn core: OTA, compensation, range switches, S3 to S5 and the
   common-centroid capacitor array (``layout/plot.py`` from
   build/gds/core.gds).

Limitations
-----------

These points are known. None of them misses a row of the specification.

* The trim step drifts by 6.5 to 12.7 % over 0 to 105 C at the crossings
  against the design's 5 % (``make crossings``, doc/crossings.rst, schematic,
  circuit of 744059b). The codes found are close to mid-scale, so the offset
  after trim stays within 17.3 uV at every supply and temperature of the five
  processes (the drift run above). A part that needs the whole trim range
  would move by up to about 150 uV.
* OUT follows ground bounce above about 100 kHz. 10 mV of sine on the IP's
  VSS against the ground of the input, VCM and the load moves OUT by up to
  727 uV referred to the input (22.8 dB, gain 4, 2.23 MHz, tt, ripple
  benches, extracted core). The second stage's driver has its source on VSS,
  and above the loop's bandwidth Cc holds its gate to OUT. Take the reference
  of the input and of VCM at the IP's VSS, where a bounce is common to every
  input, or keep the IP's VSS quiet against it.
* The model has no supply input. Ripple on VDD moves OUT by at most 22.2 uV
  at the input (see "Supply rejection"), which is below what the model bench
  can resolve against its 2 mV agreement.
* The drawn core covers 0.173 mm2, and the summing node X carried 337 fF of
  wiring in the extraction of ffcbf32, so its parasitic with the OTA's input is about 0.54 pF against the
  plan's 0.2 pF. X also sits 11.6 and 11.9 fF from phi1e and phi1eb. The wiring capacitance from X to OUT is
  2.07 fF against the plan's 0.3 fF. The gain, settling and noise rows are
  met all the same.
* Only the amplifier core is drawn. The clock generator, bias, DAC, latch,
  input switches and logic are simulated from their schematics.
