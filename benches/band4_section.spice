* ============================================================================
* band4_section.spice       band filter fixture shared by the band4 benches
* ============================================================================

* The bench sets i_f, i_q and trim_code, drives node src and supplies
* node vdd. band4 and its macros come from the configuration's cells.

* input through the driver resistance
Rin      src      in       10k

* bias pins, each a mirror output: Early voltage 5 V, pad 1 pF
Iif      0        if_src   {i_f}
Rif      if_src   0        {5/i_f}
Cif      if_src   0        1p
Vif      if_src   if       0
Iiq      0        iq_src   {i_q}
Riq      iq_src   0        {5/i_q}
Ciq      iq_src   0        1p
Viq      iq_src   iq       0

* trim lines, each a register output through its 1.5 kOhm drive
.include $ROOT/benches/trim_lines.spice

* band filter and the second section's loads
* The first section's 1 pF on LP1 is drawn inside band4.
xdut     in lp bp if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd 0
+        band4
Clp      lp       0        1p
Cbp      bp       0        1p
