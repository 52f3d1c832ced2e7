* ============================================================================
* bias_chains.spice         two bias chains for OTA characterisation
* ============================================================================

* The deck sets i_f, i_q and trim_code and supplies node vdd. Chain A
* feeds the held-output OTAs and the wide_ota follower, chain B the
* wide_ota_q follower, as in the section's own bias mirrors. Tails tail1b
* and tail2b are left open.

* trim lines of both chains
.include $ROOT/benches/trim_lines.spice

* chain A pins
Iifa     0        ifa_src  {i_f}
Rifa     ifa_src  0        {5/i_f}
Cifa     ifa_src  0        1p
Vifa     ifa_src  ifa      0
Iiqa     0        iqa_src  {i_q}
Riqa     iqa_src  0        {5/i_q}
Ciqa     iqa_src  0        1p
Viqa     iqa_src  iqa      0

xbiasa   ifa iqa fa qa trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd 0
+        bias_ref
xtailsa  vdd fa qa tail1a tail2a tailqa           tail_bank

* chain B pins
Iifb     0        ifb_src  {i_f}
Rifb     ifb_src  0        {5/i_f}
Cifb     ifb_src  0        1p
Vifb     ifb_src  ifb      0
Iiqb     0        iqb_src  {i_q}
Riqb     iqb_src  0        {5/i_q}
Ciqb     iqb_src  0        1p
Viqb     iqb_src  iqb      0

xbiasb   ifb iqb fb qb trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd 0
+        bias_ref
xtailsb  vdd fb qb tail1b tail2b tailqb           tail_bank
