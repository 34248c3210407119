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
   Most whole-macro runs stopped somewhere with 'timestep too small', and with ngspice's debug output on, the solution itself turned to NaN. The node that the error message names, ``xcontrol.xprog.net1``, is only the first node of the netlist. The cause is the kit's PSP103 model. Its Verilog-A never calls ``$limit``, so ngspice takes every Newton iterate as it comes, and where many gates switch inside one time step an iterate runs away. In a hand run of the macro testbench at typical (extracted array, 2026-12-24), one latch output went to 433 V in the failing solve, then to 18 kV and then to about 1e47 V, where PSP returns NaN. ngspice 45 then retries from that same iterate, because its OSDI load takes CKTrhsOld as the previous solution and has no branch for the predictor, and its transient loop only cuts the step and never restores the last accepted solution. So every retry fails alike. The built-in SPICE models limit their junction and gate voltages (fetlim and pnjlim), and OSDI honours ``$limit``, but PSP calls none.

   That is why every setting tried only moved the stops. Hand runs of the macro, readback and program-verify-read testbenches (schematic, scratch folders, 2026-12-23 and 2026-12-24) tried trtol of 1, 2 and 3, reltol 1e-4 and 1e-3, the Sparse and KLU solvers, backward Euler, trapezoidal and gear integration, a 1e12 ohm node shunt, looser vntol and abstol, gmin of 1e-10, itl4 of 100, ideal supplies, breakpoints every 0.5 ns around each strobe, and maximum steps of 1, 2, 5 and 20 ns. Plain resistors in place of the links or of the poly resistors still stopped, and plain capacitors in place of the MIM capacitors moved the stops to other corners. Every stop sat where a slow RC node crosses a gate's threshold (the read timer's tdelay and twidth nodes, the SL stage while PGM is high, the regulator's hold node), because that is where a chain of gates switches inside one step.

   The sign-off must use the kit's model, so the function rows stay open with a 'tool:' reason. Outside the sign-off, a copy of PSP103 with ngspice's limitlog on its five branch voltages and nothing else changed (``design/psp103_limiting.patch``, built by ``make build/psp103_limited.osdi``) stands in for it, and ``tests/test_psp_limited.py`` shows that the copy gives the kit's currents. ``design/standin.toml`` runs a plain testbench with the copy through ``benches/limited.py``, and every signoff configuration keeps the kit's model. With the copy the macro testbench runs to its end at every corner (Latches that flip between strobes), and so do the other stalled testbenches (Stand-in runs of the stalled rows).

   The cost of a run is set by the matrix rather than the devices. ngspice's resource report of the macro testbench to its first verify (5.6 us, typical) shows 10,880 time points and 1,326 s with gear, trtol=1, reltol 1e-4 and the Sparse solver, and 780 s of that is matrix factoring. The circuit has 9,859 equations, most of them internal nodes of the kit's MOS and resistor models. KLU cut the factor time from 150 s to 9 s in the same run, and reltol 1e-3 with the default trtol took 2,241 time points (4.5 Newton iterations each) and 152 s. The macro testbench therefore uses gear, reltol 1e-3 and KLU, at a fifth of the cost, with chgtol lowered so that its step control still sees the latches (Latches that flip between strobes).

Limited copy at the start of a transient
   The first limited copy started every transient away from its operating point. The reg testbench at typical gave V2V 2.22 V and 148 uA of idle supply current with it, against 1.99 V and 15.7 uA with the kit's model, and V2V fell from 1.99 V to 1.24 V within 20 ps of the start and took 0.5 us to come back (``signoff sim design/standin.toml v2v_read_strobe --corner typical``, extracted array, 2026-12-24). Both models gave the same operating point. ngspice 45 rotates its state vectors before the first transient step and hands an OSDI model the oldest of them as the previous value of each limited voltage, which holds zeros at the start. So the first iteration evaluated every MOS at voltages limited from 0 V, and the charges of that iteration, which ngspice keeps as the step's history, belonged to other voltages. The copy now takes the voltages unlimited in that one iteration (``analysis("ic")``), and ``tests/test_psp_limited.py`` holds both builds to a flat start from a biased operating point, where the first copy's mirror output jumped from 3.1 to 1.7 V. With the fixed copy the reg testbench at typical gives 1.991 V and 15.7 uA, as the kit's model does. Every stand-in figure in these notes comes from the fixed copy unless a note says otherwise. The sense testbench's DC sweep has no transient and was not repeated.

Latches that flip between strobes
   With the first limited copy, the macro testbench ran to its end at every corner and counted 1 bit error at typical, 4 at slow, 3 at fast, 10 at sf and 0 at fs (``signoff sim`` of design/standin.toml's function bench with a copy of the deck that also saves the latch and timer nodes, extracted array, 2026-12-24). Every bit line and sense output was right at every strobe, and every output latch held the right bit while its strobe was high. The errors came from latches that changed state afterwards, with their gate closed and D steady. At typical, q6 held 1 through the strobe of the row-2 verify and fell to 0 in the step after the strobe closed (11,177.5 to 11,178.3 ns), so PFb was low. At slow every 1 of the row-0 and row-1 verifies and of the row-1 read fell the same way, and at sf every 1 of the row-0 and row-1 verifies and of all four reads. At fast, q6 fell after the row-2 verify and read, and data latches 0 to 5 went from 0 to 1 with PGM low during the row-3 verify, so that compare failed too. Counting every change of an output latch while its strobe stayed below 10 % of VDDD, and of a data latch while PGM did, gave 23 to 80 changes a run. Most of them fell in the few nanoseconds before a strobe, while the timer's tdelay node crosses the lateb inverter's threshold and Newton has many gates to settle at once, and the strobe then wrote those latches over.

   The fault is in the step control, not in the circuit. By ngspice's truncation test for second-order gear, a step in which a charge jumps by dq passes when dq is below about 30 x trtol x reltol x max(q, chgtol). The macro testbench ran at reltol 1e-3 with the default trtol of 7 and chgtol of 1e-14 C, which lets any jump below about 2e-15 C through. A standard-cell latch node holds about 0.3 to 1.5 fC in each device (estimated from the cell's device sizes at 1.2 V), so a latch could land in its other state within one long step, and Newton finds that state whenever the step is long enough for the latch's gain to beat its capacitance. The testbench now sets chgtol=1e-16, a floor of about 2e-17 C, and all five corners give 0 bit errors (the same runs with the new option, 2026-12-24). These runs used the first limited copy (Limited copy at the start of a transient), and ``make function`` with the fixed copy also gives 0 bit errors and reads back 0x0F, 0x30, 0x40 and 0x80 at every corner (2026-12-24). With chgtol=1e-15 the run at typical still gave 5 errors (row 0 read 0x00, PFb low at the row-2 verify).

   The new setting still left a few changes before a strobe: none at typical and fs, 1 at slow, 6 at sf and 12 at fast, all in output latches that their strobe wrote within 6 ns, and none in a data latch. There the jump passed the relative part of the test, which at trtol 7 and reltol 1e-3 is loose for a charge that sits on a large standing charge. In the first 5.4 us at typical, which hold 20 such changes with the old setting, trtol=1 alone left 4, and chgtol=1e-16 with trtol=2, or chgtol=1e-15 with trtol=1, left none, at 1.3 and 1.2 times the CPU time of chgtol=1e-16 alone (runs cut at 5.4 us, 2026-12-24). That would take every run past the 20 CPU minutes that a stand-in run may take, so the macro testbench keeps chgtol=1e-16 with the default trtol.

Cost of the step control
   Every testbench that holds the control block's latches was checked against the floor of the truncation test (Latches that flip between strobes). Only the macro testbench had a loose one, so only its option line changed. The other generated testbenches (readback, access, stress and program-verify-read) run at the sign-off's reltol of 1e-4 with trtol=1, a floor of about 3e-17 C. Copies of the readback and access testbenches that save the latch nodes showed no latch change outside a strobe at typical with the kit's model (``signoff sim``, extracted array, 2026-12-24, 3.3 and 1.9 CPU minutes). The plain testbenches run at the default trtol, a floor of about 2e-16 C and more where abstol and long steps raise it (idle, powerup), but none of their figures passes through a latch. reg measures V2V at the strobe, iread the link current, idle the static supply current with no input moving, prog the program current through gates, and powerup the link current while RSTb holds every latch in reset. They keep their options and their cost (KLU in every whole-macro testbench).

   The table gives the macro testbench's CPU minutes a run before and after chgtol=1e-16 (``signoff sim`` of copies of the macro testbench with ngspice's resource report, and with the latch nodes saved for the limited copy, extracted array, 2026-12-24). Each run shared the machine with five to eight other ngspice runs, and the same work varied by up to a fifth in CPU time between such runs. With the kit's model the run at slow now reaches its end, with 0 bit errors, and the run at fast gets to 10.24 us instead of 1.02 us. So the macro testbench costs about 38 CPU minutes in a sign-off run instead of 9, and its run at slow, at 16.2 minutes, is over the 12 minutes that one run may take. With the limited copy a run takes 19,500 to 21,100 time points instead of 7,100 to 7,800. The limited-copy columns are runs of the first copy (Limited copy at the start of a transient). With the fixed copy, ``make function`` took 20.4, 20.9, 20.5, 20.0 and 18.1 CPU minutes at typical, slow, fast, sf and fs with three runs at a time (2026-12-24), at the 20 minutes that a stand-in run may take, and an earlier ``make function`` of the first copy took 15.4 to 17.4 minutes. The first 5.4 us at typical take 4,355 time points and 3.9 CPU minutes with the fixed copy against 4,469 and 3.7 with the first, so the difference lies in the load of the machine rather than in the copy. With the minimal-write pattern (program pulses only where a column blows or its data latch changes, 19 in place of 32, and 15.07 us in place of 17.28 us) and the precharge start of Precharge at the end of a read, the five stand-in runs took 10.7 to 12.1 CPU minutes with five at a time, and gave 0 bit errors at every corner. With the kit's model all five runs now stop, at 1.02 to 8.28 us, and took 15.5 CPU minutes together (``signoff sim`` of design/standin.toml's function bench and of the macro testbench, schematic periphery with the extracted array, 2026-12-25).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Kit's model, before
        - Kit's model, after
        - Limited copy, before
        - Limited copy, after
      * - typical
        - 1.7, stops at 5.28 us
        - 3.2, stops at 5.28 us
        - 11.3
        - 19.0
      * - slow
        - 1.7, stops at 5.28 us
        - 16.2, reaches the end
        - 10.0
        - 18.9
      * - fast
        - 0.2, stops at 1.02 us
        - 8.5, stops at 10.24 us
        - 12.1
        - 18.3
      * - sf
        - 2.4, stops at 5.27 us
        - 4.1, stops at 5.27 us
        - 11.6
        - 18.3
      * - fs
        - 3.1, stops at 7.78 us
        - 5.7, stops at 7.76 us
        - 9.6
        - 16.2

Stand-in runs of the stalled rows
   Every other row that stopped or lost its operating point with the kit's PSP103 was run once at its failing case with the limited copy, each through its own bench of design/standin.toml (``signoff sim design/standin.toml BENCH`` with the case's corner and conditions, extracted array, 2026-12-24). Every operating point converged at once or in ngspice's first fallback, dynamic gmin stepping, and every run reached its end. ``signoff sim`` takes either no mismatch samples or two or more, so the sense run also gave sample 2, at 8.47 to 8.84 kohm and a ratio of 3.75 to 3.89.

   .. list-table::
      :header-rows: 1

      * - Bench and row
        - Case
        - With the kit's model
        - With the limited copy
        - CPU minutes
      * - read_flip (read_flip, sense_ratio)
        - sense testbench, mismatch sample 1 at fs, -40 C
        - operating point failed at the 195th sweep point
        - 8.84 to 9.43 kohm over the eight columns, ratio 3.64 to 3.96
        - 0.3
      * - v2v_read_strobe
        - reg testbench at ff, wcs passives, 3.6 V, -40 C
        - operating point failed in every fallback in the crossings run, and converges with the present testbench (Crossings)
        - V2V 2.031 V at the strobe and 1.990 V idle, the kit's model's figures to four digits
        - 0.9
      * - powerup_link_current
        - power-up testbench at slow, both supply orders
        - stopped at 1.032 ms with VDDD first
        - 0.55 uA
        - 14.8
      * - read_dropout
        - readback testbench at sf, 2.0 V
        - operating point failed in every fallback
        - 0 bits
        - 4.3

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

Link model that blew after its current had stopped
   The link model's count latched at 0.97 of a full count and leaked at only a thousandth of its rate, so a pulse that fell short could finish on its own, and short pulses added up over about 0.5 ms. In a scratch deck of the model alone (hand runs of ngspice, 2026-12-24), 10 mA for 0.94 of the blow time followed by 0.57 mA opened the link, and so did 1.1 times the blow current for 0.95 of the blow time followed by 0.6 mA, and two such pulses 10 us apart. A silicided poly link stops changing when its current stops.

   The count now rises at 1/blow_time only while the link current is above blow_current, and below it the count decays with a cooling time of 2 us, the time in which the link's heat spreads through the field oxide around it (about 1.3 um in oxide). Only a count of about 1.0 latches, and the link then opens between counts of 1.01 and 1.09 and runs on to r_blown by itself. It is still a smooth continuous-time model with clamped tanh steps, and the operating point still holds the count at zero. The same scratch deck now leaves the first three cases intact (counts of 0.94, 0.95 and 0.96 at most). Pulses of 0.6 of the blow time every 2 us still blow a link, because each arrives well within the cooling time.

   The efuse testbench has three more own rows, each printed as a figure. link_short_pulse and link_two_pulses print 1 if the link's resistance passes 1 kohm at any time in the run, and link_retry_resistance prints the lowest and highest resistance of a link blown to 10 kohm during and after a retry pulse of 0.3 mA. With the old model the first two print 1. The retry row holds with either model, and it guards a latched count against the cooling. The testbench now runs for 15.6 us with a 10 ns maximum step. With a 50 ns step the blow time read 1.114 of t_blow instead of 1.090, because the steps were coarser than the opening of the link.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - Before
        - Now, at each of the five corners
      * - link_no_blow
        - 0
        - 0
        - 0
      * - link_blow_time
        - 1.2 of t_blow or less
        - 1.079
        - 1.090
      * - link_blown_resistance
        - 1 % or less
        - 0.08 %
        - 0 %
      * - link_intact_resistance
        - 50 to 100 ohm
        - 75 ohm
        - 75 ohm
      * - link_short_pulse
        - 0
        - 1
        - 0
      * - link_two_pulses
        - 0
        - 1
        - 0
      * - link_retry_resistance
        - 9.9 to 10.1 kohm
        - 9.997 to 9.998 kohm
        - 10.000 kohm

   The figures are from the link model alone (``signoff sim signoff/trimlink.toml efuse --corner typical,slow,fast,sf,fs``, 2026-12-24), The "before" column gives the CI run for the first four rows and, for the new rows, a hand run of the new testbench with the old model. The five runs took about 2 CPU seconds in all. In the macro, the links still blow within a 0.8 us PGM pulse. In the scratch deck, 10 and 19 mA pulses through 85 ohm into a 100 ohm link reach 0.9 r_blown 0.549 and 0.548 us after the pulse starts (0.548 and 0.543 us with the old model). The program-verify-read testbench presets its links blown, and the count does not act on a preset link. The prog testbench at typical gives 15.58 mA into the link at 3.13 V and 18.07 mA at 3.47 V with either model, in 82 CPU seconds for its two runs (extracted array, ``signoff sim signoff/trimlink.toml prog --corner typical``, 2026-12-24).

Runt strobe at the end of a read
   A saved whole-macro run at typical (schematic, scratch folder, 2026-12-24) showed a second strobe pulse of about 1 ns as RD fell. pcg empties the strobe-width capacitor before the delay capacitor, so endb rises while late is still high, and the output latches reopen while the bit lines are being reset. They captured the right bit in that run, but the race is real. Making the strobe an AND3 of late, endb and read removed it, but then the idle testbench's operating point failed every ngspice fallback with NaN at typical. The strobe-width capacitor is now emptied by lateb rather than pcg, so it can only empty once the delay node has passed the threshold and late is on its way down. In the access testbench at typical, 2.3 V and 85 C (schematic, ``signoff sim`` and a hand copy of its deck that measures the strobe, 2026-12-24), the strobe reached 1.22 V in the 20 ns after each RD fall with the old gate and stays below 0.3 mV with the new one, the access time is 89.8 ns, and the idle testbench gives 15.74 uA as before. The access testbench now prints the strobe level after each read for the own row strobe_after_read.

Cost of the whole-macro reads
   An early pvr run stalled after 14 CPU minutes at typical while it was still loading the data latches, so the testbench started with its latches loaded, and now leaves the latch out with its outputs tied high (Cost of the program-verify-read testbench). At trtol=1 one read of the whole macro at 3.3 V takes about 1,000 accepted and 400 rejected time points at about 50 ms each. The program-verify-read testbench needs nine reads from three operating points (only four rows can hold one weak link each, and resuming a transient after altering links failed to converge then; Cost of the program-verify-read testbench gives the present form), so one run cost 16 to 27 CPU minutes at typical with ngspice's own solver and costs about 10 with KLU (18 at slow), and its rows need 50 runs. Both testbenches therefore ran outside the sign-off run for a while. They are back in it, since they hold only the blocks of a read (Read testbenches on the leaf blocks).

Read testbenches on the leaf blocks
   Even with the finger merge, one program-verify-read run of the whole macro took 6.2 to 6.5 CPU minutes at typical, and its rows need 50 runs (``signoff sim`` at typical, 2 samples, extracted array, 2026-12-24). A read is expensive because of its events, not its length. In a time-point histogram of one read, about 1,100 accepted points fall in five bursts of a few nanoseconds each (RD rising, the sense outputs switching, the strobe's two edges and RD falling), at steps of 5 to 20 ps, and ngspice evaluates every device of the deck at every Newton iteration (about 7.5 ms an iteration). Looser step control is not an option with the kit's model: the default trtol, trtol=2 and 3, trapezoidal integration, a 1 ns maximum step, stronger node shunts and a trtol switched between stops of one transient all stopped with 'timestep too small' at the strobe of the first or second read, at typical or slow (hand runs of a four-read copy, 2026-12-24). Only a 0.5 ns maximum step at the default trtol also got through, at about two thirds of the cost, and it was not tried at the other corners.

   So the testbenches hold fewer devices instead. control is now made of mode_decode, column_decode, data_latch, read_timer and output_latch, and row_driver of sl_driver and wordline_driver, each its own leaf block, with control.spice and row_driver.spice as the levels above them (the macro's figures did not move: idle 15.742 uA and prog 15.58 mA and 0.01297 uA at typical before and after). The pvr, readback, timed, iread and reg testbenches hold only the blocks of a read, and hold the outputs of the blocks that take no part at the levels those keep while VDDD is up and PGM is low (no latch write, every SL stage pulling its line to VSS, every PD and hold low). pvr then cost about 2 CPU minutes a run at typical, but that run had its VDD source left out (Program-verify-read with VDD left open), and with VDD driven it costs about 7 to 9 (Cost of the program-verify-read testbench). readback costs 1.4. Where the figure does not pass through a latch (iread, reg), the testbench also leaves out the read timer and the latches, loads each sense output with one latch input, and runs at the default trtol, so an iread run costs about 0.3 CPU minutes against 1.5 to 3 for the whole macro, with the same figures (90.99 uA at fast, -40 C before the load change, 2026-12-24).

Program-verify-read with VDD left open
   When the program-verify-read testbench moved to the shared read blocks, its VDD source was left out, so VDD hung on its 100 pF alone. Every operating point at sf and -40 C failed, and the other corners printed figures from a circuit with no supply (``signoff run`` of the macro's configuration, 2026-12-25). Hand runs tried without the data latches' .ic, without the timer or the output latches, with node shunts and other hints, and all failed until VDD was driven again. A test now checks that the testbench drives VDD, VDDD and VREF.

Cost of the program-verify-read testbench
   With its VDD driven, one pvr run at typical costs 8.8 CPU minutes (``signoff sim`` of the pvr testbench at typical, no mismatch, extracted array, 2026-12-25, on a machine shared with seven other runs) and ten mismatch runs at typical in the same sign-off run took 6.6 to 11.9 minutes of wall time each, so the rows' 50 runs cost about 400 CPU minutes, over the 300 that the whole CI run may take. ngspice's resource report of a copy of the deck gives the cause: the first transient (four reads) takes 4,852 time points and 16,466 Newton iterations, about 1,200 points a read, in bursts of 5 to 20 ps steps at RD rising, the sense outputs switching, the strobe and RD falling, and one iteration costs about 12 ms because every one of the deck's 965 MOS instances is evaluated at every iteration. 562 of those instances are the standard cells of the latches and decoders: 302 in output_latch, 160 in data_latch and 100 in mode_decode. All of them take part in a program-verify-read.

   Hand runs of copies of the deck at typical (scratch folders, 2026-12-25) tried cheaper step control. The default trtol stopped with 'timestep too small' at 0.75 us, trtol=3 at 0.75 us of the second transient, and reltol 1e-3 with chgtol 1e-16 at 0.35 us, each at the mode decoder's prog gate. reltol 1e-3 with trtol=1 and chgtol 1e-16 took more points (6,468 against 4,852 in the first transient), and itl4=40 took the same points and iterations as before, so the rejected points are truncation-error rejections and not failed Newton solves. Only a 0.5 ns maximum step at the default trtol ran through, at 331 against about 414 CPU seconds of analysis, and it was not tried at the other corners, where the same class of setting stopped before. The testbench therefore keeps trtol=1, and the run budget is not met (README, Run cost). The ways left are fewer devices in the read's logic, or single-read transients, which save the bursts at RD falling (about a quarter of a read's points) against nine operating points in place of three.

   The three transients also cost two more operating points, and at typical the second one failed for mismatch sample 2 (gmin and source stepping, then ngspice's transient operating point, ``signoff sim`` of the pvr testbench at typical with 2 samples, 2026-12-25). The testbench is now one transient from one operating point: it pauses 25 ns after RD has fallen, with every word line low and no current in any link, alters the links of the next group, and resumes. Resuming after the alter had failed to converge on its first step in an earlier form of the testbench, which held the whole macro and had no VDD source (Program-verify-read with VDD left open); in this form both samples at typical ran through and gave 4.86e-8 to 4.92e-8 of VDDD and 1.0 (the same ``signoff sim``, 2026-12-25). One run takes 15,175 time points, 51,365 Newton iterations and 350 CPU seconds, 5.8 CPU minutes, about 6.8 ms an iteration (ngspice's resource report of a copy of the sample 1 deck, run alone). The rows' 50 runs then cost about 290 CPU minutes, which is still over the run budget. The state of the strong switch gates is now part of the operating-point hint of the read testbenches (off, with RD low), because without it sample 2 at typical failed its operating point again once the precharge start had changed (Precharge at the end of a read). With the hint, the rows' 50 runs took 198 CPU minutes (``signoff sim`` of the pvr testbench at every corner and sample, schematic periphery with the extracted array, 2026-12-25, five runs at a time). 48 runs give 3.1e-9 to 3.9e-6 of VDDD for a 10 kohm link and 1.0 for 50 kohm links. Sample 9 at typical and sample 4 at sf failed their operating point in every fallback of ngspice, so the PFb rows are open with a 'tool:' reason and the stand-in's figures for those two samples (signoff/pending).

   A program-verify-read holds every write enable low, so the data latch only holds the byte that the PGM pulses loaded, all ones, and its 160 MOS instances took part in every run without taking part in any figure. The testbench now ties each data output to VDDD through 1 kohm in place of the latch, as the readback testbench ties them to VSS, and no longer sets the latches' initial state. Two hand copies of the typical sample 1 deck of the clean-clone CI run of commit 92d3071, one with the latch put back, run two at a time on an otherwise idle machine with the kit's PSP103 (2026-12-25), give the saving: 157.0 against 181.5 CPU seconds, 13.5 % less, with 4,157 against 4,717 circuit equations and about 3.0 against 3.7 ms an iteration, though the run without the latch took 15,269 time points and 51,957 iterations against 14,182 and 48,214. In that CI run the rows' 50 runs took 197.7 CPU minutes, against 201.5 in the run of commit 13f00eb, and in a second clean-clone CI run of the same testbenches (commit be738ad, documents changed only) 154.2. Eight runs at a time on 8 cores take about half as long again as one run alone, and the spread between CI runs is as large as this change saves: the stand-in's five macro runs, not changed at all, took 57.8, 45.1 and 52.1 minutes in those three runs. Leaving 160 devices out also changes the mismatch draw of every device after them, since the draws follow the netlist's order: the same sample number now names another circuit (5.274e-8 of VDDD in place of 4.956e-8 for typical sample 1, both at leakage level), and the samples whose operating point fails every fallback moved from 9 at typical and 4 at sf to 7 at typical and 2 at sf. The 48 other runs give 3.1e-9 to 4.0e-6 of VDDD for a 10 kohm link and 0.999998 to 1.0 for 50 kohm links (the same CI run). The stand-in gives 5.13e-8 for typical sample 7 and 1.69e-8 for sf sample 2, and for typical sample 1 and sf sample 1 it prints what the kit's model prints to four and to eleven digits (``signoff sim design/standin.toml pfb_weak_blow --corner typical --samples 7``, and ``--corner sf --samples 2``, 3.9 to 4.8 CPU minutes a run, 2026-12-25).

Crossings
   ``make crossings`` first named a testbench that does not exist and asked for one mismatch sample, which ``signoff sim`` refuses, and the link model's testbench cannot run there because it has no supply. With those mended it ran on 2026-12-24 (doc/crossings.rst names the commits), and the reg runs, made before KLU, took most of its time. Every row met at every crossing except two cases. The idle current at ff, 85 C and 3.3 V is 25.96 uA, where the specification gives 20 uA at typical only, because the regulator's bias current grows at the fast corner. The reg run at ff with wcs passives, 3.6 V and -40 C failed its operating point. The idle current stays listed in signoff/pending. The reg run, repeated with the present reg testbench and the kit's model, converges in dynamic gmin stepping and gives V2V 1.990 V idle and 2.031 V at the strobe (``signoff sim design/crossings.toml reg --corner ff_passives_wcs --at temp=-40``, extracted array, 2026-12-24, 0.8 CPU minutes), so it is no longer listed.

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

Read rail through the whole read
   The boost, the bleed and the droop kick held V2V at the strobe, but not through the read. At slow and -40 C V2V fell to 1.596 V 50 ns into a full-row read, came back just before the strobe, and overshot to 2.241 V 140 ns after RD fell. The word lines ride V2V, so in the droop MN2 lost its overdrive and the 0.5 uA sense inverter was still coming back when the strobe fired. A timed read of the macro flipped 8 to 28 % below the DC flip that read_flip, sense_ratio and model_agreement use (reg and hand copies of the macro testbench, extracted array, 2026-12-24).

   The load step is known in advance, and the plan allows the word lines not to share the rail that carries it, so the bit-line loads and their reference now run from VDD. dout_buffer's strong and weak mirrors, their switches and the lds and ldw shifters sit on VDD, and so do bl_bias's reference unit and its 10 pF decoupling, so pbias follows VDD and the load current stays V_T / R_ref times the unit count. V2V now feeds the word lines, the sense inverters and the replica inverter, about 10 uA, and a read changes its load by a few microamperes. The boost, the bleed, the droop kick, the hold window and their shifters are gone from v2v_reg, and the OTA runs at its 0.25 uA unit only. The flip still follows R_ref, because the load current is still the mirrored V_T / R_ref and the sense inverter and its replica still sit on V2V. The read timer's capacitor went from 0.95 to 1.4 pF, so the strobe comes after the sense inverter has resolved a link 3 % from its flip at fast and fs, 85 C.

   Over four full-row reads back to back (the second 50 ns after the first, the third on the V2V peak after the second and the fourth on the dip after the third), V2V stays within 1.977 and 1.993 V at every corner at -40 and 85 C, and the timed read flips within -0.6 to +3.1 % of the DC flip of the same read path, normal and program-verify-read (reg and timed testbenches, schematic periphery with the extracted array, ``signoff sim`` at each corner, 2026-12-24 and 2026-12-25). The shortest RD low time, 50 ns, is now in the datasheet. Standby current fell to about 10 uA at typical, because the idle boost and bleed circuits are gone. One reg run costs about 0.4 CPU minutes and one timed run 2.5 to 2.7.

Read current before the rail has settled
   At power-up V2V follows VDD up before the regulator's loop takes hold, and the PMOS pass device cannot pull it down, so only the load on V2V brings it back to 2.0 V. Both bit-line loads mirror V_T / R_ref, with V_T from the replica inverter on V2V, so a read made in that time draws more than the settled read current in an intact link. The same happens when VDD falls and returns while VDDD stays up. The circuit is unchanged, and the datasheet gives the wait before the first read. No testbench of the project reads during start-up, and read_current is taken with V2V settled.

Read path (bl_bias, dout_buffer)
--------------------------------

Precharge at the end of a read
   After the loads moved to VDD, the stress testbench at fast gave 4.195 V across xmgs2p, the PMOS that lifts the strong switches' gate line gsb (``signoff sim`` of the stress testbench at fast, schematic periphery with the extracted array, 2026-12-25). pcg rises as RD falls, together with lds, but gsb rises only after the lds shifter and gs have switched, about 1 ns later. The precharge NMOS pulled the blown bit lines down from VDD in that nanosecond, while the strong switches were still on and gsb was held low only by its weak pull-down, and their gate charge took gsb 0.6 V below VSS. Holding the precharge until gsb itself had passed an hv inverter's threshold cured that, but the blown bit lines then floated while the switches gave up their channel charge, and they rose 0.13 V above VDD (3.727 V on the sense inverter's gate). The precharge now starts from gsr, a copy of gsb's driver that drives no switch gate, so it rises as gsb starts to rise, with xmgs2p already on. gsr has 10 fF of MIM capacitance, because without it gs's edges kicked it 0.14 V past the rails. The precharge gates come from a buf_1: with a buf_4 the fast edge at the start of a read pushed the floating bit lines 0.1 V below VSS (3.699 V across the strong switch). A half-size dummy PMOS on each bit line, its gate on gs, to take back the switch's channel charge, was also tried; the precharge then pulled gs 0.44 V below VSS through the dummies' channels (4.04 V), so it was dropped. With the fix the largest gate and drain voltages at fast are 3.679 V (gsr 0.08 V above VDD) and 3.690 V (gsr 0.09 V below VSS), beside the row driver's 3.678 and 3.687 V (signoff/pending). The precharge's gate edge now comes after the word line has fallen, so the intact-link read current at fast and -40 C fell from 83.1 to 76.8 uA without mismatch and from 88.4 to 83.8 uA at most over 10 mismatch samples (``signoff sim`` of the stress and iread testbenches, schematic periphery with the extracted array, 2026-12-25).

   The planted fault that drives the strong switches from the wrong side of the lds shifter was caught by the standby current, because the loads then pulled the bit lines up against the precharge while idle. With the precharge started from gsr, the same slip also holds the precharge off while idle, so the bit lines rise to VDD with no path to VSS, and standby stayed at 14.687 uA (clean-clone CI run of commit 3d5c2c2, 2026-12-25). The circuit was not changed for the fault. It stays listed as a miss, and an own row, read_pattern, reads the readback testbench's pattern at 3.3 V in the sign-off, where the same patch makes all 14 blown links read 0 (``signoff sim`` of the readback testbench with the patch applied to a copy, 2026-12-25, about 1.5 CPU minutes).

Operating points of the timed testbench
   With the precharge start of Precharge at the end of a read, the timed testbench lost two of its ten cases with the kit's PSP103: at typical, -40 C the first point of the program-verify DC sweep failed every fallback of ngspice, and at sf, -40 C the operating point of the second round of timed reads did (``signoff sim`` of the timed testbench, schematic periphery with the extracted array, 2026-12-25). A hint of the strong switch gates' state (on in the DC decks, which hold RD high, off in the timed decks) let the first of those decks converge in a hand run, but in the testbench it moved the failures instead: the normal-read DC sweep at typical, -40 C, the first timed read at fast, -40 C, which stopped with 'timestep too small', and the first round at sf, -40 C (the same ``signoff sim`` with the hint, 2026-12-25). Raising itl1 to 400 with 40 gmin and source steps switched ngspice to its older gmin stepping, which failed on both decks. The testbench keeps no hint, so read_flip_timed is open with a 'tool:' reason. With the Newton-limited copy the three cases at -40 C give normal-read flips of 9.625, 8.875 and 9.225 kohm (typical, fast, sf) and timed flips within -0.61 to +1.85 % of them (``signoff sim design/standin.toml read_flip_timed`` at -40 C, 2026-12-25, about 3 CPU minutes a run).

Load switch position
   With the switch on the source side of each load mirror, the off mirror's source floated and the bit-line swing coupled into pbias through the gate-drain capacitance. The switch now sits on the drain side, where it also acts as a cascode, and the reference has a matching always-on switch.

Charge kicked onto pbias
   The idle load-bias OTA (about 0.25 uA a branch) cannot return the switch charge that lands on pbias at the start of a read. A 10 pF hv PMOS capacitor from pbias to V2V absorbs it, and also lets the mirrors follow a V2V droop (the gate drive moved 4 mV during a 0.3 V droop).

Read current with the loads on VDD
   With the loads on VDD, an intact link peaked at 110 uA at fast and -40 C, above the 100 uA of read_current (iread, ``signoff sim`` at fast, 2026-12-25). A switched-off mirror's drain sits at VDD, and a fast switch turn-on emptied it into the bit line. The strong switch gates now fall through a weak pull-down in about 10 ns, which took the peak to 95 uA. What remained was a kick of under a nanosecond at the end of each read, where the precharge NMOS's gate edge lifts every bit line by about 20 mV while the word line is still high. pcg now comes from an inv_1 instead of an inv_4, which took the peak to 88 uA, 79 uA of it the steady read current. The strong load went from 16 to 15 units, so an intact link peaks at 83.1 uA without mismatch and at 88.4 uA at most over 10 mismatch samples at fast and -40 C, against the 90 uA of read_current_mismatch (the same testbench, 2026-12-25). The normal-read flip rises by about 7 % with it, and the access time at slow, 2.3 V and 85 C is 163.1 ns.

Load-bias start-up
   At power-up V2V drags pbias up through that capacitor, and the idle OTA slews it back at about 0.05 V/us, so a slow-corner read after a 10 us ramp saw 10 % of the load current. A detector NMOS now pulls pbias down whenever the reference node is more than about 0.15 V below the replica trip. Driving the OTA's boost pin instead made the slow operating point fail.

Sense testbench as repeated operating points
   Each cold operating point took 1,000 to 5,000 iterations with the regulator in the circuit. Continuing a paused transient gave decisions up to 10 % off, because the weak sense inverter needs more than 150 ns to settle near its trip. The testbench now pauses a dummy DC sweep at every point, changes the links and resumes, so each step starts from the last solution.

Cost of the sense testbench
   The sense testbench cost 75 to 105 CPU seconds a run, and its rows need 100 runs, about 99 of the 176 CPU minutes of the clean-clone CI run of commit a5c5151. Most of its sweep points failed Newton and fell back on gmin stepping from a cleared solution, which costs as much as the cold point. Two causes were found. A sense inverter that starts a point mid-swing sends Newton to NaN, so each link now walks to its new value in sub-steps sized by the inverter's swing. And the deck's .nodeset, which had been added for one cold point at slow, -40 C, was applied again by ngspice at every resume of the sweep, so every resumed point started from the hint and failed, even with nothing altered (a hand rerun of the slow, -40 C deck with resumes only). Without the .nodeset and with the walk, the 100 runs took 2,520 CPU seconds, 42 minutes, with 8 to 129 s a run, and gave the same figures as the CI run of commit a5c5151 in 98 runs (``signoff sim`` of the sense testbench at every corner and sample, 2026-12-24). Sample 10 at sf, -40 C, which had failed, now passes. Sample 1 at fs, -40 C fails gmin and source stepping at its 195th point, where ngspice then ran its transient operating point for more than 5 CPU minutes, so the deck now turns that fallback off and the run ends there (``optran`` with a zero step). In the clean-clone CI run of commit 4663340 the 100 runs took about 44 CPU minutes. KLU stopped the sweep at its 16th point and is not used. A transient version, with a 300 ns settling time after each alter, cost half as much but gave 7.06 kohm for every column at slow, -40 C, against 9.0 to 9.6 kohm from DC, because the loads had not settled, so it was dropped.

   The operating points at -40 C stay fragile. With the loads on VDD and the present precharge start, 7 of the 100 runs stopped where gmin and source stepping both failed mid-sweep: samples 5, 8, 9 and 10 at typical, sample 2 at slow, sample 10 at fast and sample 6 at sf, all at -40 C. The other 93 runs give normal-read flips of 7.21 to 11.20 kohm and ratios of 3.22 to 4.22 (``signoff sim`` of the sense testbench at every corner, temperature and sample, schematic periphery with the extracted array, 2026-12-25, 3 runs at a time). The failing samples are not the same as in earlier runs, which points at the Newton runaway of Whole-macro stalls rather than at any one circuit state; the stand-in figures for them are in signoff/pending.

Control and drivers
-------------------

SL stage cross-conduction
   slpb fell about 2 ns before slnd, so the SL stage conducted from VDD to VSS. An interlock now makes slpb a NAND3 with slnd inverted and gates slnd's pull-up with slpb, with inverters skewed to trip near the far rail. The margin is 3.5 ns at turn-on and 0.6 ns at turn-off at typical.

First VDDD monitor
   Its trip ran from 0.68 to 0.90 V and followed R strongly, at 0.55 uA. It was resized so that rhigh's negative temperature coefficient and the fall of mobility cancel the fall of Vth, and judged from DC sweeps, since ramps had made the 20 mV hysteresis look like 0.12 V.

VDDD monitor at power-down
   xmref has its gate on VDDD, so once VDDD falls with VDD up no current reaches xmcopy, and xmsense is off too. The sense node then keeps its low state, moved only by leakage, so hold can stay low with VDDD at 0 V and leave every SL, PD and RWL to shifters whose input supply is gone. xcup sets the held state only while VDD rises. The monitor is unchanged, and the datasheet gives the supply order at power-down. No testbench of the project lowers VDDD.

Power-up testbench at the slow corner
   ngspice's default maximum step of 32 us stopped the run with 'timestep too small' while VDD passed 0.6 to 0.7 V. The supply ramps are now written as 2 us PWL segments. A PGM falling edge written as 1 us by mistake caused a second stall and is now 1 ns.

Data latch written during PGM
   A scratch testbench that changed A and DIN while PGM stayed high corrupted a data latch. That is a usage rule: A and DIN must be stable while PGM is high and for a few nanoseconds after it falls.

Level-shifter undershoot
   The stress testbench of the first release gave 4.0 V gate-source at fast, against the 3.6 V supply. Its waveforms show an undershoot, not an overshoot. When a shifter's input fell (slsel1 at 4.03 us, for example), the channel charge and overlap capacitance of the input NMOS pulled the released output node (slhb1) to -0.52 V before the weak cross-coupled PMOS charged it, for under 1 ns, and the PMOS whose gate sits on that node saw VDD plus the undershoot. The same happened in pd_driver and in the regulator's boost and bleed shifters (ls2, -0.36 V). Every shifter now has a source-driven input pair. The NMOS gates sit on VDDD and logic drives their sources, so no gate edge reaches the output node. In a testbench of one pd_driver column at fast (schematic, ``signoff sim`` of a scratch configuration, 2026-12-23), the undershoot went from -0.48 V to -0.003 V.

Level-shifter overshoot
   With the sources driven by an inverter and a buffer, the same pd_driver testbench showed the high output node 0.1 V above VDD (3.697 V at fast). The inverter releases the low side first, and the source of its input NMOS rises by VDDD within a few hundred picoseconds and lifts the low node with it, which couples into the high node through the cross-coupled PMOS before the other side has started to fall. A pair of NOR gates now drives the two sources, so that one side is released only after the other side's source is low. The overshoot fell to 3.615 V and the undershoot to -0.016 V. What remains is the feedthrough of the standard cells' own edges, and the stress rows still see it (see signoff/pending).

Series stacks of the SL drivers
   With the shifters fixed, the stress testbench still saw 3.69 V during programming at 3.47 V, on nodes inside the row driver's series stacks. A stack that is off leaves its inner node floating, and the last device to turn off leaves its channel charge there, so slpm and slpn sat 0.2 V below VSS in the unselected rows and slnu 0.23 V above VDD in the selected one. A version with a keeper on slpm, the slnd pull-up reordered so that slnu follows slnd down, a stiffer slpbb inverter and a keeper on slnd brought the row driver's worst device to 3.605 V and the stress rows to 3.619 V at fast (schematic, ``signoff sim signoff/trimlink.toml stress --corner fast``, about 7 CPU minutes), where the regulator's boost shifter and pd_driver then set the figure. It also broke the first program-verify read of the macro testbench at typical. The first strobe latched the right byte, but the output latch fell back to 0 as the strobe ended, so PFb stayed low, while the committed row driver passed the same read. The cause was not found in the time, so the committed row driver stays and the stress rows stay open. That failure has the form of the latch changes in Latches that flip between strobes, which the macro testbench's step control of that time let through, and the keeper version has not been run again with chgtol=1e-16.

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


Fingers in the extracted array
   The extraction holds 452 MOS instances where the schematic has 76 (108 instances with the links), because every drawn finger of MN1, of the SL PMOS and of the SL NMOS extracts as its own PSP instance, and each instance costs load time at every time step of every run that holds the array. design/swap_links.py now merges the parallel fingers of those three devices into one instance with m=N. Fingers are merged only when they have the same gate, bulk, model, W, L and junction sizes and the same drain and source, in either order (with AD and AS, PD and PS swapped for a finger drawn the other way round). Everything else is kept as extracted, in particular MN2, the weak SL hold and every capacitor.

   .. list-table::
      :header-rows: 1

      * - Device
        - Extracted instances
        - After the merge
      * - MN1 (gate PD), 6 um fingers
        - 320
        - 32, m=10
      * - SL PMOS (gate SLPB), 10 um fingers
        - 80
        - 4, m=20
      * - SL NMOS (gate SLND), 5 um fingers
        - 16
        - 4, m=4
      * - MN2 and the weak SL hold
        - 36
        - 36, unchanged

   Copies made with m share one mismatch draw, so only devices whose finger-to-finger mismatch takes no part in a figure are merged. The fingers of one device share all four nodes, so only their summed current reaches the circuit. MN1 is off in every read and takes part only in the program figures, and the SL PMOS conducts only while programming, and no row with mismatch samples programs a link. The SL NMOS returns the read current of all eight columns of its row, so its mismatch shifts every flip of the row together, as one device. MN2 sets its own column's flip and is one finger a cell, so it is never merged.

   The kit's mismatch models (the sg13_hv_nmos and sg13_hv_pmos subcircuits of the HV MOS mismatch library) draw delvto and factuo once per instance with a sigma of the coefficient over sqrt(m*w*l), and pass m to PSP as mult. So a merged device takes one draw with the sigma of the whole device. We checked this in ngspice with 200 seeds of the mismatch library. The delvto of one 6/0.6 um instance with m=10 had a sigma of 1.15 mV, against 1.19 mV for the mean of ten separate fingers and 1.17 mV expected, and a single finger 3.75 mV. Without mismatch, m=10 gives exactly the drain current of ten fingers (five of them drawn the other way round) from 0.1 to 3.3 V, so m is applied once. The width and length draws are 3 nm per instance and are not scaled by m, so the merged MN1's width spreads by 5e-4 of its width instead of 1.6e-4, still less than its 8e-4 spread of mobility.

   .. list-table::
      :header-rows: 1

      * - Run at typical (extracted array)
        - Figure, fingers
        - Figure, merged
        - CPU seconds, fingers
        - merged
      * - iread, -40 and 85 C
        - 81.833 and 71.775 uA
        - 81.831 and 71.776 uA
        - 213
        - 182
      * - prog, 3.13 and 3.47 V
        - 15.580 mA and 0.012966 uA
        - 15.580 mA and 0.012966 uA
        - 83
        - 62
      * - sense, 85 C, 2 samples
        - 7.69 to 8.56 kohm, ratio 3.93 to 4.27
        - 7.69 to 8.47 kohm, ratio 3.97 to 4.27
        - 22
        - 12

   Each run is ``signoff sim signoff/trimlink.toml BENCH --corner typical`` with the new link model on 2026-12-24, once with the swapped netlist of fingers and once with the merged one, and the CPU time is that of all runs of the bench. The iread runs took about 2,030 time points each, so the array's fingers cost about 7 ms of the 52 ms a time point. In sense, most columns gave the same flip, and a few moved by one step of the sweep (about 0.09 kohm), because the SL NMOS of each row now takes one draw where its fingers took four.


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
