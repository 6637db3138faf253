pipnirsfront noise bench
* ----------------------------------------------------------------------------
* noise.sp  Input-referred noise current at 10 kHz
* ----------------------------------------------------------------------------
.include fixture.sp
.include opstart.sp

vsup     vsrc   0 dc {vdd}
iph      in_lit 0 dc 0 ac 1
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront

* ngspice has no noise analysis with KLU, which the configuration selects
.options sparse

.control
set num_threads=1

* one point at 10 kHz, with every device's part kept for the post
noise v(out_p,out_n) iph lin 1 10k 10k 1
setplot noise1
let in_10k = inoise_spectrum*1e12
print in_10k
set filetype=ascii
write noise_parts.raw
.endc
.end
