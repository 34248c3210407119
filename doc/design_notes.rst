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
   The readback and macro testbenches stopped with 'timestep too small' near a read strobe, 80 to 100 ns after RD rose, although the reads themselves were right (the DOUT latches held 0xE7 for a row preset to 0xE7). The control logic alone reproduced the stall once its VDDD came through the testbench's 1 ohm with nothing behind it, and 100 pF of the chip's supply grid on each supply cured that case. In the whole macro, several stiff nodes remained, each a fraction of an ohm to a few ohms of wire estimate in series with a few femtofarads. Removing all of them at once let a readback of four bytes run at default tolerances in 2 minutes, while removing any one group did not. The array no longer carries its series SL and ground-rail estimates (its cell source rail is now the port vssa, so the program testbench still puts 0.2 ohm of rail between the cells and the SL drivers' ground, where the unselected-link figure depends on it), the output buffer's 0.5 ohm V2V estimate is gone, and the loop-probe resistors are 1 kohm, since they carry no current. With the probes at 1 kohm the stall still came back, and so did it with the probes shorted or with ``reltol=1e-3``. The whole-macro testbenches therefore run with gear integration, ``abstol=1e-10`` and a 1e12 ohm shunt on every node, and the macro testbench, whose every run must finish, also with ``trtol=1`` (ngspice's default is 7). The tight truncation error costs two to four times the CPU time, so the program-verify-read testbench, which runs 50 times, goes without it and may stall. Which node stalls is still open.
