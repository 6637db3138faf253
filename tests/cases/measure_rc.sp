measure_rc: supply ramp into an RC divider, written with wrdata

.subckt divider supply
r1 supply vref 10k
r2 vref 0 6k
c1 vref 0 100p
.ends

vdd vdd 0 pwl(0 0 1u 1.2)
xdut vdd divider

.control
set num_threads=1
tran 50n 6u
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata measure_rc.txt v(vdd) isupply v(xdut.vref)
.endc

.end
