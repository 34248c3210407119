Fuse-distribution yield
=======================

We run the read-path model over a log-normal population of blown links, with a median of
50 kohm and a spread of 0.5 in ln(R). The flip resistances are those of make yield of commit 7506c73, 2026-12-24, schematic blocks with the extracted array.

A link passes program-verify-read when it lies above the verify flip of the corner where it is
programmed. It then reads right when it also lies above the highest normal-read flip of the five
corners, each at its own supply and temperature. The least retention margin is the verify flip over
that highest normal-read flip, and the median margin is the median link over the corner's own
normal-read flip.

Published fuse macros give a programming yield of 97.5 to 99.99 %
(One-time-programmable Electrical Fuse Memory Enabling Security of Biomedical Devices, Table 1).
The spread used here is our own assumption, since neither reference gives one, so the pass
fractions show the trend rather than a prediction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Normal-read flip (kohm)
     - Verify flip (kohm)
     - Pass verify (%)
     - Then read right (%)
     - Least margin
     - Median margin
   * - typical
     - 8.57
     - 33.57
     - 78.73
     - 100.000
     - 3.63
     - 5.83
   * - slow
     - 9.26
     - 36.28
     - 73.94
     - 100.000
     - 3.92
     - 5.40
   * - fast
     - 7.66
     - 30.53
     - 83.81
     - 100.000
     - 3.30
     - 6.53
   * - sf
     - 8.51
     - 33.05
     - 79.61
     - 100.000
     - 3.57
     - 5.87
   * - fs
     - 8.30
     - 33.73
     - 78.45
     - 100.000
     - 3.64
     - 6.02

The plot shows the pass fractions against the median blown resistance, and the margins.

.. image:: yield.png
