* ============================================================================
* tail_bank.spice           PMOS tail mirrors for the three OTAs
* typed out by spice/cells.py, do not edit
* ============================================================================

.subckt tail_bank vdd f_diode q_diode tail1 tail2 tailq

* Every unit is three 8.5/9.5 um devices in series. W/L 0.3 keeps each diode's
* |VGS| above 4 U_T at 1.2 nA a unit at fast_hot, so the tails copy within
* a few percent there, and the 242 um^2 a unit is set by the IQ/IF matching
* budget. The Q diode and tail have 3 units against 2, so both diodes run
* at the same density.

* ----------------------------------------------------------------------------
* IF diode and integrator tails
* ----------------------------------------------------------------------------

xfd11    f_diode  f_diode  fd1_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xfd12    fd1_1    f_diode  fd1_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xfd13    fd1_2    f_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xfd21    f_diode  f_diode  fd2_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xfd22    fd2_1    f_diode  fd2_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xfd23    fd2_2    f_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xt1a1    tail1    f_diode  t1a_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt1a2    t1a_1    f_diode  t1a_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt1a3    t1a_2    f_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xt1b1    tail1    f_diode  t1b_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt1b2    t1b_1    f_diode  t1b_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt1b3    t1b_2    f_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xt2a1    tail2    f_diode  t2a_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt2a2    t2a_1    f_diode  t2a_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt2a3    t2a_2    f_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xt2b1    tail2    f_diode  t2b_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt2b2    t2b_1    f_diode  t2b_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xt2b3    t2b_2    f_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u

* ----------------------------------------------------------------------------
* IQ diode and Q tail
* ----------------------------------------------------------------------------

xqd11    q_diode  q_diode  qd1_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd12    qd1_1    q_diode  qd1_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd13    qd1_2    q_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd21    q_diode  q_diode  qd2_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd22    qd2_1    q_diode  qd2_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd23    qd2_2    q_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd31    q_diode  q_diode  qd3_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd32    qd3_1    q_diode  qd3_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xqd33    qd3_2    q_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqa1    tailq    q_diode  tqa_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqa2    tqa_1    q_diode  tqa_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqa3    tqa_2    q_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqb1    tailq    q_diode  tqb_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqb2    tqb_1    q_diode  tqb_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqb3    tqb_2    q_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqc1    tailq    q_diode  tqc_1    vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqc2    tqc_1    q_diode  tqc_2    vdd  sg13_lv_pmos w=8.5u l=9.5u
xtqc3    tqc_2    q_diode  vdd      vdd  sg13_lv_pmos w=8.5u l=9.5u

.ends tail_bank
