* DIGSOS cap_char: node capacitor value
* ============================================================================
* cap_char.sp               node_cap capacitance at 1 kHz
* ============================================================================

Vdd      vdd      0        {vdd}
Vout     out      0        dc 0.5 ac 1
xcap     out vdd 0                                node_cap

.control
set num_threads=1

* both rails are AC ground, so this is the whole node capacitance
ac lin 1 1k 1k
let cap_pf = -1e12*imag(i(vout))/(2*pi*1e3)
echo "cap_pf = $&cap_pf"
.endc
.end
