* ============================================================================
* tail_bank.spice           PMOS tail mirrors for the three OTAs
* ============================================================================

.subckt tail_bank vdd f_diode q_diode tail1 tail2 tailq

* Every unit is two 6/10 um devices in series. W/L 0.3 keeps each diode's
* |VGS| above 4 U_T at 1.2 nA a unit at fast_hot, so the tails copy within
* a few percent there, and the 120 um^2 a unit is set by the IQ/IF matching
* budget. The Q diode and tail have 3 units against 2, so both diodes run
* at the same density.

* ----------------------------------------------------------------------------
* IF diode and integrator tails
* ----------------------------------------------------------------------------

xfd11    f_diode  f_diode  fd1_s    vdd  sg13_lv_pmos w=6u l=10u
xfd12    fd1_s    f_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xfd21    f_diode  f_diode  fd2_s    vdd  sg13_lv_pmos w=6u l=10u
xfd22    fd2_s    f_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xt1a1    tail1    f_diode  t1a_s    vdd  sg13_lv_pmos w=6u l=10u
xt1a2    t1a_s    f_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xt1b1    tail1    f_diode  t1b_s    vdd  sg13_lv_pmos w=6u l=10u
xt1b2    t1b_s    f_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xt2a1    tail2    f_diode  t2a_s    vdd  sg13_lv_pmos w=6u l=10u
xt2a2    t2a_s    f_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xt2b1    tail2    f_diode  t2b_s    vdd  sg13_lv_pmos w=6u l=10u
xt2b2    t2b_s    f_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u

* ----------------------------------------------------------------------------
* IQ diode and Q tail
* ----------------------------------------------------------------------------

xqd11    q_diode  q_diode  qd1_s    vdd  sg13_lv_pmos w=6u l=10u
xqd12    qd1_s    q_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xqd21    q_diode  q_diode  qd2_s    vdd  sg13_lv_pmos w=6u l=10u
xqd22    qd2_s    q_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xqd31    q_diode  q_diode  qd3_s    vdd  sg13_lv_pmos w=6u l=10u
xqd32    qd3_s    q_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xtqa1    tailq    q_diode  tqa_s    vdd  sg13_lv_pmos w=6u l=10u
xtqa2    tqa_s    q_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xtqb1    tailq    q_diode  tqb_s    vdd  sg13_lv_pmos w=6u l=10u
xtqb2    tqb_s    q_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u
xtqc1    tailq    q_diode  tqc_s    vdd  sg13_lv_pmos w=6u l=10u
xtqc2    tqc_s    q_diode  vdd      vdd  sg13_lv_pmos w=6u l=10u

.ends tail_bank
