* ============================================================================
* bias_ref.spice            trimmed cascoded NMOS pin mirrors
* typed out by spice/cells.py, do not edit
* ============================================================================

.subckt bias_ref if_pin iq_pin f_sink q_sink trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd vss

* Long-channel sg13_lv NMOS conducts about 25 nA per unit W/L at VGS = 0 at
* fast_hot. Each input diode is therefore three strings of twenty-four
* 10 um devices, W/L 1/40 on the F side, which keeps the bottom VDS near
* 2.6 U_T at 2.2 nA there. The Q side is 1.5 times as wide as the F side, so
* both mirrors run at nearly the same density and their copy errors cancel
* in IQ/IF. The bottom area is set by the Q margin under mismatch.

* The trim scales both sinks by k(c) = (43 + c)/50. A fixed output and a
* 16/50 copy share the input diode. Every bottom device has the input
* diode's own size and the ratios come from string counts, because in weak
* inversion the model's current falls well below W/L for narrower or
* shorter devices (5.16 um against 6 um gave 0.79, not 0.86). Strings of
* 26, 28 and 30 give 43/50 within 0.01 %, one string of 25 gives 16/50.

* The copy is split by sixteen equal segments on one source and one gate,
* in groups of 8, 4, 2 and 1 and a spare that always dumps. Every segment
* drain sits at a switch, near 0.9 V whichever way it is steered. An R-2R
* divider was tried first. Its legs end at the switches while its links
* stay near 0.2 V, and the legs' output conductance (6 % from 0.4 to 0.9 V)
* compounded along the ladder into steps of 0.89 to 1.36 at tt.

* Each group is steered to the sink or to the dump at vdd, never cut. The
* off switch then has its gate 0.6 V or more below both ends. At VGS = 0
* it would pass more than a 50 pA step at fast_hot. The spare dumps
* through a switch held on, so every group ends on the same device.
* Switches are 0.3/0.3 um because an off switch at fast_hot tunnels about
* 3.4 pA per um of width from its drain into the grounded gate.

* Control lines for the trim logic. trim3 to trim0 carry the code c, trim3
* the most significant bit. trimK high (vdd) steers group K, 2^K segments or
* 2^K/50 of each pin current, to the sinks; trimbK is its complement and
* high steers the group to the dump. Exactly one line of each pair is high,
* driven full swing from vdd. Both low would leave the group's drains with
* no path, and they would fall toward vss; both high splits the group
* between sink and dump. The reset code is 7: trim2, trim1 and trim0 high,
* trim3 low, k = 1.

* ----------------------------------------------------------------------------
* IF mirror
* ----------------------------------------------------------------------------

* input cascode, W/L 1/40 so it stays near saturation
xfcin1     if_pin    if_pin    fcin_1    vss  sg13_lv_nmos w=1u l=10u
xfcin2     fcin_1    if_pin    fcin_2    vss  sg13_lv_nmos w=1u l=10u
xfcin3     fcin_2    if_pin    fcin_3    vss  sg13_lv_nmos w=1u l=10u
xfcin4     fcin_3    if_pin    f_gate    vss  sg13_lv_nmos w=1u l=10u

* input diode, 1440 um^2
xfina1     f_gate    f_gate    fina_1    vss  sg13_lv_nmos w=2u l=10u
xfina2     fina_1    f_gate    fina_2    vss  sg13_lv_nmos w=2u l=10u
xfina3     fina_2    f_gate    fina_3    vss  sg13_lv_nmos w=2u l=10u
xfina4     fina_3    f_gate    fina_4    vss  sg13_lv_nmos w=2u l=10u
xfina5     fina_4    f_gate    fina_5    vss  sg13_lv_nmos w=2u l=10u
xfina6     fina_5    f_gate    fina_6    vss  sg13_lv_nmos w=2u l=10u
xfina7     fina_6    f_gate    fina_7    vss  sg13_lv_nmos w=2u l=10u
xfina8     fina_7    f_gate    fina_8    vss  sg13_lv_nmos w=2u l=10u
xfina9     fina_8    f_gate    fina_9    vss  sg13_lv_nmos w=2u l=10u
xfina10    fina_9    f_gate    fina_10   vss  sg13_lv_nmos w=2u l=10u
xfina11    fina_10   f_gate    fina_11   vss  sg13_lv_nmos w=2u l=10u
xfina12    fina_11   f_gate    fina_12   vss  sg13_lv_nmos w=2u l=10u
xfina13    fina_12   f_gate    fina_13   vss  sg13_lv_nmos w=2u l=10u
xfina14    fina_13   f_gate    fina_14   vss  sg13_lv_nmos w=2u l=10u
xfina15    fina_14   f_gate    fina_15   vss  sg13_lv_nmos w=2u l=10u
xfina16    fina_15   f_gate    fina_16   vss  sg13_lv_nmos w=2u l=10u
xfina17    fina_16   f_gate    fina_17   vss  sg13_lv_nmos w=2u l=10u
xfina18    fina_17   f_gate    fina_18   vss  sg13_lv_nmos w=2u l=10u
xfina19    fina_18   f_gate    fina_19   vss  sg13_lv_nmos w=2u l=10u
xfina20    fina_19   f_gate    fina_20   vss  sg13_lv_nmos w=2u l=10u
xfina21    fina_20   f_gate    fina_21   vss  sg13_lv_nmos w=2u l=10u
xfina22    fina_21   f_gate    fina_22   vss  sg13_lv_nmos w=2u l=10u
xfina23    fina_22   f_gate    fina_23   vss  sg13_lv_nmos w=2u l=10u
xfina24    fina_23   f_gate    vss       vss  sg13_lv_nmos w=2u l=10u
xfinb1     f_gate    f_gate    finb_1    vss  sg13_lv_nmos w=2u l=10u
xfinb2     finb_1    f_gate    finb_2    vss  sg13_lv_nmos w=2u l=10u
xfinb3     finb_2    f_gate    finb_3    vss  sg13_lv_nmos w=2u l=10u
xfinb4     finb_3    f_gate    finb_4    vss  sg13_lv_nmos w=2u l=10u
xfinb5     finb_4    f_gate    finb_5    vss  sg13_lv_nmos w=2u l=10u
xfinb6     finb_5    f_gate    finb_6    vss  sg13_lv_nmos w=2u l=10u
xfinb7     finb_6    f_gate    finb_7    vss  sg13_lv_nmos w=2u l=10u
xfinb8     finb_7    f_gate    finb_8    vss  sg13_lv_nmos w=2u l=10u
xfinb9     finb_8    f_gate    finb_9    vss  sg13_lv_nmos w=2u l=10u
xfinb10    finb_9    f_gate    finb_10   vss  sg13_lv_nmos w=2u l=10u
xfinb11    finb_10   f_gate    finb_11   vss  sg13_lv_nmos w=2u l=10u
xfinb12    finb_11   f_gate    finb_12   vss  sg13_lv_nmos w=2u l=10u
xfinb13    finb_12   f_gate    finb_13   vss  sg13_lv_nmos w=2u l=10u
xfinb14    finb_13   f_gate    finb_14   vss  sg13_lv_nmos w=2u l=10u
xfinb15    finb_14   f_gate    finb_15   vss  sg13_lv_nmos w=2u l=10u
xfinb16    finb_15   f_gate    finb_16   vss  sg13_lv_nmos w=2u l=10u
xfinb17    finb_16   f_gate    finb_17   vss  sg13_lv_nmos w=2u l=10u
xfinb18    finb_17   f_gate    finb_18   vss  sg13_lv_nmos w=2u l=10u
xfinb19    finb_18   f_gate    finb_19   vss  sg13_lv_nmos w=2u l=10u
xfinb20    finb_19   f_gate    finb_20   vss  sg13_lv_nmos w=2u l=10u
xfinb21    finb_20   f_gate    finb_21   vss  sg13_lv_nmos w=2u l=10u
xfinb22    finb_21   f_gate    finb_22   vss  sg13_lv_nmos w=2u l=10u
xfinb23    finb_22   f_gate    finb_23   vss  sg13_lv_nmos w=2u l=10u
xfinb24    finb_23   f_gate    vss       vss  sg13_lv_nmos w=2u l=10u
xfinc1     f_gate    f_gate    finc_1    vss  sg13_lv_nmos w=2u l=10u
xfinc2     finc_1    f_gate    finc_2    vss  sg13_lv_nmos w=2u l=10u
xfinc3     finc_2    f_gate    finc_3    vss  sg13_lv_nmos w=2u l=10u
xfinc4     finc_3    f_gate    finc_4    vss  sg13_lv_nmos w=2u l=10u
xfinc5     finc_4    f_gate    finc_5    vss  sg13_lv_nmos w=2u l=10u
xfinc6     finc_5    f_gate    finc_6    vss  sg13_lv_nmos w=2u l=10u
xfinc7     finc_6    f_gate    finc_7    vss  sg13_lv_nmos w=2u l=10u
xfinc8     finc_7    f_gate    finc_8    vss  sg13_lv_nmos w=2u l=10u
xfinc9     finc_8    f_gate    finc_9    vss  sg13_lv_nmos w=2u l=10u
xfinc10    finc_9    f_gate    finc_10   vss  sg13_lv_nmos w=2u l=10u
xfinc11    finc_10   f_gate    finc_11   vss  sg13_lv_nmos w=2u l=10u
xfinc12    finc_11   f_gate    finc_12   vss  sg13_lv_nmos w=2u l=10u
xfinc13    finc_12   f_gate    finc_13   vss  sg13_lv_nmos w=2u l=10u
xfinc14    finc_13   f_gate    finc_14   vss  sg13_lv_nmos w=2u l=10u
xfinc15    finc_14   f_gate    finc_15   vss  sg13_lv_nmos w=2u l=10u
xfinc16    finc_15   f_gate    finc_16   vss  sg13_lv_nmos w=2u l=10u
xfinc17    finc_16   f_gate    finc_17   vss  sg13_lv_nmos w=2u l=10u
xfinc18    finc_17   f_gate    finc_18   vss  sg13_lv_nmos w=2u l=10u
xfinc19    finc_18   f_gate    finc_19   vss  sg13_lv_nmos w=2u l=10u
xfinc20    finc_19   f_gate    finc_20   vss  sg13_lv_nmos w=2u l=10u
xfinc21    finc_20   f_gate    finc_21   vss  sg13_lv_nmos w=2u l=10u
xfinc22    finc_21   f_gate    finc_22   vss  sg13_lv_nmos w=2u l=10u
xfinc23    finc_22   f_gate    finc_23   vss  sg13_lv_nmos w=2u l=10u
xfinc24    finc_23   f_gate    vss       vss  sg13_lv_nmos w=2u l=10u

* fixed 43/50 output and its cascode
xfcout1    f_sink    if_pin    fcout_1   vss  sg13_lv_nmos w=1u l=10u
xfcout2    fcout_1   if_pin    fcout_2   vss  sg13_lv_nmos w=1u l=10u
xfcout3    fcout_2   if_pin    fcout_3   vss  sg13_lv_nmos w=1u l=10u
xfcout4    fcout_3   if_pin    f_mid     vss  sg13_lv_nmos w=1u l=10u
xfouta1    f_mid     f_gate    fouta_1   vss  sg13_lv_nmos w=2u l=10u
xfouta2    fouta_1   f_gate    fouta_2   vss  sg13_lv_nmos w=2u l=10u
xfouta3    fouta_2   f_gate    fouta_3   vss  sg13_lv_nmos w=2u l=10u
xfouta4    fouta_3   f_gate    fouta_4   vss  sg13_lv_nmos w=2u l=10u
xfouta5    fouta_4   f_gate    fouta_5   vss  sg13_lv_nmos w=2u l=10u
xfouta6    fouta_5   f_gate    fouta_6   vss  sg13_lv_nmos w=2u l=10u
xfouta7    fouta_6   f_gate    fouta_7   vss  sg13_lv_nmos w=2u l=10u
xfouta8    fouta_7   f_gate    fouta_8   vss  sg13_lv_nmos w=2u l=10u
xfouta9    fouta_8   f_gate    fouta_9   vss  sg13_lv_nmos w=2u l=10u
xfouta10   fouta_9   f_gate    fouta_10  vss  sg13_lv_nmos w=2u l=10u
xfouta11   fouta_10  f_gate    fouta_11  vss  sg13_lv_nmos w=2u l=10u
xfouta12   fouta_11  f_gate    fouta_12  vss  sg13_lv_nmos w=2u l=10u
xfouta13   fouta_12  f_gate    fouta_13  vss  sg13_lv_nmos w=2u l=10u
xfouta14   fouta_13  f_gate    fouta_14  vss  sg13_lv_nmos w=2u l=10u
xfouta15   fouta_14  f_gate    fouta_15  vss  sg13_lv_nmos w=2u l=10u
xfouta16   fouta_15  f_gate    fouta_16  vss  sg13_lv_nmos w=2u l=10u
xfouta17   fouta_16  f_gate    fouta_17  vss  sg13_lv_nmos w=2u l=10u
xfouta18   fouta_17  f_gate    fouta_18  vss  sg13_lv_nmos w=2u l=10u
xfouta19   fouta_18  f_gate    fouta_19  vss  sg13_lv_nmos w=2u l=10u
xfouta20   fouta_19  f_gate    fouta_20  vss  sg13_lv_nmos w=2u l=10u
xfouta21   fouta_20  f_gate    fouta_21  vss  sg13_lv_nmos w=2u l=10u
xfouta22   fouta_21  f_gate    fouta_22  vss  sg13_lv_nmos w=2u l=10u
xfouta23   fouta_22  f_gate    fouta_23  vss  sg13_lv_nmos w=2u l=10u
xfouta24   fouta_23  f_gate    fouta_24  vss  sg13_lv_nmos w=2u l=10u
xfouta25   fouta_24  f_gate    fouta_25  vss  sg13_lv_nmos w=2u l=10u
xfouta26   fouta_25  f_gate    vss       vss  sg13_lv_nmos w=2u l=10u
xfoutb1    f_mid     f_gate    foutb_1   vss  sg13_lv_nmos w=2u l=10u
xfoutb2    foutb_1   f_gate    foutb_2   vss  sg13_lv_nmos w=2u l=10u
xfoutb3    foutb_2   f_gate    foutb_3   vss  sg13_lv_nmos w=2u l=10u
xfoutb4    foutb_3   f_gate    foutb_4   vss  sg13_lv_nmos w=2u l=10u
xfoutb5    foutb_4   f_gate    foutb_5   vss  sg13_lv_nmos w=2u l=10u
xfoutb6    foutb_5   f_gate    foutb_6   vss  sg13_lv_nmos w=2u l=10u
xfoutb7    foutb_6   f_gate    foutb_7   vss  sg13_lv_nmos w=2u l=10u
xfoutb8    foutb_7   f_gate    foutb_8   vss  sg13_lv_nmos w=2u l=10u
xfoutb9    foutb_8   f_gate    foutb_9   vss  sg13_lv_nmos w=2u l=10u
xfoutb10   foutb_9   f_gate    foutb_10  vss  sg13_lv_nmos w=2u l=10u
xfoutb11   foutb_10  f_gate    foutb_11  vss  sg13_lv_nmos w=2u l=10u
xfoutb12   foutb_11  f_gate    foutb_12  vss  sg13_lv_nmos w=2u l=10u
xfoutb13   foutb_12  f_gate    foutb_13  vss  sg13_lv_nmos w=2u l=10u
xfoutb14   foutb_13  f_gate    foutb_14  vss  sg13_lv_nmos w=2u l=10u
xfoutb15   foutb_14  f_gate    foutb_15  vss  sg13_lv_nmos w=2u l=10u
xfoutb16   foutb_15  f_gate    foutb_16  vss  sg13_lv_nmos w=2u l=10u
xfoutb17   foutb_16  f_gate    foutb_17  vss  sg13_lv_nmos w=2u l=10u
xfoutb18   foutb_17  f_gate    foutb_18  vss  sg13_lv_nmos w=2u l=10u
xfoutb19   foutb_18  f_gate    foutb_19  vss  sg13_lv_nmos w=2u l=10u
xfoutb20   foutb_19  f_gate    foutb_20  vss  sg13_lv_nmos w=2u l=10u
xfoutb21   foutb_20  f_gate    foutb_21  vss  sg13_lv_nmos w=2u l=10u
xfoutb22   foutb_21  f_gate    foutb_22  vss  sg13_lv_nmos w=2u l=10u
xfoutb23   foutb_22  f_gate    foutb_23  vss  sg13_lv_nmos w=2u l=10u
xfoutb24   foutb_23  f_gate    foutb_24  vss  sg13_lv_nmos w=2u l=10u
xfoutb25   foutb_24  f_gate    foutb_25  vss  sg13_lv_nmos w=2u l=10u
xfoutb26   foutb_25  f_gate    foutb_26  vss  sg13_lv_nmos w=2u l=10u
xfoutb27   foutb_26  f_gate    foutb_27  vss  sg13_lv_nmos w=2u l=10u
xfoutb28   foutb_27  f_gate    vss       vss  sg13_lv_nmos w=2u l=10u
xfoutc1    f_mid     f_gate    foutc_1   vss  sg13_lv_nmos w=2u l=10u
xfoutc2    foutc_1   f_gate    foutc_2   vss  sg13_lv_nmos w=2u l=10u
xfoutc3    foutc_2   f_gate    foutc_3   vss  sg13_lv_nmos w=2u l=10u
xfoutc4    foutc_3   f_gate    foutc_4   vss  sg13_lv_nmos w=2u l=10u
xfoutc5    foutc_4   f_gate    foutc_5   vss  sg13_lv_nmos w=2u l=10u
xfoutc6    foutc_5   f_gate    foutc_6   vss  sg13_lv_nmos w=2u l=10u
xfoutc7    foutc_6   f_gate    foutc_7   vss  sg13_lv_nmos w=2u l=10u
xfoutc8    foutc_7   f_gate    foutc_8   vss  sg13_lv_nmos w=2u l=10u
xfoutc9    foutc_8   f_gate    foutc_9   vss  sg13_lv_nmos w=2u l=10u
xfoutc10   foutc_9   f_gate    foutc_10  vss  sg13_lv_nmos w=2u l=10u
xfoutc11   foutc_10  f_gate    foutc_11  vss  sg13_lv_nmos w=2u l=10u
xfoutc12   foutc_11  f_gate    foutc_12  vss  sg13_lv_nmos w=2u l=10u
xfoutc13   foutc_12  f_gate    foutc_13  vss  sg13_lv_nmos w=2u l=10u
xfoutc14   foutc_13  f_gate    foutc_14  vss  sg13_lv_nmos w=2u l=10u
xfoutc15   foutc_14  f_gate    foutc_15  vss  sg13_lv_nmos w=2u l=10u
xfoutc16   foutc_15  f_gate    foutc_16  vss  sg13_lv_nmos w=2u l=10u
xfoutc17   foutc_16  f_gate    foutc_17  vss  sg13_lv_nmos w=2u l=10u
xfoutc18   foutc_17  f_gate    foutc_18  vss  sg13_lv_nmos w=2u l=10u
xfoutc19   foutc_18  f_gate    foutc_19  vss  sg13_lv_nmos w=2u l=10u
xfoutc20   foutc_19  f_gate    foutc_20  vss  sg13_lv_nmos w=2u l=10u
xfoutc21   foutc_20  f_gate    foutc_21  vss  sg13_lv_nmos w=2u l=10u
xfoutc22   foutc_21  f_gate    foutc_22  vss  sg13_lv_nmos w=2u l=10u
xfoutc23   foutc_22  f_gate    foutc_23  vss  sg13_lv_nmos w=2u l=10u
xfoutc24   foutc_23  f_gate    foutc_24  vss  sg13_lv_nmos w=2u l=10u
xfoutc25   foutc_24  f_gate    foutc_25  vss  sg13_lv_nmos w=2u l=10u
xfoutc26   foutc_25  f_gate    foutc_26  vss  sg13_lv_nmos w=2u l=10u
xfoutc27   foutc_26  f_gate    foutc_27  vss  sg13_lv_nmos w=2u l=10u
xfoutc28   foutc_27  f_gate    foutc_28  vss  sg13_lv_nmos w=2u l=10u
xfoutc29   foutc_28  f_gate    foutc_29  vss  sg13_lv_nmos w=2u l=10u
xfoutc30   foutc_29  f_gate    vss       vss  sg13_lv_nmos w=2u l=10u

* 16/50 copy and its cascode
* The copy's own cascode runs at the input cascode's density, so the copy
* drain sits where the diode's does. The segments above it run at a
* hundredth of that density and would hold the drain about 5 U_T higher.
xfcopy1    f_copy    f_gate    fcopy_1   vss  sg13_lv_nmos w=2u l=10u
xfcopy2    fcopy_1   f_gate    fcopy_2   vss  sg13_lv_nmos w=2u l=10u
xfcopy3    fcopy_2   f_gate    fcopy_3   vss  sg13_lv_nmos w=2u l=10u
xfcopy4    fcopy_3   f_gate    fcopy_4   vss  sg13_lv_nmos w=2u l=10u
xfcopy5    fcopy_4   f_gate    fcopy_5   vss  sg13_lv_nmos w=2u l=10u
xfcopy6    fcopy_5   f_gate    fcopy_6   vss  sg13_lv_nmos w=2u l=10u
xfcopy7    fcopy_6   f_gate    fcopy_7   vss  sg13_lv_nmos w=2u l=10u
xfcopy8    fcopy_7   f_gate    fcopy_8   vss  sg13_lv_nmos w=2u l=10u
xfcopy9    fcopy_8   f_gate    fcopy_9   vss  sg13_lv_nmos w=2u l=10u
xfcopy10   fcopy_9   f_gate    fcopy_10  vss  sg13_lv_nmos w=2u l=10u
xfcopy11   fcopy_10  f_gate    fcopy_11  vss  sg13_lv_nmos w=2u l=10u
xfcopy12   fcopy_11  f_gate    fcopy_12  vss  sg13_lv_nmos w=2u l=10u
xfcopy13   fcopy_12  f_gate    fcopy_13  vss  sg13_lv_nmos w=2u l=10u
xfcopy14   fcopy_13  f_gate    fcopy_14  vss  sg13_lv_nmos w=2u l=10u
xfcopy15   fcopy_14  f_gate    fcopy_15  vss  sg13_lv_nmos w=2u l=10u
xfcopy16   fcopy_15  f_gate    fcopy_16  vss  sg13_lv_nmos w=2u l=10u
xfcopy17   fcopy_16  f_gate    fcopy_17  vss  sg13_lv_nmos w=2u l=10u
xfcopy18   fcopy_17  f_gate    fcopy_18  vss  sg13_lv_nmos w=2u l=10u
xfcopy19   fcopy_18  f_gate    fcopy_19  vss  sg13_lv_nmos w=2u l=10u
xfcopy20   fcopy_19  f_gate    fcopy_20  vss  sg13_lv_nmos w=2u l=10u
xfcopy21   fcopy_20  f_gate    fcopy_21  vss  sg13_lv_nmos w=2u l=10u
xfcopy22   fcopy_21  f_gate    fcopy_22  vss  sg13_lv_nmos w=2u l=10u
xfcopy23   fcopy_22  f_gate    fcopy_23  vss  sg13_lv_nmos w=2u l=10u
xfcopy24   fcopy_23  f_gate    fcopy_24  vss  sg13_lv_nmos w=2u l=10u
xfcopy25   fcopy_24  f_gate    vss       vss  sg13_lv_nmos w=2u l=10u
xfccopy1   f_split   if_pin    fccopy_1  vss  sg13_lv_nmos w=1u l=10u
xfccopy2   fccopy_1  if_pin    fccopy_2  vss  sg13_lv_nmos w=1u l=10u
xfccopy3   fccopy_2  if_pin    fccopy_3  vss  sg13_lv_nmos w=1u l=10u
xfccopy4   fccopy_3  if_pin    fccopy_4  vss  sg13_lv_nmos w=1u l=10u
xfccopy5   fccopy_4  if_pin    fccopy_5  vss  sg13_lv_nmos w=1u l=10u
xfccopy6   fccopy_5  if_pin    fccopy_6  vss  sg13_lv_nmos w=1u l=10u
xfccopy7   fccopy_6  if_pin    fccopy_7  vss  sg13_lv_nmos w=1u l=10u
xfccopy8   fccopy_7  if_pin    fccopy_8  vss  sg13_lv_nmos w=1u l=10u
xfccopy9   fccopy_8  if_pin    fccopy_9  vss  sg13_lv_nmos w=1u l=10u
xfccopy10  fccopy_9  if_pin    fccopy_10 vss  sg13_lv_nmos w=1u l=10u
xfccopy11  fccopy_10 if_pin    fccopy_11 vss  sg13_lv_nmos w=1u l=10u
xfccopy12  fccopy_11 if_pin    f_copy    vss  sg13_lv_nmos w=1u l=10u

* segments, most significant group first, then the spare
xfseg3a1   f_group3  if_pin    fseg3a_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3a2   fseg3a_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg3b1   f_group3  if_pin    fseg3b_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3b2   fseg3b_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg3c1   f_group3  if_pin    fseg3c_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3c2   fseg3c_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg3d1   f_group3  if_pin    fseg3d_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3d2   fseg3d_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg3e1   f_group3  if_pin    fseg3e_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3e2   fseg3e_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg3f1   f_group3  if_pin    fseg3f_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3f2   fseg3f_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg3g1   f_group3  if_pin    fseg3g_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3g2   fseg3g_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg3h1   f_group3  if_pin    fseg3h_1  vss  sg13_lv_nmos w=1u l=10u
xfseg3h2   fseg3h_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg2a1   f_group2  if_pin    fseg2a_1  vss  sg13_lv_nmos w=1u l=10u
xfseg2a2   fseg2a_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg2b1   f_group2  if_pin    fseg2b_1  vss  sg13_lv_nmos w=1u l=10u
xfseg2b2   fseg2b_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg2c1   f_group2  if_pin    fseg2c_1  vss  sg13_lv_nmos w=1u l=10u
xfseg2c2   fseg2c_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg2d1   f_group2  if_pin    fseg2d_1  vss  sg13_lv_nmos w=1u l=10u
xfseg2d2   fseg2d_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg1a1   f_group1  if_pin    fseg1a_1  vss  sg13_lv_nmos w=1u l=10u
xfseg1a2   fseg1a_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg1b1   f_group1  if_pin    fseg1b_1  vss  sg13_lv_nmos w=1u l=10u
xfseg1b2   fseg1b_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfseg0a1   f_group0  if_pin    fseg0a_1  vss  sg13_lv_nmos w=1u l=10u
xfseg0a2   fseg0a_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u
xfsegsa1   f_groups  if_pin    fsegsa_1  vss  sg13_lv_nmos w=1u l=10u
xfsegsa2   fsegsa_1  if_pin    f_split   vss  sg13_lv_nmos w=1u l=10u

* steering pairs, trimK to the sink and trimbK to the dump
xfsteer3   f_sink    trim3     f_group3  vss  sg13_lv_nmos w=0.3u l=0.3u
xfdump3    vdd       trimb3    f_group3  vss  sg13_lv_nmos w=0.3u l=0.3u
xfsteer2   f_sink    trim2     f_group2  vss  sg13_lv_nmos w=0.3u l=0.3u
xfdump2    vdd       trimb2    f_group2  vss  sg13_lv_nmos w=0.3u l=0.3u
xfsteer1   f_sink    trim1     f_group1  vss  sg13_lv_nmos w=0.3u l=0.3u
xfdump1    vdd       trimb1    f_group1  vss  sg13_lv_nmos w=0.3u l=0.3u
xfsteer0   f_sink    trim0     f_group0  vss  sg13_lv_nmos w=0.3u l=0.3u
xfdump0    vdd       trimb0    f_group0  vss  sg13_lv_nmos w=0.3u l=0.3u
xfdumps    vdd       vdd       f_groups  vss  sg13_lv_nmos w=0.3u l=0.3u

* ----------------------------------------------------------------------------
* IQ mirror
* ----------------------------------------------------------------------------

* input cascode, 1.5 times the IF width
xqcin1     iq_pin    iq_pin    qcin_1    vss  sg13_lv_nmos w=1.5u l=10u
xqcin2     qcin_1    iq_pin    qcin_2    vss  sg13_lv_nmos w=1.5u l=10u
xqcin3     qcin_2    iq_pin    qcin_3    vss  sg13_lv_nmos w=1.5u l=10u
xqcin4     qcin_3    iq_pin    q_gate    vss  sg13_lv_nmos w=1.5u l=10u

* input diode, 2160 um^2
xqina1     q_gate    q_gate    qina_1    vss  sg13_lv_nmos w=3u l=10u
xqina2     qina_1    q_gate    qina_2    vss  sg13_lv_nmos w=3u l=10u
xqina3     qina_2    q_gate    qina_3    vss  sg13_lv_nmos w=3u l=10u
xqina4     qina_3    q_gate    qina_4    vss  sg13_lv_nmos w=3u l=10u
xqina5     qina_4    q_gate    qina_5    vss  sg13_lv_nmos w=3u l=10u
xqina6     qina_5    q_gate    qina_6    vss  sg13_lv_nmos w=3u l=10u
xqina7     qina_6    q_gate    qina_7    vss  sg13_lv_nmos w=3u l=10u
xqina8     qina_7    q_gate    qina_8    vss  sg13_lv_nmos w=3u l=10u
xqina9     qina_8    q_gate    qina_9    vss  sg13_lv_nmos w=3u l=10u
xqina10    qina_9    q_gate    qina_10   vss  sg13_lv_nmos w=3u l=10u
xqina11    qina_10   q_gate    qina_11   vss  sg13_lv_nmos w=3u l=10u
xqina12    qina_11   q_gate    qina_12   vss  sg13_lv_nmos w=3u l=10u
xqina13    qina_12   q_gate    qina_13   vss  sg13_lv_nmos w=3u l=10u
xqina14    qina_13   q_gate    qina_14   vss  sg13_lv_nmos w=3u l=10u
xqina15    qina_14   q_gate    qina_15   vss  sg13_lv_nmos w=3u l=10u
xqina16    qina_15   q_gate    qina_16   vss  sg13_lv_nmos w=3u l=10u
xqina17    qina_16   q_gate    qina_17   vss  sg13_lv_nmos w=3u l=10u
xqina18    qina_17   q_gate    qina_18   vss  sg13_lv_nmos w=3u l=10u
xqina19    qina_18   q_gate    qina_19   vss  sg13_lv_nmos w=3u l=10u
xqina20    qina_19   q_gate    qina_20   vss  sg13_lv_nmos w=3u l=10u
xqina21    qina_20   q_gate    qina_21   vss  sg13_lv_nmos w=3u l=10u
xqina22    qina_21   q_gate    qina_22   vss  sg13_lv_nmos w=3u l=10u
xqina23    qina_22   q_gate    qina_23   vss  sg13_lv_nmos w=3u l=10u
xqina24    qina_23   q_gate    vss       vss  sg13_lv_nmos w=3u l=10u
xqinb1     q_gate    q_gate    qinb_1    vss  sg13_lv_nmos w=3u l=10u
xqinb2     qinb_1    q_gate    qinb_2    vss  sg13_lv_nmos w=3u l=10u
xqinb3     qinb_2    q_gate    qinb_3    vss  sg13_lv_nmos w=3u l=10u
xqinb4     qinb_3    q_gate    qinb_4    vss  sg13_lv_nmos w=3u l=10u
xqinb5     qinb_4    q_gate    qinb_5    vss  sg13_lv_nmos w=3u l=10u
xqinb6     qinb_5    q_gate    qinb_6    vss  sg13_lv_nmos w=3u l=10u
xqinb7     qinb_6    q_gate    qinb_7    vss  sg13_lv_nmos w=3u l=10u
xqinb8     qinb_7    q_gate    qinb_8    vss  sg13_lv_nmos w=3u l=10u
xqinb9     qinb_8    q_gate    qinb_9    vss  sg13_lv_nmos w=3u l=10u
xqinb10    qinb_9    q_gate    qinb_10   vss  sg13_lv_nmos w=3u l=10u
xqinb11    qinb_10   q_gate    qinb_11   vss  sg13_lv_nmos w=3u l=10u
xqinb12    qinb_11   q_gate    qinb_12   vss  sg13_lv_nmos w=3u l=10u
xqinb13    qinb_12   q_gate    qinb_13   vss  sg13_lv_nmos w=3u l=10u
xqinb14    qinb_13   q_gate    qinb_14   vss  sg13_lv_nmos w=3u l=10u
xqinb15    qinb_14   q_gate    qinb_15   vss  sg13_lv_nmos w=3u l=10u
xqinb16    qinb_15   q_gate    qinb_16   vss  sg13_lv_nmos w=3u l=10u
xqinb17    qinb_16   q_gate    qinb_17   vss  sg13_lv_nmos w=3u l=10u
xqinb18    qinb_17   q_gate    qinb_18   vss  sg13_lv_nmos w=3u l=10u
xqinb19    qinb_18   q_gate    qinb_19   vss  sg13_lv_nmos w=3u l=10u
xqinb20    qinb_19   q_gate    qinb_20   vss  sg13_lv_nmos w=3u l=10u
xqinb21    qinb_20   q_gate    qinb_21   vss  sg13_lv_nmos w=3u l=10u
xqinb22    qinb_21   q_gate    qinb_22   vss  sg13_lv_nmos w=3u l=10u
xqinb23    qinb_22   q_gate    qinb_23   vss  sg13_lv_nmos w=3u l=10u
xqinb24    qinb_23   q_gate    vss       vss  sg13_lv_nmos w=3u l=10u
xqinc1     q_gate    q_gate    qinc_1    vss  sg13_lv_nmos w=3u l=10u
xqinc2     qinc_1    q_gate    qinc_2    vss  sg13_lv_nmos w=3u l=10u
xqinc3     qinc_2    q_gate    qinc_3    vss  sg13_lv_nmos w=3u l=10u
xqinc4     qinc_3    q_gate    qinc_4    vss  sg13_lv_nmos w=3u l=10u
xqinc5     qinc_4    q_gate    qinc_5    vss  sg13_lv_nmos w=3u l=10u
xqinc6     qinc_5    q_gate    qinc_6    vss  sg13_lv_nmos w=3u l=10u
xqinc7     qinc_6    q_gate    qinc_7    vss  sg13_lv_nmos w=3u l=10u
xqinc8     qinc_7    q_gate    qinc_8    vss  sg13_lv_nmos w=3u l=10u
xqinc9     qinc_8    q_gate    qinc_9    vss  sg13_lv_nmos w=3u l=10u
xqinc10    qinc_9    q_gate    qinc_10   vss  sg13_lv_nmos w=3u l=10u
xqinc11    qinc_10   q_gate    qinc_11   vss  sg13_lv_nmos w=3u l=10u
xqinc12    qinc_11   q_gate    qinc_12   vss  sg13_lv_nmos w=3u l=10u
xqinc13    qinc_12   q_gate    qinc_13   vss  sg13_lv_nmos w=3u l=10u
xqinc14    qinc_13   q_gate    qinc_14   vss  sg13_lv_nmos w=3u l=10u
xqinc15    qinc_14   q_gate    qinc_15   vss  sg13_lv_nmos w=3u l=10u
xqinc16    qinc_15   q_gate    qinc_16   vss  sg13_lv_nmos w=3u l=10u
xqinc17    qinc_16   q_gate    qinc_17   vss  sg13_lv_nmos w=3u l=10u
xqinc18    qinc_17   q_gate    qinc_18   vss  sg13_lv_nmos w=3u l=10u
xqinc19    qinc_18   q_gate    qinc_19   vss  sg13_lv_nmos w=3u l=10u
xqinc20    qinc_19   q_gate    qinc_20   vss  sg13_lv_nmos w=3u l=10u
xqinc21    qinc_20   q_gate    qinc_21   vss  sg13_lv_nmos w=3u l=10u
xqinc22    qinc_21   q_gate    qinc_22   vss  sg13_lv_nmos w=3u l=10u
xqinc23    qinc_22   q_gate    qinc_23   vss  sg13_lv_nmos w=3u l=10u
xqinc24    qinc_23   q_gate    vss       vss  sg13_lv_nmos w=3u l=10u

* fixed 43/50 output and its cascode
xqcout1    q_sink    iq_pin    qcout_1   vss  sg13_lv_nmos w=1.5u l=10u
xqcout2    qcout_1   iq_pin    qcout_2   vss  sg13_lv_nmos w=1.5u l=10u
xqcout3    qcout_2   iq_pin    qcout_3   vss  sg13_lv_nmos w=1.5u l=10u
xqcout4    qcout_3   iq_pin    q_mid     vss  sg13_lv_nmos w=1.5u l=10u
xqouta1    q_mid     q_gate    qouta_1   vss  sg13_lv_nmos w=3u l=10u
xqouta2    qouta_1   q_gate    qouta_2   vss  sg13_lv_nmos w=3u l=10u
xqouta3    qouta_2   q_gate    qouta_3   vss  sg13_lv_nmos w=3u l=10u
xqouta4    qouta_3   q_gate    qouta_4   vss  sg13_lv_nmos w=3u l=10u
xqouta5    qouta_4   q_gate    qouta_5   vss  sg13_lv_nmos w=3u l=10u
xqouta6    qouta_5   q_gate    qouta_6   vss  sg13_lv_nmos w=3u l=10u
xqouta7    qouta_6   q_gate    qouta_7   vss  sg13_lv_nmos w=3u l=10u
xqouta8    qouta_7   q_gate    qouta_8   vss  sg13_lv_nmos w=3u l=10u
xqouta9    qouta_8   q_gate    qouta_9   vss  sg13_lv_nmos w=3u l=10u
xqouta10   qouta_9   q_gate    qouta_10  vss  sg13_lv_nmos w=3u l=10u
xqouta11   qouta_10  q_gate    qouta_11  vss  sg13_lv_nmos w=3u l=10u
xqouta12   qouta_11  q_gate    qouta_12  vss  sg13_lv_nmos w=3u l=10u
xqouta13   qouta_12  q_gate    qouta_13  vss  sg13_lv_nmos w=3u l=10u
xqouta14   qouta_13  q_gate    qouta_14  vss  sg13_lv_nmos w=3u l=10u
xqouta15   qouta_14  q_gate    qouta_15  vss  sg13_lv_nmos w=3u l=10u
xqouta16   qouta_15  q_gate    qouta_16  vss  sg13_lv_nmos w=3u l=10u
xqouta17   qouta_16  q_gate    qouta_17  vss  sg13_lv_nmos w=3u l=10u
xqouta18   qouta_17  q_gate    qouta_18  vss  sg13_lv_nmos w=3u l=10u
xqouta19   qouta_18  q_gate    qouta_19  vss  sg13_lv_nmos w=3u l=10u
xqouta20   qouta_19  q_gate    qouta_20  vss  sg13_lv_nmos w=3u l=10u
xqouta21   qouta_20  q_gate    qouta_21  vss  sg13_lv_nmos w=3u l=10u
xqouta22   qouta_21  q_gate    qouta_22  vss  sg13_lv_nmos w=3u l=10u
xqouta23   qouta_22  q_gate    qouta_23  vss  sg13_lv_nmos w=3u l=10u
xqouta24   qouta_23  q_gate    qouta_24  vss  sg13_lv_nmos w=3u l=10u
xqouta25   qouta_24  q_gate    qouta_25  vss  sg13_lv_nmos w=3u l=10u
xqouta26   qouta_25  q_gate    vss       vss  sg13_lv_nmos w=3u l=10u
xqoutb1    q_mid     q_gate    qoutb_1   vss  sg13_lv_nmos w=3u l=10u
xqoutb2    qoutb_1   q_gate    qoutb_2   vss  sg13_lv_nmos w=3u l=10u
xqoutb3    qoutb_2   q_gate    qoutb_3   vss  sg13_lv_nmos w=3u l=10u
xqoutb4    qoutb_3   q_gate    qoutb_4   vss  sg13_lv_nmos w=3u l=10u
xqoutb5    qoutb_4   q_gate    qoutb_5   vss  sg13_lv_nmos w=3u l=10u
xqoutb6    qoutb_5   q_gate    qoutb_6   vss  sg13_lv_nmos w=3u l=10u
xqoutb7    qoutb_6   q_gate    qoutb_7   vss  sg13_lv_nmos w=3u l=10u
xqoutb8    qoutb_7   q_gate    qoutb_8   vss  sg13_lv_nmos w=3u l=10u
xqoutb9    qoutb_8   q_gate    qoutb_9   vss  sg13_lv_nmos w=3u l=10u
xqoutb10   qoutb_9   q_gate    qoutb_10  vss  sg13_lv_nmos w=3u l=10u
xqoutb11   qoutb_10  q_gate    qoutb_11  vss  sg13_lv_nmos w=3u l=10u
xqoutb12   qoutb_11  q_gate    qoutb_12  vss  sg13_lv_nmos w=3u l=10u
xqoutb13   qoutb_12  q_gate    qoutb_13  vss  sg13_lv_nmos w=3u l=10u
xqoutb14   qoutb_13  q_gate    qoutb_14  vss  sg13_lv_nmos w=3u l=10u
xqoutb15   qoutb_14  q_gate    qoutb_15  vss  sg13_lv_nmos w=3u l=10u
xqoutb16   qoutb_15  q_gate    qoutb_16  vss  sg13_lv_nmos w=3u l=10u
xqoutb17   qoutb_16  q_gate    qoutb_17  vss  sg13_lv_nmos w=3u l=10u
xqoutb18   qoutb_17  q_gate    qoutb_18  vss  sg13_lv_nmos w=3u l=10u
xqoutb19   qoutb_18  q_gate    qoutb_19  vss  sg13_lv_nmos w=3u l=10u
xqoutb20   qoutb_19  q_gate    qoutb_20  vss  sg13_lv_nmos w=3u l=10u
xqoutb21   qoutb_20  q_gate    qoutb_21  vss  sg13_lv_nmos w=3u l=10u
xqoutb22   qoutb_21  q_gate    qoutb_22  vss  sg13_lv_nmos w=3u l=10u
xqoutb23   qoutb_22  q_gate    qoutb_23  vss  sg13_lv_nmos w=3u l=10u
xqoutb24   qoutb_23  q_gate    qoutb_24  vss  sg13_lv_nmos w=3u l=10u
xqoutb25   qoutb_24  q_gate    qoutb_25  vss  sg13_lv_nmos w=3u l=10u
xqoutb26   qoutb_25  q_gate    qoutb_26  vss  sg13_lv_nmos w=3u l=10u
xqoutb27   qoutb_26  q_gate    qoutb_27  vss  sg13_lv_nmos w=3u l=10u
xqoutb28   qoutb_27  q_gate    vss       vss  sg13_lv_nmos w=3u l=10u
xqoutc1    q_mid     q_gate    qoutc_1   vss  sg13_lv_nmos w=3u l=10u
xqoutc2    qoutc_1   q_gate    qoutc_2   vss  sg13_lv_nmos w=3u l=10u
xqoutc3    qoutc_2   q_gate    qoutc_3   vss  sg13_lv_nmos w=3u l=10u
xqoutc4    qoutc_3   q_gate    qoutc_4   vss  sg13_lv_nmos w=3u l=10u
xqoutc5    qoutc_4   q_gate    qoutc_5   vss  sg13_lv_nmos w=3u l=10u
xqoutc6    qoutc_5   q_gate    qoutc_6   vss  sg13_lv_nmos w=3u l=10u
xqoutc7    qoutc_6   q_gate    qoutc_7   vss  sg13_lv_nmos w=3u l=10u
xqoutc8    qoutc_7   q_gate    qoutc_8   vss  sg13_lv_nmos w=3u l=10u
xqoutc9    qoutc_8   q_gate    qoutc_9   vss  sg13_lv_nmos w=3u l=10u
xqoutc10   qoutc_9   q_gate    qoutc_10  vss  sg13_lv_nmos w=3u l=10u
xqoutc11   qoutc_10  q_gate    qoutc_11  vss  sg13_lv_nmos w=3u l=10u
xqoutc12   qoutc_11  q_gate    qoutc_12  vss  sg13_lv_nmos w=3u l=10u
xqoutc13   qoutc_12  q_gate    qoutc_13  vss  sg13_lv_nmos w=3u l=10u
xqoutc14   qoutc_13  q_gate    qoutc_14  vss  sg13_lv_nmos w=3u l=10u
xqoutc15   qoutc_14  q_gate    qoutc_15  vss  sg13_lv_nmos w=3u l=10u
xqoutc16   qoutc_15  q_gate    qoutc_16  vss  sg13_lv_nmos w=3u l=10u
xqoutc17   qoutc_16  q_gate    qoutc_17  vss  sg13_lv_nmos w=3u l=10u
xqoutc18   qoutc_17  q_gate    qoutc_18  vss  sg13_lv_nmos w=3u l=10u
xqoutc19   qoutc_18  q_gate    qoutc_19  vss  sg13_lv_nmos w=3u l=10u
xqoutc20   qoutc_19  q_gate    qoutc_20  vss  sg13_lv_nmos w=3u l=10u
xqoutc21   qoutc_20  q_gate    qoutc_21  vss  sg13_lv_nmos w=3u l=10u
xqoutc22   qoutc_21  q_gate    qoutc_22  vss  sg13_lv_nmos w=3u l=10u
xqoutc23   qoutc_22  q_gate    qoutc_23  vss  sg13_lv_nmos w=3u l=10u
xqoutc24   qoutc_23  q_gate    qoutc_24  vss  sg13_lv_nmos w=3u l=10u
xqoutc25   qoutc_24  q_gate    qoutc_25  vss  sg13_lv_nmos w=3u l=10u
xqoutc26   qoutc_25  q_gate    qoutc_26  vss  sg13_lv_nmos w=3u l=10u
xqoutc27   qoutc_26  q_gate    qoutc_27  vss  sg13_lv_nmos w=3u l=10u
xqoutc28   qoutc_27  q_gate    qoutc_28  vss  sg13_lv_nmos w=3u l=10u
xqoutc29   qoutc_28  q_gate    qoutc_29  vss  sg13_lv_nmos w=3u l=10u
xqoutc30   qoutc_29  q_gate    vss       vss  sg13_lv_nmos w=3u l=10u

* 16/50 copy and its cascode
* The copy's own cascode runs at the input cascode's density, so the copy
* drain sits where the diode's does. The segments above it run at a
* hundredth of that density and would hold the drain about 5 U_T higher.
xqcopy1    q_copy    q_gate    qcopy_1   vss  sg13_lv_nmos w=3u l=10u
xqcopy2    qcopy_1   q_gate    qcopy_2   vss  sg13_lv_nmos w=3u l=10u
xqcopy3    qcopy_2   q_gate    qcopy_3   vss  sg13_lv_nmos w=3u l=10u
xqcopy4    qcopy_3   q_gate    qcopy_4   vss  sg13_lv_nmos w=3u l=10u
xqcopy5    qcopy_4   q_gate    qcopy_5   vss  sg13_lv_nmos w=3u l=10u
xqcopy6    qcopy_5   q_gate    qcopy_6   vss  sg13_lv_nmos w=3u l=10u
xqcopy7    qcopy_6   q_gate    qcopy_7   vss  sg13_lv_nmos w=3u l=10u
xqcopy8    qcopy_7   q_gate    qcopy_8   vss  sg13_lv_nmos w=3u l=10u
xqcopy9    qcopy_8   q_gate    qcopy_9   vss  sg13_lv_nmos w=3u l=10u
xqcopy10   qcopy_9   q_gate    qcopy_10  vss  sg13_lv_nmos w=3u l=10u
xqcopy11   qcopy_10  q_gate    qcopy_11  vss  sg13_lv_nmos w=3u l=10u
xqcopy12   qcopy_11  q_gate    qcopy_12  vss  sg13_lv_nmos w=3u l=10u
xqcopy13   qcopy_12  q_gate    qcopy_13  vss  sg13_lv_nmos w=3u l=10u
xqcopy14   qcopy_13  q_gate    qcopy_14  vss  sg13_lv_nmos w=3u l=10u
xqcopy15   qcopy_14  q_gate    qcopy_15  vss  sg13_lv_nmos w=3u l=10u
xqcopy16   qcopy_15  q_gate    qcopy_16  vss  sg13_lv_nmos w=3u l=10u
xqcopy17   qcopy_16  q_gate    qcopy_17  vss  sg13_lv_nmos w=3u l=10u
xqcopy18   qcopy_17  q_gate    qcopy_18  vss  sg13_lv_nmos w=3u l=10u
xqcopy19   qcopy_18  q_gate    qcopy_19  vss  sg13_lv_nmos w=3u l=10u
xqcopy20   qcopy_19  q_gate    qcopy_20  vss  sg13_lv_nmos w=3u l=10u
xqcopy21   qcopy_20  q_gate    qcopy_21  vss  sg13_lv_nmos w=3u l=10u
xqcopy22   qcopy_21  q_gate    qcopy_22  vss  sg13_lv_nmos w=3u l=10u
xqcopy23   qcopy_22  q_gate    qcopy_23  vss  sg13_lv_nmos w=3u l=10u
xqcopy24   qcopy_23  q_gate    qcopy_24  vss  sg13_lv_nmos w=3u l=10u
xqcopy25   qcopy_24  q_gate    vss       vss  sg13_lv_nmos w=3u l=10u
xqccopy1   q_split   iq_pin    qccopy_1  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy2   qccopy_1  iq_pin    qccopy_2  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy3   qccopy_2  iq_pin    qccopy_3  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy4   qccopy_3  iq_pin    qccopy_4  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy5   qccopy_4  iq_pin    qccopy_5  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy6   qccopy_5  iq_pin    qccopy_6  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy7   qccopy_6  iq_pin    qccopy_7  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy8   qccopy_7  iq_pin    qccopy_8  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy9   qccopy_8  iq_pin    qccopy_9  vss  sg13_lv_nmos w=1.5u l=10u
xqccopy10  qccopy_9  iq_pin    qccopy_10 vss  sg13_lv_nmos w=1.5u l=10u
xqccopy11  qccopy_10 iq_pin    qccopy_11 vss  sg13_lv_nmos w=1.5u l=10u
xqccopy12  qccopy_11 iq_pin    q_copy    vss  sg13_lv_nmos w=1.5u l=10u

* segments, most significant group first, then the spare
xqseg3a1   q_group3  iq_pin    qseg3a_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3a2   qseg3a_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg3b1   q_group3  iq_pin    qseg3b_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3b2   qseg3b_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg3c1   q_group3  iq_pin    qseg3c_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3c2   qseg3c_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg3d1   q_group3  iq_pin    qseg3d_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3d2   qseg3d_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg3e1   q_group3  iq_pin    qseg3e_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3e2   qseg3e_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg3f1   q_group3  iq_pin    qseg3f_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3f2   qseg3f_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg3g1   q_group3  iq_pin    qseg3g_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3g2   qseg3g_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg3h1   q_group3  iq_pin    qseg3h_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg3h2   qseg3h_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg2a1   q_group2  iq_pin    qseg2a_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg2a2   qseg2a_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg2b1   q_group2  iq_pin    qseg2b_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg2b2   qseg2b_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg2c1   q_group2  iq_pin    qseg2c_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg2c2   qseg2c_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg2d1   q_group2  iq_pin    qseg2d_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg2d2   qseg2d_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg1a1   q_group1  iq_pin    qseg1a_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg1a2   qseg1a_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg1b1   q_group1  iq_pin    qseg1b_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg1b2   qseg1b_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqseg0a1   q_group0  iq_pin    qseg0a_1  vss  sg13_lv_nmos w=1.5u l=10u
xqseg0a2   qseg0a_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u
xqsegsa1   q_groups  iq_pin    qsegsa_1  vss  sg13_lv_nmos w=1.5u l=10u
xqsegsa2   qsegsa_1  iq_pin    q_split   vss  sg13_lv_nmos w=1.5u l=10u

* steering pairs, trimK to the sink and trimbK to the dump
xqsteer3   q_sink    trim3     q_group3  vss  sg13_lv_nmos w=0.3u l=0.3u
xqdump3    vdd       trimb3    q_group3  vss  sg13_lv_nmos w=0.3u l=0.3u
xqsteer2   q_sink    trim2     q_group2  vss  sg13_lv_nmos w=0.3u l=0.3u
xqdump2    vdd       trimb2    q_group2  vss  sg13_lv_nmos w=0.3u l=0.3u
xqsteer1   q_sink    trim1     q_group1  vss  sg13_lv_nmos w=0.3u l=0.3u
xqdump1    vdd       trimb1    q_group1  vss  sg13_lv_nmos w=0.3u l=0.3u
xqsteer0   q_sink    trim0     q_group0  vss  sg13_lv_nmos w=0.3u l=0.3u
xqdump0    vdd       trimb0    q_group0  vss  sg13_lv_nmos w=0.3u l=0.3u
xqdumps    vdd       vdd       q_groups  vss  sg13_lv_nmos w=0.3u l=0.3u

.ends bias_ref
