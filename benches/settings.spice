* ============================================================================
* settings.spice            pin currents of the three f0 settings
* ============================================================================

* Chosen once at tt, 1.2 V and 27 C at the reset code for f0 within 2 %
* and Q within 5 % of nominal, then held at every corner. These are the
* bench source currents. Each source also has its 5 V/I output resistance,
* so the pin takes 6 to 11 % less, and IQ/IF at the pins is what ac500,
* ac2k and ac8k print.

*             setting          IF                  IQ
.param        if_500 = 2.402n  iq_500 = 3.312n
.param        if_2k  = 9.787n  iq_2k  = 12.41n
.param        if_8k  = 41.43n  iq_8k  = 42.51n

* trim code, k = (43 + trim_code)/50; 7 is the reset code
.param        trim_code = 7
