* ----------------------------------------------------------------------------
* parts.sp  Bench parts: supply, pin drives, photodiodes, loads
* ----------------------------------------------------------------------------
* Included by every chain bench through fixture.sp and by the model's decks,
* which set vdd and rng after it.

* Bench photodiode: the kit's junction diode, so that an overload clamps as
* a real photodiode does, made up to 10 pF, with dark current and shunt.
.subckt photodiode anode cathode
xjunction anode cathode dantenna l=20u w=20u
cfill     cathode anode 9.6p
idark     cathode anode 1n
rshunt    cathode anode 1g
.ends photodiode

rsupply  vsrc    vdd     1

* Range pin, driven as the chip's logic would: 1 kOhm, 1 ns edges. It holds
* {rng*vdd} in an operating point and, in a transient, rises to it at trng
* (after the supply ramp) and falls back to 0 at tfall.
.param rng=0 trng=10u tfall=1
vrng     rng_drive rng_wake dc {rng*vdd} pwl(0 0 {trng} 0 {trng+1n} {rng*vdd}
+        {tfall} {rng*vdd} {tfall+1n} 0)
rrng     rng_drive rng   1k

* Power-down pin, driven the same way. It holds {pd*vdd} in an operating
* point and, in a transient, steps to the other level at tpd and back
* tpd_width later, every tpd_period.
.param pd=0 tpd=1 tpd_width=1 tpd_period=2
vpd      pd_drive  0     dc {pd*vdd} pulse({pd*vdd} {(1-pd)*vdd} {tpd} 1n 1n
+        {tpd_width} {tpd_period})
rpd      pd_drive  pd    1k

* A pulse of vdd added to the range drive from twake for rng_hold, every
* tpd_period, so that rng can rise at each release of pd. Its first edge
* must lie beyond every other bench's record even at 0 V, because ngspice
* breaks the time step at a pulse's edges whatever its height. rwake gives
* the net between the two sources a diagonal entry, without which KLU
* refuses a nodeset on it, and the model bench sets one on every net.
.param twake=1 rng_hold=4u
vrngw    rng_wake  0     dc 0 pulse(0 {vdd} {twake} 1n 1n {rng_hold} {tpd_period})
rwake    rng_wake  0     1g

* Code pins of the ambient DAC, driven the same way from one code. Each pin
* holds its bit of {code}, steps to its bit of {code_next} at tcode and to
* its bit of {code_last} at tlast.
.param code=0 code_next={code} tcode=1 code_last={code_next} tlast=2
.func ambbit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vamb0    amb0_drive 0    dc {ambbit(code,0)*vdd} pwl(0 {ambbit(code,0)*vdd} {tcode} {ambbit(code,0)*vdd}
+        {tcode+1n} {ambbit(code_next,0)*vdd} {tlast} {ambbit(code_next,0)*vdd}
+        {tlast+1n} {ambbit(code_last,0)*vdd})
vamb1    amb1_drive 0    dc {ambbit(code,1)*vdd} pwl(0 {ambbit(code,1)*vdd} {tcode} {ambbit(code,1)*vdd}
+        {tcode+1n} {ambbit(code_next,1)*vdd} {tlast} {ambbit(code_next,1)*vdd}
+        {tlast+1n} {ambbit(code_last,1)*vdd})
vamb2    amb2_drive 0    dc {ambbit(code,2)*vdd} pwl(0 {ambbit(code,2)*vdd} {tcode} {ambbit(code,2)*vdd}
+        {tcode+1n} {ambbit(code_next,2)*vdd} {tlast} {ambbit(code_next,2)*vdd}
+        {tlast+1n} {ambbit(code_last,2)*vdd})
vamb3    amb3_drive 0    dc {ambbit(code,3)*vdd} pwl(0 {ambbit(code,3)*vdd} {tcode} {ambbit(code,3)*vdd}
+        {tcode+1n} {ambbit(code_next,3)*vdd} {tlast} {ambbit(code_next,3)*vdd}
+        {tlast+1n} {ambbit(code_last,3)*vdd})
vamb4    amb4_drive 0    dc {ambbit(code,4)*vdd} pwl(0 {ambbit(code,4)*vdd} {tcode} {ambbit(code,4)*vdd}
+        {tcode+1n} {ambbit(code_next,4)*vdd} {tlast} {ambbit(code_next,4)*vdd}
+        {tlast+1n} {ambbit(code_last,4)*vdd})
ramb0    amb0_drive amb0 1k
ramb1    amb1_drive amb1 1k
ramb2    amb2_drive amb2 1k
ramb3    amb3_drive amb3 1k
ramb4    amb4_drive amb4 1k
xpd_lit  0       in_lit  photodiode
xpd_dark 0       in_dark photodiode
cload_p  out_p   0       2p
cload_n  out_n   0       2p
