* ============================================================================
* circuit.spice             model section netlist, three tanh OTAs
* ============================================================================

* The deck drives node src and includes the fitted .model lines.

Rin      src      in       10k

* integrators, Q feedback
Nint1    in bp bp                                 integrator
Cbp      bp       0        {c_node}
Nint2    bp lp lp                                 integrator
Clp      lp       0        {c_node}
Nq       bp lp bp                                 q_amplifier

* loads, and the wiring of the drawn macros
* Each wire is the net's capacitance in the extracted digsos less that of the
* leaves' own ports on it, which the characterisation already holds.
Cbpload  bp       0        1p
Clpload  lp       0        1p
Cbpwire  bp       0        28f
Clpwire  lp       0        19f
Cinwire  in       0        4f
