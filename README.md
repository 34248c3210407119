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

Every figure below comes from the schematic (no layout is drawn yet), from runs made on 2026-12-23. "Clean-clone run" is the whole `signoff run signoff/trimlink.toml` that `.ci/run` made in a fresh clone of the commit "Macro run limit for CI contention; function_typical result". In that run the loops testbench at sf and one sense sample (slow, -40 C, sample 7) gave no value because their operating points failed. Both testbenches now carry a `.nodeset`, and the readback testbench a 1 ns maximum step. "Final clean-clone run" is the same run of the commit "Operating-point hints for the loops and sense testbenches; readback with a 1 ns step; stall and stress findings", which ended SIGNOFF OPEN after 2,428 s. "Earlier sign-off run" is a `signoff run` of the same day that was stopped once the regulator and read-path rows had finished. The list of open items is `signoff/pending`.

| Row | Limit | Result | Conditions | Run |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits (all four bytes read back as 0xE7, 0x21, 0x5A, 0x90, every verify with PFb high) | typical | clean-clone run, and `signoff sim ... macro --corner typical` |
| function | 0 bits | 0 bits at every corner | five corners | clean-clone run |
| v2v_untrimmed | 1.8 to 2.2 V | 1.946 to 1.992 V | five corners, idle and full-row load | clean-clone run (worst 1.946 V), earlier sign-off run (range) |
| v2v_trimmed | 4 % or less | 0.01 to 1.19 % | five corners, 10 mismatch samples | clean-clone run (worst 1.19 %), earlier sign-off run (range) |
| loop_phase_margin | 45 degrees or more | 59.9 to 113.6 degrees | five corners, five loop states | final clean-clone run (worst 59.9 degrees), earlier sign-off run (range) |
| reg_startup | 20 us or less | 1.1 to 9.4 us | five corners | clean-clone run (worst 9.4 us), earlier sign-off run (range) |
| read_current | 100 uA or less | 62 to 86 uA | five corners, -40 and 85 C | clean-clone run (worst 86.2 uA), earlier sign-off run (range) |
| read_flip | 2 to 25 kohm | 6.9 to 10.6 kohm | five corners, -40 and 85 C, 10 samples | final clean-clone run (lowest 6.91 kohm, all 100 runs), earlier sign-off run (range) |
| sense_ratio | 2 or more (stretch 3) | 3.40 to 4.64 | as read_flip | final clean-clone run |
| access_time | 200 ns or less | 110.5 ns | slow, 2.3 V, 85 C | clean-clone run |
| read_dropout (stretch) | 0 bits | 0 bits at four corners; at sf ngspice stopped 29 ns after the last sample point, so the run gave no value | 2.0 V | final clean-clone run |
| pfb_weak_blow | 0.1 of VDDD or less | not measured, open | five corners, 10 samples | runs by hand at typical stopped with 'timestep too small' while loading the data latches |
| pfb_good_blow | 0.9 of VDDD or more | not measured, open | five corners, 10 samples | as above |
| program_current | 10 mA or more | 14.3 mA | slow, 3.13 V, 85 C | clean-clone run |
| unselected_current | 1 uA or less | 0.021 uA | fast, 3.47 V, 85 C | clean-clone run |
| standby_current | 20 uA or less | 14.7 uA | typical, 3.3 V | clean-clone run |
| powerup_link_current (own) | 100 uA or less | 0.064 uA (worst of typical, slow and fast) | each supply first | clean-clone run |
| stress_vgs, stress_vds (own) | 3.6 V or less | 4.0 V, unmet | fast, 3.6 V read and 3.47 V program | clean-clone run |
| stress_short_devices (own) | 0 | 0 | as above | clean-clone run |

The error model, the program-and-verify sequencer with its flow, and the drawn array come in later releases, so their rows are open.

## Set-up

The project needs the `signoff` command, ngspice 45, OpenVAF (the link model is Verilog-A), Magic, Netgen and KLayout with its Python module, the IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT`, Python 3 with gdstk, and GNU make. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the link model and the drawn array (GDS, extraction and the netlist with the links swapped back), runs the Python tests, and then `signoff run` on each configuration in `signoff/`, printing the wall time and the CPU time of each. `make macro` runs the whole-macro testbench at the typical corner, `make bench BENCH=sense` runs any one testbench at typical, and `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges (results in `doc/crossings.rst`).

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
| doc/ | the design review, design notes, crossings and the layout plot |
