* ----------------------------------------------------------------------------
* reference.sp  Current-mode bandgap core for the 0.45 V reference
* ----------------------------------------------------------------------------

.subckt reference vref pgate sense_a sense_b pbias vdd vss

* PMOS branches, 2 uA each in 10 um fingers
xmp_a sense_a pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4   $ gm/ID 23.6, |Vgs| 0.43 V at slow keeps pgate >= 0.60 V
xmp_b sense_b pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4   $ as xmp_a
xmp_o vref    pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4   $ as xmp_a, output branch

* diodes, 1:24 in a 5 x 5 array; selft=0 because self-heating stalls at microamperes
xq_a     sense_a sense_a vss vss npn13G2 Nx=1 selft=0   $ 0.75 uA at tt, 0.67 V
xq_b01   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b02   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b03   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b04   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b05   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b06   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b07   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b08   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b09   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b10   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b11   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b12   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b13   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b14   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b15   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b16   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b17   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b18   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b19   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b20   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b21   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b22   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b23   emit    emit    vss vss npn13G2 Nx=1 selft=0
xq_b24   emit    emit    vss vss npn13G2 Nx=1 selft=0

* resistors
xr1   sense_b emit vss rppd w=0.5u l=198u  b=0   $ PTAT, 102 kOhm
xr2a  sense_a vss  vss rppd w=0.5u l=1175u b=0   $ CTAT, 604 kOhm
xr2b  sense_b vss  vss rppd w=0.5u l=1022u b=0   $ CTAT, 525 kOhm
xr3   vref    vss  vss rppd w=0.5u l=406u  b=0   $ output, 0.45 V at 2.2 uA

* xr2a is 15 % longer than xr2b on purpose. Below diode turn-on both sense
* nodes are then still unequal, by I*(R2a-R2b), so sense_a leads by 20 mV or
* more from 10 % of the final current up, and the OTA offset cannot hold the
* loop at zero once the start-up lets go. The TC trim in xr1 absorbs it.

* output and loop decoupling
xcv   vref  vss  cap_cmim w=36u l=36u   $ 1.9 pF, 0.4 us with xr3
xcg   pgate vdd  cap_cmim w=50u l=50u   $ 0.6 pF, dominant pole of the loop

* start-up: pull pgate low until the branches carry a third of their current
xms_copy copy  pgate vdd vdd sg13_lv_pmos w=10u  l=2u   $ quarter of a branch, 0.55 uA
xms_diod copy  copy  vss vss sg13_lv_nmos w=2u   l=2u   $ 0.55 uA
xms_sink kick  copy  vss vss sg13_lv_nmos w=6u   l=2u ng=3   $ three times the copy, 1.6 uA at tt
xms_ref  kick  pbias vdd vdd sg13_lv_pmos w=1u   l=2u   $ 0.5 uA from pbias sets the release point
xms_kick pgate kick  vss vss sg13_lv_nmos w=0.5u l=2u   $ pulls pgate while kick is high

* wire loads
xw1 sense_a vss cparasitic c=3f
xw2 sense_b vss cparasitic c=3f
xw3 emit    vss cparasitic c=3f
xw4 pgate   vss cparasitic c=5f
xw5 vref    vss cparasitic c=3f
xw6 kick    vss cparasitic c=2f
.ends reference
