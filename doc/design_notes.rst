Design notes
============

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures name the run that made them and the view.

Trim DAC reference relaxed in phi2
----------------------------------

The first offset search at tt (``signoff sim signoff/cutazi.toml offset
--corner tt --samples 0``, schematic) found codes 35 and 48 for the two
searches, and the held mean left -639 uV. OUT was not a function of the code.
In every phi2 the cell drains of the DAC ramped up for about 450 ns and then
fell together by 0.1 V, and OUT followed with a 20 mV sawtooth.

The cause was the unit reference. The node ``diff``, the follower and ``gref``
form a loop whose crossover (gm of the reference device over the few fF on
``diff``, near 90 MHz) sat far above the pole of the follower's 1 uA driving
the 4 pF of cell gates on ``gref`` (about 1 MHz). The phi2 edge kicked it into
a relaxation oscillation.

A 2 pF gate capacitor on ``diff`` now makes that node dominant, and the
follower runs at 5 uA, so the crossover is near 8 Mrad/s against 33 Mrad/s at
``gref``. With code 48 held for five periods OUT is flat in phi2, and the step
is 33 uV a code at the input (dev run of the hold deck at tt, schematic).

Operating point of the whole circuit
------------------------------------

The DC operating point of the whole circuit failed in gmin and source
stepping, and ngspice fell back to a transient operating point that took about
a minute a run. The joined input plates, X and Y have no DC path in either
phase, so the problem is ill-posed. Every whole-circuit bench now starts with
``uic`` from zero and ramps VDD in 100 ns, as a part does, and reset is
released after the ramp.

Benches ran their transient twice
---------------------------------

A deck with both a ``.tran`` line and ``run`` in its control section ran the
analysis again after the control section in batch mode, and ``.meas`` results
are not vectors that ``let`` can use. Analyses and measures now sit in the
control section only.

One transient a process with d_cosim
------------------------------------

A second ``tran`` in one ngspice process found the Icarus simulation finished
("This VVP simulation has already run and can not be reused"), so the
calibration logic was dead in the second run. The offset bench (search, then
hold) and the start-up bench (two ramps) therefore run one ngspice process a
transient, from ``measure/offset.py`` and ``measure/startup.py``. The offset
bench keeps the netlist and the seed identical in both processes, so both see
the same mismatch draw.

Simulation time of the whole circuit
------------------------------------

The first supply run took 44 CPU-s a simulated microsecond. XSPICE lowers
``trtol`` to 1 for the whole circuit when any A device is present, and a 2 ns
print step also capped the time step. ``set xtrtol=7`` restores the default,
and the whole-circuit benches use a 20 ns print step, because the steps
around the clock edges are set by the local truncation error anyway. Together
with the ramped start these gave about 6 CPU-s a microsecond at tt.

Clock edges set the time step
-----------------------------

In the first whole-circuit run at tt (``signoff sim signoff/cutazi.toml
system --corner tt``, schematic) 87 % of the 790 time points of each period
fell in the 10 ns after the two clock edges. The clock generator then had
twelve four-stage delay cells, two in each lead and four in each feedback
path, and a run took about 8 CPU-s a simulated microsecond.

One delay cell in each lead and each feedback path still keeps every phase
pair apart at every corner. ``signoff sim benches/review.toml clkgen_timing
--corner tt,ss_cold,ff_cold`` (schematic, real loads) gives these margins:

.. list-table::
   :header-rows: 1

   * - Corner
     - phi1e ahead of phi1
     - phi1 low to phi2 rising, strict
     - phi2 low to phi1e rising, strict
   * - tt
     - 0.42 ns
     - 0.93 ns
     - 0.57 ns
   * - ss_cold
     - 0.58 ns
     - 1.35 ns
     - 0.84 ns
   * - ff_cold
     - 0.30 ns
     - 0.66 ns
     - 0.40 ns

The supply bench at tt went from 36 to 26 CPU-s.

Tolerance of the transient
--------------------------

A looser ``reltol`` would halve the run time, so we measured what it costs.
With codes 16 and 48 held at 105 C (``signoff sim benches/review.toml
trim_step --corner tt --at temp=105``, schematic) the offsets read
937 and -207 uV at ``reltol=2e-5``, 921 and -223 uV at ``1e-4`` and 903 and
-246 uV at ``5e-4``, while the step stayed at 35.7 uV a code. The error is
common to both codes, so a trim search run at the same tolerance cancels most
of it, but the untrimmed figure carries it in full. At ``1e-3`` the same run
stopped with "timestep too small" at a clock edge. Every bench therefore keeps
``reltol=1e-4``, where the offset error is about 16 uV.

Time step at the clock edges
----------------------------

The first run of every bench at every corner (``signoff run
signoff/cutazi.toml``, schematic) stopped in three places with ngspice's
"Timestep too small ... trouble with node vcm": the offset search at ff_cold
and in sample 12 at tt, both at a rising CLK edge, and the loop operating point
at ss_cold (next entry). The benches then drove VCM through 100 Ohm with
nothing else on the node. A reference pin of this kind is decoupled on the die
and on the board, so every bench now has 10 pF on VCM beside the 100 Ohm. That
did not end the stops: the mismatch run at ff_cold (``signoff sim
signoff/cutazi.toml offset --corner ff_cold``) still stopped in three of
sixteen samples, each 0.3 ns into a rising CLK edge, where no node moved by
more than 4 mV in the last accepted steps.

Reruns of the failing decks with one setting changed (``rshunt=1e12``,
``abstol=1e-10``, ``vntol=1e-5``, 1 Ohm in series with the VCM capacitor,
ngspice's default ``xtrtol``, another threshold of the CLK bridge, a 1.2 ns
CLK edge, ``method=trap``) each cleared some stops and not others, and whole
runs with ``method=trap`` or ``rshunt=1e12`` stopped in other places, among
them the system run at tt. Each stop is reproducible: the same deck stops at
the same time when run again.

The gain deck at ff_cold was then run with print steps of 16 to 23 ns, which
also set its largest time step (dev runs, schematic, with the logic in
d_cosim). Without another limit, the run at 20 ns, the bench's own, stopped at
7.5 us and the other seven passed. With the time step held to 5 ns all eight
passed, for about 45 % more time points. The settling bench, which always ran with
a 2 ns limit, never stopped in any whole run.

The gain, supply and system decks therefore hold the time step to 5 ns. The
offset and start-up benches, whose runs are many and long, run with the 20 ns
print step as the only limit, and a run that stops this way is made once more
with the time step held to 5 ns; the bench prints a note that says so, and a
second stop fails the bench (``measure/runner.py``). The configurations run
``reltol=1e-4 method=gear``.

This did not end it. In the CI run of that revision (``.ci/run`` on a clean
clone) the gain deck still stopped at 7.5 us and the system deck at 11.5 us,
both at ff_cold and at a rising CLK edge, with the 5 ns limit; one offset run
(sample 8 at tt) stopped and passed when made again. The gain rows at ff_cold
and the function row at ff_cold are therefore not measured, and stand in
signoff/pending. The cause inside the edge is not found yet, and the next step
is to find the device or the co-simulation event that fails to converge there,
rather than to try more settings.

Operating point of the loop and noise benches
---------------------------------------------

At ss_cold the loop bench found no operating point: the first iteration, gmin
stepping, source stepping and ngspice's transient operating point all failed
(``signoff sim signoff/cutazi.toml loop --corner ss_cold``). A transient from a
0.1 us supply ramp of the same netlist settled to a sane state (OUT 0.662 V,
188 uA from VDD), so the circuit was not at fault. Nodesets on the bias nodes
and on the latch, and ``rshunt``, did not help; leaving out the latch or the
DAC did not either. With the clock generator replaced by sources holding the
phases, the transient operating point was found. The AC and noise benches
therefore use ``benches/include/afe_static.spice``: the same blocks and
connections as ``circuit/afe.spice``, with the phases held by sources. At tt the
loop figures are unchanged by the swap (85.17 deg and 64.2 dB in both).

With ``rshunt=1e12`` in the loop and noise decks (it is not used elsewhere),
1 TOhm resistors then broke the amplify phase at ss_hot: the post reported a loop
gain below 1 at 10 Hz. X, the joined input plates and Y were held at their
auto-zero levels by 1 TOhm resistors, and with 1 TOhm from every node to
ground as well X sat at 0.965 V against 0.668 V at OUT. Inductors of 1e12 H
now do that job: a short at DC, 6e13 Ohm at 10 Hz and silent. With them and
``rshunt`` the DC operating point converged in gmin stepping at ss_cold and
ss_hot in both phases, with X on OUT (dev runs of the loop deck, schematic).

An ``optran`` line with a supply ramp was tried first and is not used: the
ramp also applied to the operating point, which then had IBIAS at zero and
gave a loop gain of a circuit that was off (UGF 1.8 MHz at ss_cold).

Open-loop gain below 64 dB at the slow corners
----------------------------------------------

Once the loop bench ran at every corner (``signoff sim signoff/cutazi.toml
loop --corner tt,ss_hot,ss_cold,ff_cold``, schematic), the DC gain read
64.2 dB at tt, 60.8 dB at ss_hot, 62.6 dB at ss_cold and 64.7 dB at ff_cold
against the specification's 64 dB. The phase margins had room: 79.7 to
95.1 deg in auto-zero and 91.5 to 94.3 deg in the amplify phase.

The sizing script predicted the miss (``make sizing``: 63.8 dB at ss_hot with
ideal cascodes). The first stage's gain is gm1 times the output resistance of
the input device alone, because the pair has no cascode of its own under the
PMOS cascodes, and the second stage runs at L = 0.5 um. The first stage's
output resistance is set by xm1 and xm2 at L = 0.75 um, so a longer input pair
and second stage, with the DAC replica following the pair's density, are the
way to the missing 3.2 dB. That change moves the pole splitting, the trim step
and every bench, so it was not made in this first cut; the row stands in
signoff/pending with its best figure. No attempt at it is recorded yet.

Open-loop gain below 64 dB at the slow corners, continued
---------------------------------------------------------

The input pair now has a cascode of its own (xm1c and xm2c, 32 um by 0.5 um,
their gates on the new bias net ``vbcn``), so the first stage's output
resistance is a cascoded input device against the cascoded PMOS load. The
sizing script computes A0 from the swept gm/gds of every device in the signal
path (``make sizing``) and gives 87.2 dB at ss_hot. It takes the input device's
gm/gds at 0.3 V, which is an upper bound, because under its cascode the device
runs at 0.09 to 0.18 V.

The cascode costs headroom. Node 1 sits at VDD - Vsg6, which is 0.56 V at
ss_cold and 0.63 V at fs, 1.08 V and 105 C, and the tail sits at VX - Vgs1. The
input device and its cascode run in weak inversion and want about 4 kT/q each,
so the stack between the tail and node 1 needs about 0.19 V at 0 C and 0.26 V
at 105 C.

First attempt: VX from a follower pair near 0.8 V. VX was taken as VCM less
the Vgs of an NMOS follower, plus a small rppd drop, plus the Vsg of a PMOS
follower, with ``vbcn`` 0.07 V above VX through a second, matched follower.
VX came out at 0.77 to 0.79 V at the four corners and held over supply, but it
left the cascoded pair no room. The operating point (``benches/unit/ota_op.sp``
with the cascode nodes printed, through a scratch configuration, schematic)
read:

.. list-table::
   :header-rows: 1

   * - Corner
     - VX
     - Node 1
     - Tail
     - Vds of xm1
     - Vds of xm1c
   * - ss_cold
     - 0.782 V
     - 0.560 V
     - 0.391 V
     - 0.065 V
     - 0.103 V
   * - ss_hot
     - 0.793 V
     - 0.612 V
     - 0.455 V
     - 0.072 V
     - 0.085 V
   * - fs, 1.08 V, 105 C
     - 0.827 V
     - 0.630 V
     - 0.533 V
     - 0.058 V
     - 0.039 V

The input device fell toward triode (gm/ID 14.5 at ss_hot, against 16.7 with
room), and fs is worse still, because a follower pair that adds a PMOS Vsg and
subtracts an NMOS Vgs moves VX up exactly where node 1 moves down. No loop run
was made with it.

Second attempt, kept: VX at VCM. ``bias`` now takes ``vcm`` and passes it to VX
through about 1 kOhm of rppd, which carries no DC and is stiffer than the
former 7 kOhm follower. The tail then sits at VCM - Vgs1 (0.24 V at ss_cold),
and ``vbcn`` is VCM less the Vgs of an NMOS follower plus the Vsg of a PMOS
follower, about 0.74 V at every corner and 0.69 to 0.79 V at the crossings.
VX - VCM is zero, so the finite-gain offset term of 1.06 (VX - VCM) / A0 is
gone at every supply and temperature, and the gain-16 step from VX is 0.288 V
each way. Operating point (``signoff sim benches/review.toml ota_op --corner
tt,ss_hot,ss_cold,ff_cold`` and ``--corner sf_hot,fs_hot --at vdd=1.08,1.32``,
schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Node 1
     - Tail
     - vbcn
     - Vds of xm1
     - Vds of xm1c
   * - tt
     - 0.737 V
     - 0.291 V
     - 0.744 V
     - 0.136 V
     - 0.310 V
   * - ss_hot
     - 0.615 V
     - 0.298 V
     - 0.743 V
     - 0.131 V
     - 0.186 V
   * - ss_cold
     - 0.563 V
     - 0.238 V
     - 0.743 V
     - 0.126 V
     - 0.199 V
   * - ff_cold
     - 0.891 V
     - 0.312 V
     - 0.736 V
     - 0.135 V
     - 0.443 V
   * - sf, 1.08 V, 105 C
     - 0.686 V
     - 0.312 V
     - 0.687 V
     - 0.094 V
     - 0.280 V
   * - fs, 1.08 V, 105 C
     - 0.635 V
     - 0.358 V
     - 0.779 V
     - 0.159 V
     - 0.117 V

The follower pair on ``vbcn`` still anti-tracks at sf and fs, which is why the
split between the two devices is least even there. Bench figures with this
circuit (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_gain_db
     - pm_az_deg
     - pm_amplify_deg
     - rz_gm6
     - error_g16_pct
     - error_g4_pct
     - time_g16_ns
   * - tt
     - 87.8
     - 84.1
     - 91.5
     - 4.45
     - 0.12
     - 0.10
     - 415
   * - ss_hot
     - 79.9
     - 86.8
     - 91.6
     - 4.78
     - 0.95
     - 0.69
     - 657
   * - ss_cold
     - 86.6
     - 84.4
     - 84.0
     - 5.09
     - 0.22
     - 0.26
     - 464
   * - ff_cold
     - 90.2
     - 78.8
     - 91.3
     - 4.04
     - stopped
     - stopped
     - 308

The loop figures come from ``signoff sim signoff/cutazi.toml loop --corner
tt,ss_hot,ss_cold,ff_cold``, the gain errors from ``signoff sim
signoff/cutazi.toml gain --corner tt,ss_hot`` and ``--corner ss_cold,ff_cold``,
and the settling times from ``signoff sim signoff/cutazi.toml settling
--corner tt,ss_hot,ss_cold,ff_cold``. The gain deck at ff_cold stopped at
11.5 us with ngspice's time step too small at a clock edge, as before (see
"Time step at the clock edges"). At tt the noise estimate is 109.2 uVrms
(sampled 104.3, amplify 32.4) and the supply current 193.5 uA (``signoff sim
signoff/cutazi.toml noise supply --corner tt``), against 116.7 uVrms and
203.7 uA before, because the VX follower and its resistor string are gone.

Settling at ss_hot went from 584 to 657 ns. Both full-scale steps now start
0.288 V from their end, where the positive one used to be about 0.23 V. The
gain error at ss_hot (0.95 %) is now mostly not the 18 / A0 term (0.18 % at
80 dB), and we have not yet split it into its parts.

The input pair's current density is unchanged (27 uA in 32 um), so the trim
DAC's replica keeps its size, and M6 is unchanged, so the Rz gate replica
keeps its own.

Offset that follows the supply after trim
-----------------------------------------

With VX at VCM the finite-gain term is gone, but the first drift run still
moved by 140 uV per 100 mV of supply after trim at tt, and read 245.1 uV at
1.32 V and 0 C (``make offset-drift``, schematic, doc/offset_drift.rst). Code 32
held at 27 C gave 90 uV at 1.08 V and 514 uV at 1.32 V, and a scratch copy of
the hold deck that also wrote X, Y, VX and the input plates showed where it
comes from. X and Y sit within 30 uV of each other in phi2 at both supplies,
and the plates' common mode steps by the same -12.7 mV at both, so neither the
OTA nor the input switches make the difference. The charge that S3 and S3b
leave when phi1e falls does. The NMOS half of each switch carries channel
charge in proportion to VDD - VX - Vth, and the half-size dummy takes back half
of it. That cancels only when the charge splits evenly, and S3 splits it
between X and OUT, which holds 1 pF and the OTA's output, while S3b split it
between Y and VX, which was 1 kOhm with little capacitance (VX dipped by 15 mV
on the edge at 1.08 V). The difference grows with VDD.

We gave VX a stiff node of its own. Code 32 at 27 C in the same scratch deck:

.. list-table::
   :header-rows: 1

   * - Capacitor on VX
     - 1.08 V
     - 1.32 V
   * - none
     - 90.1 uV
     - 513.8 uV
   * - 0.5 pF
     - -1.9 uV
     - 97.0 uV
   * - 1 pF
     - -6.0 uV
     - 49.1 uV
   * - 2 pF
     - -8.3 uV
     - 20.6 uV

2 pF of cap_cmim (``xcvx`` in ``bias``, 36.5 um square) was kept. The VX
resistor and it settle in 2 ns, and the drift run then read 11.5 uV per 100 mV
and 60.2 uV at most after trim at tt. With the plate anchors of the next
section the final run reads at most 34.5 uV after trim at either process, with
1.9 uV per 100 mV and 0.7 uV per 10 C at tt (doc/offset_drift.rst). Offset
before trim fell from 288 uV to -12 uV at tt, 27 C and 1.2 V, so the trim
range is now left almost whole for mismatch.

Gain error at ss_hot
--------------------

At ss_hot the gain error read 0.93 % at gain 16 and 0.69 % at gain 4
(``signoff sim signoff/cutazi.toml gain --corner ss_hot``, schematic, with
``xcvx``), against 0.10 and 0.05 % at tt. The 18 / A0 term at 79.9 dB is only
0.18 %, and at gain 4 the like term is 0.05 %. A copy of the gain deck that
also wrote X, Y and the input plates split the rest:

.. list-table::
   :header-rows: 1

   * - Part at gain 16, ss_hot
     - Share
     - How it was found
   * - X and Y following OUT
     - 0.73 %
     - X - Y at the end of each phi2, less the A0 part
   * - 18 / A0
     - 0.18 %
     - A0 of 79.9 dB from the loop bench; X - Y moved 58 uV of 290
   * - charge injection and parasitic at X
     - 0.01 %
     - the remainder (0.926 % measured, 0.913 % from X - Y)
   * - capacitor ratio
     - 0
     - equal units on the schematic; 0.09 % a sigma from the kit's matching

The same deck with the input common mode at 0.6 V in place of 0.4 V read
0.88 %, so the input level, and the switches' injection that goes with it,
moves the error by only 0.05 %. The parasitic at X enters through C_X in the
A0 term and is covered there.

The joined input plates float in phi2. With only their own parasitics to
hold them, X, Y and the plates followed OUT by about a quarter of its step,
+61 mV at the positive full-scale step and -72 mV at the negative one. Y's
feedback unit goes to VCM and X's to OUT, so nothing else holds their common
mode. When the common mode rises, the tail rises under the fixed cascode gate
``vbcn`` and the input device's Vds (0.131 V at ss_hot) falls toward 0.07 V, so
its gm drops and X - Y moved by 290 uV between the two steps. At gain 4 the
feedback capacitor is four times larger and the swing larger still, which is
why the gain-4 error is nearly as large.

A capacitor from each plate to ground (``XCbp`` and ``XCbn`` in
``inswitch``) gives the common mode something to hold. The differential
charge is unchanged, and the common-mode charge cancels between X and Y.

.. list-table::
   :header-rows: 1

   * - Plate capacitor
     - X at +FS and -FS
     - error_g16_pct
     - error_g4_pct
     - Noise at tt
   * - none
     - +61, -72 mV
     - 0.93
     - 0.69
     - 109.2 uVrms (without ``xcvx``)
   * - 0.25 pF
     - not read
     - 0.66
     - 0.50
     - 109.95 uVrms
   * - 0.5 pF
     - +32, -37 mV
     - 0.57
     - 0.40
     - 111.0 uVrms
   * - 1 pF
     - +24, -26 mV
     - 0.50
     - 0.31
     - 113.1 uVrms, from its two terms

X is read against VX at the end of each gain-16 phi2 in the scratch copy of
the gain deck. The gain errors come from ``signoff sim signoff/cutazi.toml gain --corner
ss_hot`` and the noise from ``signoff sim signoff/cutazi.toml noise --corner
tt`` (a .noise estimate), all on the schematic. The anchor costs sampled
noise, because a plate held by it follows X less at high frequency, so less of
the OTA's own noise on X cancels in the charge that phi1 leaves. The sampled
term went from 104.3 uVrms before ``xcvx`` and the anchors to 105.1, 106.2 and 108.4 uVrms
with 0.25, 0.5 and 1 pF. We keep 110 uVrms at tt as margin, so 0.25 pF was kept
(109.95 uVrms, sampled 105.1 and amplify 32.3). With the anchors' top plate on
ground instead, the static noise deck read the amplify term as 20.1 uVrms at
0.5 and 1 pF (108.1 and 110.4 uVrms in all), which the orientation of a
capacitor to ground should not change. We take the larger figure, which also
matches the 32.4 uVrms read before the anchors. The rest of the common-mode
error could go with more headroom under the cascode, but ``vbcn`` already
leaves xm1c only 0.117 V at fs, 1.08 V and 105 C.

Operating point and time step with the plate anchors
----------------------------------------------------

With the anchors in, the loop bench lost its operating point in the auto-zero
run at tt and ff_cold. Gmin stepping, source stepping and the transient
operating point all failed, on node vcm. ``benches/loop.sp`` now gives the
auto-zero loop's nodes their expected levels with a ``.nodeset`` (the input
plates at the input common mode, X, Y, OUT and VCM at 0.6 V), and every corner
and crossing converges.

The offset search deck then stopped at 2.5 us at tt with the time step too
small at a clock edge ("cause unrecorded"), with the anchors' top plate on
ground. With the top plate on the plate node and the bottom plate on ground it
ran through, as did the drift and gain decks, so that orientation was kept.
The anchor then gets no help from its own bottom-plate parasitic, which does
not change its value much.

Bench figures with the anchors and the VX decoupling
----------------------------------------------------

The circuit as it now stands (cascoded pair, ``xcvx`` of 2 pF on VX, 0.25 pF
anchors on the input plates), on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_gain_db
     - pm_az_deg
     - pm_amplify_deg
     - rz_gm6
     - error_g16_pct
     - error_g4_pct
     - time_g16_ns
   * - tt
     - 87.8
     - 83.6
     - 91.3
     - 4.45
     - 0.10
     - 0.07
     - 402
   * - ss_hot
     - 79.9
     - 86.5
     - 91.3
     - 4.78
     - 0.66
     - 0.50
     - 633
   * - ss_cold
     - 86.6
     - 83.3
     - 83.3
     - 5.09
     - 0.15
     - 0.17
     - 446
   * - ff_cold
     - 90.2
     - 78.2
     - 91.2
     - 4.04
     - 0.04
     - 0.00
     - 304

The loop figures come from ``signoff sim signoff/cutazi.toml loop --corner
tt,ss_hot,ss_cold,ff_cold -j 2``, the gain errors from ``gain`` and the
settling times from ``settling`` with the same corners. The gain deck at
ff_cold now runs to its end, where it used to stop at a clock edge. At tt the
noise estimate is 109.95 uVrms (sampled 105.1, amplify 32.3) and the supply
current 193.4 uA (``signoff sim signoff/cutazi.toml noise supply --corner
tt``). Settling at ss_hot is 633 ns, 24 ns less than before the anchors,
because the plates' common mode no longer has to follow OUT as far.

Loop at the sf and fs crossings
-------------------------------

The loop bench at sf and fs with 105 C and both supply ends (``signoff sim
benches/review.toml loop --corner sf_hot,fs_hot --at vdd=1.08,1.32 -j 1``,
schematic, the circuit above):

.. list-table::
   :header-rows: 1

   * - Crossing
     - dc_gain_db
     - pm_az_deg
     - pm_amplify_deg
     - rz_gm6
   * - sf, 1.08 V, 105 C
     - 72.9
     - 87.8
     - 95.2
     - 5.59
   * - sf, 1.32 V, 105 C
     - 80.0
     - 83.9
     - 99.7
     - 6.69
   * - fs, 1.08 V, 105 C
     - 77.9
     - 73.2
     - 87.7
     - 3.33
   * - fs, 1.32 V, 105 C
     - 86.1
     - 77.0
     - 89.5
     - 3.37

Rz gm6 spans 3.33 to 6.69, against 4.04 to 5.09 at the locked corners, about
as wide as before the cascode (3.25 to 6.42). The zero then sits well off the
second pole at fs, but the lowest margin there is still 73.2 deg in auto-zero,
so no change was made. The lowest open-loop gain of all is 72.9 dB, at sf,
1.08 V and 105 C.
