# trimlink

trimlink is a 32-bit eFuse one-time-programmable hard macro for IHP SG13G2. It holds the production trim of a radio transceiver (LO bias, PA bias and RSSI offset codes) in four rows of eight dual-port fuse cells. Each cell is a silicided poly link in series with a large sg13_hv program NMOS, plus a small read NMOS to its bit line. Source lines run along the rows, so four large SL drivers carry the program current.

The word lines and sense inverters run from V2V, a 2.0 V rail regulated from a 1.0 V reference, and every bit line has a switched-strength pull-up from VDD, so V2V carries no read current. Normal read uses the strong pull-up and program-verify-read (PVR) the weak one, so a link that passes PVR keeps a retention margin of the ratio of the two. Both pull-ups mirror a reference current V_T / R_ref, where V_T is the trip voltage of a replica sense inverter and R_ref an rppd resistor, so the flip resistances follow R_ref rather than the MOS corner or V2V.

```
 A[4:0] DIN PGM RD TM_EN RSTb TRIM[1:0]                VDD 2.3-3.6 V (3.13-3.47 V to program)
        |                                                   |
   +---------+  row select   +------------+  SLPb/SLND +-----------------------------+
   | control |-------------->| row_driver |----------->| fuse_array                  |
   | (VDDD)  |               |            |  RWL[3:0]  |  4 SL stages, 4 x 8 cells   |
   |         |  col select   +------------+----------->|  SL[r] -> link -> n -> MN1  |
   |         |-------------->| pd_driver  |  PD[7:0]   |  n -> MN2 (RWL) -> BL[c]    |
   |         |               +------------+----------->|                             |
   |         |  PCG LDS LDW      +-------------+ BL[7:0] +-----------------------------+
   |         |------------------>| dout_buffer |<--------'
   | latches,|<------------------| loads: VDD  |<-- PBIAS -- bl_bias (V_T / R_ref)
   | compare |   D[7:0]          | sense: V2V  |
   +---------+                   +-------------+
    DOUT[7:0] PFb                      ^ V2V            vddd_monitor holds SL, PD, RWL low
                        VREF --> +-----------+          until VDDD is up
                                 | v2v_reg   |--> V2V to row_driver (RWL), sense inverters,
                       TRIM ---> +-----------+     bl_bias replica; bias feeds v2v_reg, bl_bias
```

## Results

The array is drawn (a gdstk script places the kit's devices, with each link drawn as the kit's rsil), and it passes DRC, LVS and extraction in its own configuration, `signoff/fuse_array.toml`. Every testbench that holds the array simulates the extracted netlist with each rsil swapped back to the link model, so every figure below marked "extracted array" comes from the extracted array inside a macro whose other blocks are schematics. The runs are named in the last column:

- "CI run" is the `.ci/run` made in a fresh clone of commit 13f00eb on 2026-12-25, with an empty HOME. It ended with exit status 0 after 3,323 s of wall time on 8 cores, 375 CPU minutes in all. The fuse_array configuration ended SIGNOFF PASS, and the trimlink configuration SIGNOFF OPEN after 2,546 s of wall time and 316 CPU minutes, with every failing item listed in `signoff/pending`; three of the four planted faults were caught, and the fourth is listed there as a miss. `make function` then gave 0 bit errors at every corner.
- "stand-in" is a run with a Newton-limited copy of the kit's PSP103 in place of the kit's build (design notes, Whole-macro stalls), with the circuits of the CI run: for the function rows the `make function` of the CI run, and for the other rows a `signoff sim design/standin.toml` run of 2026-12-25 at the samples that failed with the kit's model. No sign-off row takes its figures.
- "crossings" is the `make crossings` run that `doc/crossings.rst` names, and "yield" the `make yield` run that `doc/yield.rst` names. Both were made on 2026-12-24 with the circuits of an earlier commit, before the bit-line loads moved to VDD, and have not been made again.

| Row | Limit | Result | Conditions | From | Run |
|---|---|---|---|---|---|
| array_program_current | 10 mA or more | 13.84 mA | slow, 3.13 V, 85 C | extracted array alone, with its rsil links | CI run (fuse_array) |
| function_typical, function | 0 bits | 0 bits at every corner with the Newton-limited model, reading back 0x0F, 0x30, 0x40 and 0x80. With the kit's model every run stops with 'timestep too small' (typical at 5.30 us of 15.07 us, slow 5.34, fast 1.02, sf 5.30, fs 5.29, in the CI run of be738ad, and typical at 8.28 us and fs at 8.25 us in the CI run of 981651b), so both rows are open | five corners | extracted array | stand-in, CI run |
| v2v_untrimmed | 1.8 to 2.2 V | 1.987 to 1.992 V | five corners, idle and full-row read | extracted array | CI run |
| v2v_trimmed | 4 % or less | 0.02 to 1.14 % | five corners, 10 samples | schematic | CI run |
| v2v_read_window (own) | 1.8 to 2.2 V | 1.978 to 1.993 V | five corners, -40 and 85 C, four full-row reads back to back | extracted array | CI run |
| loop_phase_margin | 45 degrees or more | 74.81 degrees worst (fast) | five corners, three loop states | extracted array as the load | CI run |
| reg_startup | 20 us or less | 2.31 to 10.21 us | five corners, 10 us VDD ramp | extracted array | CI run |
| bias_startup, load_bias_startup (own) | 20 us or less | 0.88 to 1.51 us, 4.13 to 13.13 us | five corners | extracted array | CI run |
| read_current | 100 uA or less | 58.6 to 76.8 uA | five corners, -40 and 85 C | extracted array | CI run |
| read_current_mismatch (own) | 90 uA or less | 84.1 uA at most | fast, -40 C, 10 samples | extracted array | CI run |
| read_flip, sense_ratio | 2 to 25 kohm, 2 or more | 7.21 to 11.20 kohm, 3.22 to 4.22 in 93 of 100 runs; 7 runs at -40 C failed an operating point mid-sweep (signoff/pending gives the stand-in's figures for them) | five corners, -40 and 85 C, 10 samples | extracted array | CI run, stand-in |
| read_flip_timed (own) | within 5 % | -0.61 to +3.10 % in 8 of 10 cases; at typical and sf, -40 C an operating point failed, and the stand-in gives -0.61 to +1.85 % | five corners, -40 and 85 C | extracted array | CI run, stand-in |
| access_time | 200 ns or less | 163.1 ns | slow, 2.3 V, 85 C | extracted array | CI run |
| strobe_after_read (own) | 0.2 V or less | 0.18 mV | slow, 2.3 V, 85 C | extracted array | CI run |
| pfb_weak_blow, pfb_good_blow | 0.1 or less, 0.9 or more of VDDD | 3.1e-9 to 3.9e-6, and 1.0, in 48 of 50 runs; sample 9 at typical and sample 4 at sf failed their operating point (signoff/pending gives the stand-in's figures) | five corners, 10 samples | extracted array | CI run, stand-in |
| read_dropout (stretch) | 0 bits | 0 bits | five corners, 2.0 V | extracted array | CI run |
| read_pattern (own) | 0 bits | 0 bits | typical, 3.3 V | extracted array | CI run |
| program_current | 10 mA or more | 14.34 mA (19.30 mA at fast, 3.47 V, 85 C) | slow, 3.13 V, 85 C | schematic array | CI run |
| unselected_current | 1 uA or less | 0.014 uA | 3.47 V, 85 C, fast process | schematic array | CI run |
| standby_current | 20 uA or less | 14.69 uA | typical, 3.3 V | extracted array | CI run |
| powerup_link_current (own) | 100 uA or less | 0.17 to 0.54 uA | typical, slow and fast, each supply first, on 20 us supply ramps, the second supply 1 ms after the first | extracted array | CI run |
| stress_vgs, stress_vds (own) | 3.6 V or less | 3.679 V, 3.691 V, unmet | fast | extracted array | CI run |
| stress_short_devices (own) | 0 devices | 0 | fast | extracted array | CI run |
| link model rows (own) | as in signoff/trimlink.toml | no blow at 0.9 i_blow, blow in 1.090 t_blow at 1.1 i_blow, r_blown within 0 %, r_intact 75 ohm; no blow after a pulse of 0.95 t_blow, nor after two of them 10 us apart, and a 10 kohm link stays at 10 kohm through a retry | five corners | link model alone | CI run |
| model_agreement | 15 % or less | 0.01 to 0.41 % | five corners | model against one column of the extracted array | CI run |
| model_sense_ratio (own) | 2 or more | 3.58 to 3.72 | five corners | model, from schematic blocks and the extracted array | CI run |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 and 0 | Icarus | RTL with a behavioural macro model | CI run |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_route | no negative slack, 0 violations | 38.05, 0.35, 39.07 and 0.12 ns; 0 violations | 50 ns clock, 5 % derate | routed sequencer | CI run |

At the crossings of the specification's ranges (doc/crossings.rst), every row met except two cases. The idle current at ff, 85 C and 3.3 V is 25.96 uA, which is listed in `signoff/pending`, and one reg run (ff with wcs passives, 3.6 V, -40 C) failed its operating point. Those runs used the circuits of an earlier commit (see above).

The datasheet is `doc/datasheet.rst`, and the fuse-distribution yield from the model is in `doc/yield.rst`.

## Run cost

The run budget is not met. Three clean-clone `.ci/run`s of the same circuits and testbenches on 2026-12-25 took 291.8 CPU minutes (commit be738ad, 44 minutes of wall time on 8 cores), 333.3 CPU minutes (commit 92d3071, 49 minutes) and 340.9 CPU minutes (commit f169aba, 53 minutes: make test 288.5, make function 52.4), and a fourth on 2026-12-26 took 476.6 CPU minutes (commit 981651b, 71 minutes: make test 392.8, make function 83.8), against a target of 200 and a ceiling of 300, so the ceiling holds in one run of four, and it is listed in `signoff/pending` as run_budget. `.ci/run` prints the CPU time of each part:

| Part | be738ad: wall time, s | CPU minutes | 92d3071: wall time, s | CPU minutes |
|---|---|---|---|---|
| make test (build, pytest, both sign-off configurations) | 1,969 | 239.6 | 2,361 | 288.2 |
| make function (five stand-in runs, five at a time) | 663 | 52.1 | 570 | 45.1 |
| all | 2,632 | 291.8 | 2,931 | 333.3 |

The minutes of each testbench in the trimlink sign-off of the run of be738ad, from `design/run_costs.py` on its run folders (one ngspice thread a run, eight runs at a time on 8 cores, so a run's wall time is about its CPU time):

| Testbench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| pvr | 50 | 154.2 | 3.9 |
| sense | 100 | 22.1 | 0.7 |
| timed | 10 | 16.2 | 2.0 |
| macro | 5 | 9.7 | 2.4 |
| powerup | 3 | 9.6 | 6.1 |
| readback | 6 | 7.0 | 1.2 |
| reg | 15 | 5.8 | 0.4 |
| iread | 20 | 3.1 | 0.2 |
| stress | 2 | 2.1 | 2.1 |
| trim | 50 | 1.6 | 0.0 |
| access | 1 | 1.3 | 1.3 |
| flow | 1 | 1.3 | 1.3 |
| reg_startup | 5 | 1.0 | 0.2 |
| loops | 5 | 1.0 | 0.3 |
| prog | 2 | 0.9 | 0.4 |
| model | 5 | 0.5 | 0.1 |
| idle | 1 | 0.3 | 0.3 |
| efuse | 5 | 0.0 | 0.0 |
| sequencer | 1 | 0.0 | 0.0 |
| all | 287 | 237.7 | 6.1 |

No sign-off run took more than 12 CPU minutes, and the stand-in's macro runs took 9.6 to 11.0 each (8.6 to 9.5 in the run of 92d3071). The program-verify-read rows are two thirds of the sign-off: 50 runs of nine program-verify-reads each, about 15,000 time points and 52,000 Newton iterations a run for the 4,157 equations of the read path, 157 CPU seconds for one run alone and about 3 to 4 minutes with eight at a time (design notes, Cost of the program-verify-read testbench). In the run of 92d3071 the same 50 runs took 197.7 CPU minutes, in the run of 981651b 232.3, and in the run of 13f00eb, whose pvr testbench still held the data latch, 201.5 (375 CPU minutes in all), so CI runs of the same testbenches on this machine differ by up to a half.

## Set-up

The project needs the `signoff` command, ngspice 45, OpenVAF (the link model is Verilog-A), Magic, Netgen and KLayout with its Python module, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT`, Python 3 with gdstk and matplotlib, and GNU make. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the link model and the drawn array (GDS, extraction and the netlist with the links swapped back), runs the Python tests, and then `signoff run` on each configuration in `signoff/`, printing the wall time and the CPU time of each. `make macro` runs the whole-macro testbench at the typical corner, `make function` runs it at every corner with the Newton-limited copy of PSP103 and prints the bit errors of each (JOBS runs at a time, 4 unless set), `make bench BENCH=sense` runs any one testbench at typical, and `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges (results in `doc/crossings.rst`, with the run that made them). `make sequencer` runs the sequencer's Icarus testbench and reset test, `make flow` takes the sequencer through the stock OpenROAD flow, `make yield` runs the model testbench at every corner and writes `doc/yield.rst`, and `make datasheet-plots` draws the datasheet's plots from the last sign-off run.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.3 to 3.6 V, 3.13 to 3.47 V while programming | program current, regulator input, high-voltage drivers |
| VDDD | supply | 1.08 to 1.32 V | interface and control logic |
| VSS | ground | | |
| VREF | analog in | 1.0 V | regulator reference, from the chip's bandgap |
| TRIM[1:0] | in | VDDD | V2V trim code, 00 is untrimmed |
| A[4:0] | in | VDDD | A[4:3] selects the row, A[2:0] the column to program |
| DIN | in | VDDD | data to program, also written to the column's data latch |
| PGM | in | VDDD | program strobe, active high; its width is the program time |
| RD | in | VDDD | read strobe, active high |
| TM_EN | in | VDDD | with RD, selects program-verify-read |
| RSTb | in | VDDD | active-low reset from the chip's power-on reset; while low, no link can be selected |
| DOUT[7:0] | out | VDDD | byte of the selected row, held until the next read |
| PFb | out | VDDD | high when the PVR byte equals the data latches, low on a mismatch and while TM_EN is low |

## Operation

A link is programmed by setting A and DIN and pulsing PGM. The selected SL rises to VDD and, if DIN is 1, the column's PD turns on its program NMOS. A blown link reads 1 and an intact one reads 0. Every PGM pulse also writes DIN into its column's data latch, so a pulse with DIN = 0 clears the latch and draws no current. PGM has priority over RD. While PGM is high, every SL that is not selected is held low only through a weak pull-down, so ground drop between the array and the SL drivers cannot push current through the unselected links of the programmed column.

A read is self-timed from the rising edge of RD. The bit lines are held at 0 V until RD rises. Then the word line and the selected pull-up turn on, and a fixed delay later a strobe copies the sense outputs into the DOUT latches. RD, A and TM_EN must stay stable until the access time has passed, and DOUT holds until the next read. A program-verify-read is a read with TM_EN high, and PFb is valid after the access time while TM_EN stays high. To program and verify a byte, every column of the byte is pulsed (with its own DIN) before the PVR, because PFb compares all eight latches.

While VDDD comes up after VDD and is below about 0.9 V, vddd_monitor holds every SL, PD and RWL low, so VDD may rise first without blowing a link. RSTb does the same from the VDDD side until the host's own logic is out of reset. The monitor cannot be relied on to hold them once VDDD falls with VDD up, so at power-down VDD must be removed first, or VDDD must stay up until VDD is down.

First read after VDD reaches 90 % (at power-up, or after VDD has been below 2.3 V): 20 us or more, the regulator start-up limit. Until V2V has settled, the read current of an intact link rises with V2V.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device, and the Verilog-A link model |
| benches/ | ngspice testbenches and the measurement scripts that signoff runs |
| design/ | sizing tables, the array's schematic generator, layout script and link swap, the generators of the whole-macro and program-path testbenches, and the crossings configuration |
| signoff/ | the two sign-off configurations (the macro on transistors, and the drawn array), the locked limits and the list of open items |
| tests/ | pytest tests of the measurement and layout scripts, their inputs in tests/cases/, and the planted faults |
| doc/ | the design review, design notes and the layout plot |
