pipnirsfront range buffer delay bench
* ----------------------------------------------------------------------------
* rangedelay.sp  Range pin to switch gate line, both edges
* ----------------------------------------------------------------------------
.include ../circuit/ctrl.sp

* pins driven as the chip's logic would, through 1 kOhm with 1 ns edges
vsup     vdd       0       dc {vdd}
vrng     rng_drive 0       dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0)
rrng     rng_drive rng     1k
vpd      pd_drive  0       dc 0
rpd      pd_drive  pd      1k
xdut     rng pd rng_on pd_on pd_off vdd 0 ctrl

* both range switches of the core, channel at the input's rest level, and
* the line between the blocks as the top cell estimates it
vrest    rest      0       dc 0.28
xsw_lit  rest      rng_on  rest 0 sg13_lv_nmos w=4u l=0.5u
xsw_dark rest      rng_on  rest 0 sg13_lv_nmos w=4u l=0.5u
xline    rng_on    0       cparasitic c=10f
.options method=gear reltol=1e-4
.save v(rng) v(rng_on) v(vdd)

.control
set num_threads=1
tran 5p 70n

* 50 % of the rail at the pin and on the line. A measure that fails keeps
* its 1 s, longer than the run, so the figures are printed only when both
* edges were measured. A line of the wrong sense reads tens of ns.
let half = 0.5*v(vdd)[0]
let t_rise = 1
let t_fall = 1
meas tran t_rise trig v(rng) val=$&half rise=1 targ v(rng_on) val=$&half rise=1
meas tran t_fall trig v(rng) val=$&half fall=1 targ v(rng_on) val=$&half fall=1
if t_rise lt 1
  if t_fall lt 1
    let delay_rise = t_rise*1e12
    let delay_fall = t_fall*1e12
    print delay_rise delay_fall
    let delay = delay_rise
    if delay_fall gt delay_rise
      let delay = delay_fall
    end
    print delay
  end
end
.endc
.end
