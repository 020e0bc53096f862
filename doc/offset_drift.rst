Offset drift over supply and temperature
========================================

The trim code is found once, at 27 C and 1.2 V, and then held while the
supply and the junction temperature move over their whole range. What auto-zero
leaves must therefore not follow the supply or the temperature. VX is VCM
behind about 1 kOhm, so OUT starts both phases from the same level and the
finite-gain term of 1.06 (VX - VCM) / A0 is zero. What is left is the charge
that S3 and S3b put on X and Y when phi1e falls, and it cancels between the two
only if each switch sees the same split between its two sides. VX therefore
carries 2 pF to ground (``xcvx`` in ``circuit/bias.spice``), so S3b dumps its
charge into a node about as stiff as OUT, where S3 dumps its own. The input
plates carry 0.25 pF each to ground (``inswitch``), which the gain error at
ss_hot asked for.

The run
-------

``make offset-drift`` runs ``signoff sim benches/review.toml offset_drift
--corner tt,ff_cold,ss_cold,sf_hot,fs_hot -j 1`` (``measure/review.py``). Each
process runs the whole circuit on the schematic with the input shorted at gain
16. The search runs at 27 C and 1.2 V with the short logic (two tracking
decisions and one vote a bit), because a transient has no device noise. The
code it finds is then held through TRIM_LOAD at 1.08 and 1.32 V with 0 and
105 C, and once more at 27 C and 1.2 V. Each figure is the mean of two amplify
phases with code 32 (before trim) and two with the held code (after trim),
referred to the input. Every run is one draw without mismatch. With the
ff_cold corner the process is ff, and the supply and temperature are those of
the held point. The passives are wcs at ss and typical at sf and fs.

The figures below come from ``make offset-drift`` on the circuit of 744059b,
with the folded OTA and the Rz replica of whole M6 fingers. Every process found code 32, the best code on the
schematic, where the offset before trim is about -11 to -16 uV.

.. list-table::
   :header-rows: 1

   * - Process
     - Supply
     - Temperature
     - Before trim
     - After trim
   * - tt
     - 1.20 V
     - 27 C
     - -14.4 uV
     - -14.5 uV
   * - tt
     - 1.08 V
     - 0 C
     - -16.2 uV
     - -16.2 uV
   * - tt
     - 1.08 V
     - 105 C
     - -5.8 uV
     - -8.1 uV
   * - tt
     - 1.32 V
     - 0 C
     - -11.2 uV
     - -11.1 uV
   * - tt
     - 1.32 V
     - 105 C
     - -4.6 uV
     - -6.5 uV
   * - ff
     - 1.20 V
     - 27 C
     - -11.2 uV
     - -11.4 uV
   * - ff
     - 1.08 V
     - 0 C
     - -13.6 uV
     - -13.6 uV
   * - ff
     - 1.08 V
     - 105 C
     - -3.5 uV
     - -4.1 uV
   * - ff
     - 1.32 V
     - 0 C
     - -9.4 uV
     - -9.4 uV
   * - ff
     - 1.32 V
     - 105 C
     - -2.6 uV
     - -3.2 uV

The largest figure after trim at each process, and the drift after trim as the
mean over the two temperatures (for supply) or the two supplies (for
temperature):

.. list-table::
   :header-rows: 1

   * - Process
     - Largest after trim
     - Where
     - Per 100 mV of supply
     - Per 10 C
   * - tt
     - 16.2 uV
     - 1.08 V, 0 C
     - 1.4 uV
     - 0.6 uV
   * - ff
     - 13.6 uV
     - 1.08 V, 0 C
     - 1.1 uV
     - 0.7 uV
   * - ss
     - 17.3 uV
     - 1.20 V, 27 C
     - 1.2 uV
     - 0.1 uV
   * - sf
     - 16.5 uV
     - 1.20 V, 27 C
     - 0.7 uV
     - 0.4 uV
   * - fs
     - 15.5 uV
     - 1.08 V, 0 C
     - 2.1 uV
     - 0.8 uV

The largest figure after trim is 17.3 uV (ss, 1.20 V, 27 C), against the
specification's 250 uV. The OTA of 1beea91, with its PMOS second stage, read
at most 13.7 uV (ss, 1.08 V, 0 C) in the same target. The rest of the budget is left for mismatch, the latch
residue and the quantization of the search. With the vote search that the
logic had before (circuit of a2cc8c5), every process found code 31, one step
from the best, and the largest figure was 44.9 uV (sf, 1.08 V, 105 C). The
tracking search now takes the mean of the two codes that it dithers between,
which lands on 32 here.

The trim step drifts by more than the plan's 5 % over temperature at low supply
(8.7 % at ss, 1.08 V, 0 C and 8.9 % at ff, 1.08 V, 105 C in ``make
crossings``). The drift of the step matters only in proportion to the trim
that is applied. With code 32 no trim is applied on the schematic. A part with
the largest offset before trim at the locked corners (180 uV on the extracted
core in CI, about 5 steps) would move by about 17 uV, and a part at the end of
the DAC range (32 steps, 1.2 mV) by about 108 uV, which still leaves room under
250 uV.

The offset bench with its 16 mismatch samples at tt, on the extracted core in
the CI run of 1beea91, found codes 27 to 29 and read at most 19.2 uV after trim
at gain 16, at most 51.9 uV at gain 4 and 91.7 to 150.7 uV before trim.

Before the VX decoupling
------------------------

The same run on the circuit without ``xcvx`` and the plate anchors (VX already at VCM) found code 39
at tt and 42 at ff. After trim it read from -165.1 uV (tt, 1.08 V, 0 C) to
245.1 uV (tt, 1.32 V, 0 C), a drift of 140.1 uV per 100 mV at tt and 128.7 uV
per 100 mV at ff, with 0.2 and -3.8 uV per 10 C. The figure at 1.32 V and 0 C
left no room for mismatch. "Offset that follows the supply after trim" in
doc/design_notes.rst gives the cause and the fix.
