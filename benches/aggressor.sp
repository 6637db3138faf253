pipnirsfront aggressor bench
* ----------------------------------------------------------------------------
* aggressor.sp  Output spur of a 20 MHz supply aggressor
* ----------------------------------------------------------------------------
.include fixture.sp

* The chain starts from a supply ramp, because the operating point at slow
* converges only by the transient fallback. After 40 us the aggressor, a
* 100 mV square with 1 ns edges, rides on the rail through 10 Ohm.
vsup     vdc    0    dc 0 pwl(0 0 10u {vdd})
vagg     vsq    vdc  pulse(0 100m 40u 1n 1n 24n 50n)
ragg     vsq    vsrc 10
xdut     in_lit in_dark out_p out_n vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n)

.control
set num_threads=1
set numdgt=12
tran 1n 43u 0 1n
set wr_singlescale
set wr_vecnames
wrdata aggressor.txt v(out_p) v(out_n)
.endc
.end
