* DIGSOS sos_cap: integrator node capacitance of sos_core
* ============================================================================
* sos_cap.sp                sos_core capacitance at BP and LP, 100 kHz
* ============================================================================

.include $ROOT/benches/settings.spice

Vdd      vdd      0        {vdd}

* input and both nodes at 0.5 V
Vin      in       0        dc 0.5
Vbp      bp       0        dc 0.5 ac 1
Vlp      lp       0        dc 0.5 ac 0

* tails at the 500 Hz setting
* The OTAs run at their operating point, so every gate sits as in use. Their
* gm of about 30 nS is under 1 % of the node admittance at 100 kHz, where
* the mirror poles have also taken their output away.
Itail1   vdd      tail1    {if_500}
Itail2   vdd      tail2    {if_500}
Itailq   vdd      tailq    {iq_500}
xcore    in lp bp tail1 tail2 tailq vdd 0         sos_core

.control
set num_threads=1

* BP, with both rails and LP at AC ground
ac lin 1 100k 100k
let cap_bp_pf = -1e12*imag(i(vbp))/(2*pi*1e5)
echo "cap_bp_pf = $&cap_bp_pf"

* LP, with BP at AC ground
alter vbp acmag = 0
alter vlp acmag = 1
destroy all
ac lin 1 100k 100k
let cap_lp_pf = -1e12*imag(i(vlp))/(2*pi*1e5)
echo "cap_lp_pf = $&cap_lp_pf"
.endc
.end
