# Test cases

The files below hold the layout that ngspice's wrdata writes with wr_vecnames and wr_singlescale set. Each one is offset_good.dat with a single fault, and each fault must stop the offset script with one line on stderr and no figure.

| File                 | Fault                                        |
|----------------------|----------------------------------------------|
| offset_good.dat      | none, LP settles 5 mV above IN               |
| offset_complex.dat   | lp twice, as a complex vector is written     |
| offset_empty.dat     | empty file                                   |
| offset_garbled.dat   | a letter O inside a number on line 7         |
| offset_nan.dat       | nan on line 8                                |
| offset_no_header.dat | header line missing                          |
| offset_no_lp.dat     | bp in place of lp                            |
| offset_repeated.dat  | the rows written twice, so time falls back   |
| offset_short.dat     | one row                                      |
| offset_truncated.dat | last line cut short                          |

The trim cases are tables of f0 against the trim code, as the trim search would measure them, and two AC runs in the layout of ac.dat. The 8 kHz tables go with the 500 Hz table of the same law, and each one holds the 8 kHz error a fixed tracking away from the 500 Hz error (plus 0.02 % a code), so that the search keeps the nearer of the two codes that bracket 500 Hz with one table and the farther with the other. trim_flat.dat and trim_high.dat must stop the search with one error, as must trim_garbled.dat read as a run's ac.dat.

| File                     | Content                                                          |
|--------------------------|------------------------------------------------------------------|
| trim_rising.dat          | f0 rising with the code, 560 Hz at code 7, code 2 nearest 500 Hz |
| trim_falling.dat         | f0 falling with the code, code 3 nearest 500 Hz                  |
| trim_rising_8k_low.dat   | 8 kHz of trim_rising.dat, 0.3 % low, code 2 kept                 |
| trim_rising_8k_high.dat  | 8 kHz of trim_rising.dat, 0.5 % high, code 1 kept                |
| trim_falling_8k_low.dat  | 8 kHz of trim_falling.dat, 0.5 % low, code 2 kept                |
| trim_falling_8k_high.dat | 8 kHz of trim_falling.dat, 0.3 % high, code 3 kept               |
| trim_flat.dat            | codes 4 and 5 give the same f0, next to the 500 Hz code          |
| trim_high.dat            | 602 Hz at code 0, so 500 Hz is out of the trim range             |
| trim_ac_good.dat         | AC run of a section at 500 Hz and Q of 2                         |
| trim_garbled.dat         | trim_ac_good.dat with a letter O inside a number on line 20      |

The admittance cases are the model characterisation's inp.dat, inn.dat and go.dat for OTAs with known terminal capacitances: wide_ota with 7.5 fF from each input to ground, 76 fF between the inputs and 6 fF at the output, and wide_ota_q with 11 fF, 114 fF and 9 fF.

| File                    | Content                                                        |
|-------------------------|----------------------------------------------------------------|
| admittance_inp.dat      | susceptance of each OTA with inp driven, and into the held inn |
| admittance_inn.dat      | susceptance of each OTA with inn driven                        |
| admittance_go.dat       | output conductance and susceptance of each OTA                 |
| admittance_garbled.dat  | admittance_inp.dat with a letter O inside a number on line 16  |

The band cases are AC runs of band4 on the 500 Hz setting at tt on the schematic, made before the 1 pF on BP1 was added, in the layout of the band4 benches' ac.dat. band_tap.dat comes from the same run with the band4_tap fault applied. Each broken case is band_good.dat with a single fault and must stop the band script with one line on stderr and no figure.

| File               | Content                                                        |
|--------------------|----------------------------------------------------------------|
| band_good.dat      | band4 on the 500 Hz setting, centre near 500 Hz, peak near 4.8 |
| band_tap.dat       | the same with the second section fed from BP1, shallow skirt   |
| band_garbled.dat   | a letter O inside a number on line 40                          |
| band_no_band.dat   | bp_mag in place of band_mag                                    |
| band_short.dat     | sweep cut at 1.5 kHz, short of four times the centre           |
| band_truncated.dat | last line cut short                                            |
