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
