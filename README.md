# DIGSOS

DIGSOS is a Lyon–Mead second-order section in subthreshold gm-C form, with lowpass and bandpass outputs,
for the always-on acoustic and vibration channel of a sensor chip. It is built on IHP SG13G2 with
sg13_lv MOS and cap_cmim at 1.2 V. The pin current IF tunes f0 from 500 Hz to 8 kHz and IQ sets Q,
and the whole section draws under 1 uW. A 4-bit trim code scales both pin currents inside the section
by k(c) = (43 + c)/50, so that f0 can be trimmed at test. The code is held by trim_ctrl, a 4-bit
register behind a clock gate, written in SystemVerilog and placed and routed on the kit's standard cells
by the OpenROAD flow. The gate passes the clock only while a code is loaded, and the filter path is not clocked.

The section (the three OTAs, their bias mirrors and the split node capacitors) is drawn from the kit's
PCells as two macros, the signal core and its bias, and every row is signed off on the extracted
netlist of the drawn section with the wiring between its blocks. A Verilog-A model, whose OTAs are fitted
at each corner to the drawn blocks, carries the amplitude sweeps. The datasheet is doc/datasheet.rst.

## 1. Block diagram

Two follower-integrators in cascade give the lowpass response. A third wide-range OTA (OTAQ) feeds the
difference of the two integrator outputs back into the first node, which sets Q. The bandpass output is
read differentially as BP − LP.

```
  clk ──►┌───────────┐
rst_n ──►│ trim_ctrl │
 load ──►│ ICG, 8 FF │
 code ──►└─────┬─────┘
               │ trim3..0, trimb3..0
               ▼
   IF ──►┌──────────┐ f_sink ┌───────────┐ tail1, tail2 ──► OTA1, OTA2
   IQ ──►│ bias_ref │───────►│ tail_bank │ tailq ─────────► OTAQ
         └──────────┘ q_sink └───────────┘
            k(c) = (43 + c)/50 on both sinks

   IN ──►(+)OTA1──┬─────────────►(+)OTA2──┬──────────► LP
       ┌─►(−)     │ BP               ┌─►(−)│
       └──────────┤ node_cap         └─────┤ node_cap
                  │ 5 pF to VDD            │ 5 pF to VDD
                  │ 5 pF to VSS            │ 5 pF to VSS
                  └──(+)OTAQ(−)◄───────────┘
                       out ──► BP
```

With G the transconductance of each integrator OTA, G3 that of OTAQ and C the node capacitance, the
lowpass response is 1/(τ²s² + (2 − G3/G)·τs + 1) with τ = C/G. In weak inversion G3/G = IQ/IF, so
Q = 1/(2 − IQ/IF). OTAQ is built of three units of every device against two in each integrator OTA, so
the Q-to-integrator ratio is a drawn unit ratio, and the tail bank holds both tail groups in one
common-centroid row. The mirror poles of each OTA add phase lag, which raises Q, so the IQ/IF in use is
below the ideal 1.5. In the drawing, bias_ref and tail_bank make up the bias macro, and the three OTAs
with their node capacitors make up sos_core, whose tail pins the bias macro feeds.

### Fourth-order band filter

band4 is a fourth-order band filter of two sections in cascade. IN drives the first sos_core, whose LP1
drives the second. LP and BP are the second section's outputs, and the band output is BP − LP, so the band
response is the first section's lowpass times the second's bandpass. One bias macro, bias2, serves both
sections: bias_ref2 is bias_ref with a second 1:1 pair of f_sink and q_sink outputs, and each pair feeds an
unchanged tail_bank of its own. Both pairs share the pins and the trim code, so band4 takes the section's
settings and trim law. 1 pF of cap_cmim on LP1 and on BP1 gives the first section the output loads with
which the section was signed off.

```
                 trim3..0, trimb3..0, one code for both
                             │
                             ▼
   IF ──►┌───────────┐ f_sink, q_sink   ┌───────────┐ tails a ──► sos_core 1
   IQ ──►│ bias_ref2 │─────────────────►│ tail_bank │
         │           │ f_sink2, q_sink2 ├───────────┤ tails b ──► sos_core 2
         └───────────┘─────────────────►│ tail_bank │
                        bias2           └───────────┘

   IN ──►┌────────────┐ LP1  ┌────────────┐──► LP
         │ sos_core 1 │──┬──►│ sos_core 2 │
         └─────┬──────┘  │   └────────────┘──► BP       band output BP − LP
               │ BP1     │ LP1
             1 pF      1 pF
               │         │
              VSS       VSS
```

## 2. Results

The table below gives the worst figure of each row over the three corners of the sign-off (tt;
slow_cold at ss, 1.08 V, 0 C; fast_hot at ff, 1.32 V, 70 C). Every figure comes from one
`signoff run signoff/digsos.toml`, the run that `make test` makes, on the netlist that Magic extracted
from the drawn section, digsos, with the wiring between its blocks. The model rows compare the Verilog-A
model section with the extracted transistor section in the same run, and the dynamic range comes from the
model alone.

The rows are listed in the order of the specification, then the project's own rows.

| Row | Limit | Worst | Corner | Testbench | From |
|-----|-------|-------|--------|-----------|------|
| f0_500 | 350 to 650 Hz | 479.4 Hz | fast_hot | ac500 | extracted |
| f0_8k | 5.6 to 10.4 kHz | 7328 Hz | fast_hot | ac8k | extracted |
| q_500 | 1.5 to 2.7 | 1.980 to 2.019 | slow_cold, tt | ac500 | extracted |
| q_8k | 1.5 to 2.7 | 1.922 to 2.121 | slow_cold, fast_hot | ac8k | extracted |
| thd_lp | at most −40 dBc | −72.7 dBc | slow_cold | thd2k | extracted |
| noise_lp | at most 150 uVrms | 131.5 uVrms | fast_hot | noise8k | extracted |
| offset_lp | ±15 mV, 3 sigma | −4.0 to 5.6 mV | tt, 30 samples | offset500 | extracted |
| power | at most 1 uW | 0.407 uW | tt | power8k | extracted |
| model_f0 | ±5 % | −1.24 % | fast_hot | model | model against extracted |
| dynamic_range (stretch) | at least 45 dB | 57.8 dB | fast_hot | model | model |
| function_tt | 1.8 to 2.2 | 1.930 | tt | tone8k | extracted |
| function | 1.0 to 2.7 | 1.840 | fast_hot | tone8k | extracted |
| q_mismatch | 1.5 to 2.7, 3 sigma | 1.76 to 2.29 | tt, 30 samples | ac500 | extracted |
| stability | at most 1 mV | 0.052 mV | fast_hot | step8k | extracted |
| startup | at most 20 ms | 4.07 ms | fast_hot | startup | extracted |
| q_margin_mismatch (project) | 1/Q at least 0.4, 3 sigma | 0.432 | tt, 30 samples | ac500 | extracted |
| stability_mismatch (project) | at most 1 mV, every sample | 0.072 mV | fast_hot, 30 samples | step8k | extracted |
| stability_mismatch_500 (project) | at most 1 mV, every sample | 0.068 mV | fast_hot, 30 samples | step500 | extracted |
| q_mismatch_8k (project) | 1.5 to 2.7, 3 sigma | 1.83 to 2.23 | slow_cold, fast_hot, 30 samples | ac8k | extracted |
| model_q_500 (project) | 1.5 to 2.7 | 1.98 to 2.04 | slow_cold, fast_hot | model | model |
| model_q_8k (project) | 1.5 to 2.7 | 1.93 to 2.13 | slow_cold, fast_hot | model | model |
| model_q_error (project) | ±5 % | +1.42 % | fast_hot | model | model against extracted |
| model_f0_fit (project) | ±2 % | −1.24 % | fast_hot | model | model against extracted |
| trim_f0_500 (project) | ±2 % at 27 C after trim | −0.71 % | fast_hot | trim | extracted |
| trim_f0_8k (project) | ±2 % at 27 C, code held | −1.12 % | slow_cold | trim | extracted |
| trim_q_500_c0 (project) | 1.5 to 2.5 | 1.967 to 1.992 | fast_hot, tt | trim | extracted |
| trim_q_500_c15 (project) | 1.5 to 2.5 | 2.009 to 2.061 | slow_cold, fast_hot | trim | extracted |
| trim_q_8k_c0 (project) | 1.5 to 2.5 | 1.814 to 1.978 | slow_cold, fast_hot | trim | extracted |
| trim_q_8k_c15 (project) | 1.5 to 2.5 | 2.047 to 2.290 | slow_cold, fast_hot | trim | extracted |
| logic_failures (project) | 0 | 0 of 43 checks | no corner | logic | trim_ctrl's RTL under Icarus |
| interface_k_error (project) | at most 0.5 step | 0.040 step | tt | interface | RTL under d_cosim, extracted bias_ref |
| interface_order (project) | 0 | 0 | tt | interface | RTL under d_cosim, extracted bias_ref |
| flow_setup_slow, flow_setup_fast (project) | at least 0 | 14.78 ns | slow Liberty | flow | routed trim_ctrl, 20 ns clock |
| flow_hold_slow, flow_hold_fast (project) | at least 0 | 0.071 ns | fast Liberty | flow | routed trim_ctrl |
| flow_drc, flow_antenna (project) | 0 | 0 and 0 | no corner | flow | routed trim_ctrl |
| flow_lines_direct, flow_gated_flops (project) | 8 of 8 | 8 and 8 | no corner | flow | trim_ctrl's final netlist |
| flow_equivalent (project) | 1 | 1 | no corner | flow | eqy, final netlist against the RTL |
| flow_lvs (project) | 1 | 1 | no corner | flow | platform LVS deck, routed GDS against the final CDL |

Every row is taken at the reset code 7 of the trim except the trim rows. The trim rows come from the
trim bench: at each corner it searches the code on the 500 Hz setting at that corner's process and
capacitor with 27 C and 1.2 V, keeps of the two codes that bracket 500 Hz the one whose larger error
over the 500 Hz and 8 kHz settings is smaller, holds it, and gives f0 after trim at 27 C on both
settings and Q at codes 0 and 15 at the corner's own temperature and supply.

The trim register's rows come from the same run. Its testbench runs under Icarus, the interface bench
runs its RTL under ngspice's d_cosim on the extracted bias_ref, and the flow bench takes it through the
OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners. The register's
leakage from the flow bench, 27.8 nW at the fast Liberty corner and 36.9 nW at the slow one, is not in
the power row. Added to it at its largest, the section with its register draws 0.444 uW at tt.

The model, with each OTA's terminal capacitances
fitted, runs 0.9 to 1.3 % low in f0 and 0.2 to 1.4 % high in Q at every corner and at the two crossings
that move f0 most (doc/design_notes.rst, section 11.1).

The section is drawn as two macros joined by explicit paths: sos_core (the two follower-integrators
and OTAQ, with the tails as pins) and bias (bias_ref under its tail bank). digsos is sos_core placed on
the bias macro. The drawn cells and macros are signed off on their own by
`signoff run signoff/core.toml`: no DRC violation in the kit's deck, an LVS match for each, one row on
each block and macro with its bias, the project's own measurement of LU.b and the wide-line spacing
rules, and two planted layout faults that LVS catches. digsos is shown first, with sos_core at the top
and the bias macro below it, and then the five leaf cells from left to right (doc/digsos_layout.png and
doc/core_layout.png, made by layout/picture.py). Their sizes are given in the table that follows.

![Drawn section, digsos](doc/digsos_layout.png)

![Drawn leaf cells](doc/core_layout.png)

| Cell | Size | Area | Extracted wiring |
|------|------|------|------------------|
| wide_ota | 71.3 × 44.2 um | 3151 um² | 138 fF |
| wide_ota_q | 105.7 × 44.2 um | 4673 um² | 218 fF |
| bias_ref, with the trim DAC | 231.6 × 330.3 um | 76488 um² | 3763 fF |
| tail_bank | 161.8 × 46.1 um | 7450 um² | 428 fF |
| node_cap (two in the section) | 142.0 × 82.0 um | 11644 um² | 132 fF |
| sos_core, macro | 302.0 × 130.2 um | 39314 um² | 820 fF |
| bias, macro | 231.6 × 378.4 um | 87625 um² | 4390 fF |
| digsos, the section | 302.0 × 520.6 um | 157224 um² | 5248 fF |
| bias_ref2, with two output pairs | 276.4 × 573.9 um | 158606 um² | 7381 fF |
| bias2, macro of band4 | 432.7 × 622.0 um | 269121 um² | 8587 fF |
| band4, the band filter | 644.0 × 764.2 um | 492151 um² | 10346 fF |

Sizes and wiring come from the extracted netlists of `signoff run signoff/core.toml`. A macro's wiring
holds that of the leaves inside it, and the paths between the blocks of digsos add 28 fF to BP, 19 fF to
LP and about 10 fF to each tail (DIGSOS design notes, section 15.2).

signoff/core.toml also holds trim_char on the extracted bias_ref alone: k at every code, the smallest step (0.91 of
the nominal 1/50 at worst, so every code raises k) and the off-state error at fast_hot (0.093 of a step,
limit 0.25).

Records made outside CI are kept in doc/design_notes.rst. Each was run again on the extracted drawn section
with the targets that `make records` runs, and their last runs add up to 210.6 core-minutes
(sweeps/citime.py on their run folders):

| Record | Figure | Command |
|---|---|---|
| Supply rejection, three corners | LP gain from VDD at f0 +0.9 to +1.4 dB (8 kHz) and +0.4 to +0.5 dB (500 Hz) | `make psrrcorners VIEW=` |
| Crossings of the corner ranges | f0 moves −22.8 % to +20.0 % without trim | `make crossings VIEW=` |
| Q margin, 100 samples, three corners | 1/Q at mean less 3 sigma 0.435 at worst (tt) | `make margin VIEW=` |
| Trim at the four crossings | f0 after trim −1.12 % to +1.17 % over both settings | `make trimcrossings VIEW=` |
| Trim at tt, 30 samples | error after trim −0.75 to +1.62 % (500 Hz) and −0.84 to +1.00 % (8 kHz); bound 2.11 % at 3 sigma of the tracking, above 2 %, listed in signoff/pending as trim_mismatch_bound | `make trimcrossings VIEW=` |
| Q against f0 at each setting's IQ/IF, three corners | Q reaches 2.62 at 1726 Hz with the 500 Hz setting's ratio (fast_hot) | `make qtrack` |
| LP THD against amplitude, transistors and model | −40 dBc at 147.3 mV peak at worst (slow_cold), 147.5 mV on the model | `make thdsweep` |
| Power at codes 0, 7 and 15 | 0.539 uW at most, pins drawn from VDD | `make powercodes VIEW=` |
| Input common mode, slow_cold and fast_hot | THD at most −40 dBc from 0.2 to 0.7 V (−40.9 dBc at 0.2 V, fast_hot) | `make commonmode VIEW=` |
| IQ/IF at which a large step stops settling, 500 Hz | above 1.491 at tt | `make qlimit VIEW=` |
| IQ/IF at which a large step stops settling, 8 kHz | above 1.199 at fast_hot | `make qlimit8k VIEW=` |
| Q at codes 0 and 15, 30 samples, fast_hot and ff_cold_high | 2.653 at mean + 3 sigma at worst (8 kHz, code 15, ff_cold_high); step8k settles in every sample | `make codeends VIEW=` |
| Start-up with the bias 1 ms late and from a 10 ms ramp | settles within 4.49 ms of the bias edge and 1.94 ms of the ramp's end | `make startups VIEW=` |
| Extra load on LP or BP, three corners, both settings | Q within 1.5 to 2.5 up to 1 pF more on LP and 2 pF more on BP | `make outputload VIEW=` |

The split of the Q spread and the model against the transistors at two crossings are recorded there too,
from runs that `make records` does not repeat.

### Band filter, band4

band4 is signed off by its own configuration, `signoff run signoff/band4.toml`, on the netlist that Magic
extracted from the drawn band4, at the three corners of the section with no mismatch. The table gives the
worst figure of each row over the corners. The run ends in SIGNOFF PASS, with every row met at every corner
and its planted fault (band4_tap, the second section fed from BP1) caught by skirt_high_8k. The shape rows'
bounds are derived in the DIGSOS design notes, section "Fourth-order band filter", and the DIGSOS datasheet,
section 12, gives every figure.

| Row | Limit | Worst | Corner | Testbench | From |
|-----|-------|-------|--------|-----------|------|
| centre_500 | 350 to 650 Hz, no trim | 463.2 Hz | fast_hot | band4_ac500 | extracted |
| centre_8k | 5.6 to 10.4 kHz, no trim | 6934 Hz | fast_hot | band4_ac8k | extracted |
| peak_500 | 3.77 to 4.67 | 4.149 to 4.230 | tt, slow_cold | band4_ac500 | extracted |
| peak_8k | 3.22 to 4.85 | 3.590 to 4.350 | slow_cold, fast_hot | band4_ac8k | extracted |
| band_500 | 0.300 to 0.326 | 0.3131 to 0.3167 | fast_hot, tt | band4_ac500 | extracted |
| band_8k | 0.287 to 0.344 | 0.2976 to 0.3346 | fast_hot, slow_cold | band4_ac8k | extracted |
| skirt_low_500 | 22.9 to 24.6 dB | 23.81 to 23.99 dB | tt, slow_cold | band4_ac500 | extracted |
| skirt_low_8k | 21.7 to 24.9 dB | 22.69 to 24.28 dB | slow_cold, fast_hot | band4_ac8k | extracted |
| skirt_high_500 | at least 45.8 dB | 47.99 dB | tt | band4_ac500 | extracted |
| skirt_high_8k | at least 44.4 dB | 51.23 dB | slow_cold | band4_ac8k | extracted |
| noise_band | at most 292 uVrms | 237.0 uVrms | fast_hot | band4_noise8k | extracted |
| thd_lp | at most −40 dBc, 20 mVpp | −77.4 dBc | fast_hot | band4_thd2k | extracted |
| power | at most 1 uW | 0.764 uW | tt | band4_power8k | extracted |
| stability_500 | at most 1 mV | 0.119 mV | fast_hot | band4_step500 | extracted |
| trim_centre_500 | ±2 % at 27 C after trim | −1.46 % | slow_cold | trim | extracted |
| trim_centre_8k | ±2 % at 27 C, code held | −1.09 % | fast_hot | trim | extracted |

The trim keeps code 9 at tt, 14 at slow_cold and 6 at fast_hot, two to three codes above the section's,
because the band centre sits about 3 % below the sections' f0 and bias_ref2 copies slightly low. Two records
on band4 are made outside CI on the extracted band4 at the three corners. `make band4model` sets two model
sections in cascade against band4 into doc/band4_model.toml, and the model's band centre lies within −0.6 to
+4.1 % of the transistors' and its peak gain within −6.5 to +0.6 %, the largest differences being at
slow_cold on the 500 Hz setting. `make band4mismatch` runs band4_step500 under 30 samples of mismatch into
doc/band4_mismatch.toml. Every sample that printed a figure settles (at most 0.394 mV against 1 mV), and
three samples at slow_cold gave no figure, because their operating point falls back to ngspice's transient
one, which drops the initial condition of the 0.4 V start. They stand in signoff/pending
(band4_step_mismatch). No row takes the step under mismatch. `make band4sections` measures each section inside band4 into
doc/band4_sections.toml, the record behind the shape rows' bounds.

band4 is drawn as one macro: the two sos_cores side by side over bias2, with the 1 pF loads in the gap
between them, the two tail banks under the cores and bias_ref2 at the bottom (doc/band4_layout.png, made by
layout/picture.py). Its cells are in `signoff run signoff/core.toml` beside the section's, with DRC, LVS,
extraction and the row band4_centre_500.

![Drawn band filter, band4](doc/band4_layout.png)

## 3. Pins

The section's pins are listed below in the order of the `digsos` subcircuit.

| Pin | Direction | Function |
|-----|-----------|----------|
| in  | input     | signal input, 0.5 V common mode |
| lp  | output    | lowpass output |
| bp  | output    | first integrator output; the bandpass is BP − LP |
| if  | bias in   | current into the chip, sets f0 |
| iq  | bias in   | current into the chip, sets Q |
| trim3 … trim0 | input | trim code c, trim3 the most significant bit; high (VDD) steers 2^K/50 of each pin current to the section |
| trimb3 … trimb0 | input | complement of each trim line; high steers the same current to a dump at VDD |
| vdd | supply    | 1.08 V to 1.32 V |
| vss | supply    | ground |

Exactly one line of each trim pair is high, driven full swing from VDD. The reset code is 7 (trim2,
trim1 and trim0 high, trim3 low), where k = 1. The trim lines drive MOS gates only.

The trim lines are driven by trim_ctrl (rtl/trim_ctrl.sv), whose ports are listed below. Every line
leaves a flip-flop output with no cell after it, and each line of a pair has its own flip-flop.

| Port | Direction | Function |
|------|-----------|----------|
| clk | input | load clock, up to 50 MHz; reaches the flip-flops only through the clock gate |
| rst_n | input | asynchronous reset, active low; sets c = 7 |
| load | input | high around a rising clk edge to take the code; opens the clock gate (sg13g2_lgcp_1) |
| code[3:0] | input | trim code c, code[3] the most significant bit |
| trim[3:0] | output | trim3 … trim0 of bias_ref |
| trimb[3:0] | output | trimb3 … trimb0 of bias_ref |

The code takes effect on the rising clk edge at which load is high, and the lines have settled 1.1 ns
after it at the slow Liberty corner (the flow's setup slack against its 4 ns output budget). Load and
code may change up to 4 ns after a rising clk edge and must then hold until the next one (the flow's
constraints, 20 ns period). With load low the gate passes no clock edge to the flip-flops, and with the clock
stopped after trim the register draws only the cells' leakage. A chip that leaves the port open must tie its inputs low, which holds the reset code.

## 4. Settings

The pin currents were chosen at tt, 1.2 V and 27 C at the reset code of the trim, so that f0 is within 2 %
and Q within 5 % of nominal there, and are held fixed at every corner. They are the bench source
currents, each with its 5 V/I source resistance, in benches/settings.spice. They were chosen again when
the trim DAC entered bias_ref, because the reset code's k came out about 2 % below 1. With the section
drawn as macros and its wiring extracted, f0 at tt fell by 0.14 % and Q by 0.17 % at most on the three
settings (`make datasheet`), inside those bounds, so the currents were kept.

| Setting | f0     | IF       | IQ       | IQ/IF at the pins |
|---------|--------|----------|----------|-------------------|
| low     | 500 Hz | 2.402 nA | 3.312 nA | 1.382 |
| mid     | 2 kHz  | 9.787 nA | 12.41 nA | 1.274 |
| high    | 8 kHz  | 41.43 nA | 42.51 nA | 1.038 |

The IQ/IF at the pins is printed by ac500, ac2k and ac8k at tt on the extracted netlists (ac500 and ac8k
in `signoff run signoff/digsos.toml`, ac2k in `make datasheet`). benches/section.spice drives the trim
lines from DC sources at the parameter trim_code, 7 unless a bench sets another code.

## 5. Set-up

The project needs ngspice with its Icarus shim for d_cosim, OpenVAF, KLayout with its Python module, Magic,
Netgen, Icarus Verilog, Yosys with eqy and Yices, OpenROAD with the OpenROAD flow at `$FLOW_HOME` (default
/opt/orfs/flow), the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), the kit's Python at `$PYTHON_EXE`
(default /opt/eda/bin/python3) and the sign-off command `signoff`. `.ci/setup` installs the rest (make,
Python with NumPy, pytest, matplotlib, PyYAML and KLayout's module) and checks that the others are
present. The first command runs the main job, the whole section
at tt. The second draws the core, runs the tests and the sign-off of every configuration in signoff/,
then prints the open list.

```
bash .ci/setup && make sim
make test
```

`make BENCH CORNER=NAME` runs one testbench at one corner, for example `make ac500 CORNER=fast_hot`, and
the band filter's benches run the same way, for example `make band4_ac8k CORNER=tt`.
`make layout` draws the core into build/layout/ and `make model` compiles model/ota.va into
build/model/ota.osdi. `make logic` runs trim_ctrl's testbench, `make cosim` compiles the register for
d_cosim, and `make flow` takes it through the OpenROAD flow into build/flow/ and checks the final netlist
against the RTL. The records outside CI are `make margin`, `make widthterm`, `make qsplit`,
`make psrrcorners`, `make crossings`, `make trimcrossings`, `make powercodes`, `make commonmode`,
`make qlimit`, `make qlimit8k`, `make codeends`, `make startups` and `make outputload`, on the schematic
unless `VIEW=` is given, and `make modelcrossings`, `make qtrack` and `make thdsweep` on the drawn cells.
`make band4sections`, `make band4mismatch` and `make band4model` are band4's records, on the drawn band4.
`make records` runs the datasheet's records one after another on the drawn section and then sums the
core-minutes of their runs with sweeps/citime.py. `make pins` runs the section with either bias pin open.
`make datasheet` runs the testbenches at tt, with band4's response at its three settings, and draws the
datasheet's curves with doc/plots.py. `make trimcrossings` also writes doc/trim_record.toml, from which
doc/plots.py draws f0 before and after trim.

## 6. Sign-off

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists each
row not met with its best figure and each part not built yet. CI runs `make test` and fails on SIGNOFF
FAIL, so a row that was met and is missed fails CI. All three configurations end in SIGNOFF PASS:
signoff/core.toml with its planted layout faults caught by LVS (cap_contact, one capacitor unit of
node_cap left floating, and bp_open, one path of the BP run in sos_core left out), signoff/digsos.toml with every row met
at every corner and its planted faults caught (otaq_swapped, the inputs of OTAQ swapped in sos_core's netlist
and drawing alike, by q_8k, tail_ratio by model_q_500, and
trim_bus, a code bus reversed inside trim_ctrl, by logic_failures and, with the register compiled again
for d_cosim, by interface_order), and signoff/band4.toml with every row met at every corner and its
planted fault band4_tap, the second section fed from BP1, caught by skirt_high_8k. signoff/pending holds
two records outside CI that no row takes: trim_mismatch_bound, the bound that the trim search gives under
mismatch on the drawn section (2.11 % against 2 %), and band4_step_mismatch, three samples of band4's step
under mismatch at slow_cold that print no figure. The OpenROAD flow's own `make lvs` does not run on ihp-sg13g2, so the flow bench runs the
platform's KLayout LVS deck on the routed trim_ctrl itself (flow/lvs.py, row flow_lvs), beside eqy of the
final netlist against the RTL (row flow_equivalent).

`.ci/run` was run on a clean clone with an empty HOME and exited 0 in 45 minutes 11 seconds on eight
cores, with SIGNOFF PASS on all three configurations and 643 pytest tests passed. Its jobs add up to 214.1
core-minutes (sweeps/citime.py on the run folders of build/signoff/band4, build/signoff/core and
build/signoff/digsos): band4.toml 34.0, core.toml 34.5 and digsos.toml 145.5. step500 and step8k take
32 % of them, the faults 11 % and band4's trim search 8.5 %. That machine ran the unchanged benches 1.56
to 1.69 times slower than the one that timed the run before band4 (ota_char 6.1 core-minutes against 3.9),
so the two runs do not compare directly. On two cores its jobs take at least 107.0 minutes, and the set-up,
the drawing of the layout, the model and the tests, which run alone, took under a minute more, so a
two-core CI machine as slow as that one needs about 108 of its 120 minutes. The DIGSOS design notes,
sections 16.8 and 17.10, give the tables by bench.

## 7. Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| spice/ | one block a file: bias_ref, tail_bank, wide_ota (both sizes), node_cap, follower_integrator, and the macros sos_core, bias and digsos; cells.py types out the three repeated-unit netlists |
| layout/ | draw_core.py drives one file a drawn cell or macro (the five leaves, sos_core, bias and digsos) with the helpers of place.py, rules.py measures LU.b and wide-line spacing, picture.py draws the PNGs |
| rtl/ | trim_ctrl.sv, the trim register |
| flow/ | the OpenROAD flow's configuration, constraints and scripts for trim_ctrl, report.py, which prints its figures and runs the equivalence check, and lvs.py, which runs the platform's LVS deck on the routed block |
| benches/ | ngspice testbenches, the shared section fixture and the pin settings, trim_ctrl's testbench and its d_cosim wrapper |
| model/ | ota.va, the tanh OTA model, and the decks of the model bench |
| measure/ | Python measurement scripts that the testbenches run after ngspice, the model fits, the model bench and the trim search |
| sweeps/ | configurations and scripts of the records outside CI |
| tests/ | pytest tests of the measurement and rule scripts and netlists, test inputs, planted faults |
| signoff/ | sign-off configurations, the locked limits and the open list |
| doc/ | datasheet, design review, design notes, the plot script and its PNGs, and the layout pictures |

The band filter adds the files below.

| Path | Contents |
|------|----------|
| spice/bias_ref2.spice | bias_ref with a second 1:1 pair of trimmed outputs, typed out by cells.py |
| spice/bias2.spice | band4's bias macro, bias_ref2 with two tail_banks |
| spice/band4.spice | two sos_cores in cascade on bias2, with 1 pF on LP1 and BP1 |
| layout/bias2.py, layout/band4.py | the drawn bias2 and band4 macros |
| benches/band4_*.sp | band4's testbenches (ac500, ac8k, thd2k, noise8k, power8k, step500), the trim bench's AC deck and band4_centre of signoff/core.toml |
| benches/band4_section.spice | the band4 fixture shared by its testbenches |
| benches/bias2_*.sp | bias2_char and bias2_tails, the copies of both output pairs and the tails through bias2 |
| benches/trim2_char.sp | trim law of both output pairs of bias_ref2 |
| measure/band.py | band centre, peak gain, −3 dB band and skirts from (BP − LP)/IN |
| measure/sections.py | each section's f0, Q and peak shortfall inside band4 |
| model/band4*.sp* | the model band filter of two tanh-OTA sections and the decks that set it against band4 |
| sweeps/band4*.py | band4records.py, which writes the band4 records, and band4bounds.py, which derives the shape rows' bounds |
| sweeps/band4model.toml | configuration of band4's records and of its 2 kHz response |
| sweeps/band4_sections*.sp | each section's response inside band4, 500 Hz and 8 kHz settings |
| sweeps/band4_ac2k.sp | band4's response on the 2 kHz setting, for the datasheet's plot |
| sweeps/band4_step500_iq.sp | band4_step500 at raised IQ, the case that its time step and intervals must fail |
| signoff/band4.toml | band4's sign-off configuration |
| doc/band4_*.toml | band4's records: sections, step under mismatch, model against the transistors |
| doc/band4_layout.png, doc/datasheet_band4.png | the drawn band4 and its response at the three settings |
