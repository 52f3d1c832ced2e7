* ============================================================================
* trim_lines.spice          trim lines at the code trim_code
* ============================================================================

* The deck sets trim_code and vdd. Line trimK is high and trimbK low when
* bit K of the code is 1.

*             bit              value
.param        trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param        trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param        trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param        trim_bit0 = {trim_code - 2*floor(trim_code/2)}

* register outputs, each through 1.5 kOhm
Vtrim3   trim3_src   0        {vdd*trim_bit3}
Vtrim2   trim2_src   0        {vdd*trim_bit2}
Vtrim1   trim1_src   0        {vdd*trim_bit1}
Vtrim0   trim0_src   0        {vdd*trim_bit0}
Vtrimb3  trimb3_src  0        {vdd*(1 - trim_bit3)}
Vtrimb2  trimb2_src  0        {vdd*(1 - trim_bit2)}
Vtrimb1  trimb1_src  0        {vdd*(1 - trim_bit1)}
Vtrimb0  trimb0_src  0        {vdd*(1 - trim_bit0)}
Rtrim3   trim3_src   trim3    1.5k
Rtrim2   trim2_src   trim2    1.5k
Rtrim1   trim1_src   trim1    1.5k
Rtrim0   trim0_src   trim0    1.5k
Rtrimb3  trimb3_src  trimb3   1.5k
Rtrimb2  trimb2_src  trimb2   1.5k
Rtrimb1  trimb1_src  trimb1   1.5k
Rtrimb0  trimb0_src  trimb0   1.5k
