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
