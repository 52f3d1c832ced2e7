# DIGSOS

DIGSOS is a Lyon–Mead second-order section in subthreshold gm-C form, with lowpass and bandpass outputs,
for the always-on acoustic and vibration channel of a sensor chip. It is built on IHP SG13G2 with
sg13_lv MOS and cap_cmim at 1.2 V. The pin current IF tunes f0 from 500 Hz to 8 kHz and IQ sets Q,
and the whole section draws under 1 uW. Nothing in it is clocked.

This release is the first cut: every block is transistors and every specification row on the
transistors has its testbench, simulated on the schematic netlists. The core is not drawn yet and the
Verilog-A model is not written yet.

## 1. Block diagram

Two follower-integrators in cascade give the lowpass response. A third wide-range OTA (OTAQ) feeds the
difference of the two integrator outputs back into the first node, which sets Q. The bandpass output is
read differentially as BP − LP.

```
   IF ──►┌──────────┐ f_sink ┌───────────┐ tail1, tail2 ──► OTA1, OTA2
   IQ ──►│ bias_ref │───────►│ tail_bank │ tailq ─────────► OTAQ
         └──────────┘ q_sink └───────────┘

   IN ──►(+)OTA1──┬─────────────►(+)OTA2──┬──────────► LP
       ┌─►(−)     │ BP               ┌─►(−)│
       └──────────┤ 5 pF to VDD      └─────┤ 5 pF to VDD
                  │ 5 pF to VSS            │ 5 pF to VSS
                  └──(+)OTAQ(−)◄───────────┘
                       out ──► BP
```

With G the transconductance of each integrator OTA, G3 that of OTAQ and C the node capacitance, the
lowpass response is 1/(τ²s² + (2 − G3/G)·τs + 1) with τ = C/G. In weak inversion G3/G = IQ/IF, so
Q = 1/(2 − IQ/IF). The mirror poles of each OTA add a little phase lag, which raises Q, so the IQ/IF in
use is below the ideal 1.5.

## 2. Pins

The section's pins are listed below in the order of the `digsos` subcircuit.

| Pin | Direction | Function |
|-----|-----------|----------|
| in  | input     | signal input, 0.5 V common mode |
| lp  | output    | lowpass output |
| bp  | output    | first integrator output; the bandpass is BP − LP |
| if  | bias in   | current into the chip, sets f0 |
| iq  | bias in   | current into the chip, sets Q |
| vdd | supply    | 1.08 V to 1.32 V |
| vss | supply    | ground |

## 3. Settings

The pin currents were chosen once at tt, 1.2 V and 27 C, so that f0 is within 2 % and Q within 5 % of
nominal there, and are held fixed at every corner. They are the bench source currents, each with its
5 V/I source resistance, in benches/settings.spice.

| Setting | f0     | IF      | IQ       | IQ/IF at the pins |
|---------|--------|---------|----------|-------------------|
| low     | 500 Hz | 2.32 nA | 3.35 nA  | 1.448 |
| mid     | 2 kHz  | 9.45 nA | 13.13 nA | 1.395 |
| high    | 8 kHz  | 39.4 nA | 49.7 nA  | 1.270 |

The IQ/IF at the pins is printed by ac500, ac2k and ac8k at tt.

## 4. Results

The table below gives the worst figure of each row over the three corners of the sign-off (tt; slow_cold
at ss, 1.08 V, 0 C; fast_hot at ff, 1.32 V, 70 C). Every figure comes from the schematic netlists with
estimated wire loads, in the run `signoff run signoff/digsos.toml` that `make test` makes. No figure
here comes from an extracted layout or from a model.

The rows are listed in the order of the specification, then the project's own rows.

| Row | Limit | Worst | Corner | Testbench | From |
|-----|-------|-------|--------|-----------|------|
| f0_500 | 350 to 650 Hz | 491.4 Hz | fast_hot | ac500 | schematic |
| f0_8k | 5.6 to 10.4 kHz | 7697 Hz | fast_hot | ac8k | schematic |
| q_500 | 1.5 to 2.7 | 1.976 | fast_hot | ac500 | schematic |
| q_8k | 1.5 to 2.7 | 1.938 to 2.059 | slow_cold, fast_hot | ac8k | schematic |
| thd_lp | at most −40 dBc | −72.0 dBc | slow_cold | thd2k | schematic |
| noise_lp | at most 150 uVrms | 140.1 uVrms | fast_hot | noise8k | schematic |
| offset_lp | ±15 mV, 3 sigma | −6.8 to 7.2 mV | tt, 30 samples | offset500 | schematic |
| power | at most 1 uW | 0.413 uW | tt | power8k | schematic |
| model_f0 | ±5 % | not measured, no model yet | | | |
| dynamic_range (stretch) | at least 45 dB | not measured, no model yet | | | |
| function_tt | 1.8 to 2.2 | 1.953 | tt | tone8k | schematic |
| function | 1.0 to 2.7 | 1.889 | slow_cold | tone8k | schematic |
| q_mismatch | 1.5 to 2.7, 3 sigma | 1.676 to 2.366 | tt, 30 samples | ac500 | schematic |
| stability | at most 1 mV | 0.0002 mV | slow_cold | step8k | schematic |
| startup | at most 20 ms | 4.16 ms | fast_hot | startup | schematic |
| q_margin_mismatch (project) | 1/Q at least 0.4, 3 sigma | 0.408 | slow_cold, 30 samples | ac500 | schematic |
| stability_mismatch (project) | at most 1 mV, every sample | 0.0004 mV | fast_hot, 30 samples | step8k | schematic |

## 5. Set-up

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk) and the sign-off
command `signoff`. `.ci/setup` installs the rest (make, Python with NumPy and pytest) and checks that
these three are present. The first command runs the main job, the whole section at tt. The second runs
the measurement tests and the sign-off of every configuration in signoff/, then prints the open list.

```
bash .ci/setup && make sim
make test
```

`make BENCH CORNER=NAME` runs one testbench at one corner, for example `make ac500 CORNER=fast_hot`.

## 6. Sign-off

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists each
row not met with its best figure and each part not built yet. CI runs `make test` and fails on SIGNOFF
FAIL, so a row that was met and is missed fails CI.

## 7. Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| spice/ | one block a file: bias_ref, tail_bank, wide_ota (both sizes), follower_integrator, digsos |
| benches/ | ngspice testbenches, the shared section fixture and the pin settings |
| measure/ | Python measurement scripts that the testbenches run after ngspice |
| tests/ | pytest tests of the measurement scripts and netlists, test inputs, planted faults |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | design review and design notes |
