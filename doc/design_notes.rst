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

Phase margin of the DAC reference loop
--------------------------------------

The DAC loop bench (``signoff sim signoff/cutazi.toml dac_loop --corner
tt,ss_hot,ss_cold,ff_cold -j 2``, schematic) injects a unit AC current into
``diff`` and then into ``gref`` in phi2 and reduces the four impedances to
the return ratio of the loop through those two nodes. A dev run with a Tian
probe cut into the follower's gate agreed within 0.1 deg (55.54 against
55.46 deg at tt, 51.84 against 51.80 deg at ff_cold).

With the 2 pF gate capacitor of the previous entry the margin was 55.5 deg at
tt, 73.2 at ss_hot, 57.1 at ss_cold and 51.8 at ff_cold, which misses the
specification's 55 deg at ff_cold. The crossover there (1.14 MHz) sat at 0.79
of the follower's pole on ``gref``. Doubling the capacitor to about 4 pF
(``xcd``, 24 um by 12 um in two fingers) puts the crossover near 0.5 MHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 pF on diff
     - 4 pF on diff
   * - tt
     - 55.5 deg at 0.94 MHz
     - 70.4 deg at 0.52 MHz
   * - ss_hot
     - 73.2 deg at 0.47 MHz
     - 82.0 deg at 0.24 MHz
   * - ss_cold
     - 57.1 deg at 0.99 MHz
     - 71.6 deg at 0.55 MHz
   * - ff_cold
     - 51.8 deg at 1.14 MHz
     - 67.9 deg at 0.64 MHz

The slower loop also recovers more slowly from the phi2 edge, with a time
constant near 0.3 us against the 1 us phase, and starts more slowly. With
4 pF the start-up bench at ss_cold (``signoff sim signoff/cutazi.toml startup
--corner ss_cold``) counted no failure, and the offset bench at tt without
mismatch (``signoff sim signoff/cutazi.toml offset --corner tt --samples 0``)
found code 39 in both searches, 288 uV before trim and 32.5 uV after it. The
gain and system benches in the next entries also ran with 4 pF. The offset
bench at the other corners and its mismatch run were not made again.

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
clone) the gain deck still stopped at 7.5003 us and the system deck at
11.5003 us, both at ff_cold and with the 5 ns limit; one offset run (sample 8
at tt) stopped and passed when made again. An earlier version of this note
placed those two stops at a rising CLK edge. The bench clock rises at 0.5 us
and falls at 1.5 us in every 2 us period, so 7.5 and 11.5 us are falling
edges, and the stops came 0.3 ns into them.

Stops inside the falling clock edges
------------------------------------

The cause of those two stops was found in the time steps around the edge. The
1 ns CLK edge was one linear segment, so the only breakpoints were its ends.
Inside it the step had grown to about 0.4 ns by the time the clock generator's
input inverters switched, and Newton failed on that step. ngspice then cut the
step and started again from the failed iterate, not from the last accepted
point. PSP through OSDI has no voltage limiting, so that iterate ran to NaN in
a few iterations and every later attempt failed with "Timestep too small".
The node that ngspice names in that message is only the first one in its list
(vcm here), not the node that ran away. The 5 ns limit and the retry with a
finer limit never reached inside the edge, which is why they cleared some
stops and not others.

Every bench clock is now a PWL whose edges are cut into ten 0.1 ns segments
(``benches/include/clock.spice``), so each 0.1 ns is a breakpoint and no step
crosses the switching point blind. The 5 ns limit and the retry in
``measure/runner.py`` are gone. The offset bench includes the same clock from
``measure/offset.py``, and the start-up bench multiplies it by the ramped
supply in a B-source, which keeps the PWL's breakpoints.

Runs since (schematic, ``reltol=1e-4 method=gear``, wall time with two
ngspice processes at most):

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Wall time
   * - ``signoff sim signoff/cutazi.toml gain --corner ff_cold,tt -j 2``
     - no stop; gain error 0.03 % (gain 16) and 0.01 % (gain 4) at ff_cold,
       0.12 % and 0.10 % at tt
     - 44 s for both corners
   * - ``signoff sim signoff/cutazi.toml gain --corner ss_hot,ss_cold -j 1``
     - no stop; 0.93 % and 0.69 % at ss_hot, 0.22 % and 0.26 % at ss_cold
     - 91 s, one corner after the other
   * - ``signoff sim signoff/cutazi.toml system --corner ff_cold``
     - no stop; calibration found code 48 without a clip, 0 misses, largest
       error of an amplify phase 0.63 mV from VCM + G Vin
     - 9 min 34 s

No stop remained in these runs. The system deck at the other corners
(``signoff sim signoff/cutazi.toml system --corner tt,ss_hot,ss_cold -j 2``)
then stopped twice: at tt at exactly 2.5 us and at ss_hot at exactly 116.5 us,
each with "Timestep too small" and a time step of 2.5e-20 s. ss_cold passed
(code 32, 0 misses). Both times are the start of a rising CLK edge and the
point where the clock's PWL, written once with ``r=0.5u``, wraps around. No
node ran away here: the step collapsed at the wrap, where ngspice's repeat
arithmetic sets a breakpoint a hair away from the edge's own. The tt run cut
to 3 us stops at the same 2.5 us in 10 s, and with the same clock written out
period by period it runs through. The bench clock is therefore now typed for
250 us by ``benches/include/clock_gen.py``, with no repeat.

With that clock the system deck runs through at tt (code 39, 0 misses, the
largest error 0.57 mV) and at ss_hot (code 34, 0 misses, 2.84 mV), in 9 min
24 s for both on two cores (``signoff sim signoff/cutazi.toml system --corner
tt,ss_hot -j 2``). At ff_cold and ss_cold it gives the same codes and
errors as with the repeated PWL (48 and 32, 0 misses, 9 min 17 s for both with
``--corner ff_cold,ss_cold -j 2``), and the gain deck at ff_cold and tt gives
the same gain errors to three digits (49 s for both).

Operating point of the loop and noise benches
---------------------------------------------

At ss_cold the loop bench found no operating point: the first iteration, gmin
stepping, source stepping and ngspice's transient operating point all failed
(``signoff sim signoff/cutazi.toml loop --corner ss_cold``). A transient from a
0.1 us supply ramp of the same netlist settled to a sane state (OUT 0.662 V,
188 uA from VDD), so the circuit was not at fault. Nodesets on the bias nodes
and on the latch, and ``rshunt``, did not help, and leaving out the latch or
the DAC did not either.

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

For a while the AC and noise benches held the phases with E-sources in place
of the clock generator, which the specification does not allow between the
IP's blocks. They now run ``circuit/afe.spice`` as it is, with CLK held by a
static source, and ``benches/include/static_phases.spice`` starts every stage
of the clock generator at the level that the held CLK gives it. Three things
were needed beyond those nodesets:

* The range latch (``rangectl``) is opaque in phi2 and holds either state, so
  in the amplify phase its storage node is pinned by a 1e12 H inductor from a
  source at the g16 level. With only nodesets the latch kept one state for
  both ranges at ss_hot, ss_cold and ff_cold, and the E-source version gave
  one margin for both ranges there without a warning.
* The gain 4 amplify phase is reached from the gain 16 one with ``alter`` and
  no reset. From scratch its operating point ran to NaN at ss_cold, and
  without the range-line nodesets the gain 16 one failed at tt.
* Each operating point prints the phase and range lines. ``measure.post``
  fails the loop and DAC loop benches if any line is more than 10 % of VDD
  from the level that the held CLK and g16 give it, and the noise deck prints
  no figure in that case.

The figures did not move where the old bench held the right state
(``signoff sim signoff/cutazi.toml loop --corner tt,ss_hot,ss_cold,ff_cold
-j 2``, schematic, both versions):

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - Margin in auto-zero
     - Margin at gain 16
     - Margin at gain 4
     - Rz gm6
   * - tt
     - 87.8 dB
     - 84.1 deg
     - 92.1 deg
     - 91.5 deg
     - 4.45
   * - ss_hot
     - 79.9 dB
     - 86.8 deg
     - 92.4 deg
     - 91.6 deg
     - 4.78
   * - ss_cold
     - 86.6 dB
     - 84.4 deg
     - 93.4 deg
     - 84.0 deg
     - 5.09
   * - ff_cold
     - 90.2 dB
     - 78.8 deg
     - 91.4 deg
     - 91.3 deg
     - 4.04

The auto-zero figures and Rz gm6 agree with the E-source bench to the last
printed digit at every corner, and so do both amplify margins at tt. At the
other three corners the E-source bench printed the same margin for both
ranges, because its range latch was not held. The whole run takes 36 s on two
cores.

The noise bench at tt (``signoff sim signoff/cutazi.toml noise --corner tt``,
schematic) gives 109.3 uVrms at gain 16, with 104.3 uVrms sampled in phi1 and
32.4 uVrms from the amplify phase. The E-source deck on the same circuit no
longer finds an operating point at tt, so there is no figure to set beside it
(the 116.7 uVrms in the README is from the OTA before its cascode). A run with
device contributions (the same deck with a summary point) shows that the
poly resistors are not silent: the rppd between VCM and VX adds 14.7 uVrms of
body thermal noise and 2.7 uVrms at each end to the sampled term.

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

Drawn core
----------

The core is drawn by ``layout/core.py`` (``make layout``) and checked with
``signoff run signoff/core.toml``: KLayout DRC, LVS, a capacitance-only
extraction, the auto-zero loop of the core alone on its extracted netlist, and
the wiring capacitance from X to OUT. These are the failures met on the way,
with the fixes.

The cascoded input pair had no place in the drawing. Once the OTA gained
``xm1c`` and ``xm2c`` on ``vbcn``, the script stopped with "no placement for
xota.xm1c, xota.xm2c", because it refuses a device of the schematic that it
does not draw. The two cascodes are now drawn in the NMOS group beside the
pair, split into two units each in the same ABBA order, and their source nets
(``xota.c1``, ``xota.c2``) have bus tracks of their own.

LVS then refused the schematic: "the schematic holds ideal elements, which
can't be drawn: Cwx, Cwy, Cwout". These were the estimated wire loads on X, Y
and OUT from before the core was drawn. They are gone from
``circuit/core.spice``, because the extracted netlist now carries the real
wiring. A run with ``--schematic`` therefore has no wire loads on the core.
DRC passed at the first run of this revision.

The core loop bench found no operating point at ss_cold (gmin stepping,
source stepping and the transient operating point all failed), with the real
clock generator and CLK held high, while the other three corners ran. Nodesets
on the clock generator's nodes, at the levels that CLK high gives, let gmin
stepping converge at every corner. The range lines first came from a plain
inverter on g16, and when the range latch (``rangectl``) took its place the
operating point at ss_cold failed again, until its nodes were set as well.
``signoff run signoff/core.toml`` (extracted core, shielded layout of the next
section) then gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin in auto-zero
     - Unity-gain frequency
     - DC loop gain
   * - tt
     - 76.6 deg
     - 38.3 MHz
     - 87.8 dB
   * - ss_hot
     - 74.5 deg
     - 21.9 MHz
     - 79.1 dB
   * - ss_cold
     - 76.5 deg
     - 24.5 MHz
     - 86.6 dB
   * - ff_cold
     - 72.1 deg
     - 50.0 MHz
     - 91.1 dB

The loop bench of the whole circuit read Rz gm6 from ``@n.xafe.xcore.xota.xm6``
and ``xmz``, which do not exist in the extracted core ("no such device or model
name"), because the extraction renumbers the devices and splits them into
fingers. The bench now reads the operating point from copies of ``xm6`` and
``xmz`` whose terminals follow the core's nodes through controlled sources,
outside the circuit. ``tests/test_loop_probes.py`` keeps their sizes equal to
those in ``circuit/ota.spice``. On the extracted core at tt (``signoff sim
signoff/cutazi.toml loop --corner tt``, shielded layout) the bench gave
87.8 dB of DC gain, 76.6 deg in auto-zero, 88.9 deg in the amplify phase and
an Rz gm6 of 4.45. Note that the amplify-phase figures at gain 16 and gain 4
came out identical (88.90 deg at 7.44 MHz in both), so the range lines in the
static front end probably hold the same state in both operating points. The
cause is the range latch. ``rangectl`` passes g16 only while phi1 is high, so in
the amplify operating points the latch is opaque and its state is whichever
the DC solution lands on. After the layout change of the next sections the
same bench (``signoff sim signoff/cutazi.toml loop --corner tt``) read 91.6 deg at 2.17 MHz in both ranges, which is the
gain-16 feedback factor (0.056 times the 38 MHz of the auto-zero loop), while
7.44 MHz matches gain 4. The bench therefore measures one range, not chosen
by ``gain16``, and needs the latch state set for each range. The settling bench at tt on the extracted core read
430 ns (``signoff sim signoff/cutazi.toml settling --corner tt``).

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

X-to-OUT coupling
-----------------

The plan holds the coupling between X and OUT to 0.3 fF, because each fF adds
to Cf and costs 0.5 % of gain at gain 16 (R9). ``core_xout.c_x_out_ff`` reads
it from the extracted netlist as the capacitance from X to ``out`` and ``fb``
together, and ``signoff run signoff/core.toml`` prints it as the stretch row
``x_out_coupling``.

The first extraction had 4.8 fF between X and ``fb``, none between X and
``out``, and 1.5 fF between X and the feedback plate ``cfo``. The gain bench at
tt then read 0.68 % of gain error at gain 16 and 1.37 % at gain 4 (``signoff
sim signoff/cutazi.toml gain --corner tt``, extracted core), against 0.12 % and
0.10 % on the schematic with no wire loads (the same run with
``--schematic``). Gain 4 missed the 1.0 % stretch row.

The largest couplings were between neighbours that ran side by side over a
long way. On the bus, the Metal4 tracks of ``xe`` and ``cfoe`` lay next to each
other for the bus's whole length (21.7 fF), as did ``cfo`` and ``cfoe``
(21.1 fF) and ``xe`` and ``ye`` (17.7 fF). At gain 4 ``xe`` is part of X and
``cfoe`` part of OUT, so X to OUT came to 28 fF in that range. In the array
channels the Metal3 plate lines of X, ``xe``, Y and ``ye`` lay next to each
other at 1 um pitch over the array's height, which gave 38 fF between X and Y
and 17 fF between X and ``xe``. Every plate net of the array now has grounded
tracks on both sides on the bus, and a grounded line runs between every two
plate lines in the array channels, whose widths are now equal so that the
columns keep one pitch. After the change (same runs, extracted core):

.. list-table::
   :header-rows: 1

   * - Coupling
     - Before
     - After
   * - X to OUT and ``fb``
     - 4.80 fF
     - 4.95 fF
   * - X and ``xe`` to OUT, ``fb``, ``cfo`` and ``cfoe`` (gain 4)
     - 28.0 fF
     - 12.9 fF
   * - ``xe`` to ``cfoe``
     - 21.7 fF
     - 3.6 fF
   * - X to Y
     - 38.2 fF
     - 14.4 fF
   * - X to ground
     - 177 fF
     - 250 fF

.. list-table::
   :header-rows: 1

   * - View
     - Gain error at gain 16
     - Gain error at gain 4
   * - schematic, no wire loads
     - 0.12 %
     - 0.10 %
   * - extracted core, first layout
     - 0.68 %
     - 1.37 %
   * - extracted core, shielded
     - 0.96 %
     - 0.65 %

At the slow corners the shielded core read 1.31 % and 0.26 % at ss_hot, and
0.82 % and 0.57 % at ss_cold (``signoff sim signoff/cutazi.toml gain --corner
ss_hot,ss_cold``), so gain 16 misses the 1.0 % stretch row at ss_hot. At
ff_cold, where the gain deck had stopped at 7.5 us on the schematic, it ran to
the end on the extracted core and read 1.10 % and 0.72 % (``signoff sim
signoff/cutazi.toml gain --corner ff_cold``).

The shields cost 73 fF more on X, and the auto-zero margin of the core alone
moved by less than 0.2 deg at every corner. Gain 16 moved the other way,
although X to OUT did not change. With the OTA's gain near 88 dB the error
comes mostly from the capacitors, and at gain 16 it depends on how the totals
at X and at Y compare as well as on X to OUT, so the balance of the two
sides is the next thing to check.

Most of the 4.95 fF left between X and ``fb`` lies inside S3, whose two
terminals these are: its interleaved source and drain strips face each other
along every finger. In a trial on the first layout with S3 drawn at half its
width (``wn=8u wp=8u``, extracted with ``signoff extract``, not kept) X to
``fb`` read 3.0 fF instead of 4.8 fF, so about 3.6 fF scales with S3. S3b
shows about the same between Y and VX (6.5 fF). Shielding cannot remove the
part inside S3 without a narrower S3, and S3 is sized for the auto-zero loop
(R1).

S3 and S3b are now drawn with short drain metal (next section). Their drain
strips, on X and Y, keep Metal1 and contacts only over the middle 1 um of each
4 um finger, where the Metal2 strap lands, so the full-length source strips of
``fb`` face about a quarter of the length they did. The drain current runs
along the silicided diffusion to the middle contacts, which adds a few ohms to
a switch of about 400 Ohm. With the ``fb`` track moved next to the devices as
well, X to ``fb`` reads 2.07 fF (``signoff run signoff/core.toml``, extracted
core). That is still above the plan's 0.3 fF, so the stretch row stays printed
as missed. What is left is about 1.4 fF inside S3, between the source strips
and the drain diffusion and contacts, and about 0.7 fF where the X risers
cross the ``fb`` track.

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

Gain error of the extracted core
--------------------------------

In phi2 the two sampling plates are joined and float, so the charge on X, on Y
and on the joined plates is conserved. With an ideal OTA the solution moves X
and Y together by about half of the output step (8 Vin at gain 16). Any
capacitance from X to ground then draws charge through Cf and raises the gain,
and the same capacitance on Y lowers it. Coupling from X to OUT adds to Cf and
lowers the gain. So the gain depends on the balance of the two sides as well
as on X to OUT, and the two effects can cancel.

``python3 -m measure.balance build/extracted/core.spice`` solves these charge
equations with the array's plates, every wiring capacitor of the extracted
netlist and 240 fF of device capacitance on each OTA input (gates and
junctions, which the wiring netlist does not carry). It prints the gain error
that the wiring adds. The 240 fF is fitted to the first run below. We checked the estimate with two
dev runs of the gain deck at tt on the extracted core, the deck written by
``signoff sim signoff/cutazi.toml gain --corner tt`` with one capacitor added
on the core's nodes:

.. list-table::
   :header-rows: 1

   * - Added
     - Bench, gain 16
     - Estimate, gain 16
     - Bench, gain 4
     - Estimate, gain 4
   * - 20 fF from Y to ground
     - -1.16 %
     - -1.14 %
     - -0.65 %
     - -0.65 %
   * - 5 fF from X to OUT
     - -2.09 %
     - -2.08 %
     - -0.45 %
     - -0.46 %

So each fF from X to OUT costs 0.42 % at gain 16 and 0.09 % at gain 4, and
each fF more to ground on X than on Y gives +0.06 % and +0.03 %. A fF from
``xe`` to ground counts only at gain 4 (+0.03 %).

The shielded layout had these capacitances (extracted, ``signoff extract
signoff/core.toml core``, in fF):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring in all
     - To ground
     - To its own plate's far side
     - Largest other couplings
   * - X
     - 341.6
     - 249.7
     - 17.4 (``botp``)
     - Y 14.4, ``fb`` 4.95, ``xe`` 3.4, ``ye`` 3.4, ``cfo`` 1.4
   * - Y
     - 318.5
     - 222.3
     - 17.6 (``botn``)
     - X 14.4, VX 6.5, ``ye`` 4.1, ``cfoe`` 3.0, VCM 3.0
   * - ``xe``
     - 125.1
     - 90.5
     - 3.6 (``cfoe``)
     - X 3.4, ``ye`` 2.5, ``cfo`` 2.1
   * - ``ye``
     - 114.5
     - 77.6
     - 6.1 (VCM)
     - Y 4.1, X 3.4, ``xe`` 2.5
   * - ``cfo``
     - 111.3
     - 66.5
     - 1.4 (X)
     - ``fb`` 5.7, ``cfoe`` 3.9, ``xe`` 2.1
   * - ``cfoe``
     - 132.4
     - 96.9
     - 3.6 (``xe``)
     - ``cfo`` 3.9, Y 3.0

The plate straps give every unit about 1.1 fF from its top plate to its own
bottom plate, the same for each unit, so they leave the ratio alone. The
estimate for this layout is -0.87 % at gain 16 and +0.71 % at gain 4, and with
the schematic's -0.12 % and -0.10 % (``--schematic``) it matches the bench's
-0.96 % and +0.65 % at tt (gains 15.847 and 4.0259). The error figures that the
bench prints are magnitudes. At gain 16 the 4.95 fF from X to ``fb`` costs
-2.16 %, and X's 27 fF more to ground than Y gives back +1.56 %. X has seven
plate lines in the array and Y six, because the centre column holds no Csn
unit. At gain 4 that excess and the 13 fF that ``xe`` has more than ``ye``
(three array lines against two) give +0.89 % and +0.42 %.

So balancing X against Y alone would make gain 16 worse. With X to ground set
equal to Y the estimate is -2.43 %, past the 2 % limit. The estimate also
explains the first layout: X had 177 fF to ground against 145 fF on Y, and
the estimate of -0.57 % and -1.29 % with the schematic's part matches the
bench's 0.68 % and 1.37 %. The shields added 73 fF on X and 77 fF on Y, so
X's excess fell from 32 to 27 fF and gain 16 lost 0.3 %, while X to OUT did
not change. The fix must take X to OUT down first.

.. list-table::
   :header-rows: 1

   * - Layout
     - X to ``fb``
     - Estimate, g16 and g4
     - Bench, gain 16
     - Bench, gain 4
   * - shielded (before)
     - 4.95 fF
     - -0.87 %, +0.71 %
     - -0.96 % tt, 1.31 % ss_hot, 0.82 % ss_cold, 1.10 % ff_cold
     - +0.65 % tt, 0.26 % ss_hot, 0.57 % ss_cold, 0.72 % ff_cold
   * - attempt 1, ``fb`` track next to the devices
     - 4.29 fF
     - -0.60 %, +0.76 %
     - -0.70 % tt
     - +0.70 % tt
   * - attempt 2, as 1 with short drains in S3 and S3b, main Cfx unit moved
     - 2.07 fF
     - +0.57 %, +0.67 %
     - +0.47 % tt, -0.03 % ss_hot, +0.49 % ss_cold, +0.48 % ff_cold
     - +0.61 % tt, +0.21 % ss_hot, +0.52 % ss_cold, +0.70 % ff_cold

The bench figures come from ``signoff sim signoff/cutazi.toml gain --corner
CORNER`` on the extracted core (signs from the printed gains, and magnitudes
where the earlier runs kept no sign), and the estimates from
``measure.balance`` on each extraction. Attempt 1 was run at tt
only, because the estimate already put gain 16 near -1.05 % at ss_hot.

In attempt 1 the ``fb`` track moved from among the plate nets to the bus's
device side. The X risers had run beside the ``fb`` risers up the whole bus.
Attempt 2 added the short drains of the previous section, which took 2.2 fF
out of S3 and 2.1 fF from Y to VX out of S3b. It also moved the main Cfx
unit from the centre column to the centre row, so the three switched Cfx units
now fill two columns as the switched Cfy units do, and ``xe`` and ``ye`` have
112.7 and 112.9 fF. The common centroid is unchanged, because the four Cfx
units still take the four places beside the centre. Attempt 2 meets the 1 %
stretch rows in both ranges at all four locked corners. X keeps 27 fF more to
ground than Y on purpose, because it offsets the 2.07 fF left from X to OUT.
Equal ground on X and Y would give -1.00 % at gain 16 (estimate).

The core's own checks passed after attempt 2 (``signoff run
signoff/core.toml``: DRC, LVS, extraction, the layout fault caught), and the
auto-zero phase margin of the core alone moved by less than 0.3 deg: 76.4 deg
at tt, 74.4 at ss_hot, 76.4 at ss_cold and 71.9 at ff_cold. The settling bench
(``signoff sim signoff/cutazi.toml settling --corner tt,ss_hot``, extracted
core) reads 437 ns at tt and 683 ns at ss_hot, against 674 ns at ss_hot on the
shielded layout. The 2.9 fF less from X to OUT lowers the feedback factor at
gain 16 by about 1.4 %, which slows the step by as much.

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

Crossings
---------

``make crossings`` ran each block's shortest bench once at eight crossings
(slow and cold, fast and hot at 1.08 V, typical MOS with worst and best
passives, and sf and fs at 1.08 and 1.32 V with 105 C), on the schematic.
``doc/crossings.rst`` lists every figure. Those eight put the passives against
typical transistors only, and held the input at 0.6 V at slow_cold. They left
out slow transistors with fast passives at either end of the input common
mode, where the auto-zero margin was 53.6 deg at both ends on the circuit of
8f7216b. It is now 67.5 deg with the input at 0.4 V and 67.4 deg at 0.8 V,
the worse of the two range settings (extracted core, CI run of 744059b,
"Auto-zero margin at slow and cold with fast passives" below). That crossing is now a row in CI at both ends,
``ss_cold_bcs_cm04`` and ``ss_cold_bcs_cm08``, and ``make crossings`` runs
it too. The rest of this section is the first crossings run, on the circuit
before the folded OTA, and these are the points where a block came close to
a limit or missed a budget there.

The trim step drifts by more than its 5 % budget over temperature at low
supply. ``dac_step`` reads 8.7 % at slow_cold, 8.9 % at fast_hot_low,
5.1 % at sf_low and 6.2 % at fs_low, against 3.6 % at tt. The code is found at
27 C, so a trim of 32 codes (about 0.9 mV) moves by up to 80 uV at 0 or 105 C
where the budget allowed about 45 uV. We ran ``make offset-drift`` at the
ss, sf and fs processes as well (doc/offset_drift.rst, schematic), and the
trimmed offset stays at 44.9 uV or less at every supply and temperature of
every process, because the code the search finds is 31 and the trim is a
single step. Only a part that needs most of the DAC range would feel the
drift, by up to about 108 uV at full scale, which still fits under 250 uV.
The DAC was therefore left as it is, and the miss of the plan's 5 % stays
recorded here and in doc/crossings.rst.

The gain error at gain 16 is 1.17 % at fast and hot with 1.08 V (``gain`` at
fast_hot_low), which meets the specification's 2 % and misses the 1 % stretch
row. The idle plates' holds (R7) keep the leakage into X at 4 pA there
(``range_ron``), so the error is not the floating plate of the first circuit.
It is close to the 0.93 % at ss_hot and follows the lower open-loop gain at
105 C (77.8 dB in the loop bench at fast_hot_low).

Rz gm6 spans 3.33 (fs_low) to 6.69 (sf_high) in the OTA operating point bench,
outside the 25 % band around 4.45 that the plan set, as R17 found before the
cascode. The loop margins hold there: 73.1 deg in auto-zero at fast_hot_low is
the smallest, and 87.9 deg the smallest in the amplify phase (loop bench). The
OTA alone with an ideal 400 Ohm and 3.6 pF in place of S3 and X
(``ota_az``) reads 54.9 deg at fast_hot_low and 55.1 deg at tt with best-case
passives, because the smaller Cc raises its crossover, but that bench leaves
out Cs and the source behind S1, which the loop bench includes.

The DAC reference loop keeps 68.6 deg or more at every crossing (tt_wcs is the
lowest), and the range line drive breaks before it makes at every crossing,
with the shortest gap 0.026 ns at fs_high. That gap is one gate delay of the
AND cells and carries no margin beyond its sign.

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

Loop bench operating point on the schematic at slow and cold
------------------------------------------------------------

After the plate anchors and the VX decoupling went in, the loop bench found no
operating point on the schematic at ss, 1.08 V, 0 C with wcs passives: gmin and
source stepping failed, and the transient start stopped with the time step too
small (``make crossings``, crossing slow_cold, and ``signoff sim
signoff/cutazi.toml loop --corner ss_cold --schematic``, which is the same
point). The same bench on the extracted core converges there and reads
86.6 dB, 75.2 deg in auto-zero and 78.7 deg in the amplify phase (``signoff sim
signoff/cutazi.toml loop --corner ss_cold``, extracted core), so the circuit is
not at fault, and the extracted core is the view that signs off. Raising
``itl1`` to 1000 and the gmin and source steps to 100 did not help (same
schematic run, scratch copy, not kept).

The failing point was the amplify phase alone: a scratch copy that ran only the
phi2 operating point failed the same way, with X tied to OUT or to ``fb``. The
DAC's reference loop, which runs only in phi2, had needed the same help in
``dac_loop.sp`` once its compensation grew to 4 pF. The loop bench now reaches
phi2 from the auto-zero operating point with ``alter vclk dc=0`` and no
``reset``, as that bench does. The schematic run at ss_cold then converges in
18 s and reads 86.6 dB, 83.7 deg in auto-zero and 83.4 deg in the amplify
phase, and each phase check reads the intended phase (``signoff sim
signoff/cutazi.toml loop --corner ss_cold --schematic``). On the extracted core
the figures at tt and ss_cold are the same as before to the last digit
(``--corner tt,ss_cold``). ``make crossings`` was run again afterwards, and the
loop bench now gives every figure at all eight crossings.

Rz gm6 of the loop bench on the schematic
-----------------------------------------

The loop bench reads Rz gm6 from copies of xm6 and xmz whose terminals follow
the nodes of the extracted core (``xafe.xcore.xota_n1`` and
``xafe.xcore.xota_nz``). On the schematic those nodes are named
``xafe.xcore.xota.n1`` and ``xafe.xcore.xota.nz``, so ngspice makes new,
unconnected nodes for the copies and the bench prints a meaningless Rz gm6
(0.12 to 0.15 in ``make crossings``, which runs the schematic) without an
error. The figure is valid only on the extracted core (4.45 at tt, ``signoff
sim signoff/cutazi.toml loop --corner tt``). The Rz gm6 figures of R17 (3.33
to 6.69) were read from the devices themselves before the copies were added,
and stand. The bench now holds a second pair of copies on the schematic's
node names, prints node 1 and node z as each pair sees them, and
``measure/post.py`` takes the one pair whose node 1 sits a Vsg below VDD with
no drop across Rz, and fails if none or both do. It reads 4.45 at tt on the
extracted core and 4.78 at ss_hot on the schematic (``signoff sim
signoff/cutazi.toml loop --corner tt`` and ``--corner ss_hot --schematic``),
and the crossings were run again with it.

X-to-OUT coupling against the plan's 0.3 fF
-------------------------------------------

The project's stretch row ``x_out_coupling`` in signoff/core.toml holds the
wiring capacitance from X to OUT and ``fb`` of the extracted core to the plan's
0.3 fF. Three layout attempts are recorded above, each read by the core_xout
bench of ``signoff run signoff/core.toml`` (extracted core): grounded tracks
beside every plate net (4.95 fF, from 4.80 fF on the first layout), the ``fb``
track moved next to the devices (4.29 fF), and short drain metal in S3 and S3b
(2.07 fF, kept). About 1.4 fF of the rest lies between the interleaved source
and drain strips inside S3 and about 0.7 fF where X risers cross the ``fb``
track, so the budget needs a smaller S3, which the auto-zero loop sets. The best
figure is 2.07 fF (the CI run of a2cc8c5). A stretch row gates nothing, so
signoff prints it as missed, with its figure, in every run of
signoff/core.toml, and it takes no row in signoff/pending. The gain rows that this coupling moves are met with margin on
the extracted core (0.22 % at gain 16 and 0.60 % at gain 4 at worst).

Behavioural model
-----------------

model/cutazi.sv is the real-number model (``cutazi_model``). In phi1 OUT moves
to VX, and the input plates take INP - INN as phi1 ends (zero while the
calibration short is asserted). In phi2 OUT moves to

    VCM + G (Vin + Vos) + (code - 32) Vtrim / (beta (1 + 1 / (beta A0)))

first at the slew limit of the range and then with one settling pole, on a
fixed 1 ns step. Vtrim is the trim step at the OTA input, so it reaches OUT
through 1 / beta and not through G.

G comes from the charge that phi1 leaves on X, on Y and on the two input
plates. In phi2 the plates are joined and float, X and Y are held only by
their capacitors, and the loop keeps X - Y near zero, so X and Y move
together. For each volt of INP - INN let X and Y move by u, the joined plates
by b and OUT by g. Charge conservation on the three nodes gives

    X:      (cs + cf + cx) u - cs b - cf g     = -cs_sample / 2

    Y:      (csn + cyo + cy) u - csn b - cyo g = csn_sample / 2

    plates: (cs + csn + cb) b - (cs + csn) u   = (cs_sample - csn_sample) / 2

and G = g / (1 + 1 / (beta A0)). The model solves the plate equation for b
and then the two others for g. The terms are:

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
   * - cs, csn
     - X and Y to the joined plates in phi2 (Csp and Csn with their wiring)
   * - cs_sample, csn_sample
     - in phi1, X to the INP plate less X to the INN plate, and Y to the INN
       plate less Y to the INP plate
   * - cf, cyo
     - X to OUT (Cfx with its wiring) and Y to OUT (wiring) in the range
   * - cx, cy
     - X and Y to every fixed node while they move together (the OTA's
       inputs, S3 and S3b, wiring, and on Y the Cfy units to VCM)
   * - cb
     - the joined plates to every fixed node (the anchors XCbp and XCbn, the
       plates' bottom-plate parasitics, the switches)

With matched X and Y networks (cf + cx = cy, cyo = 0, equal plates) each half
of the network gives Cs / 2Cf, and G is Cs/Cf whatever cb is. The X/Y
imbalance cf + cx - cy enters through u, which the anchors and cb keep near
1.5 at gain 16, so each fF that X has to fixed nodes beyond Y raises the gain
by 0.05 % there. A fF from Y to OUT raises it by 0.46 %, because it takes
charge from Y's side of the differential in step with OUT.

The model bench (``signoff sim signoff/cutazi.toml model --corner tt``,
``measure/model.py``) makes every parameter from block runs of the front end
(``afe``, extracted core, no logic), each its own ngspice process on the same
cells and seed, and none from the ramps it compares. It then runs a 32-step
ramp from -FS to +FS in each range on the whole circuit with the logic, with
code 12 loaded through TRIM_LOAD, and the same ramp and code on the model in
Icarus. Each level is set in the middle of a phi2, while the input switches
are open, and OUT is read 20 ns before the phi2 that amplifies it ends. At tt
(the CI run of 1beea91, whose model bench gave the same figures as the
hand runs that built the model):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Block run
   * - A0
     - 24432 (87.8 dB)
     - gain.sp: CLK held high, AC at 1 Hz, OUT over X - Y
   * - beta at gain 16 and 4
     - 0.05077 and 0.1714
     - gain.sp: CLK held low, AC at 100 kHz, (X - Y) over OUT
   * - cs_sample and csn_sample
     - 3219.7 and 3219.5 fF
     - caps.sp: CLK held high, AC at 1 kHz, INP and then INN driven, current
       into X and Y
   * - cs, csn and cb
     - 3222.2, 3223.5 and 1107.0 fF
     - caps.sp: CLK held low at gain 16, the joined plates driven, current
       into X, Y and the plate source
   * - cf at gain 16 and 4
     - 203.69 and 810.97 fF
     - caps.sp: CLK held low, OUT driven, current into X
   * - cyo at gain 16 and 4
     - 0.81 and 4.87 fF
     - caps.sp: CLK held low, OUT driven, current into Y
   * - cx at gain 16 and 4
     - 404.8 and 504.9 fF
     - caps.sp: CLK held low, X and Y driven together, current into X less
       cs and cf
   * - cy at gain 16 and 4
     - 584.1 and 1286.7 fF
     - caps.sp: as cx, current into Y less csn and cyo
   * - tau at gain 16 and 4, in phi1
     - 77.8, 23.4 and 7.5 ns
     - step.sp: switched, the -FS step of each range from VX and the step
       back to VX after +FS at gain 16, error from 10 % to 1 %
   * - slew at gain 16 and 4, in phi1
     - 7.1, 20.5 and 100 V/us
     - step.sp: the same steps, largest rate on a 1 ns grid
   * - Vtrim at the OTA input
     - -32.44 uV a code (-39.8 uV at the input at gain 16)
     - trim.sp: CLK held low, OTA closed at DC, code 0 and each bit
   * - offset at code 32, gain 16 and 4
     - -128.8 and -118.8 uV
     - offset.sp: switched, input shorted at the bench
   * - OUT in phi1
     - 0.59999 V
     - offset.sp

The capacitances give G of 16.034 at gain 16 and 4.0208 at gain 4 (16.047
and 4.0217 with infinite A0), against the capacitor ratios cs / cf of 15.819
and 3.973. The X/Y imbalance cf + cx - cy is 24.5 fF at gain 16 and 29.3 fF at
gain 4. In caps.sp each node is held at AC ground, or driven, through 1 F and
a source that reads its current, so the operating point is that of gain.sp.
At gain 4 the plate terms are those of gain 16, and the plates' coupling to
the joined Cfx and Cfy units (0.7 and 1.2 fF) counts in cx and cy, which moves
G by 0.01 %.

The offset is read from the switched run because it comes from S3's charge and
the VX - VCM term that auto-zero leaves, which no static run shows. The trim
transfer of every code (trim_transfer.txt in the run folder) is the sum of the
bit weights at code 0, and the sum at code 63 lies 0.2 uV from its own point.

The model agrees with the transistors within 0.090 mV at gain 16 and 0.446 mV
at gain 4 (model.error_mv 0.446 mV against the specification's 2 mV). The rest
at gain 4 is a bow that grows to +FS (0.45 mV at +FS, -0.08 mV at -FS), which
a linear model does not carry. The bench took 12.8 CPU-minutes (761 s user and
4.5 s sys from ``/usr/bin/time``) and 8.2 minutes on two processes, against
11.3 CPU-minutes before the capacitor run grew.

The model's defaults are the figures above, and the logic bench, which runs
the model with them, gave the same result as before (``signoff sim
signoff/cutazi.toml logic``: 4 failures, code sigma 0.79 to 0.85 LSB, no
sequence check failed, step 39.9 uV).

Model gain from the charge on X, Y and the plates
-------------------------------------------------

The first model took G from Cs/Cf = 16 and 4 reduced by A0. The ramp missed
by a slope: 0.91 mV at +FS at gain 16 and 2.18 mV at gain 4. The switched
front end gains 16.033 and 4.021, and the capacitances onto X that the AC run
read at 100 kHz gave the ratios 15.81 and 3.97, short the other way. The next
model took Cs/Cf of each range from the switched step run at -FS and +FS with
the finite-gain term taken out (0.43 mV). That made the ramp re-measure its
own end points, so a missing term could not show (design review, E3).

The model now takes G from the charge equations of the previous section. We
built them up in four steps, each checked on the transistor ramps of the run
of the model bench on 96af53e (``signoff sim signoff/cutazi.toml model
--corner tt``, extracted core; the ramp decks are unchanged since) by running
the model with each set of parameters. The 100 kHz figures come from a
hand-run copy of the capacitor deck on the cells of that run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - G with infinite A0, gain 16 and 4
     - error_g16_mv
     - error_g4_mv
   * - 1: X, Y and plate network at 100 kHz, Y to OUT left out, the plates
       sampled as cs and csn
     - 16.007, 4.0077
     - 0.78
     - 1.50
   * - 2: as 1 with Y to OUT (1.21 and 5.27 fF at 100 kHz)
     - 16.096, 4.0282
     - 0.86
     - 0.40
   * - 3: as 2 at 1 kHz (Y to OUT 0.81 and 4.87 fF)
     - 16.063, 4.0258
     - 0.26
     - 0.22
   * - 4: as 3 with the charge that phi1 leaves split between the two plates
     - 16.047, 4.0217
     - 0.090
     - 0.446

In attempt 2 Y to OUT read 1.21 fF at gain 16, while the extracted netlist
holds 0.81 fF of wiring from Y to ``fb`` and ``cfo``. Swept from 1 kHz to
1 MHz with X and Y held, it read 0.81, 0.82, 1.21 and 1.84 fF. With OUT
driven, the first stage's output ``n1`` followed OUT through Cc by 0.006 of
its swing at 1 kHz, 0.48 at 100 kHz and 0.77 at 1 MHz, and reached Y through
the cascode of the input pair. In a settled phi2 ``n1`` moves only by OUT over
the second stage's gain, so the capacitor run is made at 1 kHz.

Attempt 4 adds the phi1 side. X couples 1.22 fF to the INN plate and Y 2.93 fF
to the INP plate, which take charge of the other sign, so the charge sampled
on X and Y is 2.4 and 4.0 fF short of cs and csn. That lowers G by 0.10 % in
both ranges. Attempt 3 reads less at gain 4 than attempt 4 only because a
slightly higher gain sits closer to the bow, and the complete equation is kept.

The terms of the final gain, at tt:

.. list-table::
   :header-rows: 1

   * - Step
     - Gain 16
     - Gain 4
   * - (cs + csn) / 2 cf
     - 15.822
     - 3.9740
   * - with cx, cy and cb (X/Y imbalance)
     - 16.004 (+1.15 %)
     - 4.0069 (+0.83 %)
   * - with Y to OUT
     - 16.063 (+0.37 %)
     - 4.0258 (+0.47 %)
   * - with the charge split between the plates in phi1
     - 16.047 (-0.10 %)
     - 4.0217 (-0.10 %)
   * - with A0 through beta
     - 16.034
     - 4.0208
   * - switched step run, -FS to +FS (run of 96af53e)
     - 16.033
     - 4.021

So the gap between the capacitor ratio and the switched circuit was the X/Y
imbalance and Y's coupling to OUT, not the input switches' charge. The charge
equations reach the switched gain within 0.01 % without a charge term of the
switches, and the ramp leaves no slope (the gain-16 difference is -0.03 mV at
-FS and +0.08 mV at +FS). The plates' anchors and the other plate capacitance enter only
through u: cb moves G by 0.0004 % a fF, and an imbalance between the two
plates' capacitance in phi1 by 0.0002 % a fF, so the model does not carry the
latter. X and Y move by 1.53 V a volt of input at gain 16 (28 mV at full
scale) and 0.92 V at gain 4 (69 mV).

Trim sweep by operating points
------------------------------

The trim sweep first ran one operating point a code on the front end with CLK
held low. Each point needed gmin stepping and took about 4.6 s, the 64 points
took 4.9 minutes, and one point failed with the time step too small (``trouble
with node xafe.xrctl.xlat.qint``). A DC sweep over the codes with the bits as
step functions did the same at every point (3.5 minutes). The bench now
ramps the bits in a DC sweep of an index in steps of 0.05, so Newton follows
from point to point, and reads code 0, each bit alone and code 63 at the whole
indexes. That takes 25 s, and the sum of the bit weights meets code 63 within
0.2 uV.

Full-scale step at gain 16
--------------------------

Beside the ramp, the bench compares the last phase of the gain-16 ramp, +FS
(0.899 V) from VX, on the transistors and on the model. That ramp gives the
model no parameter. The time is taken from each record's own falling CLK edge,
the final value is each record's level 20 ns before phi2 ends, and both
records are read on a 1 ns grid (the transistor record between ngspice's own
time points, at most 20 ns apart).

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - time to 1 mV of the final value from the start of phi2
     - 428.8 ns
     - 443.5 ns
   * - largest difference during phi2
     - 10.8 mV
     -

The largest difference falls 3 ns into phi2, where the model starts at once
and the front end waits for the clock generator's nonoverlap and S5. From
8 ns on the two lie within 2.7 mV. The model settles 15 ns later
because its time constant (77.8 ns) comes from the -FS step, while the +FS
step of the step run reads 75.6 ns.

Circuit fault of the model
--------------------------

tests/faults/circuit_dac_phase.patch swaps phi2 and phi2b on the DAC instance
in circuit/afe.spice. The DAC then steers its current in the auto-zero phase
and dumps it in the amplify phase, so auto-zero takes the trim in and the
amplify phase shows it reversed, while the static trim run (CLK held low) sees
the DAC dumped. model_agreement catches it at tt. With the patch applied to a
copy, ``signoff sim signoff/cutazi.toml model --corner tt`` (extracted core)
read a trim step of -0.0003 uV at the OTA input and model.error_mv of 12.8 mV at
gain 16 (3.9 mV at gain 4), against 0.446 mV without it. The capacitances and
gains of that run lie within 0.01 % of the clean run's, so the fault shows only
through the trim.

Calibration noise in the logic bench
------------------------------------

The logic bench runs the search of ``rtl/cal.sv`` around the real-number model,
with a latch whose every decision carries input-referred noise and 2 mV of
offset at OUT. The first search took each bit as a majority of seven decisions.
With 109.9 uVrms a decision (the noise bench's sampled figure at tt) every
sequence check passed, but the held code scattered by 0.82 to 0.84 LSB against
the 0.5 LSB that the design review allows (R3 and C2). A vote keeps the sign of
each decision and drops its size, and 15 and 31 votes a bit still left 0.668
and 0.545 LSB (376 periods to CAL_DONE for 31 votes).

The search now keeps the count of its decisions. Each of the two searches sets
bits 5 to 0 with one decision a bit and then tracks: on each of TRACK decisions
the code steps up or down by one (held at 0 and 63), and an accumulator sums
the trial codes. The search's estimate is that sum over TRACK, and the held
code is the rounded mean of the two estimates, (sum1 + sum2 + TRACK) >> (log2
TRACK + 1), with a half code rounded up. At one decision's noise of about 3
LSB the code wanders about 1.5 LSB around the threshold, where a decision
carries nearly all the information that it can, and the mean keeps the count
of ups and downs that a vote drops. With 128 tracking decisions a search the
two estimates average to a spread of about 0.25 LSB, within a few percent of
the bound for that many decisions.

CAL_CLIP rises when either estimate rounds to 0 or 63, that is, when a search
ended against a rail. A search whose threshold lies inside the range never
rounds to a rail, because the walk is held at the rail and its mean sits above
it: with the threshold at code 0 the estimate is about 0.9, and it rounds to 0
only from about 1 LSB beyond the rail.

The bench now draws 120 uVrms a decision, the specification's noise limit, so a
noisier front end stays inside the case (3.06 LSB at the model's 39.18 uV
step). Its reference search follows the new algorithm and checks every trial
code, and a check fails a calibration whose CAL_DONE comes more than 300
periods (600 us) after CAL. The model runs with a 20 ns step of OUT, which
gave the same output as 1 ns in a six-run check. Tracking lengths and votes
were tried with ``signoff sim signoff/cutazi.toml logic --corner tt`` (model,
200 seeded runs at each statistics case, 20 at each rail case), with the other
lengths in scratch copies of ``rtl/cal.sv``:

.. list-table::
   :header-rows: 1

   * - Tracking length
     - Votes a bit
     - Periods to CAL_DONE
     - Code sigma at 24.3, 31.6, 40.7, 32.0 (LSB)
     - Mean error at the same (uV)
     - Failures
   * - 32
     - 1
     - 80.95
     - 0.579, 0.642, 0.585, 0.641
     - 0.39, -4.31, -2.35, -2.94
     - 4
   * - 64
     - 1
     - 144.95
     - 0.461, 0.500, 0.504, 0.431
     - -0.78, -2.55, -1.37, -0.59
     - 2
   * - 128 (product)
     - 1
     - 272.95
     - 0.405, 0.493, 0.425, 0.222
     - -3.72, -0.39, 2.55, -1.18
     - 0
   * - 128
     - 3
     - 296.95
     - 0.397, 0.489, 0.422, 0.187
     - -4.11, 0.39, 2.74, -0.59
     - 0

No attempt had a burn-in. The periods to CAL_DONE are the largest over the
runs, whose CAL edge falls at seven places in the period. At every attempt the
cases beyond both rails (true codes -8 and 71) ended with CAL_CLIP and the code
at the rail in 20 of 20 runs, and near the rails (0.5 and 62.5), where the
latch offset takes one search alone to the rail, CAL_CLIP followed that search
in 20 of 20 runs (17 of 20 near 0 at 32 tracking decisions, where that
search's estimate rounded to 1 in the other three).

The product takes 128 tracking decisions and one vote a bit. Three votes on
the bits gave the same spread within its sampling for 24 more periods, because
the tracking reaches the threshold from a wrong bit in as many periods as the
bit was off, and 256 decisions do not fit in 300 periods. A Python Monte Carlo
of the bench's own noise, step and latch offset (4000 runs a case, not kept in
the project) put a burn-in of 8 or 16 periods within 0.01 LSB of none.

The case at 31.6 has little margin. The held code is a rounding, so at a true
code on a half code no estimate stays within 0.5 LSB, and 31.6 is 0.1 LSB from
one. Its 200 seeds gave 82 runs at 31 and 118 at 32 (0.493 LSB), and the same
Monte Carlo with 20000 runs expects 0.484 LSB, so a bench with other seeds
would miss by a little about one time in twenty. The mean errors are at most
4.3 uV against the 19 uV budget. These attempts ran with the model's earlier
defaults (a step of 39.18 uV). The CI run of 1beea91, with the defaults of the
present model (39.9 uV), gave 0.408, 0.493, 0.425 and 0.200 LSB and no
failure. The bench took 90.5 s of CPU (user 90.47 s, sys
0.28 s) on two Icarus processes, 47 s of wall time.

Calibration on the transistor benches
-------------------------------------

A transient has no device noise, so repeated decisions only dither between the
two codes about the threshold, and any even tracking length gives the same
estimate, half a code above the lower of them. The offset and system benches
therefore elaborate the logic with two tracking decisions and one vote a bit:
``make rtl`` builds ``build/rtl/cal_short.vvp`` and ``build/rtl/logic_short.spice``,
the wrapper that loads it, which ``benches/system.sp`` includes and
``measure/runner.py`` hands to the command benches.

Counting the first falling CLK edge after CAL rises as edge 0, the
synchroniser asserts the short and the latch clock on edge 2, edges 3 and 4
settle, and edge 4 applies code 32. Each later falling edge takes one latch
decision:

.. list-table::
   :header-rows: 1

   * - Logic
     - First search, bits
     - First search, tracking
     - Second search, bits
     - Second search, tracking
     - CAL_DONE
   * - short (transistor benches)
     - edges 5 to 10
     - 11 and 12, swap rises on 12
     - 13 to 18
     - 19 and 20
     - edge 20
   * - product
     - edges 5 to 10
     - 11 to 138, swap rises on 138
     - 139 to 144
     - 145 to 272
     - edge 272

CAL_DONE thus rises 20 or 272 periods after edge 0, plus the part of a period
between CAL and edge 0. In the system bench CAL rises at 1 us and CAL_DONE at
41.5 us (phase 20), against 177.5 us with seven votes a bit, so the levels
start at phase 24 instead of 100, RANGE falls in phase 31, and the transient
is 80.6 us long instead of 232.6 us.

The offset bench's search process now reads both estimates from the trial codes
and the latch (``measure/offset.py``, ``search_codes``). It rebuilds every
trial code from the one before and its decision, which catches a latch read
one edge off or an inverted second search, and it checks the held code on the
pins against the rounded mean. At tt and its mismatch samples the search
condition (27 C, 1.2 V) is the corner itself, so one transient there runs code
32 for the untrimmed phases, CAL at 3 us, the held code in the two phases after
CAL_DONE and gain 4 in the two after those. The other corners keep a search
process at 27 C and 1.2 V and a hold process at the corner. In both, RANGE now
falls in the auto-zero phase before the second trimmed phase, which stays at
gain 16 because g16 moves on the next rising edge. The gain-4 phases are again
the first two after the switch, and the hold process is 14.6 us long instead of
16.6 us.

Offset bench, ``signoff sim signoff/cutazi.toml offset --corner C --samples 0
-j 1`` (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimates
     - Code
     - Untrimmed
     - Trimmed, gain 16
     - Trimmed, gain 4
     - CPU
   * - tt, before (seven votes elaborated as one)
     - 28, 28
     - 28
     - -128.73 uV
     - 30.06 uV
     - 69.57 uV
     - 202.8 s
   * - tt, one transient
     - 28.5, 28.5
     - 29
     - -128.72 uV
     - -9.49 uV
     - 22.44 uV
     - 207.1 s
   * - ss_hot
     - 29.5, 29.5
     - 30
     - -80.64 uV
     - -2.83 uV
     - 15.42 uV
     - 220.9 s
   * - ss_cold, before
     - 29, 29
     - 29
     - -97.93 uV
     - 6.50 uV
     - 33.07 uV
     - 193.6 s
   * - ss_cold
     - 29.5, 29.5
     - 30
     - -97.93 uV
     - -29.06 uV
     - -9.08 uV
     - 213.3 s
   * - ff_cold
     - 27.5, 27.5
     - 28
     - -179.30 uV
     - -20.95 uV
     - 27.19 uV
     - 231.7 s

Each pair of runs (before and after, at tt and at ss_cold) ran at the same
time on the same machine, because the CPU time of a run moves by up to a
quarter with the machine's load. The one transient at tt costs what the two
processes did (2 % more), because the tracking adds four decisions, which is
about what the hold process's own start and mid-scale phases cost. At the
other corners the search process is 42.1 us long (35 us before) and the hold
process 14.6 us (16.6 us before), and ss_cold took 10 % more. The runs at
ss_hot, ss_cold and ff_cold in the table were made with a search process of
43 us, which now stops 0.6 us after CAL_DONE; a rerun at ff_cold gave the same
figures. Over the 20 runs of CI that is about 3 % more CPU in the offset bench.

The whole offset bench at tt with its 16 mismatch samples (``signoff sim
signoff/cutazi.toml offset --corner tt -j 2``, one transient a run) met every
row: trimmed offset at gain 16 of 9.49 uV nominal and 0.30 to 19.19 uV over
the samples (sample 4 the worst), codes 27 to 29, estimates 21.5 to 33.5 and
24.5 to 36.5, offset before trim 91.7 to 150.7 uV, at gain 4 10.4 to 51.9 uV,
no clip. The 17 runs took 3163.8 s user and 18.8 s sys (28 minutes on two
processes).

Each code is a half code up from the old one at tt and ss_cold, because the
old search held the lower code of the dither and the estimate now sits between
the two codes, where a tie rounds up. Without noise the searches cannot tell
where in that code the threshold lies, so at ss_cold code 30 leaves -29.1 uV
where 29 left 6.5 uV, and at tt 29 leaves -9.5 uV where 28 left 30.1 uV.

System bench, ``signoff sim signoff/cutazi.toml system --corner C -j 1``
(extracted core), every check as before:

.. list-table::
   :header-rows: 1

   * - Corner
     - Misses
     - Code
     - CAL_CLIP
     - Worst error
     - CPU (user and sys)
   * - tt
     - 0
     - 29
     - low
     - 1.384 mV
     - 322.9 s
   * - ss_hot
     - 0
     - 30
     - low
     - 1.028 mV
     - 296.6 s
   * - ss_cold
     - 0
     - 30
     - low
     - 1.345 mV
     - 308.5 s
   * - ff_cold
     - 0
     - 28
     - low
     - 1.600 mV
     - 300.8 s

The same bench at tt with seven votes a bit took 912.4 s (907.3 s user and
5.1 s sys, the 232.6 us transient; its post failed, because the schedule in
``measure/wholecircuit.py`` had already moved), so the shorter calibration
saves about ten CPU-minutes a corner.

Product calibration on transistors
----------------------------------

``make calibration`` runs the product logic once at tt in one transient
(``signoff sim benches/calibration.toml calibration --corner tt -j 1``,
extracted core, outside CI): CAL at 3 us, CAL_DONE on falling edge 273, the
held code in phases 274 and 275 and gain 4 in phases 276 and 277.

Both searches dithered between codes 28 and 29 for their 128 tracking
decisions, so each estimate is 28.5, the same as with two tracking decisions,
and the held code is 29. CAL_DONE rose 272.25 periods (544.5 us) after CAL.
Code 32 left -128.72 uV, and code 29 leaves -9.50 uV at gain 16 and 22.44 uV
at gain 4, within 0.01 uV of the offset bench's one transient at tt. CAL_CLIP
stayed low. The run took 2019.8 s user and 10.9 s sys (34 CPU-minutes, 556.6
us of transient). The bench clock is typed out for 250 us, so the run writes
its own clock with the same generator (``benches/include/clock_gen.py``) for
the length that it needs.

Logic flow and reset
--------------------

The reset test gives 0 unknown outputs. ``tests/faults/logic_clip_reset.patch``
now applies to the new ``rtl/cal.sv``, and on a patched copy ``signoff sim
signoff/cutazi.toml logic --corner tt`` gives 1 unknown output (logic_reset
missed) and 10 failed checks of the logic bench.
``signoff sim signoff/cutazi.toml flow --corner tt``: 0 routing violations,
setup slack 18.131 ns (slow, the reset's 20 ns bound) and 19.218 ns (fast),
hold slack 0.380 ns (slow) and 0.101 ns (fast), 147.6 s user and 16.8 s sys.
Synthesis gives 594 cells with 63 flip-flops (287 and 41 before), most of them
the two 13-bit sums, their adders and the 7-bit tracking count. flow/cal.sdc
and flow/config.mk needed no change.

Start-up check of every bias branch
-----------------------------------

The start-up bench ramps VDD from zero in 1 us and in 10 us and judged, 10 us
after each ramp, the supply current (150 to 260 uA) and VX, and then the fifth
and tenth amplify phases. Since VX is referred to VCM through the bias
resistor, it reads 0.6 V whether or not the bias starts, and the supply window
sees only the OTA's tail and sink. The small branches (vbnc, vbpc, vbcn, the
Rz replica vrz) and the DAC reference were never read, so a part with a dead
branch could pass (design review, case E4). The planted fault below shows it.
With the DAC reference left without its feed, the tt run gave 180.5 uA, VX at
0.6000 V and both phases at 0.7585 V against 0.7600 V expected, and every one
of the old checks passed.

What the bench reads
~~~~~~~~~~~~~~~~~~~~

``benches/startup.sp`` now saves only what ``measure/startup.py`` reads. That
is OUT, VCM, CLK and the supply current, the six bias nets of the afe level
(``xdut.xafe.vbn``, ``vbnc``, ``vbpc``, ``vbcn``, ``vrz``, ``vx``) and the
current of one DAC unit cell. Each value is averaged over the clock period
that starts 10 us after the ramp.

No resistor carries the DAC unit current, so no node voltage follows it one to
one. ``gref`` follows it only exponentially and moves with the process. We
read the drain current of the bit-0 cell instead, ``xc0``, which is one unit,
through PSP's ``ids`` output
(``@n.xdut.xafe.xdac.xc0.nsg13_lv_nmos[ids]``). signoff renumbers the devices
of the extracted core. The DAC is simulated from its schematic, and in these
runs its devices keep their names. If the DAC is ever drawn and its devices
renamed, the ``let`` that reads the current fails, ngspice reports an error
and the bench fails rather than passes. In a hand-run tt start with the 1 us ramp,
the bit-0 cell read 1.90 nA at 4 us, still rising, and the 69-unit reference
``xmr`` read 1.89 nA a unit.

Design values
~~~~~~~~~~~~~

One run of ``signoff sim signoff/cutazi.toml startup --corner CORNER`` a
corner, with the bench of commit 000e656 (extracted core, bias tree and DAC
from their schematics). The two ramps agree within 0.1 mV and 0.01 nA, so one
value stands for both.

.. list-table::
   :header-rows: 1

   * - Branch
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current (uA)
     - 193.4
     - 179.6
     - 180.6
     - 211.6
   * - vbn (V)
     - 0.3715
     - 0.3819
     - 0.4307
     - 0.3387
   * - vbnc (V)
     - 0.7559
     - 0.8572
     - 0.7799
     - 0.6921
   * - vbpc (V)
     - 0.5453
     - 0.3881
     - 0.3851
     - 0.7135
   * - vbcn (V)
     - 0.7441
     - 0.7432
     - 0.7434
     - 0.7359
   * - vrz (V)
     - 1.0753
     - 0.9218
     - 0.9523
     - 1.2185
   * - VX (V)
     - 0.6000
     - 0.6000
     - 0.6000
     - 0.6000
   * - DAC unit current (nA)
     - 8.53
     - 6.57
     - 7.86
     - 9.95

Ranges
~~~~~~

To size the ranges we ran a hand-written deck of the bias and DAC blocks alone
(``.op`` with the kit's corner libraries, 10 uA into IBIAS, code 32 in phi1).
Its operating point matches the start-up runs within 0.1 mV and 0.01 nA at
tt. A half-fed branch is that deck with the branch's feed device at half
width (``xp10``, ``xpnc``, ``xn3``, ``xp11``, ``xp8`` and the DAC's ``xp4``),
and a dead one has the feed's gate tied to its own source rail. The mismatch
sigma is the largest over 40 seeds (1 to 40) at each corner with the kit's
mismatch libraries for MOS and resistors.

A half-fed branch moves its node by less than the corners move it. vbn, for
example, spans 92 mV over the four corners, but half of its feed lowers it by
only 44 to 57 mV. One range over all corners would therefore let a half-fed
branch through, so each range sits about the design value of its own corner.
``measure/wholecircuit.py`` reads the corner from ``SIGNOFF_CORNER`` and fails
on a corner that has no design values.

.. list-table::
   :header-rows: 1

   * - Branch
     - Spread over corners
     - Mismatch sigma
     - Half-fed shift
     - Dead
     - Range about the design value
   * - vbn
     - 92 mV
     - 4.4 mV
     - 44 to 57 mV low
     - near 0 V
     - +-25 mV
   * - vbnc
     - 165 mV
     - 12.7 mV
     - 131 to 173 mV low
     - below 0.1 V
     - +-60 mV
   * - vbpc
     - 328 mV
     - 10.1 mV
     - 67 to 103 mV high
     - within 0.15 V of VDD
     - +-40 mV
   * - vbcn
     - 8 mV
     - 6.3 mV
     - 53 to 64 mV low
     - near 0.25 V
     - +-30 mV
   * - vrz
     - 297 mV
     - 5.6 mV
     - 40 to 54 mV low
     - 0.36 to 0.43 V low
     - +-24 mV
   * - VX
     - 0
     - 0
     - none
     - none
     - +-10 mV
   * - DAC unit current
     - 6.57 to 9.95 nA
     - 0.16 in log
     - 0.36 of the design value
     - under 0.07 of it
     - 0.55 to 1.9 times

Every range holds at least 3.7 sigma of mismatch on each side, and a
half-fed branch falls outside it by 16 mV or more (vrz at ff_cold is the
closest). VX only finds a broken resistor, because it carries no DC. The
supply window keeps its 150 to 260 uA at every corner. A half-fed vbn also
raises vbcn, since the follower's sink copies vbn, so that fault names both
nodes.

The DAC unit current spreads widely with mismatch. Its 40 seeds at tt ran from
6.0 to 12.5 nA about 8.5 nA, with a sigma of 1.32 nA. Most of that comes from
the reference itself (1.27 nA a unit in ``xmr``), where the gm-tracking
subtraction of ``xm2`` and ``xm3`` amplifies their mismatch, and the bit-0
cell adds 4.3 %. The range is set in log terms for that reason.

Planted fault
~~~~~~~~~~~~~

``tests/faults/circuit_bias_dac_feed.patch`` drops the line of ``xp4``, the
PMOS copy of vbp that feeds the DAC reference's cascode ``xp4c``, as when a
line is lost in an edit. The fault entry in ``signoff/cutazi.toml`` expects
the startup row to fail. The patched copy was run at each corner with
``signoff sim signoff/cutazi.toml startup --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC unit current, ramp 1 us / 10 us
     - Its range
     - Supply current
     - Fifth and tenth phases
     - Failures
   * - tt
     - 0.067 / 0.066 nA
     - 4.69 to 16.2 nA
     - 180.5 uA
     - 0.7585 V
     - 2
   * - ss_hot
     - 0.428 / 0.431 nA
     - 3.61 to 12.5 nA
     - 168.3 uA
     - 0.7586 V
     - 2
   * - ss_cold
     - 0.0053 / 0.0053 nA
     - 4.32 to 14.9 nA
     - 168.8 uA
     - 0.7590 V
     - 2
   * - ff_cold
     - 0.066 / 0.066 nA
     - 5.47 to 18.9 nA
     - 197.4 uA
     - 0.7577 V
     - 2

At every corner the only failures are the DAC unit current after each ramp.
The bias nodes, the supply current, VX and the outputs all stay in range,
because at code 32 the DAC's two outputs nearly cancel.

We also tried the input pair's cascode gate without its feed, with the drain of
``xp11`` typed ``vbnc`` for ``vbcn`` (tt). vbcn sat at 0.254 V and vbnc rose to
0.966 V, and the new check, run on its tables, named both. The dead cascode also pulled OUT to
0.516 V, so the old output check caught this fault as well. We planted the DAC
fault instead, because only the branch check can catch it.

Bench time
~~~~~~~~~~

The bench saves only the vectors above and runs its transient on KLU. In the
tt tables KLU moved OUT by at most 9 uV, the supply current by 0.12 uA and VX
by 2 uV over the whole record, with the same number of time points, and every
printed figure stayed the same.

Open points
~~~~~~~~~~~

The supply window was not changed. An operating point of the bias tree and
the OTA alone (tt, 40 seeds) put the supply current at 184.3 uA with a sigma
of 9.9 uA. 150 uA is therefore only about 3 sigma under the 180 uA of the ss
corners.

The design values come from one run a corner. Any change to the bias tree, the
DAC or the core's bias loads needs those four runs again, with the table in
``measure/wholecircuit.py`` updated.

Layout Python in a fault's build
--------------------------------

signoff builds the layout fault of ``signoff/core.toml`` in a copy of the
project with ``make -B layout``, and it sets PYTHON_EXE to its own interpreter
when the calling shell has none. The Makefile ran the layout script with
PYTHON_EXE, while ``.ci/install`` put gdstk into that interpreter only when
CI's shell had the variable. On a machine without it the fault's build stopped
with "No module named gdstk" and CI failed (design review, E5). The Makefile
now runs the layout in python3, as it runs every other script, whatever
PYTHON_EXE says, and ``.ci/install`` installs gdstk into python3 (and klayout,
where python3 lacks it).

Supply rejection
----------------

The design review's ripple run (E6) put 10 mV of sine on VDD at 730 kHz with
+5 mV at the input at gain 16, and OUT moved at the end of phi2 by up to
5.6 mV, 0.35 mV referred to the input (29 dB). The ripple benches gave the
same on the circuit of 2328dee: 29.1 dB at 730 kHz and gain 16 at tt, 25.5 dB
at ss_hot, and 23.0 dB at 2.23 MHz and gain 4 (``signoff sim
signoff/cutazi.toml ripple`` and ``ripple_tt``, extracted core).

The cause was the second stage. Its driver was a PMOS whose source is VDD, and
above the loop's bandwidth Cc holds its gate to OUT, so its Vsg follows the
supply and OUT follows with it. The loop gain at 730 kHz is only about 3 at
gain 16, which is far too little to hold OUT still.

The folded OTA
~~~~~~~~~~~~~~

The OTA is still the two-stage Miller amplifier with its triode Rz and one
Cc, but now the supply faces only current sources whose gates are referred
to VDD:

* The NMOS pair folds into PMOS sources ``xm3``/``xm4`` (gate vbpf) and
  PMOS cascodes ``xm3c``/``xm4c`` (gate vbpc), down to a cascoded NMOS mirror
  ``xm9``/``xm10`` with cascodes on vbcn. Node 1 is the mirror's output, so
  it is referred to VSS.
* The second stage is an NMOS driver ``xm6`` with a PMOS source ``xm7`` on OUT
  (gate vbp). At gm/ID 12 ``xm7`` stays saturated with OUT at 0.9 V and VDD at
  1.08 V, where a cascoded PMOS source would leave only about 0.84 V.
* The trim DAC sinks its current from the folding nodes, which now carry the
  names trima and trimb. Sinking from trima still lowers OUT, so the
  calibration logic is unchanged.

The pair itself is unchanged (27 uA a side, gm/ID 20), so the DAC's
gm-tracking unit needed no change. A supply move now appears only as
a change in the output conductance of those sources, and as common-mode
charge that the matched networks on X and Y cancel.

First cut
~~~~~~~~~

The first cut shared vbnc with the bias mirrors as the gate of the OTA's
mirror cascodes. At 0.76 V (tt) that left the output-side cascode in triode
with 65 mV across it (54 mV at ss_hot), because node 1 sits only a Vgs of the
driver above VSS (0.39 V). The folding sources also had less Vsd than their
Vdsat. The mirror had L = 2 um, whose pole near 90 MHz cost the auto-zero
loop 10 % of its crossover. We gave the mirror cascodes their own gate vbcn
(a long diode, ``xncn``), shortened the mirror to 1 um at 18 uA a branch, and
lengthened the vbpc diode ``xp3``. These runs used a hand-written operating
point and loop deck of the OTA and bias alone, which is not committed.

``make crossings`` on that circuit then read a DC gain of 66.1 dB at the fast
and hot crossing at 1.08 V and 68.2 dB at fs_low, because the mirror cascode
was again near triode. The mirror (9 um) and its cascodes (12 um) were made
wider for a lower Vdsat, the driver narrower (16 um, gm/ID 8.8) to lift node 1,
and ``xncn`` wider to lower vbcn. The DC gain is now at least 73.5 dB at every
corner and crossing of that deck, and 77.0 dB at ss_hot in the loop bench.

The loop bench's operating point of the schematic at ss_cold ran to NaN in
the amplify phase once the OTA was folded. It now gives the folded OTA's
nodes and the bias lines a start, and finds the amplify point from scratch
with the clock generator's starts of that phase. The extracted core's
figures did not move.

Output swing
~~~~~~~~~~~~

OUT must swing from 0.3 to 0.9 V at 1.08 V. ``signoff sim benches/review.toml
ota_swing`` (schematic OTA and bias, ideal gain-16 feedback, DC sweep) reads
the OTA's gain at those two levels. On the folded OTA it is 74.5 and 69.2 dB
at ss_hot and 80.0 and 77.5 dB at ss_cold, at 0.3 and 0.9 V. The OTA of
2328dee read 69.6 and 65.7 dB at ss_hot and 79.1 and 76.2 dB at ss_cold in
the same deck. The sizing script's 2/(gm/ID) estimate of ``xm7``'s Vdsat
leaves OUT 5 mV short of 0.9 V at ss_hot, which the simulated gain does not
bear out.

Rejection budget
~~~~~~~~~~~~~~~~

The bound is 50 uV at the input for 10 mV of ripple (46 dB) at every
frequency, range and corner. Referred to the input, a current injected at OUT
costs more at gain 4 than at gain 16, because the larger loop gain at gain 4
does not make up for its gain of 4 against 16. The ripple bench at every
corner therefore runs gain 4 at 2.23 MHz beside the two gain-16 windows.

``benches/unit/ota_supply.sp`` (``make review``) holds the OTA and bias with
matched networks on both inputs and reads the transfer from VDD to OUT.
It found three paths:

* The pair's gate-drain capacitance. The folding nodes follow VDD, and each
  pair device couples them into its gate. With Y held at VX the transfer read
  0.07 at every frequency, but the matched networks on X and Y take the same
  charge, so it cancels.
* vbp. Its feed ``xn2`` was left uncascoded for start-up, and its current
  changed with vbp, which moves with VDD. vbp then missed VDD by 2 % at any
  frequency, and ``xm7`` turned that into a current into OUT (gm7 1.2 mS). With
  an ideal vbp the transfer fell from 0.023 to 0.007 at 2.23 MHz and ss_hot.
  ``xn2`` now has a cascode like ``xn1``'s, and a start-up device ``xst`` (gate
  on IBIAS, source on vbnc) lifts vbnc while the tree is off. Once it runs,
  vbnc sits about 0.3 V above IBIAS and ``xst`` is off. The start-up row gives
  0 failures at every corner with it (``signoff sim signoff/cutazi.toml
  startup``, circuit of fa21c09).
* The capacitance on vbp that does not return to VDD. With the cascode in
  place, vbp still missed VDD by 1.5 % at 2.23 MHz and ss_hot. The diode now
  carries 10 uA at the same density, which halves its impedance.

The first and last rows below are the OTA's transfer at ss_hot before and
after these two changes (``signoff sim benches/review.toml ota_supply``,
schematic), referred to the input for 10 mV:

.. list-table::
   :header-rows: 1

   * - OTA and bias
     - gain 16, 730 kHz
     - gain 16, 2.23 MHz
     - gain 4, 2.23 MHz
   * - uncascoded vbp feed at 4.5 uA
     - 11.7 uV
     - 23.3 uV
     - 45.0 uV
   * - cascoded feed at 4.5 uA
     - 6.9 uV
     - 16.3 uV
     - 32.2 uV
   * - cascoded feed at 10 uA
     - 7.0 uV
     - 12.3 uV
     - 23.4 uV

Noise and current
~~~~~~~~~~~~~~~~~

The folding sources (gm/ID 8) and the mirror (gm/ID 14) add their gm to the
pair's in the OTA's noise, and the sizing script puts the factor at 2.1.
``signoff sim signoff/cutazi.toml noise --corner tt`` reads 109.4 uVrms on
the circuit of fa21c09 (104.4 uVrms sampled in phi1, 32.7 uVrms in the
amplify phase), against 109.9 uVrms before and the limit of 120 uVrms. The
supply bench reads 222.1 uA at tt, against 193.4 uA before and the limit of
240 uA: the folding sources take 88 uA, the second stage 90 uA, and the vbp
diode 5.5 uA more than before.

Ripple benches
~~~~~~~~~~~~~~

``signoff sim signoff/cutazi.toml ripple --corner tt,ss_hot,ss_cold,ff_cold``
on the circuit of fa21c09 (extracted core), input-referred move and rejection
for 10 mV on VDD:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain 16, 730 kHz
     - gain 16, 2.23 MHz
     - gain 4, 2.23 MHz
   * - tt
     - 12.4 uV, 58.2 dB
     - 6.3 uV, 64.1 dB
     - 12.3 uV, 58.2 dB
   * - ss_hot
     - 10.2 uV, 59.8 dB
     - 7.0 uV, 63.1 dB
     - 23.8 uV, 52.5 dB
   * - ss_cold
     - 9.6 uV, 60.4 dB
     - 5.2 uV, 65.7 dB
     - 13.1 uV, 57.6 dB
   * - ff_cold
     - 14.3 uV, 56.9 dB
     - 5.7 uV, 64.8 dB
     - 9.3 uV, 60.6 dB

The worst case is gain 4 at 2.23 MHz and ss_hot, 6.5 dB inside the bound,
where gain 16 leaves 13.8 dB. The bench at every corner holds that window
because of it. The quiet phases repeated within 0.06 uV at the input.

``signoff sim signoff/cutazi.toml ripple_tt --corner tt`` on the same
circuit reads 60.8 dB at 230 kHz and gain 16, and 64.5, 61.6 and 58.2 dB at
230 kHz, 730 kHz and 2.23 MHz and gain 4.

Ground bounce is now the weak side. With 10 mV on the IP's VSS against the
ground of the input, VCM and the load, OUT moves by 89, 356 and 330 uV at
the input at gain 16 (41.0, 29.0 and 29.6 dB) and by 122, 400 and 734 uV at
gain 4 (38.3, 28.0 and 22.7 dB), against 36.7 to 80.1 uV before. The driver's
source is VSS now, and above the loop's bandwidth Cc holds its gate to OUT,
which is the old VDD case turned over. The row is reported and has no bound.
The datasheet asks for the input's and VCM's reference to be taken at the
IP's VSS, where a bounce is common to every input.

Crossings on the folded OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on the circuit of fa21c09 (``doc/crossings.rst``,
schematic) reads a DC gain of 74.5 dB or more, an auto-zero margin of 80.3 deg
or more and an amplify margin of 90.7 deg or more in the loop bench, and the
DAC reference keeps 67.9 deg, at every crossing that gave a figure. Rz gm6
spans 3.09 (sf_high) to 4.40 (fs_low). The gain error at fast_hot_low is
0.53 % at gain 16, which now meets the 1 % stretch row that the old OTA missed
there.

Two points are open:

* The trim step drifts by 6.5 to 12.7 % from 27 C to 0 or 105 C at every
  crossing (``dac_step``), against the plan's 5 %. The DAC's unit follows the
  gm of a replica of the input device, and the bench now holds that device at
  the folding node's Vds (0.36 to 0.66 V), as in the circuit, where the old
  bench held it at 0.35 V. With the codes close to mid-scale the offset after
  trim stays within 16.9 uV over supply and temperature at five processes
  (doc/offset_drift.rst). A part that needs the whole trim range would move by
  up to about 150 uV, which fits under 250 uV with less room than before.
* At slow_cold the loop and DAC-loop benches gave no figure on the schematic:
  their operating point failed in gmin and source stepping. The bench starts
  in ``benches/include/static_phases.spice`` cured the same failure at the
  locked ss_cold corner, where the extracted core is simulated, but not this
  one, and the operating point of the schematic alone there was not found.
  Every locked row of both benches is met at ss_cold on the extracted core.

CI time of the folded OTA
~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of 7446f59 took 253.5 CPU-minutes (15,248 s of user
plus sys) against 150.3 for 1beea91, and 47.7 minutes on 8 cores. The
reference run of the shared tools read 6.92 to 8.37 s on this machine over the
same hour, so the run is 1,822 to 2,204 references against the budget of
1,000, and 2 cores would need about 127 minutes. The ripple benches add 35.6
CPU-minutes, and the whole-circuit benches took 1.3 to 1.6 times their CPU of
the 1beea91 run. The cause of the second part was not measured, and no cut has
been tried yet, so the budget stays missed with this run as its best figure.

Start-up check on the folded OTA's bias tree
--------------------------------------------

The folded OTA took the pair-cascode branch (``xvf``, ``xva``, ``xp11``,
``xp12``) out of the bias tree. vbcn is now the gate of the OTA mirror's
cascodes, vbpf is the new gate of the folding sources, and vbp feeds the
output source ``xm7`` directly. ``benches/startup.sp`` therefore reads all
eight bias nets of the afe level (``vbn``, ``vbnc``, ``vbcn``, ``vbp``,
``vbpf``, ``vbpc``, ``vrz``, ``vx``), the supply current and the bit-0 DAC
cell, and ``measure/wholecircuit.py`` checks each against a range about its
corner's design value, as before.

Design values
~~~~~~~~~~~~~

One run of ``signoff sim signoff/cutazi.toml startup --corner CORNER`` a
corner, on the circuit of fa21c09, whose bias tree has the cascoded vbp feed
and its start-up device (see "Supply rejection" below). The two ramps agree
within 0.1 mV, 0.02 uA and 0.01 nA.

.. list-table::
   :header-rows: 1

   * - Branch
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current (uA)
     - 222.1
     - 222.6
     - 219.3
     - 222.8
   * - vbn (V)
     - 0.3705
     - 0.3872
     - 0.4322
     - 0.3340
   * - vbnc (V)
     - 0.7521
     - 0.8763
     - 0.7853
     - 0.6741
   * - vbcn (V)
     - 0.5251
     - 0.5909
     - 0.5718
     - 0.4717
   * - vbp (V)
     - 0.7290
     - 0.5952
     - 0.5509
     - 0.8918
   * - vbpf (V)
     - 0.6395
     - 0.4919
     - 0.4678
     - 0.8052
   * - vbpc (V)
     - 0.4035
     - 0.2395
     - 0.2607
     - 0.5757
   * - vrz (V)
     - 0.7594
     - 0.7927
     - 0.8961
     - 0.6781
   * - VX (V)
     - 0.6000
     - 0.6000
     - 0.6000
     - 0.6000
   * - DAC unit current (nA)
     - 8.96
     - 7.53
     - 8.53
     - 9.63

Ranges
~~~~~~

The hand-written operating-point deck now holds the bias tree, the OTA as a
follower on VX (1 kOhm from OUT to its inverting input) and the DAC at code
32 in phi2, with the kit's corner libraries and 10 uA into IBIAS. It matches
the start-up runs within 0.1 mV, 0.4 uA and 0.01 nA at tt. Mismatch is 40
seeds (1 to 40) at each corner with the kit's mismatch libraries for MOS,
resistors and capacitors; sigma below is the largest over the corners. A
half-fed branch has its feed device at half width, with the fingers halved
where their count is even, and a dead one has the feed's line left out.

.. list-table::
   :header-rows: 1

   * - Branch
     - Feed
     - Mismatch sigma
     - Half-fed shift
     - Dead
     - Range about the design value
   * - vbn
     - ``xp10``
     - 3.4 mV
     - 43 to 58 mV low
     - near 0 V
     - +-25 mV
   * - vbnc
     - ``xpnc``
     - 12.2 mV
     - 122 to 186 mV low
     - 0.38 to 0.48 V, held by ``xst``
     - +-70 mV
   * - vbcn
     - ``xpcn``
     - 7.5 mV
     - 70 to 110 mV low
     - near 0 V
     - +-60 mV
   * - vbp
     - ``xn2``
     - 2.9 mV
     - 43 to 55 mV high
     - within 0.09 V of VDD
     - +-22 mV
   * - vbpf
     - ``xnf1``
     - 5.8 mV
     - 59 to 84 mV high
     - 0.41 to 0.58 V high
     - +-30 mV
   * - vbpc
     - ``xn3``
     - 13.5 mV
     - 99 to 138 mV high
     - 0.61 to 0.81 V high
     - +-70 mV
   * - vrz
     - ``xp8``
     - 9.1 mV
     - 71 to 107 mV low
     - near 0 V
     - +-40 mV
   * - VX
     - ``xrx``
     - 0
     - none
     - none
     - +-10 mV
   * - DAC unit current
     - ``xp4``
     - 0.15 in log
     - 0.35 to 0.36 of the design value
     - under 0.06 of it
     - 0.55 to 1.9 times
   * - supply current
     - ``xm7`` (second stage)
     - 9.6 uA
     - 44 to 48 uA low
     - 87 to 94 uA low
     - +-40 uA

The mismatch, half-fed and dead figures were made again on the circuit of
fa21c09 (the supply current's on that of f0c1f6a, where ``xm7`` was halved and
left out). Every range holds at least 4.1 sigma of mismatch on each side, and none of
the 160 seeds left any range. Every half-fed and dead feed falls outside its
own node's range at every corner; vbpc at ff_cold (99 mV against 70 mV) and
the supply current at ss_hot (44 uA against 40 uA) leave the least room.

The supply current no longer sees the tail. The folding sources fix the
current drawn from VDD, and the tail only splits it between the pair and the
mirror, so a dead tail moves the supply by 4 to 5 uA and only vbn catches it. Its
window is now set about each corner's design value. It catches the second
stage at half width or off, the folding sources half-fed (134 to 136 uA low,
since the OTA then rails) and a half-fed vbp (56 to 59 uA low). A half-fed
vbp also moves vbn, vbnc, vbcn, vrz and the DAC current, because every
top-side copy mirrors it.

Planted fault
~~~~~~~~~~~~~

``tests/faults/circuit_bias_dac_feed.patch`` drops the line of ``xp4`` from
the new ``circuit/bias.spice``, as before. A copy of the project with the
patch applied and ``make all`` run gave, with ``signoff sim
signoff/cutazi.toml startup --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC unit current, ramp 1 us / 10 us
     - Its range
     - Supply current
     - Fifth and tenth phases
     - Failures
   * - tt
     - 0.067 / 0.066 nA
     - 5.12 to 17.7 nA
     - 206.7 uA
     - 0.7585 V
     - 2
   * - ss_hot
     - 0.427 / 0.430 nA
     - 3.89 to 13.4 nA
     - 200.2 uA
     - 0.7588 V
     - 2
   * - ss_cold
     - 0.0053 / 0.0053 nA
     - 4.64 to 16.0 nA
     - 200.8 uA
     - 0.7590 V
     - 2
   * - ff_cold
     - 0.066 / 0.066 nA
     - 5.99 to 20.7 nA
     - 213.5 uA
     - 0.7577 V
     - 2

Only the DAC unit current fails, after each ramp; every bias node, the supply
current, VX and the outputs stay in range. The unpatched project gives 0
failures at every corner, with the phases at 0.7583 V (tt), 0.7586 V
(ss_hot), 0.7588 V (ss_cold) and 0.7575 V (ff_cold).
``tests/faults/circuit_dac_phase.patch`` was regenerated for the afe's new
pin lists with the same swap of phi2 and phi2b; it was not run.

Bench time
~~~~~~~~~~

Two corners at a time with ``-j 2`` took 8.1 to 9.9 CPU-minutes (user) and 4.4
to 5.3 minutes of wall time a pair, so about 4 to 5 CPU-minutes a corner.

Auto-zero margin at slow and cold with fast passives
----------------------------------------------------

At ss, 1.08 V and 0 C with bcs passives and the input common mode at 0.4 or
0.8 V, the auto-zero loop of the circuit of 8f7216b had 53.6 deg of phase
margin at the gain-16 setting and 54.7 deg at the gain-4 setting (extracted
core), against the specification's 55 deg. Two things add there. The bcs
corner makes the MIM Cc 10 % smaller, which raises the crossover while the
second pole is at its slowest. At either end of the common-mode range S1
conducts better, so more of Cs loads OUT through S3 with only the 1 kOhm
source behind it. No run had put the two together: ``make crossings`` crossed
the passives against typical transistors only, and the locked ss_cold corner
holds the input at 0.6 V.

The loop bench
~~~~~~~~~~~~~~

The loop bench could not have shown it either. Its DC anchors, the 1e12 H
inductors that give the floating plates a level, went from the input plates
to VCM. At any common mode but 0.6 V they pulled the plates off the input
level in auto-zero, so S1 carried DC and the bench saw the wrong Ron. At
ss_cold with 0.4 V it read 70.8 deg, and 58.5 deg once the anchors went to the
input sources (``signoff sim signoff/cutazi.toml loop --corner ss_cold --at
vin_cm=0.4``, extracted core). In the amplify phase the joined plates float at
the common mode that they sampled, so the input sources are the right level in
both phases. ``benches/dac_loop.sp`` and ``benches/noise.sp`` had the same
anchors and got the same fix. The noise bench runs at tt, where the two levels
are the same.

The loop bench now runs auto-zero at both range settings, because at gain 4 the
three switched Cf units join X behind S3. ``loop.pm_az_deg`` is the worse of
the two, and ``pm_az_g16_deg`` and ``pm_az_g4_deg`` are printed beside it. The
crossing is a row of the project's own, ``phase_margin_az_crossing`` in
``signoff/cutazi_crossings.toml``, which runs the loop bench on the extracted
core at ss, 1.08 V, 0 C and bcs passives with the input at 0.4 V
(``ss_cold_bcs_cm04``) and at 0.8 V (``ss_cold_bcs_cm08``).

Cause
~~~~~

The zero of the triode Rz sat above the second pole at the slow corners. The
loop bench read Rz gm6 as 3.34 at ss_cold, 3.42 at ss_hot, 3.89 at tt and
4.31 at ff_cold, so the zero was lowest against the second pole exactly where
that pole is slowest. Rz's gate is the node 1 replica ``n1r`` plus the Vgs of
the Rz-type diode ``xnz``. At 2.5 uA in 8 um by 0.25 um that diode, and Rz with
it, sat in weak inversion, where Rz follows an error in ``n1r`` exponentially.
The replica ``xn9`` was a 0.4 um by 1 um diode, while M6 had 4 um fingers, and
in the loop bench's operating point ``n1r`` sat 31.5, 39.9, 39.5 and 23.1 mV
above node 1 at tt, ss_hot, ss_cold and ff_cold. A sweep of the kit's device
at M6's current density, as a diode against M6 at 0.6 V of Vds, showed where
it comes from (scratch deck, not kept):

.. list-table::
   :header-rows: 1

   * - Diode width
     - Vgs above M6, least
     - greatest
   * - 0.4 um
     - 7.7 mV (ff, 0 C)
     - 35.2 mV (ss, 0 C)
   * - 1 um
     - 17.6 mV (ff, 0 C)
     - 25.6 mV (ss, 0 C)
   * - 2 um
     - 15.6 mV (ff, 0 C)
     - 17.4 mV (ss, 105 C)
   * - 4 um
     - 4.2 mV (ss, 0 C)
     - 8.3 mV (fs, 105 C)

over tt at 27 C, ss and ff at 0 and 105 C, and sf and fs at 0 and 105 C. The
narrow diode's threshold moves against the wide fingers' by 27 mV over
process, and that alone spread Rz gm6 by about a third.

What was tried
~~~~~~~~~~~~~~

Each of these was a scratch copy of the circuit of 8f7216b with the bench fix,
its layout rebuilt, and the loop bench run at the two crossings and the four
locked corners (``signoff sim``, extracted core). The margin is the worse of
the two range settings, at the worse common-mode end.

.. list-table::
   :header-rows: 1

   * - Change
     - Crossing
     - ff_cold
     - Also
   * - none
     - 53.6 deg
     - 72.7 deg
     -
   * - Cc 2.0 pF
     - 56.2 deg
     - 75.3 deg
     -
   * - Cc 2.2 pF
     - 58.5 deg
     - 77.6 deg
     - settling at ss_hot 759 ns against 636; the loop bench's operating point
       failed at ss_cold
   * - Rz 14 % higher (``xmz`` 14 um)
     - 61.7 deg
     - 57.6 deg
     -
   * - Rz 14 % higher and Cc 2.0 pF
     - 64.5 deg
     - 58.7 deg
     -
   * - Rz 11 % lower (``xmz`` 18 um)
     - 47.0 deg
     - 71.0 deg
     -
   * - replica current 1.67 uA
     - 70.7 deg
     - 6.0 deg
     - Rz gm6 5.75 at ss_cold and 10.76 at ff_cold
   * - Rz in moderate inversion (``xnz`` 0.4 by 1 um, ``xmz`` seven fingers)
     - 71.4 deg
     - 73.3 deg
     - ``vrz`` is 1.013 V at ss_cold, which leaves ``xp8`` 0.067 V and in
       triode, so Rz follows the supply: Rz gm6 5.97 at ss_cold, 4.28 at ff_cold
   * - ``xn9`` 2 um at 10.8 uA, Rz as it was
     - 43.7 deg
     - 45.8 deg
     - Rz gm6 now 2.42 at ss_cold and 1.58 at ff_cold: the short-channel
       ``xnz`` turns the spread round once the replica is right
   * - the fix below
     - 67.4 deg
     - 71.1 deg
     - settling at ss_hot 651 ns
   * - the fix with ``xnz`` 5 um and ``xmz`` 10 um
     - 65.1 deg
     - 68.8 deg
     - settling at ss_hot 647 ns

More Cc buys margin everywhere, but only 2.5 deg for each 0.2 pF, and settling
at ss_hot pays about 60 ns for it. More Rz helps the slow corners and breaks
ff_cold, because the ratio there was already 29 % higher.

Fix
~~~

M6 is now sixteen 1 um fingers (16 um by 1 um as before), and ``xn9`` is one
of them at its current: ``xp8`` gives 5.8 uA in place of 2.5 uA. ``xnz`` is a
4 um by 1 um diode on it, and Rz is two fingers of it. Both have 1 um
channels, so neither carries a short-channel error of its own. At ss_cold
``vrz`` is 0.913 V against 0.896 V before, which leaves ``xp8`` 0.167 V of Vsd
against its Vdsat of 0.148 V (loop bench operating point). The layout script takes the new
sizes from the circuit files, and the core still passes DRC and LVS (CI run
of 744059b, 0.1728 mm2 against 0.1683 mm2, X to OUT 2.069 fF as before).

The loop benches of the CI run of 744059b (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Auto-zero, gain 16 / gain 4
     - Amplify
     - Rz gm6
   * - tt
     - 78.8 / 78.3 deg
     - 90.4 deg
     - 4.15
   * - ss_hot
     - 78.0 / 77.5 deg
     - 90.7 deg
     - 4.49
   * - ss_cold
     - 81.7 / 83.4 deg
     - 82.2 deg
     - 5.07
   * - ff_cold
     - 73.3 / 71.1 deg
     - 89.0 deg
     - 3.63
   * - ss_cold_bcs_cm04
     - 67.5 / 69.0 deg
     - 77.9 deg
     - 5.07
   * - ss_cold_bcs_cm08
     - 67.4 / 69.0 deg
     - 77.9 deg
     - 5.07

The same bench at sf and fs with 105 C and both supply ends (``signoff sim
benches/review.toml loop --corner sf_hot,fs_hot --at vdd=1.08,1.32``,
schematic) reads Rz gm6 of 3.90 to 3.97, against 3.17 to 4.27 before, and an
auto-zero margin of 83.8 deg or more. Eight mismatch samples at
ss_cold_bcs_cm04 (``signoff sim signoff/cutazi_crossings.toml loop --corner
ss_cold_bcs_cm04 --samples 8``, extracted core) read 62.0 to 69.3 deg, with
Rz gm6 from 4.37 to 5.60. These two runs were made on a scratch copy whose
circuits are those of 744059b.

The replica branch adds 3.3 uA to the supply. The start-up row's design values
of ``vrz`` and the supply current follow it, and the range of ``vrz`` stays
0.04 V about them: a scratch operating-point deck of the bias alone reads
sigma 7.8 mV over 40 mismatch seeds (at most, over the four corners) and 80 to
122 mV low with ``xp8`` at half width, against 9.1 mV and 71 to 107 mV before.

.. list-table::
   :header-rows: 1

   * - Branch
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current (uA)
     - 225.4
     - 225.8
     - 222.5
     - 226.2
   * - vrz (V)
     - 0.8044
     - 0.8466
     - 0.9128
     - 0.7300

(``signoff sim signoff/cutazi.toml startup``, one run a corner on the circuit
of 744059b, both ramps.)

Crossings on this circuit
~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on the circuit of 744059b (``doc/crossings.rst``, 39 minutes
on two cores) lists the same failures as on fa21c09 and no new one: the trim
step drifts 6.5 to 12.7 % over temperature (``dac_step``), and the loop and
DAC-loop benches give no figure at slow_cold on the schematic. The OTA alone
with an ideal 400 Ohm and 3.6 pF (``ota_az``) reads Rz gm6 of 3.50 to 5.07
and a margin of 61.4 deg or more, and the loop bench on the schematic 76.3 deg
or more in auto-zero wherever it converges. Its new part, the loop bench on
the extracted core at ``ss_cold_bcs_cm04`` and ``ss_cold_bcs_cm08``, reads
67.5 and 67.4 deg.

Open points
~~~~~~~~~~~

* The loop bench's operating point is still fragile away from the corners
  that it runs at. On the circuit of 8f7216b with the bench fix it failed at
  ss_cold with the input at 0.8 V (``--at vin_cm=0.8``) and at ff_cold with
  1.08 V (``--at vdd=1.08``), in gmin and source stepping and then in the
  transient start, and with Cc at 2.2 pF it failed at ss_cold itself. On the
  schematic it still gives no figure at slow_cold (``make crossings``). Every
  corner and crossing that a row holds converges.
* ``sizing/ota_sizing.py`` takes the nulling resistor as (Cc + CL) / (gm6 Cc),
  which puts the zero on the second pole, and predicts an auto-zero margin of
  65.0 to 67.0 deg. The replica now gives Rz gm6 of 3.6 to 5.1, above that
  value, and the loop bench reads 71.1 to 81.7 deg, so the script prints that
  equations and circuit disagree.
