* ============================================================================
* settings.spice            pin currents of the three f0 settings
* ============================================================================

* Chosen once at tt, 1.2 V, 27 C, then held at every corner.
* The values are the bench source currents; each source also has its
* 5 V/I output resistance, so the pin takes slightly less.

*             setting    IF            IQ
.param        if_500   = 2.4n    iq_500 = 3.6n
.param        if_2k    = 9.5n    iq_2k  = 14n
.param        if_8k    = 38n     iq_8k  = 57n
