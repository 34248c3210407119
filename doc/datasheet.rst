trimlink datasheet
==================

trimlink is a 32-bit eFuse one-time-programmable hard macro for IHP SG13G2. It holds the production trim of a radio transceiver in four rows of eight cells. Each cell is a silicided poly link in series with a large sg13_hv program NMOS, with a small read NMOS to its bit line. A blown link reads 1 and an intact one reads 0.

The word lines and sense inverters run from V2V, a 2.0 V rail regulated from the 1.0 V reference, and each bit line has a pull-up of switched strength from VDD. Normal read uses the strong pull-up and program-verify-read (PVR) the weak one, so a link that passes PVR keeps a read margin of about four times the normal-read flip resistance.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.3 to 3.6 V, 3.13 to 3.47 V while programming
     - program current, regulator input, high-voltage drivers
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - interface and control logic
   * - VSS
     - ground
     -
     -
   * - VREF
     - analog in
     - 1.0 V
     - regulator reference
   * - TRIM[1:0]
     - in
     - VDDD
     - V2V trim code, 00 is untrimmed
   * - A[4:0]
     - in
     - VDDD
     - A[4:3] selects the row, A[2:0] the column to program
   * - DIN
     - in
     - VDDD
     - data to program, also written to the column's data latch
   * - PGM
     - in
     - VDDD
     - program strobe, active high
   * - RD
     - in
     - VDDD
     - read strobe, active high
   * - TM_EN
     - in
     - VDDD
     - with RD, selects program-verify-read
   * - RSTb
     - in
     - VDDD
     - reset of the control logic, active low
   * - DOUT[7:0]
     - out
     - VDDD
     - byte of the selected row
   * - PFb
     - out
     - VDDD
     - high when the PVR byte equals the data latches, low on any mismatch and outside PVR

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Inputs
     - What happens
   * - idle
     - PGM = RD = 0
     - regulator on, word lines and source lines low, bit lines held at 0 V
   * - program
     - PGM = 1
     - the selected row's source line goes to VDD, and the selected column's program NMOS turns on if DIN = 1; DIN is written into the column's data latch
   * - read
     - RD = 1, TM_EN = 0
     - the selected row is read with the strong pull-ups, DOUT is valid after the access time
   * - PVR
     - RD = 1, TM_EN = 1
     - the same read with the weak pull-ups; PFb compares DOUT with the eight data latches

PGM has priority over RD. Every PGM pulse writes its column's data latch, so every column of a byte must be pulsed (with DIN = 0 where the bit stays intact) before its PVR. A pulse with DIN = 0 draws no program current.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Note
   * - PGM width for a blow
     - 0.8 us or more
     - the link model blows in 0.5 us at its blow current and within 1.2 times that at 1.1 times the current; the macro testbench uses 0.8 us. A pulse that ends short of the blow time leaves the link intact, and a second pulse 10 us later starts again from nearly zero
   * - PGM width with DIN = 0
     - 100 ns or more
     - writes the data latch only
   * - A and DIN stable
     - while PGM is high and a few ns after it falls
     - a change during PGM corrupts the data latch (design notes, Data latch written during PGM)
   * - RD width
     - 200 ns or more
     - the access-time limit; the sequencer holds RD for 250 ns
   * - RD low time between reads
     - 50 ns or more
     - the bit lines and the read timer are reset within a few ns; the reg testbench reads back to back at this gap
   * - access time, RD to DOUT
     - 163.1 ns at slow, 2.3 V, 85 C
     - limit 200 ns, extracted array with schematic periphery, clean-clone CI run of commit 13f00eb
   * - A and TM_EN stable
     - while RD is high
     -
   * - first read after VDD reaches 90 %
     - 20 us or more
     - at power-up, or after VDD has been below 2.3 V. This is the regulator start-up limit. Until V2V has settled, the read current of an intact link rises with V2V

A read is self-timed from the rising edge of RD: the bit lines are held at 0 V, then the word line and the selected pull-up turn on, and the sense inverters are latched a fixed delay later.

The supplies may come up in either order. While VDDD comes up after VDD, the VDDD monitor holds every source line, column driver and word line low, so VDD may rise first without blowing a link. The monitor cannot be relied on to hold them once VDDD falls with VDD up, so at power-down VDD must be removed first, or VDDD must stay up until VDD is down. The largest link current during power-up with PGM and DIN high, in either supply order, on 20 us supply ramps with the second supply 1 ms after the first, is at most 0.54 uA, at slow (0.17 uA at fast; extracted array, clean-clone CI run of commit 13f00eb).

Programming a byte
------------------

``rtl/sequencer.sv`` programs one byte. It pulses PGM on each column of the row with DIN set to that bit, runs a PVR, and gives each wanted 1 that reads back as 0 one more pulse and a second PVR. Its self-checking Icarus testbench runs it against a behavioural model of the macro whose read and PVR decisions follow the flip resistances below (``make sequencer``). A link that blows only to about 10 kohm draws too little current on its retry to finish, so the sequencer reports it as failed.

Electrical characteristics
--------------------------

All figures come from the clean-clone CI run of commit 13f00eb (2026-12-25), each at its corner, with 10 mismatch samples where a row takes samples. "Extracted" means the extracted array with each rsil link replaced by the link model inside a macro whose other blocks are schematics. Where some runs of a row gave no value with the kit's PSP103, the figure is that of the runs that did, and ``signoff/pending`` gives the stand-in's figures for the others.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - sf
     - fs
     - From
   * - V2V untrimmed, idle and full-row read (V)
     - 1.8 to 2.2
     - 1.988 to 1.991
     - 1.988 to 1.992
     - 1.988 to 1.991
     - 1.988 to 1.992
     - 1.987 to 1.991
     - extracted
   * - V2V error after trim (%)
     - 4 or less
     - 0.71
     - 0.64
     - 1.14
     - 0.64
     - 1.04
     - schematic
   * - V2V over back-to-back full-row reads, -40 and 85 C (V)
     - 1.8 to 2.2
     - 1.979 to 1.992
     - 1.979 to 1.992
     - 1.978 to 1.993
     - 1.979 to 1.993
     - 1.979 to 1.992
     - extracted
   * - intact-link read current, -40 and 85 C (uA)
     - 100 or less
     - 63.8 to 70.1
     - 58.6 to 63.6
     - 69.7 to 76.8
     - 66.2 to 72.9
     - 61.1 to 66.7
     - extracted
   * - normal-read flip, -40 and 85 C (kohm)
     - 2 to 25
     - 7.86 to 10.17 (four samples at -40 C failed)
     - 8.12 to 11.20 (one sample failed)
     - 7.21 to 9.85 (one sample failed)
     - 7.53 to 10.28 (one sample failed)
     - 7.95 to 10.84
     - extracted
   * - PVR flip over normal-read flip
     - 2 or more
     - 3.29 to 3.99 (as above)
     - 3.38 to 4.22 (as above)
     - 3.22 to 3.95 (as above)
     - 3.37 to 4.13 (as above)
     - 3.25 to 4.03
     - extracted
   * - regulator start-up on a 10 us VDD ramp (us)
     - 20 or less
     - 2.31
     - 10.21
     - 2.63
     - 3.87
     - 4.68
     - extracted
   * - worst loop phase margin (degrees)
     - 45 or more
     - 77.7
     - 79.3
     - 74.8
     - 77.4
     - 77.0
     - extracted

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Conditions
     - From
   * - program current into a 100 ohm link
     - 10 mA or more
     - 14.34 mA, and 19.30 mA at fast, 3.47 V, 85 C
     - slow, 3.13 V, 85 C
     - schematic array
   * - current in an unselected link
     - 1 uA or less
     - 0.014 uA
     - fast, 3.47 V, 85 C
     - schematic array
   * - standby current, VDD plus VDDD
     - 20 uA or less
     - 14.69 uA
     - typical, 3.3 V, idle
     - extracted
   * - PFb after PVR of a 10 kohm link, each column in turn
     - 0.1 of VDDD or less
     - 3.9e-6 of VDDD or less (48 of 50 runs; two failed their operating point)
     - five corners, 10 samples each
     - extracted
   * - PFb after PVR of 50 kohm links
     - 0.9 of VDDD or more
     - 1.0 of VDDD (48 of 50 runs, as above)
     - five corners, 10 samples each
     - extracted
   * - reads at VDD = 2.0 V, regulator in dropout
     - 0 wrong bits (stretch)
     - 0 wrong bits
     - five corners
     - extracted

The README lists every row with its run, and ``signoff/pending`` lists what is still open, among them the whole-macro function rows, the device-stress rows and the run budget.

.. figure:: datasheet_flip.png

   Normal-read and PVR flip resistances of every column over corners and temperature, 10 mismatch samples each (extracted array, CI run of 13f00eb). The shaded band is the normal-read window of 2 to 25 kohm.

.. figure:: datasheet_trim.png

   V2V error at code 00 and with the code that a 25 C test picks, read at the corner's temperature, 10 samples a corner (schematic, CI run of 13f00eb).

.. figure:: datasheet_program.png

   Program current into a 100 ohm link at the two program runs of the sign-off, slow at 3.13 V and fast at 3.47 V, both at 85 C (schematic, CI run of 13f00eb). The line is the 10 mA limit.

.. figure:: fuse_array_layout.png

   The drawn array with its four SL stages.

Yield
-----

``make yield`` runs the read-path model over a log-normal distribution of blown-link resistances at each corner. The table and plot are in ``doc/yield.rst``, which names its run and the source of the distribution.

The plots are made by ``make datasheet-plots`` from the logs of the last sign-off run in ``build/signoff/trimlink``.
