* ----------------------------------------------------------------------------
* reference.sp  Current-mode bandgap core for the 0.45 V reference
* ----------------------------------------------------------------------------

.subckt reference vref pgate sense_a sense_b pbias pd_on pd_off vdd vss

* PMOS branches, 2.1 uA each in 10 um fingers
xmp_a sense_a pgate vdd vdd sg13_lv_pmos w=80u l=4u ng=8   $ gm/ID 23.5, |Vgs| 0.42 V at slow keeps pgate >= 0.60 V
xmp_b sense_b pgate vdd vdd sg13_lv_pmos w=80u l=4u ng=8   $ as xmp_a
xmp_o vref    pgate vdd vdd sg13_lv_pmos w=80u l=4u ng=8   $ as xmp_a; 320 um2 holds the branch match to 0.3 %

* diodes, 8 emitters against 192; selft=0 because self-heating stalls at microamperes
xq_a1    sense_a sense_a vss vss npn13G2 Nx=1 selft=0   $ eight units average the area mismatch, 0.14 uA each at tt
xq_a2    sense_a sense_a vss vss npn13G2 Nx=1 selft=0
xq_a3    sense_a sense_a vss vss npn13G2 Nx=1 selft=0
xq_a4    sense_a sense_a vss vss npn13G2 Nx=1 selft=0
xq_a5    sense_a sense_a vss vss npn13G2 Nx=1 selft=0
xq_a6    sense_a sense_a vss vss npn13G2 Nx=1 selft=0
xq_a7    sense_a sense_a vss vss npn13G2 Nx=1 selft=0
xq_a8    sense_a sense_a vss vss npn13G2 Nx=1 selft=0

* Each xq_b is drawn as 24 cells of the kit's fixed npn13G2, which has one
* emitter. The extraction regroups the drawn emitters of a net by an Nx that
* the schematic uses, so Nx=8 here would merge the eight unit cells into one
* device with a single mismatch draw.
xq_b1     emit    emit    vss vss npn13G2 Nx=24 selft=0   $ 24 times the emitter area of xq_a, ln 24 sets the PTAT step
xq_b2     emit    emit    vss vss npn13G2 Nx=24 selft=0
xq_b3     emit    emit    vss vss npn13G2 Nx=24 selft=0
xq_b4     emit    emit    vss vss npn13G2 Nx=24 selft=0
xq_b5     emit    emit    vss vss npn13G2 Nx=24 selft=0
xq_b6     emit    emit    vss vss npn13G2 Nx=24 selft=0
xq_b7     emit    emit    vss vss npn13G2 Nx=24 selft=0
xq_b8     emit    emit    vss vss npn13G2 Nx=24 selft=0

* resistors: 0.5 um strips of one 46 um unit, 24 kOhm each at tt, drawn
* interleaved in one row, so that the ratios that set vref and its TC are
* ratios of whole units (xr1 4, xr2a 25, xr2b 22, xr3 9)
xr1_1     sense_b  r1_1     vss rppd w=0.5u l=46u b=0
xr1_2     r1_1     r1_2     vss rppd w=0.5u l=46u b=0
xr1_3     r1_2     r1_3     vss rppd w=0.5u l=46u b=0
xr1_4     r1_3     emit     vss rppd w=0.5u l=46u b=0

xr2a_01   sense_a  r2a_1    vss rppd w=0.5u l=46u b=0
xr2a_02   r2a_1    r2a_2    vss rppd w=0.5u l=46u b=0
xr2a_03   r2a_2    r2a_3    vss rppd w=0.5u l=46u b=0
xr2a_04   r2a_3    r2a_4    vss rppd w=0.5u l=46u b=0
xr2a_05   r2a_4    r2a_5    vss rppd w=0.5u l=46u b=0
xr2a_06   r2a_5    r2a_6    vss rppd w=0.5u l=46u b=0
xr2a_07   r2a_6    r2a_7    vss rppd w=0.5u l=46u b=0
xr2a_08   r2a_7    r2a_8    vss rppd w=0.5u l=46u b=0
xr2a_09   r2a_8    r2a_9    vss rppd w=0.5u l=46u b=0
xr2a_10   r2a_9    r2a_10   vss rppd w=0.5u l=46u b=0
xr2a_11   r2a_10   r2a_11   vss rppd w=0.5u l=46u b=0
xr2a_12   r2a_11   r2a_12   vss rppd w=0.5u l=46u b=0
xr2a_13   r2a_12   r2a_13   vss rppd w=0.5u l=46u b=0
xr2a_14   r2a_13   r2a_14   vss rppd w=0.5u l=46u b=0
xr2a_15   r2a_14   r2a_15   vss rppd w=0.5u l=46u b=0
xr2a_16   r2a_15   r2a_16   vss rppd w=0.5u l=46u b=0
xr2a_17   r2a_16   r2a_17   vss rppd w=0.5u l=46u b=0
xr2a_18   r2a_17   r2a_18   vss rppd w=0.5u l=46u b=0
xr2a_19   r2a_18   r2a_19   vss rppd w=0.5u l=46u b=0
xr2a_20   r2a_19   r2a_20   vss rppd w=0.5u l=46u b=0
xr2a_21   r2a_20   r2a_21   vss rppd w=0.5u l=46u b=0
xr2a_22   r2a_21   r2a_22   vss rppd w=0.5u l=46u b=0
xr2a_23   r2a_22   r2a_23   vss rppd w=0.5u l=46u b=0
xr2a_24   r2a_23   r2a_24   vss rppd w=0.5u l=46u b=0
xr2a_25   r2a_24   vss      vss rppd w=0.5u l=46u b=0

xr2b_01   sense_b  r2b_1    vss rppd w=0.5u l=46u b=0
xr2b_02   r2b_1    r2b_2    vss rppd w=0.5u l=46u b=0
xr2b_03   r2b_2    r2b_3    vss rppd w=0.5u l=46u b=0
xr2b_04   r2b_3    r2b_4    vss rppd w=0.5u l=46u b=0
xr2b_05   r2b_4    r2b_5    vss rppd w=0.5u l=46u b=0
xr2b_06   r2b_5    r2b_6    vss rppd w=0.5u l=46u b=0
xr2b_07   r2b_6    r2b_7    vss rppd w=0.5u l=46u b=0
xr2b_08   r2b_7    r2b_8    vss rppd w=0.5u l=46u b=0
xr2b_09   r2b_8    r2b_9    vss rppd w=0.5u l=46u b=0
xr2b_10   r2b_9    r2b_10   vss rppd w=0.5u l=46u b=0
xr2b_11   r2b_10   r2b_11   vss rppd w=0.5u l=46u b=0
xr2b_12   r2b_11   r2b_12   vss rppd w=0.5u l=46u b=0
xr2b_13   r2b_12   r2b_13   vss rppd w=0.5u l=46u b=0
xr2b_14   r2b_13   r2b_14   vss rppd w=0.5u l=46u b=0
xr2b_15   r2b_14   r2b_15   vss rppd w=0.5u l=46u b=0
xr2b_16   r2b_15   r2b_16   vss rppd w=0.5u l=46u b=0
xr2b_17   r2b_16   r2b_17   vss rppd w=0.5u l=46u b=0
xr2b_18   r2b_17   r2b_18   vss rppd w=0.5u l=46u b=0
xr2b_19   r2b_18   r2b_19   vss rppd w=0.5u l=46u b=0
xr2b_20   r2b_19   r2b_20   vss rppd w=0.5u l=46u b=0
xr2b_21   r2b_20   r2b_21   vss rppd w=0.5u l=46u b=0
xr2b_22   r2b_21   vss      vss rppd w=0.5u l=46u b=0

xr3_1     vref     r3_1     vss rppd w=0.5u l=46u b=0
xr3_2     r3_1     r3_2     vss rppd w=0.5u l=46u b=0
xr3_3     r3_2     r3_3     vss rppd w=0.5u l=46u b=0
xr3_4     r3_3     r3_4     vss rppd w=0.5u l=46u b=0
xr3_5     r3_4     r3_5     vss rppd w=0.5u l=46u b=0
xr3_6     r3_5     r3_6     vss rppd w=0.5u l=46u b=0
xr3_7     r3_6     r3_7     vss rppd w=0.5u l=46u b=0
xr3_8     r3_7     r3_8     vss rppd w=0.5u l=46u b=0
xr3_9     r3_8     vss      vss rppd w=0.5u l=46u b=0

* xr2a is made 14 % longer than xr2b. Below diode turn-on the sense nodes then
* still differ by I*(R2a-R2b), so sense_a leads by 15 mV or more from a tenth
* of the final current up, and an OTA offset of either sign cannot hold the
* loop near zero once the start-up lets go. xr1 absorbs it in the TC trim.

* decoupling
xcv   vref  vss  cap_cmim w=36u l=36u   $ 1.9 pF, 0.4 us with xr3
xcg   pgate vdd  cap_cmim w=60u l=60u   $ 5.4 pF, dominant pole of the loop, 62.9 deg or more drawn

* start-up: pull pgate low until the branches carry about a third of their current
xms_copy copy  pgate vdd vdd sg13_lv_pmos w=20u l=4u ng=2   $ quarter of a branch, 0.53 uA
xms_diod copy  copy  vss vss sg13_lv_nmos w=2u  l=2u        $ gm/ID 21.6 at 0.53 uA
xms_sink kick  copy  vss vss sg13_lv_nmos w=6u  l=2u ng=3   $ sinks three copies, 1.6 uA
xms_ref  kick  pbias vdd vdd sg13_lv_pmos w=1u  l=2u        $ 0.6 uA from pbias sets the release point
xms_kick pgate kick  vss vss sg13_lv_nmos w=0.5u l=4u       $ long and narrow to keep leakage off pgate

* power-down: nbias stops the OTA and then nothing drives pgate, which would
* hold its level on xcg and leave the branches on, so pgate has its own switch
xpd_g    pgate pd_off vdd vdd sg13_lv_pmos w=2u   l=0.5u   $ L above minimum for less leakage into pgate
xpd_k    kick  pd_on  vss vss sg13_lv_nmos w=0.5u l=1u     $ holds the start-up kick off

.ends reference
