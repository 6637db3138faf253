pipnirsfront aggressor bench
* ----------------------------------------------------------------------------
* aggressor.sp  Output spur of a 20 MHz supply aggressor
* ----------------------------------------------------------------------------
.include fixture.sp

* 100 mV peak to peak about the rail, 1 ns edges, through 10 Ohm
vsup     vdc    0    dc {vdd}
vagg     vsq    vdc  pulse(-50m 50m 0 1n 1n 24n 50n)
ragg     vsq    vsrc 10
xdut     in_lit in_dark out_p out_n vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n)

.control
set num_threads=1
set numdgt=12
tran 0.05n 3u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata aggressor.txt v(out_p) v(out_n)
.endc
.end
