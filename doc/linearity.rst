.. ----------------------------------------------------------------------
.. linearity.rst
.. dac10 linearity over mismatch, written by make mc
.. ----------------------------------------------------------------------

.. samples_40.csv from signoff sim signoff/dac10_full.toml linearity --samples 40 at commit 4e9b94e
.. nominal.csv from signoff sim signoff/dac10_full.toml linearity --samples 40 at commit 4e9b94e
.. predictions from make sizing at commit cfae221

=============================
dac10 linearity over mismatch
=============================

dac10 is the analog core of a 10-bit current-steering DAC with a 1 uA
LSB, segmented as 6 thermometer bits and 4 binary bits. Its 63
thermometer branches carry 16 units each and its binary branches 1, 2, 4
and 8 units, all of them M1 units of dac10_array with a cascode and a
switch pair. The linearity rows of the specification ask that at least
95 % of the mismatch samples at tt keep the worst |DNL| at 0.5 LSB or
less (dnl_yield) and the worst |INL| against the end-point line at 1 LSB
or less (inl_yield).

This report is written by ``make mc`` from the data files in
``doc/linearity/``. Each figure comes from the run named with its data
file in section 1, and the predictions from ``make sizing`` at commit
cfae221 (``doc/sizing.rst``).

1. Bench
========

The linearity bench (``benches/linearity.sp``) sweeps an index over the
67 branches and steers the one branch it points at to IOUTP and the
others to IOUTN, with both outputs held at the voltage of half scale
into 250 ohm, so that each point gives one branch weight.
``benches/linearity.py`` builds the 1024 codes from the weights, the six
upper bits counting thermometer branches in switching order and the four
lower bits picking binary branches, and takes the worst |INL| and |DNL|
against the line through codes 0 and 1023. The mismatch samples run at
tt on the mismatch models with fixed seeds, and the corners run without
mismatch.

The runs behind the data files are listed in the following table.

.. list-table:: linearity runs
   :header-rows: 1
   :widths: 18 50 20 12

   * - Data file
     - Command
     - Commit
     - Netlist
   * - ``samples_40.csv``
     - ``signoff sim signoff/dac10_full.toml linearity --samples 40``
     - 4e9b94e
     - layout
   * - ``nominal.csv``
     - ``signoff sim signoff/dac10_full.toml linearity --samples 40``
     - 4e9b94e
     - layout

2. Yield
========

The yield of a row is the share of the samples that pass it. The yields
at each sample count are listed in the following table with their 95 %
Clopper-Pearson intervals, the exact binomial bounds.

.. list-table:: linearity yield
   :header-rows: 1
   :widths: 10 34 14 14 28

   * - Samples
     - Row
     - Passed
     - Yield
     - 95 % interval
   * - 40
     - dnl_yield, |DNL| <= 0.5 LSB
     - 40 of 40
     - 100.00 %
     - 91.19 % to 100.00 %
   * - 40
     - inl_yield, |INL| <= 1 LSB
     - 40 of 40
     - 100.00 %
     - 91.19 % to 100.00 %

3. Worst INL and DNL
====================

The worst |DNL| and |INL| of each of the 40 samples of
``samples_40.csv`` are summarised in the following table.

.. list-table:: worst INL and DNL
   :header-rows: 1
   :widths: 18 12 18 12 10 20

   * - Figure (LSB)
     - Mean
     - Standard deviation
     - Largest
     - Limit
     - Samples over the limit
   * - Worst |DNL|
     - 0.194
     - 0.045
     - 0.360
     - 0.5
     - 0 of 40
   * - Worst |INL|
     - 0.473
     - 0.144
     - 0.758
     - 1
     - 0 of 40

Their histograms are shown in the following picture, with the limits of
0.5 LSB and 1 LSB as dashed lines.

.. image:: linearity.png
   :width: 100%

4. Unit spread
==============

Each sample gives the spread of its 63 thermometer branches over their
mean, scaled by the square root of 16 to one unit. It holds the
branch-to-branch spread only, because a shift common to every branch,
such as a mismatch of the bias mirror, moves the full scale and leaves
INL and DNL alone. The root mean square over the samples is compared
with the predicted sigma(dI/I) of the sizing report in the following
table. The relative standard error is that of a pooled deviation with 62
degrees of freedom a sample.

.. list-table:: unit spread
   :header-rows: 1
   :widths: 12 22 18 16 22

   * - Samples
     - Measured unit sigma
     - Relative standard error
     - Predicted
     - Measured over predicted
   * - 40
     - 1.606 %
     - 1.4 %
     - 1.554 %
     - 1.034

5. Corners without mismatch
===========================

The figures of each corner without mismatch are listed in the following
table, from ``nominal.csv``. The codes are those of the worst step and
the worst level.

.. list-table:: corners without mismatch
   :header-rows: 1
   :widths: 8 20 14 14 10 10 14

   * - Corner
     - Conditions
     - Worst |DNL| (LSB)
     - Worst |INL| (LSB)
     - DNL code
     - INL code
     - Branch mean (uA)
   * - tt
     - tt, 3.3 V, 27 C
     - 0.0025
     - 0.0046
     - 816
     - 508
     - 15.883
   * - ss
     - ss, 3 V, -40 C
     - 0.0014
     - 0.0040
     - 500
     - 364
     - 15.809
   * - ff
     - ff, 3.6 V, 125 C
     - 0.0016
     - 0.0032
     - 96
     - 356
     - 15.955
   * - sf
     - sf, 3 V, 125 C
     - 0.0038
     - 0.0031
     - 816
     - 811
     - 15.916
   * - fs
     - fs, 3.6 V, -40 C
     - 0.0018
     - 0.0041
     - 988
     - 356
     - 15.847

The error of each binary branch against its share of the mean
thermometer branch is listed in the following table. The last column is
the largest difference between the worst |INL| and |DNL| of the library
and those of the independent end-point fit in the post script.

.. list-table:: binary branch errors
   :header-rows: 1
   :widths: 10 14 14 14 14 20

   * - Corner
     - Bit 0 (LSB)
     - Bit 1 (LSB)
     - Bit 2 (LSB)
     - Bit 3 (LSB)
     - Fit difference (LSB)
   * - tt
     - +0.0005
     - +0.0005
     - -0.0004
     - -0.0002
     - 2.6e-13
   * - ss
     - +0.0004
     - +0.0006
     - -0.0004
     - -0.0002
     - 1.2e-13
   * - ff
     - +0.0007
     - +0.0006
     - -0.0002
     - +0.0003
     - 1.2e-13
   * - sf
     - +0.0004
     - +0.0004
     - -0.0004
     - +0.0001
     - 3.0e-14
   * - fs
     - +0.0008
     - +0.0008
     - -0.0003
     - +0.0001
     - 1.5e-14

6. Against the sizing report
============================

The sizing report predicts an INL yield of 99.95 % and a DNL yield of
100.00 % at its predicted unit sigma of 1.554 %. The measured yields are
set against those figures in the following table.

.. list-table:: yield against prediction
   :header-rows: 1
   :widths: 10 12 14 14 22 28

   * - Samples
     - Row
     - Predicted
     - Measured
     - Measured minus predicted
     - Prediction against the interval
   * - 40
     - dnl_yield
     - 100.00 %
     - 100.00 %
     - +0.00 points
     - inside
   * - 40
     - inl_yield
     - 99.95 %
     - 100.00 %
     - +0.05 points
     - inside

At 40 samples the inl_yield row passes 40 of 40, and the predicted 99.95
% lies inside its interval of 91.19 % to 100.00 %, so the run is
consistent with the prediction. The dnl_yield row passes 40 of 40, and
the predicted 100.00 % lies inside its interval of 91.19 % to 100.00 %,
so the run is consistent with the prediction. The measured unit sigma is
1.034 times the predicted one.

With every sample passing, the lower end of the interval reaches the
predicted INL yield of 99.95 % only at 7376 samples. Runs of the sizes
above can show a yield well short of the prediction but cannot confirm
it to its last digit.

7. Against the weight bench
===========================

The 67 weights of ``signoff sim signoff/dac10_full.toml linearity
--corner tt --samples 0`` were compared with the branch currents of
``signoff sim signoff/dac10.toml weight --corner tt``, which holds every
branch pin of ``dac10_array`` alone at VDD - 1.0 V, both at commit
6ccf714, by ``benches/weight_compare.py``
(``doc/linearity/weight_compare.csv``). Each branch is scaled to 16
times its bench's mean thermometer branch, so that a swapped binary
branch or a shifted branch index shows as a difference of 1 LSB or more.
The thermometer branches are equal by design, and a swap among them
leaves no trace. The binary branches and the worst thermometer branch
are listed in the following table.

.. list-table:: weights of the two benches
   :header-rows: 1
   :widths: 18 26 26 26

   * - Branch
     - Linearity bench (LSB)
     - Weight bench (LSB)
     - Difference (LSB)
   * - branch 12
     - 16.0031
     - 16.0002
     - +0.0029
   * - bit 0
     - 1.0004
     - 0.9992
     - +0.0013
   * - bit 1
     - 2.0061
     - 1.9984
     - +0.0077
   * - bit 2
     - 3.9996
     - 3.9979
     - +0.0017
   * - bit 3
     - 7.9999
     - 7.9999
     - +0.0000

The mean thermometer branch of the top is 1.0019 times that of the array
alone. By hand at commit 6ccf714, the top runs M1 at 1.63 mV more VSG
than the weight bench, which a single operating point of the weight deck
puts at +0.48 %, and at 0.16 V less VSD, at -0.31 %. Together they gave
+0.17 % against the +0.19 % of the two benches.
