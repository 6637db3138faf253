pipnirsfront ambient DAC bench
* ----------------------------------------------------------------------------
* ambdac.sp  DAC current of every code and its supply sensitivity
* ----------------------------------------------------------------------------
.include ../circuit/core.sp
.include ../circuit/bias.sp
.include ../circuit/reference.sp
.include ../circuit/refamp.sp
.include ../circuit/ctrl.sp
.include ../circuit/ambdac.sp

* Supply ramp through the rail resistance, and a 10 mV, 100 kHz ripple of
* ten whole periods from 150 us, once the line filters (17 and 11 us) have
* settled. The second sine cancels the first from 250 us.
vsup     vsrc     0      dc 0 pwl(0 0 10u {vdd})
vrip1    vsrc1    vsrc   dc 0 sin(0 10m 100k 150u)
vrip2    vsrc2    vsrc1  dc 0 sin(0 -10m 100k 250u)
rsup     vsrc2    vdd    1

* pd held low from 1 kOhm through its buffer
vpd      pd_drive 0      dc 0
rpd      pd_drive pd     1k
xctrl    0        pd     rng_on pd_on pd_off vdd 0 ctrl

* the blocks that feed the DAC, as in the chain
xbias    pbias    nbias  pd_on  pd_off vdd 0 bias
xref     vref     pgate  sense_a sense_b pbias pd_on pd_off vdd 0 reference
xamp     sense_a  sense_b pgate nbias vdd 0 refamp
xdac     amb0 amb1 amb2 amb3 amb4 in_lit in_dark pgate nbias pd_off vdd 0
+        ambdac

* Both outputs run into one core inverter with its input on its output, so
* they sit at the TIA input's rest level of this corner.
vlit     in_lit   rest   dc 0
vdark    in_dark  rest   dc 0
xrest    rest     rest   pbias vdd 0 inverter

* Code pins from 1 kOhm with 1 ns edges. Code 31 until 260 us, then 0 to 31
* in steps of 4 us: bit k falls at 260 us and toggles every 2^k steps.
vb0      d0 0 pulse({vdd} 0 260u 1n 1n {4u-1n}  8u)
vb1      d1 0 pulse({vdd} 0 260u 1n 1n {8u-1n}  16u)
vb2      d2 0 pulse({vdd} 0 260u 1n 1n {16u-1n} 32u)
vb3      d3 0 pulse({vdd} 0 260u 1n 1n {32u-1n} 64u)
vb4      d4 0 pulse({vdd} 0 260u 1n 1n {64u-1n} 128u)
rb0      d0 amb0 1k
rb1      d1 amb1 1k
rb2      d2 amb2 1k
rb3      d3 amb3 1k
rb4      d4 amb4 1k

.options method=gear reltol=1e-4
.save v(vdd) v(amb0) v(amb1) v(amb2) v(amb3) v(amb4) i(vlit) i(vdark)

.control
set num_threads=1
set numdgt=12
tran 20n 388u 0 0.1u

set wr_singlescale
set wr_vecnames
let ilit = i(vlit)
let idark = i(vdark)
wrdata ambdac.txt v(vdd) v(amb0) v(amb1) v(amb2) v(amb3) v(amb4) ilit idark
.endc
.end
