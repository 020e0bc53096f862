Design-review runs
==================

Runs that the design review asked for and that no row of the specification
holds. ``make review`` runs them (``signoff sim benches/review.toml ...``) and
writes their output to ``build/review/``. The figures below were read from
that output, with ``reltol=1e-4 method=gear rshunt=1e12``, on the schematic.
Each run was made once, on the circuit of ccc23c3, and nothing below is a
mismatch run. The last two sections were made on the folded OTA with the Rz
replica of whole M6 fingers (744059b); the others were not repeated on it.

Trim step over temperature (R2)
-------------------------------

The whole circuit at tt, with code 16 and then code 48 loaded through
TRIM_LOAD and held, the input shorted, gain 16
(``signoff sim benches/review.toml trim_step --corner tt --at
temp=0,27,105``).

.. list-table::
   :header-rows: 1

   * - Temperature
     - Offset at code 16
     - Offset at code 48
     - Step
   * - 0 C
     - 557.7 uV
     - -580.7 uV
     - 35.6 uV a code
   * - 27 C
     - 553.8 uV
     - -594.2 uV
     - 35.9 uV a code
   * - 105 C
     - 436.5 uV
     - -642.3 uV
     - 33.7 uV a code

The step moves by -0.8 % from 27 to 0 C and by -6.0 % from 27 to 105 C, where
a unit copied from the flat IBIAS would have grown 22 to 26 % against gm1. A
code 8 steps from mid-scale, found at 27 C, is then about 17 uV off at 105 C.
The step here is the schematic's. The model bench reads 39.8 uV a code on the
extracted core at tt (CI run of ccc23c3), because the extracted X carries more
capacitance to ground, and the input-referred step grows with (Cs + Cf + Cp) / Cs.

Offset at mid-scale over supply (R1)
------------------------------------

Code 32 held, input shorted, gain 16, at tt
(``signoff sim benches/review.toml midscale --corner tt --at
vdd=1.08,1.2,1.32``).

.. list-table::
   :header-rows: 1

   * - VDD
     - Offset before trim
   * - 1.08 V
     - -10.9 uV
   * - 1.20 V
     - -11.6 uV
   * - 1.32 V
     - -10.7 uV

The offset that auto-zero leaves moves by less than 1 uV over the supply range
on the schematic, since VX is VCM and carries its own decoupling (R11,
doc/offset_drift.rst). The extracted core leaves more before trim (129 uV at tt
in the offset bench of the CI run), which the trim removes.

Latch at ss_cold with +-0.3 mV (R5)
-----------------------------------

The latch block alone, with OUT stepped to 0.6 V +- 0.3 mV through 1 kOhm and
1 pF in each phi2 and ideal phase sources, four decisions with swap low and
four with swap high (``signoff sim benches/review.toml latch --corner
ss_cold``, ``benches/unit/latch_resolve.sp``): 0 wrong decisions of 8, the
slowest decision 1.42 ns after phi1 rises, and 297 uV of kick-back and switch
injection on OUT in a phi1, against a source of 1 kOhm.

An earlier form of this deck counted its decisions wrongly: a ``>`` inside a
``let`` line is output redirection in ngspice, and ``vector(8)`` is not a
vector of zeros. It printed 14.32 wrong decisions while all eight were right.
The deck now compares with ``gt`` and sums the misses one by one.

Clock phases
------------

The clock generator with its real loads (``signoff sim benches/review.toml
clkgen_timing --corner tt,ss_cold,ff_cold``); see "Clock edges set the time
step" in doc/design_notes.rst for the table. Every gap stayed positive: the
smallest were 0.30 ns (phi1e ahead of phi1) and 0.40 ns (from phi2 falling
through 10 % of VDD to phi1e rising through it) at ff_cold.

Range change in phi2 (R15)
--------------------------

The gain deck with RANGE falling in the middle of a phi2 at gain 16, so g16
falls with the next rising CLK edge (``signoff sim benches/review.toml
range_edge --corner ss_cold,ff_cold``, ``make review``). Each time is from
that CLK edge, each level is 10 % or 90 % of VDD, and OUT moves are taken from
the sample point 20 ns before the edge to phi2 at 10 % of VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_cold
   * - g16 falls
     - 1.19 ns
     - 1.02 ns
   * - phi2 low
     - 1.25 ns
     - 0.60 ns
   * - phi1 rises
     - 2.62 ns
     - 1.29 ns
   * - first range line moves
     - 3.01 ns
     - 1.45 ns
   * - range lines after phi2 low
     - 1.76 ns
     - 0.85 ns
   * - hold pair off to join pair on
     - 0.10 ns
     - 0.04 ns
   * - OUT move, phase with the range change
     - 3.99 mV
     - 4.54 mV
   * - OUT move, the phase before
     - 3.99 mV
     - 4.54 mV

The range lines move only after phi2 is low and the pairs break before they
make at both corners. The OUT move is the same with and without the range
change, so it is the phase edge's own feedthrough and not the range switches.
The break-before-make gap is short (one gate delay of the AND cells), and the
crossings run checks it at more corners (``rangectl_timing`` in
doc/crossings.rst).

OTA supply transfer (E6)
------------------------

The OTA and bias alone in the amplify phase, with matched capacitor networks
on both inputs, and AC on VDD (``signoff sim benches/review.toml ota_supply
--corner tt,ss_hot,ss_cold,ff_cold``, circuit of 744059b). The figures are the
transfer from VDD to OUT, referred to the input for 10 mV of ripple.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain 16, 230 kHz
     - gain 16, 730 kHz
     - gain 16, 2.23 MHz
     - gain 4, 2.23 MHz
   * - tt
     - 1.8 uV
     - 2.9 uV
     - 7.0 uV
     - 11.1 uV
   * - ss_hot
     - 6.6 uV
     - 7.8 uV
     - 12.2 uV
     - 23.3 uV

The ripple benches read 5.5 to 12.2 uV at tt and 22.2 uV at ss_hot and gain 4
on the whole circuit (CI run of 744059b), so the OTA is most of what reaches
OUT.

OTA output swing
----------------

The OTA and bias with ideal gain-16 feedback, swept in DC (``signoff sim
benches/review.toml ota_swing --corner tt,ss_hot,ss_cold,ff_cold``). The
swing ends where the gain falls 3 dB below its peak, and the gain is also read
at 0.3 and 0.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak gain
     - Swing at -3 dB
     - Gain at 0.3 V
     - Gain at 0.9 V
   * - tt
     - 83.6 dB
     - 0.277 to 0.981 V
     - 81.0 dB
     - 82.6 dB
   * - ss_hot
     - 77.6 dB
     - 0.309 to 0.844 V
     - 74.3 dB
     - 69.3 dB
   * - ss_cold
     - 82.0 dB
     - 0.247 to 0.876 V
     - 80.0 dB
     - 77.5 dB
   * - ff_cold
     - 86.8 dB
     - 0.292 to 1.101 V
     - 83.9 dB
     - 86.7 dB
