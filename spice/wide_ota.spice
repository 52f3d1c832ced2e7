* ============================================================================
* wide_ota.spice            wide-range OTA, integrator and Q sizes
* typed out by spice/cells.py, do not edit
* ============================================================================

* Both sizes are built from the same unit devices, two units a device in
* wide_ota and three in wide_ota_q, so current density, VGS and mirror
* poles are equal and G3/G follows IQ/IF alone. Units are separate
* instances so that each takes its own mismatch draw.

* ----------------------------------------------------------------------------
* Integrator OTA, two units a device
* ----------------------------------------------------------------------------

.subckt wide_ota inp inn out tail vdd vss

* input pair, well tied to tail
* 8/4 um units: |VGS| 0.31 V at slow_cold on the high setting, area for
* 0.4 mV offset sigma and low flicker
xmpa1    da       inp   tail     tail  sg13_lv_pmos w=8u l=4u
xmpa2    da       inp   tail     tail  sg13_lv_pmos w=8u l=4u
xmpb1    db       inn   tail     tail  sg13_lv_pmos w=8u l=4u
xmpb2    db       inn   tail     tail  sg13_lv_pmos w=8u l=4u

* pull mirror, da to out
* Each unit is ten 0.35/10 um devices in series (W/L 1/286, 35 um^2), so the
* diode sits near 2.9 UT at fast_hot on the low setting. The area is set by
* the Q margin under mismatch. Each doubling costs about 5.5 degrees of gm
* lag on the high setting, which the pin currents absorb.
xmda1a   da       da    mda1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmda1b   mda1_1   da    mda1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmda1c   mda1_2   da    mda1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmda1d   mda1_3   da    mda1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmda1e   mda1_4   da    mda1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmda1f   mda1_5   da    mda1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmda1g   mda1_6   da    mda1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmda1h   mda1_7   da    mda1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmda1i   mda1_8   da    mda1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmda1j   mda1_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmda2a   da       da    mda2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmda2b   mda2_1   da    mda2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmda2c   mda2_2   da    mda2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmda2d   mda2_3   da    mda2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmda2e   mda2_4   da    mda2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmda2f   mda2_5   da    mda2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmda2g   mda2_6   da    mda2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmda2h   mda2_7   da    mda2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmda2i   mda2_8   da    mda2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmda2j   mda2_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmna1a   out      da    mna1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmna1b   mna1_1   da    mna1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmna1c   mna1_2   da    mna1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmna1d   mna1_3   da    mna1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmna1e   mna1_4   da    mna1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmna1f   mna1_5   da    mna1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmna1g   mna1_6   da    mna1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmna1h   mna1_7   da    mna1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmna1i   mna1_8   da    mna1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmna1j   mna1_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmna2a   out      da    mna2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmna2b   mna2_1   da    mna2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmna2c   mna2_2   da    mna2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmna2d   mna2_3   da    mna2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmna2e   mna2_4   da    mna2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmna2f   mna2_5   da    mna2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmna2g   mna2_6   da    mna2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmna2h   mna2_7   da    mna2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmna2i   mna2_8   da    mna2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmna2j   mna2_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u

* push mirror, db to pm, same stacks as the pull mirror
xmdb1a   db       db    mdb1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1b   mdb1_1   db    mdb1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1c   mdb1_2   db    mdb1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1d   mdb1_3   db    mdb1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1e   mdb1_4   db    mdb1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1f   mdb1_5   db    mdb1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1g   mdb1_6   db    mdb1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1h   mdb1_7   db    mdb1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1i   mdb1_8   db    mdb1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1j   mdb1_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmdb2a   db       db    mdb2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2b   mdb2_1   db    mdb2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2c   mdb2_2   db    mdb2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2d   mdb2_3   db    mdb2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2e   mdb2_4   db    mdb2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2f   mdb2_5   db    mdb2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2g   mdb2_6   db    mdb2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2h   mdb2_7   db    mdb2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2i   mdb2_8   db    mdb2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2j   mdb2_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmnb1a   pm       db    mnb1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1b   mnb1_1   db    mnb1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1c   mnb1_2   db    mnb1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1d   mnb1_3   db    mnb1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1e   mnb1_4   db    mnb1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1f   mnb1_5   db    mnb1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1g   mnb1_6   db    mnb1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1h   mnb1_7   db    mnb1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1i   mnb1_8   db    mnb1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1j   mnb1_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmnb2a   pm       db    mnb2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2b   mnb2_1   db    mnb2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2c   mnb2_2   db    mnb2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2d   mnb2_3   db    mnb2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2e   mnb2_4   db    mnb2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2f   mnb2_5   db    mnb2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2g   mnb2_6   db    mnb2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2h   mnb2_7   db    mnb2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2i   mnb2_8   db    mnb2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2j   mnb2_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u

* PMOS mirror, pm to out
* Each unit is two 2/10 um devices in series (W/L 1/10, 40 um^2). Area here
* buys about as much matching for each degree of lag as in the NMOS mirrors,
* so both were doubled together.
xmpd1a   pm       pm    mpd1_1   vdd   sg13_lv_pmos w=2u l=10u
xmpd1b   mpd1_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpd2a   pm       pm    mpd2_1   vdd   sg13_lv_pmos w=2u l=10u
xmpd2b   mpd2_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpo1a   out      pm    mpo1_1   vdd   sg13_lv_pmos w=2u l=10u
xmpo1b   mpo1_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpo2a   out      pm    mpo2_1   vdd   sg13_lv_pmos w=2u l=10u
xmpo2b   mpo2_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u

.ends wide_ota

* ----------------------------------------------------------------------------
* Q OTA, three units a device
* ----------------------------------------------------------------------------

.subckt wide_ota_q inp inn out tail vdd vss

* input pair, well tied to tail
* 8/4 um units: |VGS| 0.31 V at slow_cold on the high setting, area for
* 0.4 mV offset sigma and low flicker
xmpa1    da       inp   tail     tail  sg13_lv_pmos w=8u l=4u
xmpa2    da       inp   tail     tail  sg13_lv_pmos w=8u l=4u
xmpa3    da       inp   tail     tail  sg13_lv_pmos w=8u l=4u
xmpb1    db       inn   tail     tail  sg13_lv_pmos w=8u l=4u
xmpb2    db       inn   tail     tail  sg13_lv_pmos w=8u l=4u
xmpb3    db       inn   tail     tail  sg13_lv_pmos w=8u l=4u

* pull mirror, da to out
* Each unit is ten 0.35/10 um devices in series (W/L 1/286, 35 um^2), so the
* diode sits near 2.9 UT at fast_hot on the low setting. The area is set by
* the Q margin under mismatch. Each doubling costs about 5.5 degrees of gm
* lag on the high setting, which the pin currents absorb.
xmda1a   da       da    mda1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmda1b   mda1_1   da    mda1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmda1c   mda1_2   da    mda1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmda1d   mda1_3   da    mda1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmda1e   mda1_4   da    mda1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmda1f   mda1_5   da    mda1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmda1g   mda1_6   da    mda1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmda1h   mda1_7   da    mda1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmda1i   mda1_8   da    mda1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmda1j   mda1_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmda2a   da       da    mda2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmda2b   mda2_1   da    mda2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmda2c   mda2_2   da    mda2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmda2d   mda2_3   da    mda2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmda2e   mda2_4   da    mda2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmda2f   mda2_5   da    mda2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmda2g   mda2_6   da    mda2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmda2h   mda2_7   da    mda2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmda2i   mda2_8   da    mda2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmda2j   mda2_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmda3a   da       da    mda3_1   vss   sg13_lv_nmos w=0.35u l=10u
xmda3b   mda3_1   da    mda3_2   vss   sg13_lv_nmos w=0.35u l=10u
xmda3c   mda3_2   da    mda3_3   vss   sg13_lv_nmos w=0.35u l=10u
xmda3d   mda3_3   da    mda3_4   vss   sg13_lv_nmos w=0.35u l=10u
xmda3e   mda3_4   da    mda3_5   vss   sg13_lv_nmos w=0.35u l=10u
xmda3f   mda3_5   da    mda3_6   vss   sg13_lv_nmos w=0.35u l=10u
xmda3g   mda3_6   da    mda3_7   vss   sg13_lv_nmos w=0.35u l=10u
xmda3h   mda3_7   da    mda3_8   vss   sg13_lv_nmos w=0.35u l=10u
xmda3i   mda3_8   da    mda3_9   vss   sg13_lv_nmos w=0.35u l=10u
xmda3j   mda3_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmna1a   out      da    mna1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmna1b   mna1_1   da    mna1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmna1c   mna1_2   da    mna1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmna1d   mna1_3   da    mna1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmna1e   mna1_4   da    mna1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmna1f   mna1_5   da    mna1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmna1g   mna1_6   da    mna1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmna1h   mna1_7   da    mna1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmna1i   mna1_8   da    mna1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmna1j   mna1_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmna2a   out      da    mna2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmna2b   mna2_1   da    mna2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmna2c   mna2_2   da    mna2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmna2d   mna2_3   da    mna2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmna2e   mna2_4   da    mna2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmna2f   mna2_5   da    mna2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmna2g   mna2_6   da    mna2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmna2h   mna2_7   da    mna2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmna2i   mna2_8   da    mna2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmna2j   mna2_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmna3a   out      da    mna3_1   vss   sg13_lv_nmos w=0.35u l=10u
xmna3b   mna3_1   da    mna3_2   vss   sg13_lv_nmos w=0.35u l=10u
xmna3c   mna3_2   da    mna3_3   vss   sg13_lv_nmos w=0.35u l=10u
xmna3d   mna3_3   da    mna3_4   vss   sg13_lv_nmos w=0.35u l=10u
xmna3e   mna3_4   da    mna3_5   vss   sg13_lv_nmos w=0.35u l=10u
xmna3f   mna3_5   da    mna3_6   vss   sg13_lv_nmos w=0.35u l=10u
xmna3g   mna3_6   da    mna3_7   vss   sg13_lv_nmos w=0.35u l=10u
xmna3h   mna3_7   da    mna3_8   vss   sg13_lv_nmos w=0.35u l=10u
xmna3i   mna3_8   da    mna3_9   vss   sg13_lv_nmos w=0.35u l=10u
xmna3j   mna3_9   da    vss      vss   sg13_lv_nmos w=0.35u l=10u

* push mirror, db to pm, same stacks as the pull mirror
xmdb1a   db       db    mdb1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1b   mdb1_1   db    mdb1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1c   mdb1_2   db    mdb1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1d   mdb1_3   db    mdb1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1e   mdb1_4   db    mdb1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1f   mdb1_5   db    mdb1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1g   mdb1_6   db    mdb1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1h   mdb1_7   db    mdb1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1i   mdb1_8   db    mdb1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmdb1j   mdb1_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmdb2a   db       db    mdb2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2b   mdb2_1   db    mdb2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2c   mdb2_2   db    mdb2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2d   mdb2_3   db    mdb2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2e   mdb2_4   db    mdb2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2f   mdb2_5   db    mdb2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2g   mdb2_6   db    mdb2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2h   mdb2_7   db    mdb2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2i   mdb2_8   db    mdb2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmdb2j   mdb2_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmdb3a   db       db    mdb3_1   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3b   mdb3_1   db    mdb3_2   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3c   mdb3_2   db    mdb3_3   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3d   mdb3_3   db    mdb3_4   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3e   mdb3_4   db    mdb3_5   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3f   mdb3_5   db    mdb3_6   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3g   mdb3_6   db    mdb3_7   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3h   mdb3_7   db    mdb3_8   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3i   mdb3_8   db    mdb3_9   vss   sg13_lv_nmos w=0.35u l=10u
xmdb3j   mdb3_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmnb1a   pm       db    mnb1_1   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1b   mnb1_1   db    mnb1_2   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1c   mnb1_2   db    mnb1_3   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1d   mnb1_3   db    mnb1_4   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1e   mnb1_4   db    mnb1_5   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1f   mnb1_5   db    mnb1_6   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1g   mnb1_6   db    mnb1_7   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1h   mnb1_7   db    mnb1_8   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1i   mnb1_8   db    mnb1_9   vss   sg13_lv_nmos w=0.35u l=10u
xmnb1j   mnb1_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmnb2a   pm       db    mnb2_1   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2b   mnb2_1   db    mnb2_2   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2c   mnb2_2   db    mnb2_3   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2d   mnb2_3   db    mnb2_4   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2e   mnb2_4   db    mnb2_5   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2f   mnb2_5   db    mnb2_6   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2g   mnb2_6   db    mnb2_7   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2h   mnb2_7   db    mnb2_8   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2i   mnb2_8   db    mnb2_9   vss   sg13_lv_nmos w=0.35u l=10u
xmnb2j   mnb2_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u
xmnb3a   pm       db    mnb3_1   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3b   mnb3_1   db    mnb3_2   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3c   mnb3_2   db    mnb3_3   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3d   mnb3_3   db    mnb3_4   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3e   mnb3_4   db    mnb3_5   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3f   mnb3_5   db    mnb3_6   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3g   mnb3_6   db    mnb3_7   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3h   mnb3_7   db    mnb3_8   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3i   mnb3_8   db    mnb3_9   vss   sg13_lv_nmos w=0.35u l=10u
xmnb3j   mnb3_9   db    vss      vss   sg13_lv_nmos w=0.35u l=10u

* PMOS mirror, pm to out
* Each unit is two 2/10 um devices in series (W/L 1/10, 40 um^2). Area here
* buys about as much matching for each degree of lag as in the NMOS mirrors,
* so both were doubled together.
xmpd1a   pm       pm    mpd1_1   vdd   sg13_lv_pmos w=2u l=10u
xmpd1b   mpd1_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpd2a   pm       pm    mpd2_1   vdd   sg13_lv_pmos w=2u l=10u
xmpd2b   mpd2_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpd3a   pm       pm    mpd3_1   vdd   sg13_lv_pmos w=2u l=10u
xmpd3b   mpd3_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpo1a   out      pm    mpo1_1   vdd   sg13_lv_pmos w=2u l=10u
xmpo1b   mpo1_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpo2a   out      pm    mpo2_1   vdd   sg13_lv_pmos w=2u l=10u
xmpo2b   mpo2_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u
xmpo3a   out      pm    mpo3_1   vdd   sg13_lv_pmos w=2u l=10u
xmpo3b   mpo3_1   pm    vdd      vdd   sg13_lv_pmos w=2u l=10u

.ends wide_ota_q
