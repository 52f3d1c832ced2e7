* ============================================================================
* settings.spice            pin currents of the three f0 settings
* ============================================================================

* Chosen once at tt, 1.2 V, 27 C, then held at every corner.
* The values are the bench source currents; each source also has its
* 5 V/I output resistance, so the pin takes slightly less.

*             setting    IF            IQ
.param        if_500   = 2.29n    iq_500 = 3.37n
.param        if_2k    = 9.38n    iq_2k  = 13.34n
.param        if_8k    = 39.2n     iq_8k  = 52.0n
