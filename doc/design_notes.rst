Design notes
============

Each note records a design failure met while building trimlink, with its cause and the fix now in the sources. Figures come from the schematic, at the typical corner unless a note says otherwise.

Testbenches and models
----------------------

Comparisons in ngspice control lines
   The first whole-macro testbench counted errors with ``let e = e + (x < y)``. ngspice reads ``<`` and ``>`` in a control line as file redirection, so the sum was garbage and a file named after the right-hand operand appeared in the run folder. The generated decks now use ``lt`` and ``gt``.

Blow timer of the link model
   The first efuse model estimated the link current as V / r_intact even after the link had blown. A blown link with the full program voltage across it then looked like 44 mA, so its timer kept running on every later PGM pulse. The timer now uses the model's present conductance.

Operating point of the link model
   The whole macro's operating point failed, with every node at NaN. The link model's blow timer was an open capacitor fed by a current source of 2 A behind 1e15 ohm, so a link current that crossed i_blow during the Newton iterations drove the timer node towards 1e21 V. Its charge current is now a smooth step that also stops near 1.05 V, and the timer runs on by itself past 0.97, because the current falls as the link opens and the first version stalled half-blown at 7 mA.

Arithmetic in braces inside a B-source
   ``tanh((abs(v(s)) - {pa}) / {0.02*pa})`` evaluated to about 0 in ngspice 45 where -50 was meant, while each braced value alone was right. The link model now defines its constants with ``.param`` inside the subcircuit and names them in the expressions.

Operating point of the whole macro
   With every block in place, the operating point of the whole macro failed in gmin and source stepping, and ngspice's transient fallback stopped with 'timestep too small'. Each subset that lacked the array, the output buffer or the load bias converged. A ``.nodeset`` on V2V, the pass gate, the load bias and the monitor output now starts the Newton iterations near the right state, and the whole macro converges in dynamic gmin stepping. A shunt of 1e12 ohm on every node (``rshunt``) also worked, but it loads the link model's blow timer, so the testbenches use the nodeset.

Whole-macro transient at the read strobe
   The readback and macro testbenches stopped with 'timestep too small' near a read strobe, 80 to 100 ns after RD rose, although the reads themselves were right (the DOUT latches held 0xE7 for a row preset to 0xE7). The control logic alone reproduced the stall once its VDDD came through the testbench's 1 ohm with nothing behind it, and 100 pF of the chip's supply grid on each supply cured that case. In the whole macro, several stiff nodes remained, each a fraction of an ohm to a few ohms of wire estimate in series with a few femtofarads. Removing all of them at once let a readback of four bytes run at default tolerances in 2 minutes, while removing any one group did not. The array no longer carries its series SL and ground-rail estimates (its cell source rail is now the port vssa, so the program testbench still puts 0.2 ohm of rail between the cells and the SL drivers' ground, where the unselected-link figure depends on it), the output buffer's 0.5 ohm V2V estimate is gone, and the loop-probe resistors are 1 kohm, since they carry no current. With the probes at 1 kohm the stall still came back, and so did it with the probes shorted or with ``reltol=1e-3``. The whole-macro testbenches therefore run with gear integration, ``abstol=1e-10`` and a 1e12 ohm shunt on every node, and the macro, access and program-verify-read testbenches also with ``trtol=1`` (ngspice's default is 7). The tight truncation error costs two to four times the CPU time, so the read-current, readback, stress and standby testbenches go without it, and some readback runs at 2.0 V stall.

Whole-macro stalls
   Most whole-macro runs stop somewhere with 'timestep too small'. With ngspice's debug output on, the solution itself turns to NaN (``node ... is nan``). The node that the error message names, ``xcontrol.xprog.net1``, is only the first node of the netlist, so it says nothing about the cause. Every stop seen so far sits where a slow RC node crosses a gate's threshold while the integrator takes steps of 8 to 20 ns. These are the read timer's tdelay and twidth nodes at the strobe, the SL stage while PGM is high, and the regulator's hold node where the bleed and then the boost end, about 1.5 and 2.4 us after a read. The Newton solve that follows has to switch a chain of gates at once, an iterate overshoots, some kit device returns NaN, and the NaN stays in every retry.

   A saved run up to the last accepted point before one stop (program-verify-read at typical, 307.359 ns) holds no NaN, and every node lies between -0.5 and 3.5 V. ngspice's OSDI load routine hands every PSP MOS and r3_cmc resistor of the kit the last Newton iterate as its node voltages, and it has no branch for the predictor mode that ngspice enters after a rejected step. So after a failed solve the step is cut, but the retry starts from the failed iterate rather than the last accepted point, and one solve that blows up poisons every retry. This comes from reading ngspice's source and was not tested with a build of ngspice. The device that first returns NaN was not found.

   The link model is not the cause, because runs with every link replaced by a plain resistor stop at the same strobes (schematic, hand runs at typical and 2.0 V, 2026-12-23). Nor is any one kit passive, since a readback at typical still stopped with plain resistors for the poly resistors, and plain capacitors in place of the MIM capacitors only moved the stop to other corners. Solver settings move the stops but do not remove them. The list of what was tried in hand runs of the macro, readback and program-verify-read testbenches (schematic, scratch folders, 2026-12-23 and 2026-12-24) is trtol of 1, 2 and 3, reltol 1e-4 and 1e-3, the Sparse and KLU solvers, backward Euler, trapezoidal and gear integration, a 1e12 ohm node shunt, looser vntol and abstol, gmin of 1e-10, itl4 of 100, ideal supplies, breakpoints every 0.5 ns around each strobe, and maximum steps of 1, 2, 5 and 20 ns. Some of them took one read or one corner through. A 1 ns maximum step took a readback at slow through four reads in 3.5 minutes, so the readback testbench keeps it, and gear with trtol=1 took the program-verify-read at typical past 307 ns, where trtol=2 stopped. None took a whole macro run through at every corner, so the function rows stay open. A cure needs either voltage limiting in the kit's models, a restart from the last accepted point in ngspice, or timers without slow RC nodes at gate inputs.

   The cost of a run is set by the matrix rather than the devices. ngspice's resource report of the macro testbench to its first verify (5.6 us, typical) shows 10,880 time points and 1,326 s with gear, trtol=1, reltol 1e-4 and the Sparse solver, and 780 s of that is matrix factoring. The circuit has 9,859 equations, most of them internal nodes of the kit's MOS and resistor models. KLU cut the factor time from 150 s to 9 s in the same run, and reltol 1e-3 with the default trtol took 2,241 time points (4.5 Newton iterations each) and 152 s. The macro testbench therefore uses gear, reltol 1e-3 and KLU, which reach the same stops at a fifth of the cost.

KLU in every whole-macro testbench
   Every testbench that holds the whole macro, or the program and read paths, now uses the KLU solver, because factoring the matrix was the larger part of each run's cost. The figures did not move, and the CPU time per run fell as the table shows (schematic blocks with the extracted array, ``signoff sim`` at one corner, 2026-12-24, one ngspice thread a run while other runs shared the machine). The reg run at typical, which had stopped 2.4 us after its read in the last clean-clone CI run, also ran to its end with KLU.

   .. list-table::
      :header-rows: 1

      * - Testbench and corner
        - CPU minutes a run, before
        - with KLU
      * - reg, typical
        - 6.5 to 15.4 (over the corners)
        - 1.4
      * - iread, typical
        - 3.7
        - 1.9
      * - access, typical
        - 3.6
        - 2.5
      * - idle, typical
        - 0.95
        - 0.5
      * - powerup, slow, VDD first
        - about 14
        - 1.5
      * - pvr, typical
        - 16 to 27
        - 10.2

Power-up at the slow corner
   With VDDD first, the power-up run at slow takes about 2,000 time points at about 0.3 CPU seconds each, eight times the cost of a point with VDD first, while the VDD side of the macro sits unbiased for 1 ms, and it stops with 'timestep too small' at 1.032 ms, just after VDD finishes its ramp (clean-clone CI run of commit a5c5151 and ``signoff sim`` with KLU, 2026-12-24). Before KLU the same run passed signoff's 30-minute limit. Each power-up transient is now limited to 3,000 time points, and one that ends early, at the limit or at a stall, prints no figure. The stall itself is not cured, so the row stays open at slow.

Bit errors from a failed measurement
   The readback at sf and 2.0 V failed its operating point, and its deck still printed 0 bit errors, because every ``let`` on a failed measurement did nothing and the sum kept its starting 0 (``signoff sim`` of design/long.toml, 2026-12-24). signoff rejected the run for its error messages, but the figure itself was wrong. The count now starts at the number of checks and each good bit takes one off, and the access testbench sets each figure to a failing value before it computes it.

Link model as a Verilog-A device
   The B-source link model was suspected of the whole-macro stalls, so the link is now a Verilog-A device compiled by OpenVAF (``cells/efuse_link.va``), with an internal count node, tanh steps of bounded argument and exact derivatives. The self-sustaining part of the count gave it a second stable DC state (blown), and Newton could land an intact link there. The count is now held at zero during the operating point, and an operating point with 10 mA forced into a link gives 0.75 V (intact). The efuse testbench holds the model to four rows of its own at every corner.

Overflow in the link model
   The link model's smooth steps were tanh of arguments that scale with the link current squared and with the count node. A Newton iterate that overshoots to tens of volts sent the argument past 350, where exp() overflows and tanh returns NaN, and the NaN stays in every retry. Each argument is now clamped to plus or minus 40, where tanh is already 1 to double precision, so the model's values and derivatives are unchanged inside that range. It did not remove every stall, because other kit devices still return NaN on a large enough overshoot.

Runt strobe at the end of a read
   A saved whole-macro run at typical (schematic, scratch folder, 2026-12-24) showed a second strobe pulse of about 1 ns as RD fell. pcg empties the strobe-width capacitor before the delay capacitor, so endb rises while late is still high, and the output latches reopen while the bit lines are being reset. They captured the right bit in that run, but the race is real. Making the strobe an AND3 of late, endb and read removed it, but then the idle testbench's operating point failed every ngspice fallback with NaN at typical. The strobe-width capacitor is now emptied by lateb rather than pcg, so it can only empty once the delay node has passed the threshold and late is on its way down. In the access testbench at typical, 2.3 V and 85 C (schematic, ``signoff sim`` and a hand copy of its deck that measures the strobe, 2026-12-24), the strobe reached 1.22 V in the 20 ns after each RD fall with the old gate and stays below 0.3 mV with the new one, the access time is 89.8 ns, and the idle testbench gives 15.74 uA as before. The access testbench now prints the strobe level after each read for the own row strobe_after_read.

Cost of the whole-macro reads
   An early pvr run stalled after 14 CPU minutes at typical while it was still loading the data latches, so the testbench now starts with its latches loaded. At trtol=1 one read of the whole macro at 3.3 V takes about 1,000 accepted and 400 rejected time points at about 50 ms each. The program-verify-read testbench needs nine reads from three operating points (only four rows can hold one weak link each, and resuming a transient after altering links failed to converge), so one run cost 16 to 27 CPU minutes at typical with ngspice's own solver and costs about 10 with KLU (18 at slow), and its rows need 50 runs. The testbench therefore runs by ``make long BENCH=pvr`` and not in the sign-off run, and so does the readback at 2.0 V, a stretch row. Runs of both at every corner outside CI (2026-12-24) are listed with their figures in signoff/pending.

Crossings
   ``make crossings`` first named a testbench that does not exist and asked for one mismatch sample, which ``signoff sim`` refuses, and the link model's testbench cannot run there because it has no supply. With those mended it ran on 2026-12-24 (doc/crossings.rst names the commits), and the reg runs, made before KLU, took most of its time. Every row met at every crossing except two cases. The idle current at ff, 85 C and 3.3 V is 25.96 uA, where the specification gives 20 uA at typical only, because the regulator's bias current grows at the fast corner. The reg run at ff with wcs passives, 3.6 V and -40 C failed its operating point. Both stay listed in signoff/pending.

Power-up transient of the whole macro
   With the whole macro in the power-up testbench, the run stopped with 'timestep too small' as VDDD passed about 0.6 V with VDD already up, at typical, with 2 us supply segments and with plain-resistor links alike. A 1e12 ohm shunt on every node took it through, which pointed at a floating node. The regulator's boost and bleed shifters had no reset, so with VDDD down their latches floated at mid-rail (ls1 at 1.4 V with the boost on) and resolved slowly as VDDD rose. v2v_reg now takes the monitor's hold (port reset) and pulls both shifters into their idle state while VDDD is down. The testbench then ran through, 0.36 uA largest link current at typical, 3.7 CPU minutes (schematic, ``signoff sim ... powerup --corner typical``). Its supplies ramp in 20 us of 0.1 us PWL segments, and the second supply follows 1 ms behind, far longer than the regulator's start-up of about 10 us, so every block has settled.

Program testbench with the real read rail
   prog now runs the regulator, its bias and the read path in place of a 2.0 V source on V2V. It gives 14.34 mA into a 100 ohm link at slow, 3.13 V, 85 C and 0.011 uA in the worst unselected link (schematic, ``signoff sim ... prog --corner slow``). The whole operating point takes about 34 s of each run.

Verify of a blow to 20 kohm
   The first whole-macro runs at fast, fs and sf read all four bytes back right but failed all four verifies, PFb low. The link model blew to its default 20 kohm, which normal read takes as a 1 (flip near 9 kohm) and program-verify-read rightly takes as a weak blow (flip near 35 kohm). The macro testbench now blows its links to 100 kohm, a good blow, and the weak-blow case stays with the program-verify-read testbench.

Operating points of the loops and sense testbenches
   The clean-clone sign-off run of 2026-12-23 found two operating points that failed every fallback of ngspice: the bl_bias loop state of the loops testbench at sf, and mismatch sample 7 of the sense testbench at slow and -40 C. A ``.nodeset`` on the load bias (and, in sense, on the regulator) fixed both; the sense sample printed the same figures as a run by hand that allowed more Newton iterations instead (itl2 of 50 in place of 20).

Read rail (bias, ota, v2v_reg)
------------------------------

OTA cascode bias at full boost
   The small bias diodes of the folded cascode went into strong inversion at 30 times the current and starved the folding sinks. Widening them to about 1/40 of a cascode left the sinks 0.13 V of headroom idle and 0.45 V boosted.

Bias start-up
   Three series long PMOS pull-ups with their gates on VSS were too weak, and the reference did not start until VDD was near 2.8 V. One long PMOS with its gate on the reference's own NMOS gate starts it within the ramp at both corners.

Slow regulator start-up
   At the slow corner the idle OTA (0.25 uA) had to slew the compensation capacitor, and V2V took 33 us to settle. A 5 uA pull-down on the capacitor, enabled while the feedback node is below about 0.85 V, brought it to 9.4 us. Driving the pass gate instead of the capacitor left V2V stalled at 1.86 V, because the capacitor was still uncharged when the detector released. ORing the detector into the boost made the operating point fall back to an unsettled transient, so the detector drives only the pull-down.

V2V step after a read
   With the bleed and the boost ending together, the idle OTA had to slew the pass gate back and V2V rose 0.12 V. The bleed now ends about 1 us before the boost, at the high trip of a skewed inverter on the hold node.

Phase margin at the fast corner
   The first compensation gave 45 to 48 degrees at fast, because the pass-gate pole was too low. The pass device went from 60 to 40 um and the boosted zero resistor from 47 to 42 kohm.

Boosted operating point
   Every boosted operating point failed while a capacitor sat behind an open switch and floated at DC. It was removed, leaving one 8.5 pF capacitor.

Read rail during a full-row read
   With the real read path as the load (the reg testbench runs the whole macro through one read of a blank row), V2V sat at 1.52 to 1.74 V at the strobe. The pass gate must move 0.6 to 0.8 V, and the boosted OTA can move Cz only through Rz, which takes about 300 ns. Starting the boost 20 ns earlier did not help. A feed-forward step on Cz from a VDDD inverter met the row, but its capacitor returned to a VDDD node, so at power-up V2V followed VDD to 3.29 V and took 28 us to settle. A comparator now pulls Cz down with about 120 uA during a read while V2V is more than about 60 mV low, and releases it as V2V recovers, so the loop still sets the final gate level and a blown row or a program-verify read gets only a short kick. It reads V2V through its own capacitive divider, because fb lags V2V by about 10 ns, and its current is set by a source resistor, because a mirror of ib gave half the current at slow. The kick is enabled only while rden is high, because at power-up the comparator tripped on the low rail and V2V did not settle. V2V at the strobe is now 1.855 to 2.059 V over the five corners at -40 C and 85 C, and standby current is 15.74 uA, 1.06 uA more than before (extracted array in the macro, clean-clone CI run of commit c1ea27c, 2026-12-24). One reg run costs 6.5 to 15.4 CPU minutes.

Length of the reg testbench
   The reg testbench used to run 3 us past the end of its read to show the rail's recovery, though no row reads that part. Its run stopped with 'timestep too small' where the boost ends, 2.4 us after RD falls, at typical with ngspice's own solver and at sf with KLU (schematic with the extracted array, 2026-12-24). It now ends 0.1 us after RD falls, so the end of the boost is simulated only in the macro testbench. In the KLU runs that reached the end, V2V rose to at most 2.24 V (slow, -40 C) as the boost ended and then settled to 1.96 to 2.03 V over the corners, with the read path idle.

Loops testbench with the real read path
   The loops testbench now loads the regulator with the real read path: bl_bias, dout_buffer with lds high, and row 0 of the extracted array with intact links, its word line on V2V and its SL and PD lines driven from sources rather than through the row driver. In that form every loop state finds its operating point in dynamic gmin stepping at all five corners, with no hint beyond the nodeset on the regulator and the load bias. An earlier version that failed at slow also held the row driver, and whether that was the cause was not checked. The real load lowers the worst margin, the boosted full-row state at fast, from 58.3 to 53.0 degrees (extracted array, ``signoff sim`` at each corner, 2026-12-24, 1.0 to 1.5 CPU minutes a run).

Read path (bl_bias, dout_buffer)
--------------------------------

Load switch position
   With the switch on the source side of each load mirror, the off mirror's source floated and the bit-line swing coupled into pbias through the gate-drain capacitance. The switch now sits on the drain side, where it also acts as a cascode, and the reference has a matching always-on switch.

Charge kicked onto pbias
   The idle load-bias OTA (about 0.25 uA a branch) cannot return the switch charge that lands on pbias at the start of a read. A 10 pF hv PMOS capacitor from pbias to V2V absorbs it, and also lets the mirrors follow a V2V droop (the gate drive moved 4 mV during a 0.3 V droop).

Load-bias start-up
   At power-up V2V drags pbias up through that capacitor, and the idle OTA slews it back at about 0.05 V/us, so a slow-corner read after a 10 us ramp saw 10 % of the load current. A detector NMOS now pulls pbias down whenever the reference node is more than about 0.15 V below the replica trip. Driving the OTA's boost pin instead made the slow operating point fail.

Sense testbench as repeated operating points
   Each cold operating point took 1,000 to 5,000 iterations with the regulator in the circuit. Continuing a paused transient gave decisions up to 10 % off, because the weak sense inverter needs more than 150 ns to settle near its trip. The testbench now pauses a dummy DC sweep at every point, changes the links and resumes, so each step starts from the last solution.

Cost of the sense testbench
   The sense testbench cost 75 to 105 CPU seconds a run, and its rows need 100 runs, about 99 of the 176 CPU minutes of the clean-clone CI run of commit a5c5151. Most of its sweep points failed Newton and fell back on gmin stepping from a cleared solution, which costs as much as the cold point. Two causes were found. A sense inverter that starts a point mid-swing sends Newton to NaN, so each link now walks to its new value in sub-steps sized by the inverter's swing. And the deck's .nodeset, which had been added for one cold point at slow, -40 C, was applied again by ngspice at every resume of the sweep, so every resumed point started from the hint and failed, even with nothing altered (a hand rerun of the slow, -40 C deck with resumes only). Without the .nodeset and with the walk, the 100 runs took 2,520 CPU seconds, 42 minutes, with 8 to 129 s a run, and gave the same figures as the CI run of commit a5c5151 in 98 runs (``signoff sim`` of the sense testbench at every corner and sample, 2026-12-24). Sample 10 at sf, -40 C, which had failed, now passes. Sample 1 at fs, -40 C fails gmin and source stepping at its 195th point, where ngspice then ran its transient operating point for more than 5 CPU minutes, so the deck now turns that fallback off and the run ends there (``optran`` with a zero step). In the clean-clone CI run of commit 4663340 the 100 runs took about 44 CPU minutes. KLU stopped the sweep at its 16th point and is not used. A transient version, with a 300 ns settling time after each alter, cost half as much but gave 7.06 kohm for every column at slow, -40 C, against 9.0 to 9.6 kohm from DC, because the loads had not settled, so it was dropped.

Control and drivers
-------------------

SL stage cross-conduction
   slpb fell about 2 ns before slnd, so the SL stage conducted from VDD to VSS. An interlock now makes slpb a NAND3 with slnd inverted and gates slnd's pull-up with slpb, with inverters skewed to trip near the far rail. The margin is 3.5 ns at turn-on and 0.6 ns at turn-off at typical.

First VDDD monitor
   Its trip ran from 0.68 to 0.90 V and followed R strongly, at 0.55 uA. It was resized so that rhigh's negative temperature coefficient and the fall of mobility cancel the fall of Vth, and judged from DC sweeps, since ramps had made the 20 mV hysteresis look like 0.12 V.

Power-up testbench at the slow corner
   ngspice's default maximum step of 32 us stopped the run with 'timestep too small' while VDD passed 0.6 to 0.7 V. The supply ramps are now written as 2 us PWL segments. A PGM falling edge written as 1 us by mistake caused a second stall and is now 1 ns.

Data latch written during PGM
   A scratch testbench that changed A and DIN while PGM stayed high corrupted a data latch. That is a usage rule: A and DIN must be stable while PGM is high and for a few nanoseconds after it falls.

Level-shifter undershoot
   The stress testbench of the first release gave 4.0 V gate-source at fast, against the 3.6 V supply. Its waveforms show an undershoot, not an overshoot. When a shifter's input fell (slsel1 at 4.03 us, for example), the channel charge and overlap capacitance of the input NMOS pulled the released output node (slhb1) to -0.52 V before the weak cross-coupled PMOS charged it, for under 1 ns, and the PMOS whose gate sits on that node saw VDD plus the undershoot. The same happened in pd_driver and in the regulator's boost and bleed shifters (ls2, -0.36 V). Every shifter now has a source-driven input pair. The NMOS gates sit on VDDD and logic drives their sources, so no gate edge reaches the output node. In a testbench of one pd_driver column at fast (schematic, ``signoff sim`` of a scratch configuration, 2026-12-23), the undershoot went from -0.48 V to -0.003 V.

Level-shifter overshoot
   With the sources driven by an inverter and a buffer, the same pd_driver testbench showed the high output node 0.1 V above VDD (3.697 V at fast). The inverter releases the low side first, and the source of its input NMOS rises by VDDD within a few hundred picoseconds and lifts the low node with it, which couples into the high node through the cross-coupled PMOS before the other side has started to fall. A pair of NOR gates now drives the two sources, so that one side is released only after the other side's source is low. The overshoot fell to 3.615 V and the undershoot to -0.016 V. What remains is the feedthrough of the standard cells' own edges, and the stress rows still see it (see signoff/pending).

Series stacks of the SL drivers
   With the shifters fixed, the stress testbench still saw 3.69 V during programming at 3.47 V, on nodes inside the row driver's series stacks. A stack that is off leaves its inner node floating, and the last device to turn off leaves its channel charge there, so slpm and slpn sat 0.2 V below VSS in the unselected rows and slnu 0.23 V above VDD in the selected one. A version with a keeper on slpm, the slnd pull-up reordered so that slnu follows slnd down, a stiffer slpbb inverter and a keeper on slnd brought the row driver's worst device to 3.605 V and the stress rows to 3.619 V at fast (schematic, ``signoff sim signoff/trimlink.toml stress --corner fast``, about 7 CPU minutes), where the regulator's boost shifter and pd_driver then set the figure. It also broke the first program-verify read of the macro testbench at typical. The first strobe latched the right byte, but the output latch fell back to 0 as the strobe ended, so PFb stayed low, while the committed row driver passed the same read. The cause was not found in the time, so the committed row driver stays and the stress rows stay open.

Rated gate lengths
   The stress testbench found twelve devices with more than 3.3 V across the gate at less than the rated length. Each read NMOS (MN2) of a programmed row sees VDD on its source with its gate at 0 V, and the regulator's boost and bleed level shifters see VDD on their drains. Both are now drawn at 0.6 um.

Drawn array
-----------

Finger strips too narrow for the program current
   The kit's multi-finger PCells leave a strip about 0.2 um wide between gates, which cannot carry the 4 mA of a finger. MN1, the SL PMOS and the read-return NMOS are drawn as single fingers side by side, each with its own source and drain, so the shared regions carry 2.26 um of Metal1 and Metal2. LVS merges the fingers back into the schematic's devices.

Too few vias under the link
   The first pad under a link's bottom head held 24 Via1, good for 9.6 mA. The drawing script now checks every via array against the current it carries, and that pad holds 110.

n-tap and thick-oxide rules
   The n-tap strip ran 0.38 um past the pull-up's NWell (NW.d, NW.e), and the PMOS PCell's own thick-oxide boxes reached past the row's box and left 76 TGO.e notches. The tap now stays inside the well and the row's box covers the PCells' boxes.

Extracted array hidden under the listed top level
   Given by a netlist key, the swapped array missed the link model and was ignored under the listed trimlink cell, so a readback simulated rsil links and read 14 bits wrong. The configuration now lists leaf cells only, every whole-macro testbench includes ``cells/trimlink.spice`` itself, and the swapped netlist includes the link model after the array.


Error model and sequencer
-------------------------

Model testbench cost
   The first model testbench ran six decks, each from a cold operating point of the regulator and load bias, and took 29 to 64 CPU seconds a corner. The loads, the replica trip and the reference current now come from one DC sweep of a deck that holds two dout_buffer copies (strong and weak on), so a corner takes 15 to 23 CPU seconds (``signoff sim`` of the model testbench at each corner, 2026-12-24).

SL stage in the flip equation
   The read-path budget's flip equation (the architecture, Budgets), V_T over the load current less R_MN2, left out the SL stage, which carries the read current of all eight columns and drops 50 to 80 mV at the flip. The stage's drop is now in the equation, and R_MN2 is interpolated from a sweep of the link, because it rises steeply as MN2 nears saturation.

A strong mirror with half its units stays inside read_flip
   With the strong load built of 8 units instead of 16, normal read flips at 18.5 to 21.1 kohm at typical, still inside the 2 to 25 kohm of read_flip, and the model follows the faulty load, so model_agreement stays below 0.4 %. The sensing ratio falls to about 1.7 at every corner. The project's own row model_sense_ratio holds the model's ratio to the limit of sense_ratio and catches this slip in one short run per corner.

Icarus and unknown values
   In Icarus Verilog 13, ``$isunknown`` on a concatenation reported unknown values where there were none, so the reset test reduces the outputs with XOR and compares the result with x.

Sequencer figures not read
   The sequencer testbenches print sequencer.failures and sequencer.unknown_outputs, and the first bench passed those lines on as printed. signoff names a command's figures after the bench itself and skips a printed name that holds a dot, so both rows came out as not measured (``signoff sim`` of the sequencer bench, 2026-12-24). The bench now prints failures and unknown_outputs, and a test checks those names.
