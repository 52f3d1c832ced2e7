* DIGSOS sos_cap: integrator node capacitance of sos_core
* ============================================================================
* sos_cap.sp                sos_core capacitance at BP and LP, 1 kHz
* ============================================================================

Vdd      vdd      0        {vdd}

* input and both nodes at 0.5 V
Vin      in       0        dc 0.5
Vbp      bp       0        dc 0.5 ac 1
Vlp      lp       0        dc 0.5 ac 0

* tails at vss turn every PMOS input pair off, so no gm enters the nodes
xcore    in lp bp 0 0 0 vdd 0                     sos_core

.control
set num_threads=1

* BP, with both rails and LP at AC ground
ac lin 1 1k 1k
let cap_bp_pf = -1e12*imag(i(vbp))/(2*pi*1e3)
echo "cap_bp_pf = $&cap_bp_pf"

* LP, with BP at AC ground
alter vbp acmag = 0
alter vlp acmag = 1
destroy all
ac lin 1 1k 1k
let cap_lp_pf = -1e12*imag(i(vlp))/(2*pi*1e3)
echo "cap_lp_pf = $&cap_lp_pf"
.endc
.end
