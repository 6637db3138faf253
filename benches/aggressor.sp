pipnirsfront aggressor bench
* ----------------------------------------------------------------------------
* aggressor.sp  Output spur of a 20 MHz supply aggressor
* ----------------------------------------------------------------------------
.include fixture.sp
.include opstart.sp

* 100 mV peak to peak about the rail, 1 ns edges, through 10 Ohm. The
* square wave starts halfway up its first edge, so the operating point is
* taken at the rail itself, where the nodesets of opstart.sp hold. A pulse
* source would start it 50 mV low, and Newton then failed at slow
* (aggressor bench, schematic).
vsup     vdc    0    dc {vdd}
vagg     vsq    vdc  pwl(0 0 0.5n 50m 24.5n 50m 25.5n -50m 49.5n -50m 50n 0) r=0
ragg     vsq    vsrc 10
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n)

.control
set num_threads=1
set numdgt=12
tran 0.05n 3u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata aggressor.txt v(out_p) v(out_n)
.endc
.end
