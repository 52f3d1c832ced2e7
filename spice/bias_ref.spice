* ============================================================================
* bias_ref.spice            cascoded 1:1 NMOS pin mirrors
* typed out by spice/cells.py, do not edit
* ============================================================================

.subckt bias_ref if_pin iq_pin f_sink q_sink vss

* Long-channel sg13_lv NMOS conducts about 25 nA per unit W/L at VGS = 0 at
* fast_hot. Each bottom device is therefore a stack of twenty-four 10 um
* devices, W/L 1/40 on the F side, which keeps the bottom VDS near 2.6 U_T
* at 2.2 nA there. The Q side is 1.5 times as wide as the F side, so both
* mirrors run at nearly the same density and their copy errors cancel in IQ/IF.
* The bottom area is set by the Q margin under mismatch. Widths stay under
* the model's 10 um, so the area grows with the stack length.

* ----------------------------------------------------------------------------
* IF mirror
* ----------------------------------------------------------------------------

* cascodes, W/L 1/40 so the input one stays near saturation
xfcin1     if_pin    if_pin    fcin_1    vss  sg13_lv_nmos w=1u l=10u
xfcin2     fcin_1    if_pin    fcin_2    vss  sg13_lv_nmos w=1u l=10u
xfcin3     fcin_2    if_pin    fcin_3    vss  sg13_lv_nmos w=1u l=10u
xfcin4     fcin_3    if_pin    f_gate    vss  sg13_lv_nmos w=1u l=10u
xfcout1    f_sink    if_pin    fcout_1   vss  sg13_lv_nmos w=1u l=10u
xfcout2    fcout_1   if_pin    fcout_2   vss  sg13_lv_nmos w=1u l=10u
xfcout3    fcout_2   if_pin    fcout_3   vss  sg13_lv_nmos w=1u l=10u
xfcout4    fcout_3   if_pin    f_mid     vss  sg13_lv_nmos w=1u l=10u

* input diode, 1440 um^2
xfin1      f_gate    f_gate    fin_1     vss  sg13_lv_nmos w=6u l=10u
xfin2      fin_1     f_gate    fin_2     vss  sg13_lv_nmos w=6u l=10u
xfin3      fin_2     f_gate    fin_3     vss  sg13_lv_nmos w=6u l=10u
xfin4      fin_3     f_gate    fin_4     vss  sg13_lv_nmos w=6u l=10u
xfin5      fin_4     f_gate    fin_5     vss  sg13_lv_nmos w=6u l=10u
xfin6      fin_5     f_gate    fin_6     vss  sg13_lv_nmos w=6u l=10u
xfin7      fin_6     f_gate    fin_7     vss  sg13_lv_nmos w=6u l=10u
xfin8      fin_7     f_gate    fin_8     vss  sg13_lv_nmos w=6u l=10u
xfin9      fin_8     f_gate    fin_9     vss  sg13_lv_nmos w=6u l=10u
xfin10     fin_9     f_gate    fin_10    vss  sg13_lv_nmos w=6u l=10u
xfin11     fin_10    f_gate    fin_11    vss  sg13_lv_nmos w=6u l=10u
xfin12     fin_11    f_gate    fin_12    vss  sg13_lv_nmos w=6u l=10u
xfin13     fin_12    f_gate    fin_13    vss  sg13_lv_nmos w=6u l=10u
xfin14     fin_13    f_gate    fin_14    vss  sg13_lv_nmos w=6u l=10u
xfin15     fin_14    f_gate    fin_15    vss  sg13_lv_nmos w=6u l=10u
xfin16     fin_15    f_gate    fin_16    vss  sg13_lv_nmos w=6u l=10u
xfin17     fin_16    f_gate    fin_17    vss  sg13_lv_nmos w=6u l=10u
xfin18     fin_17    f_gate    fin_18    vss  sg13_lv_nmos w=6u l=10u
xfin19     fin_18    f_gate    fin_19    vss  sg13_lv_nmos w=6u l=10u
xfin20     fin_19    f_gate    fin_20    vss  sg13_lv_nmos w=6u l=10u
xfin21     fin_20    f_gate    fin_21    vss  sg13_lv_nmos w=6u l=10u
xfin22     fin_21    f_gate    fin_22    vss  sg13_lv_nmos w=6u l=10u
xfin23     fin_22    f_gate    fin_23    vss  sg13_lv_nmos w=6u l=10u
xfin24     fin_23    f_gate    vss       vss  sg13_lv_nmos w=6u l=10u

* output
xfout1     f_mid     f_gate    fout_1    vss  sg13_lv_nmos w=6u l=10u
xfout2     fout_1    f_gate    fout_2    vss  sg13_lv_nmos w=6u l=10u
xfout3     fout_2    f_gate    fout_3    vss  sg13_lv_nmos w=6u l=10u
xfout4     fout_3    f_gate    fout_4    vss  sg13_lv_nmos w=6u l=10u
xfout5     fout_4    f_gate    fout_5    vss  sg13_lv_nmos w=6u l=10u
xfout6     fout_5    f_gate    fout_6    vss  sg13_lv_nmos w=6u l=10u
xfout7     fout_6    f_gate    fout_7    vss  sg13_lv_nmos w=6u l=10u
xfout8     fout_7    f_gate    fout_8    vss  sg13_lv_nmos w=6u l=10u
xfout9     fout_8    f_gate    fout_9    vss  sg13_lv_nmos w=6u l=10u
xfout10    fout_9    f_gate    fout_10   vss  sg13_lv_nmos w=6u l=10u
xfout11    fout_10   f_gate    fout_11   vss  sg13_lv_nmos w=6u l=10u
xfout12    fout_11   f_gate    fout_12   vss  sg13_lv_nmos w=6u l=10u
xfout13    fout_12   f_gate    fout_13   vss  sg13_lv_nmos w=6u l=10u
xfout14    fout_13   f_gate    fout_14   vss  sg13_lv_nmos w=6u l=10u
xfout15    fout_14   f_gate    fout_15   vss  sg13_lv_nmos w=6u l=10u
xfout16    fout_15   f_gate    fout_16   vss  sg13_lv_nmos w=6u l=10u
xfout17    fout_16   f_gate    fout_17   vss  sg13_lv_nmos w=6u l=10u
xfout18    fout_17   f_gate    fout_18   vss  sg13_lv_nmos w=6u l=10u
xfout19    fout_18   f_gate    fout_19   vss  sg13_lv_nmos w=6u l=10u
xfout20    fout_19   f_gate    fout_20   vss  sg13_lv_nmos w=6u l=10u
xfout21    fout_20   f_gate    fout_21   vss  sg13_lv_nmos w=6u l=10u
xfout22    fout_21   f_gate    fout_22   vss  sg13_lv_nmos w=6u l=10u
xfout23    fout_22   f_gate    fout_23   vss  sg13_lv_nmos w=6u l=10u
xfout24    fout_23   f_gate    vss       vss  sg13_lv_nmos w=6u l=10u

* ----------------------------------------------------------------------------
* IQ mirror
* ----------------------------------------------------------------------------

* cascodes, 1.5 times the IF width
xqcin1     iq_pin    iq_pin    qcin_1    vss  sg13_lv_nmos w=1.5u l=10u
xqcin2     qcin_1    iq_pin    qcin_2    vss  sg13_lv_nmos w=1.5u l=10u
xqcin3     qcin_2    iq_pin    qcin_3    vss  sg13_lv_nmos w=1.5u l=10u
xqcin4     qcin_3    iq_pin    q_gate    vss  sg13_lv_nmos w=1.5u l=10u
xqcout1    q_sink    iq_pin    qcout_1   vss  sg13_lv_nmos w=1.5u l=10u
xqcout2    qcout_1   iq_pin    qcout_2   vss  sg13_lv_nmos w=1.5u l=10u
xqcout3    qcout_2   iq_pin    qcout_3   vss  sg13_lv_nmos w=1.5u l=10u
xqcout4    qcout_3   iq_pin    q_mid     vss  sg13_lv_nmos w=1.5u l=10u

* input diode, 2160 um^2
xqin1      q_gate    q_gate    qin_1     vss  sg13_lv_nmos w=9u l=10u
xqin2      qin_1     q_gate    qin_2     vss  sg13_lv_nmos w=9u l=10u
xqin3      qin_2     q_gate    qin_3     vss  sg13_lv_nmos w=9u l=10u
xqin4      qin_3     q_gate    qin_4     vss  sg13_lv_nmos w=9u l=10u
xqin5      qin_4     q_gate    qin_5     vss  sg13_lv_nmos w=9u l=10u
xqin6      qin_5     q_gate    qin_6     vss  sg13_lv_nmos w=9u l=10u
xqin7      qin_6     q_gate    qin_7     vss  sg13_lv_nmos w=9u l=10u
xqin8      qin_7     q_gate    qin_8     vss  sg13_lv_nmos w=9u l=10u
xqin9      qin_8     q_gate    qin_9     vss  sg13_lv_nmos w=9u l=10u
xqin10     qin_9     q_gate    qin_10    vss  sg13_lv_nmos w=9u l=10u
xqin11     qin_10    q_gate    qin_11    vss  sg13_lv_nmos w=9u l=10u
xqin12     qin_11    q_gate    qin_12    vss  sg13_lv_nmos w=9u l=10u
xqin13     qin_12    q_gate    qin_13    vss  sg13_lv_nmos w=9u l=10u
xqin14     qin_13    q_gate    qin_14    vss  sg13_lv_nmos w=9u l=10u
xqin15     qin_14    q_gate    qin_15    vss  sg13_lv_nmos w=9u l=10u
xqin16     qin_15    q_gate    qin_16    vss  sg13_lv_nmos w=9u l=10u
xqin17     qin_16    q_gate    qin_17    vss  sg13_lv_nmos w=9u l=10u
xqin18     qin_17    q_gate    qin_18    vss  sg13_lv_nmos w=9u l=10u
xqin19     qin_18    q_gate    qin_19    vss  sg13_lv_nmos w=9u l=10u
xqin20     qin_19    q_gate    qin_20    vss  sg13_lv_nmos w=9u l=10u
xqin21     qin_20    q_gate    qin_21    vss  sg13_lv_nmos w=9u l=10u
xqin22     qin_21    q_gate    qin_22    vss  sg13_lv_nmos w=9u l=10u
xqin23     qin_22    q_gate    qin_23    vss  sg13_lv_nmos w=9u l=10u
xqin24     qin_23    q_gate    vss       vss  sg13_lv_nmos w=9u l=10u

* output
xqout1     q_mid     q_gate    qout_1    vss  sg13_lv_nmos w=9u l=10u
xqout2     qout_1    q_gate    qout_2    vss  sg13_lv_nmos w=9u l=10u
xqout3     qout_2    q_gate    qout_3    vss  sg13_lv_nmos w=9u l=10u
xqout4     qout_3    q_gate    qout_4    vss  sg13_lv_nmos w=9u l=10u
xqout5     qout_4    q_gate    qout_5    vss  sg13_lv_nmos w=9u l=10u
xqout6     qout_5    q_gate    qout_6    vss  sg13_lv_nmos w=9u l=10u
xqout7     qout_6    q_gate    qout_7    vss  sg13_lv_nmos w=9u l=10u
xqout8     qout_7    q_gate    qout_8    vss  sg13_lv_nmos w=9u l=10u
xqout9     qout_8    q_gate    qout_9    vss  sg13_lv_nmos w=9u l=10u
xqout10    qout_9    q_gate    qout_10   vss  sg13_lv_nmos w=9u l=10u
xqout11    qout_10   q_gate    qout_11   vss  sg13_lv_nmos w=9u l=10u
xqout12    qout_11   q_gate    qout_12   vss  sg13_lv_nmos w=9u l=10u
xqout13    qout_12   q_gate    qout_13   vss  sg13_lv_nmos w=9u l=10u
xqout14    qout_13   q_gate    qout_14   vss  sg13_lv_nmos w=9u l=10u
xqout15    qout_14   q_gate    qout_15   vss  sg13_lv_nmos w=9u l=10u
xqout16    qout_15   q_gate    qout_16   vss  sg13_lv_nmos w=9u l=10u
xqout17    qout_16   q_gate    qout_17   vss  sg13_lv_nmos w=9u l=10u
xqout18    qout_17   q_gate    qout_18   vss  sg13_lv_nmos w=9u l=10u
xqout19    qout_18   q_gate    qout_19   vss  sg13_lv_nmos w=9u l=10u
xqout20    qout_19   q_gate    qout_20   vss  sg13_lv_nmos w=9u l=10u
xqout21    qout_20   q_gate    qout_21   vss  sg13_lv_nmos w=9u l=10u
xqout22    qout_21   q_gate    qout_22   vss  sg13_lv_nmos w=9u l=10u
xqout23    qout_22   q_gate    qout_23   vss  sg13_lv_nmos w=9u l=10u
xqout24    qout_23   q_gate    vss       vss  sg13_lv_nmos w=9u l=10u

.ends bias_ref
