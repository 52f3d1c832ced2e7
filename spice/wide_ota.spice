* ============================================================================
* wide_ota.spice            wide-range OTA, integrator and Q sizes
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
* Each unit is six 0.25/10 um devices in series (W/L 1/120 a device) so that
* the diode sits near 2.3 UT at fast_hot on the low setting. A longer stack
* raises that but pushes the mirror pole below 9 f0 on the high setting.
xmda1a   da       da    mda1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda1b   mda1_1   da    mda1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda1c   mda1_2   da    mda1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda1d   mda1_3   da    mda1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda1e   mda1_4   da    mda1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda1f   mda1_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmda2a   da       da    mda2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda2b   mda2_1   da    mda2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda2c   mda2_2   da    mda2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda2d   mda2_3   da    mda2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda2e   mda2_4   da    mda2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda2f   mda2_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna1a   out      da    mna1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna1b   mna1_1   da    mna1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna1c   mna1_2   da    mna1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna1d   mna1_3   da    mna1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna1e   mna1_4   da    mna1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna1f   mna1_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna2a   out      da    mna2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna2b   mna2_1   da    mna2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna2c   mna2_2   da    mna2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna2d   mna2_3   da    mna2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna2e   mna2_4   da    mna2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna2f   mna2_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u

* push mirror, db to pm, same stacks as the pull mirror
xmdb1a   db       db    mdb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1b   mdb1_1   db    mdb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1c   mdb1_2   db    mdb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1d   mdb1_3   db    mdb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1e   mdb1_4   db    mdb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1f   mdb1_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmdb2a   db       db    mdb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2b   mdb2_1   db    mdb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2c   mdb2_2   db    mdb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2d   mdb2_3   db    mdb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2e   mdb2_4   db    mdb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2f   mdb2_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb1a   pm       db    mnb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1b   mnb1_1   db    mnb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1c   mnb1_2   db    mnb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1d   mnb1_3   db    mnb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1e   mnb1_4   db    mnb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1f   mnb1_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb2a   pm       db    mnb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2b   mnb2_1   db    mnb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2c   mnb2_2   db    mnb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2d   mnb2_3   db    mnb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2e   mnb2_4   db    mnb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2f   mnb2_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u

* PMOS mirror, pm to out
* 1/10 um units: the pole stays far above the NMOS mirror poles and the
* current mismatch near 2.4 % sigma
xmpd1    pm       pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpd2    pm       pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpo1    out      pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpo2    out      pm    vdd      vdd   sg13_lv_pmos w=1u l=10u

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
* Each unit is six 0.25/10 um devices in series (W/L 1/120 a device) so that
* the diode sits near 2.3 UT at fast_hot on the low setting. A longer stack
* raises that but pushes the mirror pole below 9 f0 on the high setting.
xmda1a   da       da    mda1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda1b   mda1_1   da    mda1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda1c   mda1_2   da    mda1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda1d   mda1_3   da    mda1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda1e   mda1_4   da    mda1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda1f   mda1_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmda2a   da       da    mda2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda2b   mda2_1   da    mda2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda2c   mda2_2   da    mda2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda2d   mda2_3   da    mda2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda2e   mda2_4   da    mda2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda2f   mda2_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmda3a   da       da    mda3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmda3b   mda3_1   da    mda3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmda3c   mda3_2   da    mda3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmda3d   mda3_3   da    mda3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmda3e   mda3_4   da    mda3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmda3f   mda3_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna1a   out      da    mna1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna1b   mna1_1   da    mna1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna1c   mna1_2   da    mna1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna1d   mna1_3   da    mna1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna1e   mna1_4   da    mna1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna1f   mna1_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna2a   out      da    mna2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna2b   mna2_1   da    mna2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna2c   mna2_2   da    mna2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna2d   mna2_3   da    mna2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna2e   mna2_4   da    mna2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna2f   mna2_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmna3a   out      da    mna3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmna3b   mna3_1   da    mna3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmna3c   mna3_2   da    mna3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmna3d   mna3_3   da    mna3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmna3e   mna3_4   da    mna3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmna3f   mna3_5   da    vss      vss   sg13_lv_nmos w=0.25u l=10u

* push mirror, db to pm, same stacks as the pull mirror
xmdb1a   db       db    mdb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1b   mdb1_1   db    mdb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1c   mdb1_2   db    mdb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1d   mdb1_3   db    mdb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1e   mdb1_4   db    mdb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb1f   mdb1_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmdb2a   db       db    mdb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2b   mdb2_1   db    mdb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2c   mdb2_2   db    mdb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2d   mdb2_3   db    mdb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2e   mdb2_4   db    mdb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb2f   mdb2_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmdb3a   db       db    mdb3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3b   mdb3_1   db    mdb3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3c   mdb3_2   db    mdb3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3d   mdb3_3   db    mdb3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3e   mdb3_4   db    mdb3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmdb3f   mdb3_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb1a   pm       db    mnb1_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1b   mnb1_1   db    mnb1_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1c   mnb1_2   db    mnb1_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1d   mnb1_3   db    mnb1_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1e   mnb1_4   db    mnb1_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb1f   mnb1_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb2a   pm       db    mnb2_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2b   mnb2_1   db    mnb2_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2c   mnb2_2   db    mnb2_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2d   mnb2_3   db    mnb2_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2e   mnb2_4   db    mnb2_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb2f   mnb2_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u
xmnb3a   pm       db    mnb3_1   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3b   mnb3_1   db    mnb3_2   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3c   mnb3_2   db    mnb3_3   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3d   mnb3_3   db    mnb3_4   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3e   mnb3_4   db    mnb3_5   vss   sg13_lv_nmos w=0.25u l=10u
xmnb3f   mnb3_5   db    vss      vss   sg13_lv_nmos w=0.25u l=10u

* PMOS mirror, pm to out
* 1/10 um units: the pole stays far above the NMOS mirror poles and the
* current mismatch near 2.4 % sigma
xmpd1    pm       pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpd2    pm       pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpd3    pm       pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpo1    out      pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpo2    out      pm    vdd      vdd   sg13_lv_pmos w=1u l=10u
xmpo3    out      pm    vdd      vdd   sg13_lv_pmos w=1u l=10u

.ends wide_ota_q
