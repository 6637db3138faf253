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
xq_b01   emit    emit    vss vss npn13G2 Nx=8 selft=0   $ 24 times the emitter area of xq_a, ln 24 sets the PTAT step
xq_b02   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b03   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b04   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b05   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b06   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b07   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b08   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b09   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b10   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b11   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b12   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b13   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b14   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b15   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b16   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b17   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b18   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b19   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b20   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b21   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b22   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b23   emit    emit    vss vss npn13G2 Nx=8 selft=0
xq_b24   emit    emit    vss vss npn13G2 Nx=8 selft=0

* resistors
xr1   sense_b emit vss rppd w=0.5u l=184u   b=0   $ PTAT, 95 kOhm, sets the TC
xr2a  sense_a vss  vss rppd w=0.5u l=1175u  b=0   $ CTAT, 604 kOhm
xr2b  sense_b vss  vss rppd w=0.5u l=1022u  b=0   $ CTAT, 525 kOhm
xr3   vref    vss  vss rppd w=0.5u l=415.5u b=0   $ output, 213 kOhm for 0.45 V

* xr2a is made 15 % longer than xr2b. Below diode turn-on the sense nodes then
* still differ by I*(R2a-R2b), so sense_a leads by 17 mV or more from a tenth
* of the final current up, and an OTA offset of either sign cannot hold the
* loop near zero once the start-up lets go. xr1 absorbs it in the TC trim.

* decoupling
xcv   vref  vss  cap_cmim w=36u l=36u   $ 1.9 pF, 0.4 us with xr3
xcg   pgate vdd  cap_cmim w=60u l=60u   $ 5.4 pF, dominant pole of the loop, 64 deg or more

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

* wire loads
xw1 sense_a vss cparasitic c=3f
xw2 sense_b vss cparasitic c=3f
xw3 emit    vss cparasitic c=3f
xw4 pgate   vss cparasitic c=5f
xw5 vref    vss cparasitic c=3f
xw6 kick    vss cparasitic c=2f
.ends reference
