* ============================================================================
* band4_circuit.spice       model band filter, two sections of tanh OTAs
* ============================================================================

* The deck drives node src and includes the fitted .model lines.

Rin      src      in       10k

* first section, IN to LP1
Nint1a   in bp1 bp1                               integrator
Cbp1     bp1      0        {c_node}
Nint2a   bp1 lp1 lp1                              integrator
Clp1     lp1      0        {c_node}
Nqa      bp1 lp1 bp1                              q_amplifier

* second section, LP1 to LP and BP
Nint1b   lp1 bp bp                                integrator
Cbp      bp       0        {c_node}
Nint2b   bp lp lp                                 integrator
Clp      lp       0        {c_node}
Nqb      bp lp bp                                 q_amplifier

* loads, and the wiring of band4
* The 1 pF on LP1 and BP1 is drawn in band4 at node_cap's density, so it
* follows the corner's capacitor as c_node does and is given as a tenth of
* it. The bench's own 1 pF on LP and BP is ideal.
Cbp1load bp1      0        {0.1*c_node}
Clp1load lp1      0        {0.1*c_node}
Cbpload  bp       0        1p
Clpload  lp       0        1p

* Each wire is the net's capacitance in the extracted band4 less that of the
* leaf ports on it. The leaf ports are read off BP, LP and IN, whose wires
* are taken as those of the extracted digsos (28 fF, 19 fF and 4 fF).
Cbp1wire bp1      0        41f
Clp1wire lp1      0        38f
Cbpwire  bp       0        28f
Clpwire  lp       0        19f
Cinwire  in       0        4f
