# trimlink

trimlink is a 32-bit eFuse one-time-programmable hard macro for IHP SG13G2. It holds the production trim of a radio transceiver (LO bias, PA bias and RSSI offset codes) in four rows of eight dual-port fuse cells. Each cell is a silicided poly link in series with a large sg13_hv program NMOS, plus a small read NMOS to its bit line. Source lines run along the rows, so four large SL drivers carry the program current.

Reads run from V2V, a 2.0 V rail regulated from a 1.0 V reference, and every bit line has a switched-strength pull-up. Normal read uses the strong pull-up and program-verify-read (PVR) the weak one, so a link that passes PVR keeps a retention margin of the ratio of the two. Both pull-ups mirror a reference current V_T / R_ref, where V_T is the trip voltage of a replica sense inverter and R_ref an rppd resistor, so the flip resistances follow R_ref rather than the MOS corner or V2V.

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
   | latches,|<------------------|  (V2V)      |<-- PBIAS -- bl_bias (V_T / R_ref)
   | compare |   D[7:0]          +-------------+
   +---------+                         ^ V2V            vddd_monitor holds SL, PD, RWL low
    DOUT[7:0] PFb       VREF --> +-----------+          until VDDD is up
                                 | v2v_reg   |--> V2V to row_driver, dout_buffer, bl_bias
                       TRIM ---> +-----------+     bias feeds v2v_reg and bl_bias
```

## Results

The array is drawn (a gdstk script places the kit's devices, with each link drawn as the kit's rsil), and it passes DRC, LVS and extraction in its own configuration, `signoff/fuse_array.toml`. Every testbench that holds the array simulates the extracted netlist with each rsil swapped back to the link model, so every figure below marked "extracted array" comes from the extracted array inside a macro whose other blocks are schematics. The runs are named in the last column:

- "CI run" is the `.ci/run` made in a fresh clone of commit 4663340 ("Error model, program-and-verify sequencer with its flow, datasheet; sense sweep without .nodeset") on 2026-12-24, with an empty HOME. It ended with exit status 0 after 1,785 s of wall time on 8 cores. The fuse_array configuration ended SIGNOFF PASS in 28 s. The trimlink configuration ended SIGNOFF OPEN after 1,738 s of wall time and 9,197 s of CPU time (153 CPU minutes), and all three planted faults were caught. Every figure that the earlier CI run of commit a5c5151 also made came out the same.
- "long" is a `signoff sim design/long.toml` run, outside CI, of a testbench that is too long for the sign-off run, made on 2026-12-24 with the circuits of the CI run.
- "crossings" is the `make crossings` run that `doc/crossings.rst` names.

| Row | Limit | Result | Conditions | From | Run |
|---|---|---|---|---|---|
| array_program_current | 10 mA or more | 13.84 mA | slow, 3.13 V, 85 C | extracted array alone, with its rsil links | CI run (fuse_array ended SIGNOFF PASS) |
| function_typical, function | 0 bits | not measured: every macro run stops with 'timestep too small' (typical, slow and sf at about 5.28 us of 17.28 us, at the strobe of the first verify; fs at 7.78 us; fast at 1.02 us) | five corners | extracted array | CI run |
| v2v_untrimmed | 1.8 to 2.2 V | 1.983 to 2.010 V | five corners, idle and full-row read | extracted array | CI run |
| v2v_trimmed | 4 % or less | 0.01 to 1.19 % | five corners, 10 samples | schematic | CI run |
| loop_phase_margin | 45 degrees or more | 52.96 degrees worst (fast, boosted full-row read) | five corners, five loop states | extracted array as the load | CI run |
| reg_startup | 20 us or less | 0.11 to 8.79 us | five corners | extracted array | CI run |
| bias_startup, load_bias_startup (own) | 20 us or less | 0.86 to 1.51 us, 0.83 to 10.63 us | five corners | extracted array | CI run |
| read_current | 100 uA or less | 64.9 to 91.0 uA | five corners, -40 and 85 C | extracted array | CI run |
| read_flip, sense_ratio | 2 to 25 kohm, 2 or more | 6.84 to 10.17 kohm, 3.43 to 4.60; sample 1 at fs, -40 C failed its operating point at one sweep point | five corners, -40 and 85 C, 10 samples | extracted array | CI run |
| access_time | 200 ns or less | 110.7 ns | slow, 2.3 V, 85 C | extracted array | CI run |
| strobe_after_read (own) | 0.2 V or less | 0.18 mV | slow, 2.3 V, 85 C | extracted array | CI run |
| v2v_read_strobe (own) | 1.8 to 2.2 V | 1.856 to 2.059 V | five corners, -40 and 85 C | extracted array | CI run |
| pfb_weak_blow, pfb_good_blow | 0.1 or less, 0.9 or more of VDDD | 3.3e-6 or less and 1.0 at all five corners; 2 samples a corner, one at sf whose other sample failed its operating point | five corners | extracted array | long |
| read_dropout (stretch) | 0 bits | 0 bits at typical, slow, fast and fs; the operating point failed at sf | 2.0 V | extracted array | long |
| program_current | 10 mA or more | 14.34 mA | slow, 3.13 V, 85 C | schematic array | CI run |
| unselected_current | 1 uA or less | 0.014 uA | 3.47 V, 85 C, fast process | schematic array | CI run |
| standby_current | 20 uA or less | 15.74 uA | typical, 3.3 V | extracted array | CI run |
| powerup_link_current (own) | 100 uA or less | 0.36 uA at typical, 0.17 uA at fast; slow stopped at 1.03 ms | three corners | extracted array | CI run |
| stress_vgs, stress_vds (own) | 3.6 V or less | 3.678 V, 3.687 V, unmet | fast | extracted array | CI run |
| link model rows (own) | as in signoff/trimlink.toml | no blow at 0.9 i_blow, blow in 1.079 t_blow at 1.1 i_blow, r_blown within 0.08 %, r_intact 75 ohm | five corners | link model alone | CI run |
| model_agreement | 15 % or less | 0.08 to 0.59 % | five corners | model against one column of the extracted array | CI run |
| model_sense_ratio (own) | 2 or more | 3.88 to 4.06 | five corners | model, from schematic blocks and the extracted array | CI run |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 and 0 | Icarus | RTL with a behavioural macro model | CI run |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_route | no negative slack, 0 violations | 38.05, 0.35, 39.07 and 0.12 ns; 0 violations | 50 ns clock, 5 % derate | routed sequencer | CI run |

At the crossings of the specification's ranges (doc/crossings.rst), every row met except two cases, which are listed in `signoff/pending`: the idle current at ff, 85 C and 3.3 V is 25.96 uA, and one reg run failed its operating point.

The sign-off sits at its run budget. The whole CI run took 9,188 CPU seconds (153 CPU minutes) against 150, and 30 minutes of wall time on 8 cores. A second clean-clone `.ci/run` of commit c3de0c5, which differs from 4663340 only in documents, the open items and the yield target, took 8,390 CPU seconds (140 CPU minutes) and 1,698 s of wall time, with the same verdicts and exit status 0, so the same work varies by about 10 % between runs on this machine. The sense testbench now takes about 44 CPU minutes for its 100 runs, against 99 in the CI run of commit a5c5151, because the .nodeset that ngspice applied again at every resumed point is gone and each link walks to its new value (design notes, Cost of the sense testbench). The model, sequencer and flow benches take about 4 CPU minutes. The power-up testbench takes about 21 CPU minutes, 14 of them in the run at slow, which stops at a stall and is over the 10-minute limit for one run (design notes, Power-up at the slow corner). The whole macro still does not simulate to the end: every setting tried stops with 'timestep too small' where a slow RC node crosses a gate's threshold, so the function rows are open (design notes, Whole-macro stalls). The program-verify-read and 2.0 V readback testbenches run only outside the sign-off run, at about 10 and 3 CPU minutes a run. The open items are listed in `signoff/pending`.

The datasheet is `doc/datasheet.rst`, and the fuse-distribution yield from the model is in `doc/yield.rst`.

## Set-up

The project needs the `signoff` command, ngspice 45, OpenVAF (the link model is Verilog-A), Magic, Netgen and KLayout with its Python module, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT`, Python 3 with gdstk and matplotlib, and GNU make. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the link model and the drawn array (GDS, extraction and the netlist with the links swapped back), runs the Python tests, and then `signoff run` on each configuration in `signoff/`, printing the wall time and the CPU time of each. `make macro` runs the whole-macro testbench at the typical corner, `make bench BENCH=sense` runs any one testbench at typical, and `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges (results in `doc/crossings.rst`, with the run that made them). `make sequencer` runs the sequencer's Icarus testbench and reset test, `make flow` takes the sequencer through the stock OpenROAD flow, `make yield` runs the model testbench at every corner and writes `doc/yield.rst`, and `make datasheet-plots` draws the datasheet's plots from the last sign-off run.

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

While VDDD is below about 0.9 V, vddd_monitor holds every SL, PD and RWL low, so VDD may rise first or VDDD fall without blowing a link. RSTb does the same from the VDDD side until the host's own logic is out of reset.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device, and the Verilog-A link model |
| benches/ | ngspice testbenches and the measurement scripts that signoff runs |
| design/ | sizing tables, the array's schematic generator, layout script and link swap, the generators of the whole-macro and program-path testbenches, and the crossings configuration |
| signoff/ | the two sign-off configurations (the macro on transistors, and the drawn array), the locked limits and the list of open items |
| tests/ | pytest tests of the measurement and layout scripts, their inputs in tests/cases/, and the planted faults |
| doc/ | the design review, design notes and the layout plot |
