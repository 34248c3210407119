Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and reported the faults they could show. A second reading of the plan and the specification added cases S1 to S4. Every fix below is part of the circuits now in ``cells/``. The last column names the bench or run that covers each case, and says where that bench does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sense inverter runs on V2V with hv devices, so it trips at 0.7 to 0.95 V. With grounded-gate PMOS loads no single load current meets both the 100 uA read limit and a program-verify flip below 50 kohm at fs 85 C and at slow.
     - fatal
     - Both pull-ups mirror I_ref = V_T / R_ref from bl_bias, with V_T from a replica sense inverter and R_ref an rppd resistor. The flip then follows R_ref / k.
     - sense (read_flip, sense_ratio), pvr (pfb_weak_blow, pfb_good_blow)
   * - R2
     - A full-row read steps the V2V load by 0.5 to 0.8 mA. A 3 MHz loop on 50 pF droops about 0.85 V, and the pass device cannot sink the overshoot when RD falls.
     - serious
     - The OTA bias is boosted about 30 times from RD rising until about 2 us after it falls, and a 50 uA bleed loads V2V over the same window.
     - access (V2V at the strobe), loops (boosted full-load state), iread (two back-to-back reads)
   * - R3
     - Trim switches at the 1.0 V feedback node cannot turn on or off from VDDD, and the top diode's body effect leaves too little overdrive for the trim to act.
     - serious
     - The top diode sits in an isolated p-well with its body on its source. Trim switches width into the bottom diode with lv NMOS switches to VSS.
     - reg (v2v_untrimmed), trim (v2v_trimmed)
   * - R4
     - A single-stage PMOS-input OTA cannot pull the pass gate above about 1.9 V, while the pass gate must reach 2.65 V at idle.
     - serious
     - The OTA output covers 0.3 V to VDD - 0.3 V.
     - reg prints the pass-gate voltage at idle and at full load
   * - R5
     - Data latches written only by pulses with DIN = 1 keep a stale one, so a byte with fewer ones after one with more fails verify.
     - serious
     - Every PGM pulse writes its column's latch, and every column is written before the verify.
     - macro (byte 1 = 0x21 follows byte 0 = 0xE7)
   * - R6
     - With VDD up and VDDD at 0 V the VDDD-to-VDD shifters settle at random, and an SL and a PD high together blow a link.
     - fatal
     - vddd_monitor holds every SL, PD and RWL low until VDDD is present.
     - powerup (own row powerup_link_current)
   * - R7
     - The first load's flip was worst at ss 85 C and ff -40 C, which no corner covers.
     - serious
     - The flip follows R_ref. Sensing rows run at -40 and 85 C at every corner, and the crossings run once outside CI.
     - sense at both temperatures; crossing runs not made yet
   * - R8
     - Gates that swing to VDD see 3.6 V at the fast corner, above the 3.3 V rating of short devices.
     - serious
     - Every device whose gate swings to VDD is drawn at L of at least 0.6 um (NMOS) or 0.5 um (PMOS).
     - stress (own rows stress_vgs, stress_vds, stress_short_devices)
   * - R9
     - Grounded-gate loads give 116 uA in an intact link at fast, -40 C and V2V = 2.2 V.
     - serious
     - Mirror-biased loads (R1).
     - iread (read_current) at -40 and 85 C
   * - R10
     - The sign-off run was estimated at 245 to 310 CPU minutes.
     - serious
     - Each bench has a run budget. The macro bench starts from the regulator's operating point with a 20 ns maximum step and short latch-only pulses for zeros.
     - CI prints the sign-off run's duration
   * - R11
     - A link blown only to 10 kohm draws about 0.3 mA on a retry, far below i_blow, so a retry does not finish it.
     - minor
     - The sequencer reports such a bit as failed after one retry.
     - sequencer bench: a 10 kohm partial blow fails twice and is reported failed (row sequencer_bench)
   * - R12
     - A 2 ns SL edge drives about 60 uA of displacement current through each unselected link of the row.
     - minor
     - i_unselected_ua is taken once SL has settled.
     - prog
   * - R13
     - The wiring must not become the weak point of the program path.
     - minor
     - The program path is drawn for 20 mA of DC current.
     - layout of the array, not drawn yet
   * - S1
     - While a link is programmed, PD turns on MN1 in the other three rows of its column, whose SLs are held low by the strong SL NMOS. Each such link then joins the cell ground to the driver ground through about 200 ohm, so 0.1 ohm of VSS wiring carrying 18 mA drives about 9 uA through it, against the 1 uA limit.
     - serious
     - While PGM is high every strong SL pull-down is off, and unselected SLs are held only by a weak pull-down of about 300 kohm with its own gate. The array schematic carries a 0.2 ohm estimate between the cells' source rail and the drivers' ground.
     - prog (unselected_current)
   * - S2
     - VDD is up and VDDD ramps. Above the monitor's threshold SL and PD are released while the host's registers still hold random values, and PGM = DIN = 1 blows the addressed link.
     - serious
     - An active-low reset pin, rstb, from the chip's power-on reset holds every select low in the control logic. There is no register between PGM and the drivers.
     - powerup runs with PGM and DIN high and rstb low
   * - S3
     - The regulator's boost also runs at light load (an all-blown byte, and the 2 us after every read). The pass device's pole then falls to about 3 MHz while the boosted OTA is unchanged, leaving about 27 degrees of phase margin.
     - serious
     - loops adds the boosted light-load state to the worst phase margin it prints.
     - loops (loop_phase_margin)
   * - S4
     - RD was described both as an edge that starts a self-timed read and as a level that sustains it. A 20 ns RD pulse would let the bit lines collapse before the strobe.
     - minor
     - RD, A and TM_EN must stay stable until the access time has passed, and DOUT holds until the next read. The datasheet gives the minimum RD width, and the macro bench uses it.
     - macro and access use a 300 ns RD pulse, pvr a 200 ns one

Review of the first release
---------------------------

The first release was read again once it simulated, by running its testbenches outside CI at one thread each and reading the waveforms. The cases below were found that way, and each fix is in the sources.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - readback at sf and 2.0 V stopped with 'timestep too small' 9 ns after RD fell. The link model's B-source blow timer was suspected, because the same deck with plain resistors ran through.
     - serious
     - The link model is now a Verilog-A device compiled by OpenVAF, with an internal count node, smooth bounded steps and exact derivatives. Later runs showed that the stall at the read strobe also happens with plain-resistor links, so the link model was not its cause (design notes, Whole-macro transient at the read strobe).
     - efuse (own rows link_no_blow, link_blow_time, link_blown_resistance, link_intact_resistance)
   * - P2
     - One macro run did not finish in 25 CPU minutes, a pvr run took 12, and the whole sign-off 2,428 s on 8 cores, against 150 CPU minutes in all and 10 for any run.
     - serious
     - Fewer blows in the function pattern, ``.save`` of measured nodes only, and a pvr testbench that starts with its data latches loaded (now left out, their outputs tied to VDDD, since no write enable rises in a program-verify-read). CI prints each configuration's wall and CPU time. Every whole-macro testbench uses KLU, which cuts a run to a half or less, and the power-up transients are limited to 3,000 time points each. The sign-off took 176 CPU minutes and 32 minutes on 8 cores in the clean-clone CI run of commit a5c5151. Not met: the budget of 150 CPU minutes (the sense testbench takes about 99), the power-up run at slow (about 13 CPU minutes), and the whole macro, which no ngspice setting tried takes to its end without 'timestep too small', so the function rows are open. pvr and the 2.0 V readback run outside the sign-off run (design notes, Whole-macro stalls, Cost of the sense testbench).
     - the sign-off run of ``.ci/run``
   * - P3
     - pvr was held to 2 minutes a run, so its runs failed on purpose.
     - serious
     - No testbench has a time limit below the default.
     - pvr (pfb_weak_blow, pfb_good_blow)
   * - P4
     - The loops and reg_startup testbenches loaded the regulator with PMOS mirrors into rppd made up in the testbench.
     - minor
     - reg and reg_startup use the whole read path as the load, and the start-up of bias and bl_bias is held by rows of its own. loops uses bl_bias, dout_buffer and a row of the extracted array with intact links, and its worst phase margin fell from 58.3 to 53.0 degrees, at fast in the boosted full-row state.
     - reg (v2v_untrimmed), reg_startup (reg_startup, bias_startup, load_bias_startup), loops (loop_phase_margin)
   * - P5
     - prog fed V2V from an ideal source, and powerup simulated only the drivers with a bench V2V.
     - minor
     - prog uses the regulator, its bias and the read path. powerup runs the whole macro, each supply first with the other 1 ms behind.
     - prog (program_current, unselected_current), powerup (powerup_link_current)
   * - P6
     - During a full-row read V2V fell to 1.61 to 1.66 V over the corners, and sat at 1.64 to 1.78 V at the strobe, outside 1.8 to 2.2 V.
     - serious
     - A comparator in v2v_reg pulls the compensation node down while V2V sits more than about 60 mV low during a read, and lets go as it recovers. V2V at the strobe is 1.85 to 2.06 V over the five corners at -40 and 85 C (design notes, Read rail during a full-row read).
     - own row v2v_read_strobe at every corner, -40 and 85 C
   * - P7
     - When a level shifter's input fell, the input NMOS pulled the released output 0.36 to 0.52 V below VSS, so a PMOS gate saw 4.0 V at fast.
     - serious
     - Source-driven input pairs in every shifter, with a NOR pair that releases one side only after the other side's source is low. 3.678 V remains, from internal nodes of the row driver's series stacks (signoff/pending).
     - stress (stress_vgs, stress_vds)
   * - P8
     - The link model's tanh steps overflowed to NaN when a Newton iterate overshot, and the NaN stayed in every retry.
     - minor
     - Each tanh argument is clamped to plus or minus 40 (design notes, Overflow in the link model).
     - efuse (link rows)
   * - P9
     - A strobe pulse of about 1 ns reopens the output latches as RD falls.
     - minor
     - The strobe-width capacitor is now emptied by lateb instead of pcg, so endb can rise only after late has fallen. No logic gate was added (design notes, Runt strobe at the end of a read).
     - own row strobe_after_read in the access testbench

Review of the second release
----------------------------

The second release was read again by running single testbenches outside CI, some with hand-edited copies of their decks, and by reading ngspice's source where a run stopped. Each case below was found that way, and each fix is in the sources.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Every whole-macro run stopped with 'timestep too small', so function_typical and function were never measured. The kit's PSP103 calls no ``$limit``, so a Newton iterate runs away where many gates switch inside one step (433 V on a latch output, then 18 kV, then NaN), and ngspice 45 retries every cut step from that same iterate.
     - serious
     - A copy of the kit's PSP103 with limitlog on its five branch voltages and nothing else, built under build/ from a committed patch and shown equal to the kit's model by a test, stands in outside the sign-off. The function rows stay open with a 'tool:' reason, and every signoff configuration keeps the kit's model (design notes, Whole-macro stalls).
     - ``make function`` in ``.ci/run`` (macro.bit_errors at every corner), tests/test_psp_limited.py
   * - Q2
     - With the limited copy the macro ran to its end and still counted 1 to 10 bit errors a corner. Output and data latches changed state between strobes, with their gate closed and D steady, because the truncation-error test at reltol 1e-3 and the default chgtol lets a latch node's charge jump in one step.
     - serious
     - chgtol=1e-16 in the macro testbench. The decks that run at trtol=1 and reltol 1e-4 already see a latch node's charge (design notes, Latches that flip between strobes).
     - ``make function``, 0 bit errors at every corner
   * - Q3
     - V2V fell to 1.596 V in a full-row read at slow, -40 C and overshot to 2.241 V after RD fell. The word lines ride V2V, so the timed read flipped 8 to 28 % below the DC figure that read_flip, sense_ratio and model_agreement use, and v2v_read_strobe looked at one instant only.
     - serious
     - The bit-line loads and their reference run from VDD, so V2V carries no read current and the regulator needs no boost, bleed or kick. The strobe comes later, after the sense inverter has resolved. V2V stays within 1.977 and 1.993 V over back-to-back reads, and the timed read flips within -0.6 to +3.1 % of its DC flip (design notes, Read rail through the whole read).
     - own rows v2v_read_window and read_flip_timed at every corner, -40 and 85 C
   * - Q4
     - The intact-link read current reached 91.0 uA at fast and -40 C, and one mismatch sample gave 95.1 uA, 5 % from the limit, where read_current runs without mismatch. With the loads on VDD (Q3) it first rose to 110 uA.
     - serious
     - An own row holds 10 mismatch samples at fast and -40 C to 90 uA. The strong switches turn on slowly, pcg has a weak driver, and the strong load has 15 units in place of 16 (design notes, Read current with the loads on VDD).
     - own row read_current_mismatch (iread)
   * - Q5
     - The link model's count latched at 0.97 and leaked at a thousandth of its rate, so 10 mA for 0.94 of the blow time followed by 0.57 mA opened the link 1.07 us after the pulse, and short pulses added up over about 0.5 ms.
     - serious
     - The count rises only above the blow current and cools with a 2 us time constant below it, and only a full count opens the link (design notes, Link model that blew after its current had stopped).
     - own rows link_short_pulse, link_two_pulses, link_retry_resistance (efuse)
   * - Q6
     - pfb_weak_blow, pfb_good_blow and read_dropout ran only outside the sign-off, because one pvr run of the whole macro cost 10 to 18 CPU minutes and the rows need 50.
     - serious
     - pvr and readback hold only the blocks of a read (control and the row drivers are split into leaf blocks, so the program path can be left out), each program-verify-read has exactly one mismatch, and both testbenches are back in the sign-off run (design notes, Read testbenches on the leaf blocks).
     - pvr (pfb_weak_blow, pfb_good_blow), readback (read_dropout)
   * - Q7
     - The extracted array held 452 MOS instances where the schematic has 108, because every drawn finger of MN1 and of the SL stages extracts as its own device, and every whole-macro time step loads them all.
     - minor
     - The link swap merges parallel fingers of MN1 and the SL stages into one instance with m, which the kit's mismatch scales as 1/sqrt(m), and leaves MN2 as drawn. 76 MOS instances remain (design notes, Merged fingers of the extracted array).
     - tests/test_swap_links.py (device count and total width)
   * - Q8
     - A third release with every row in the sign-off, the stand-in and the new rows would have cost about 470 CPU minutes at the first release's cost per run, against a target of 200 and a ceiling of 300, and single runs of pvr, iread and the macro took 6 to 18 CPU minutes.
     - serious
     - The finger merge (Q7), the read testbenches on leaf blocks, iread and reg at the default step control with no latch in them, the timed testbench at the sign-off's reltol, the program-verify-read testbench as one transient (Q10) and a macro pattern with 19 program pulses in place of 32. ``.ci/run`` prints the CPU time of each part, and the README gives the minutes of each testbench from the last run. Not met: the clean-clone CI run of commit 13f00eb took 375 CPU minutes against the ceiling of 300, 202 of them in the 50 program-verify-read runs; no sign-off run took more than 12 CPU minutes in it (signoff/pending, run_budget).
     - ``.ci/run``
   * - Q9
     - After the loads moved to VDD, the precharge at the end of a read pulled the blown bit lines down while the strong switches were still on and their gate line was held low only by its weak pull-down, which took it 0.6 V below VSS: 4.195 V across a PMOS at fast.
     - serious
     - The precharge starts from a copy of the switch gate's driver that drives no switch gate, so it begins as the switches start to turn off, and its gates come from a buf_1 (design notes, Precharge at the end of a read).
     - stress (stress_vgs, stress_vds), iread (read_current_mismatch), readback (own row read_pattern, which catches the planted load-switch fault that standby current no longer sees)
   * - Q10
     - The program-verify-read testbench ran three transients from three operating points, and the second operating point failed at typical for one mismatch sample.
     - serious
     - One transient from one operating point, paused in a read gap to alter the links of the next group (design notes, Cost of the program-verify-read testbench).
     - pvr (pfb_weak_blow, pfb_good_blow), tests/test_pvr_bench.py
   * - Q11
     - With VDD up, vddd_monitor can release the drivers after VDDD falls, because no branch conducts without VDDD.
     - serious
     - The datasheet gives the supply order at power-down (design notes, VDDD monitor at power-down).
     - no testbench lowers VDDD
