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
* Each unit is seven 0.25/10 um devices in series (W/L 1/140 a device), so
* the diode sits near 2.5 UT at fast_hot on the low setting. Matching gains
* little from a longer stack, which costs about 2 degrees of gm lag on the
* high setting for each further 40 % of area.
xmda1a   da       da    mda1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda1b   mda1_1   da    mda1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda1c   mda1_2   da    mda1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda1d   mda1_3   da    mda1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda1e   mda1_4   da    mda1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda1f   mda1_5   da    mda1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmda1g   mda1_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmda2a   da       da    mda2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda2b   mda2_1   da    mda2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda2c   mda2_2   da    mda2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda2d   mda2_3   da    mda2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda2e   mda2_4   da    mda2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda2f   mda2_5   da    mda2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmda2g   mda2_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna1a   out      da    mna1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna1b   mna1_1   da    mna1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna1c   mna1_2   da    mna1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna1d   mna1_3   da    mna1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna1e   mna1_4   da    mna1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna1f   mna1_5   da    mna1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmna1g   mna1_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna2a   out      da    mna2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna2b   mna2_1   da    mna2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna2c   mna2_2   da    mna2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna2d   mna2_3   da    mna2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna2e   mna2_4   da    mna2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna2f   mna2_5   da    mna2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmna2g   mna2_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u

* push mirror, db to pm, same stacks as the pull mirror
xmdb1a   db       db    mdb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1b   mdb1_1   db    mdb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1c   mdb1_2   db    mdb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1d   mdb1_3   db    mdb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1e   mdb1_4   db    mdb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1f   mdb1_5   db    mdb1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1g   mdb1_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmdb2a   db       db    mdb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2b   mdb2_1   db    mdb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2c   mdb2_2   db    mdb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2d   mdb2_3   db    mdb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2e   mdb2_4   db    mdb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2f   mdb2_5   db    mdb2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2g   mdb2_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb1a   pm       db    mnb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1b   mnb1_1   db    mnb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1c   mnb1_2   db    mnb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1d   mnb1_3   db    mnb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1e   mnb1_4   db    mnb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1f   mnb1_5   db    mnb1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1g   mnb1_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb2a   pm       db    mnb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2b   mnb2_1   db    mnb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2c   mnb2_2   db    mnb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2d   mnb2_3   db    mnb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2e   mnb2_4   db    mnb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2f   mnb2_5   db    mnb2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2g   mnb2_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u

* PMOS mirror, pm to out
* Each unit is two 1.4/7 um devices in series (W/L 1/10, 19.6 um^2). Area
* here buys more matching per degree of lag than in the NMOS mirrors,
* because this mirror stays in weak inversion on the high setting.
xmpd1a   pm       pm    mpd1_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpd1b   mpd1_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpd2a   pm       pm    mpd2_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpd2b   mpd2_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpo1a   out      pm    mpo1_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpo1b   mpo1_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpo2a   out      pm    mpo2_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpo2b   mpo2_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u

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
* Each unit is seven 0.25/10 um devices in series (W/L 1/140 a device), so
* the diode sits near 2.5 UT at fast_hot on the low setting. Matching gains
* little from a longer stack, which costs about 2 degrees of gm lag on the
* high setting for each further 40 % of area.
xmda1a   da       da    mda1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda1b   mda1_1   da    mda1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda1c   mda1_2   da    mda1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda1d   mda1_3   da    mda1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda1e   mda1_4   da    mda1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda1f   mda1_5   da    mda1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmda1g   mda1_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmda2a   da       da    mda2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda2b   mda2_1   da    mda2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda2c   mda2_2   da    mda2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda2d   mda2_3   da    mda2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda2e   mda2_4   da    mda2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda2f   mda2_5   da    mda2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmda2g   mda2_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmda3a   da       da    mda3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda3b   mda3_1   da    mda3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda3c   mda3_2   da    mda3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda3d   mda3_3   da    mda3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda3e   mda3_4   da    mda3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda3f   mda3_5   da    mda3_6   vss   sg13_lv_nmos w=0.25u l=10u
xmda3g   mda3_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna1a   out      da    mna1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna1b   mna1_1   da    mna1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna1c   mna1_2   da    mna1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna1d   mna1_3   da    mna1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna1e   mna1_4   da    mna1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna1f   mna1_5   da    mna1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmna1g   mna1_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna2a   out      da    mna2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna2b   mna2_1   da    mna2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna2c   mna2_2   da    mna2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna2d   mna2_3   da    mna2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna2e   mna2_4   da    mna2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna2f   mna2_5   da    mna2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmna2g   mna2_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna3a   out      da    mna3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna3b   mna3_1   da    mna3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna3c   mna3_2   da    mna3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna3d   mna3_3   da    mna3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna3e   mna3_4   da    mna3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna3f   mna3_5   da    mna3_6   vss   sg13_lv_nmos w=0.25u l=10u
xmna3g   mna3_6   da    vss      vss   sg13_lv_nmos w=0.25u l=10u

* push mirror, db to pm, same stacks as the pull mirror
xmdb1a   db       db    mdb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1b   mdb1_1   db    mdb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1c   mdb1_2   db    mdb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1d   mdb1_3   db    mdb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1e   mdb1_4   db    mdb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1f   mdb1_5   db    mdb1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1g   mdb1_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmdb2a   db       db    mdb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2b   mdb2_1   db    mdb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2c   mdb2_2   db    mdb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2d   mdb2_3   db    mdb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2e   mdb2_4   db    mdb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2f   mdb2_5   db    mdb2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2g   mdb2_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmdb3a   db       db    mdb3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3b   mdb3_1   db    mdb3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3c   mdb3_2   db    mdb3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3d   mdb3_3   db    mdb3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3e   mdb3_4   db    mdb3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3f   mdb3_5   db    mdb3_6   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3g   mdb3_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb1a   pm       db    mnb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1b   mnb1_1   db    mnb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1c   mnb1_2   db    mnb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1d   mnb1_3   db    mnb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1e   mnb1_4   db    mnb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1f   mnb1_5   db    mnb1_6   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1g   mnb1_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb2a   pm       db    mnb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2b   mnb2_1   db    mnb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2c   mnb2_2   db    mnb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2d   mnb2_3   db    mnb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2e   mnb2_4   db    mnb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2f   mnb2_5   db    mnb2_6   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2g   mnb2_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb3a   pm       db    mnb3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3b   mnb3_1   db    mnb3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3c   mnb3_2   db    mnb3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3d   mnb3_3   db    mnb3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3e   mnb3_4   db    mnb3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3f   mnb3_5   db    mnb3_6   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3g   mnb3_6   db    vss      vss   sg13_lv_nmos w=0.25u l=10u

* PMOS mirror, pm to out
* Each unit is two 1.4/7 um devices in series (W/L 1/10, 19.6 um^2). Area
* here buys more matching per degree of lag than in the NMOS mirrors,
* because this mirror stays in weak inversion on the high setting.
xmpd1a   pm       pm    mpd1_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpd1b   mpd1_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpd2a   pm       pm    mpd2_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpd2b   mpd2_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpd3a   pm       pm    mpd3_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpd3b   mpd3_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpo1a   out      pm    mpo1_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpo1b   mpo1_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpo2a   out      pm    mpo2_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpo2b   mpo2_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u
xmpo3a   out      pm    mpo3_1   vdd   sg13_lv_pmos w=1.4u l=7u
xmpo3b   mpo3_1   pm    vdd      vdd   sg13_lv_pmos w=1.4u l=7u

.ends wide_ota_q
