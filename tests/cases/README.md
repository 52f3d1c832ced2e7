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
