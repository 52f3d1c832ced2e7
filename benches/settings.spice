* ============================================================================
* settings.spice            pin currents of the three f0 settings
* ============================================================================

* Chosen once at tt, 1.2 V and 27 C for f0 within 2 % and Q within 5 % of
* nominal, then held at every corner. These are the bench source currents.
* Each source also has its 5 V/I output resistance, so the pin takes 6 to
* 11 % less, and IQ/IF at the pins is what ac500, ac2k and ac8k print.

*             setting          IF                  IQ
.param        if_500 = 2.37n   iq_500 = 3.268n
.param        if_2k  = 9.62n   iq_2k  = 12.2n
.param        if_8k  = 40.7n   iq_8k  = 41.76n
