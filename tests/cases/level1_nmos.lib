* level1_nmos.lib: square-law NMOS named like the kit device

* Known answer in saturation: ID/W = kp/2/L (Vgs - vto)^2, gm/ID = 2/(Vgs - vto).
* rleak keeps ID and gds above zero in cutoff and with lambda=0, so that the
* sweeper can form gm/ID and gm/gds everywhere. It adds 0.6 nA at 0.6 V.
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
m1    d g s b  level1_nmos  w={w} l={l}
rleak d s      1e9
.ends sg13_lv_nmos

.model level1_nmos nmos level=1 kp=200u vto=0.4 lambda=0 gamma=0
