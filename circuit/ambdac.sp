* ----------------------------------------------------------------------------
* ambdac.sp  Ambient-light cancellation current DAC
* ----------------------------------------------------------------------------

* The units run whenever the chip is up, and each group's current is steered
* at its drains to in_lit or to the dump, so the line never moves with the
* code. A twin array of the same devices serves in_dark and is always
* steered to the dump, so both inputs carry the same junctions and leakage.
.subckt ambdac amb0 amb1 amb2 amb3 amb4 in_lit in_dark pgate nbias pd_off vdd vss

* copy of half a reference branch
* Not cascoded: its drain sits at a fixed level below the branches' own, so
* the reference loop's correction of the branches' channel-length modulation
* holds the copy too (0.07 %/V of supply at 1 kHz, 2.1 %/V with a cascode).
xcopy  mir   pgate  vdd  vdd  sg13_lv_pmos w=40u  l=4u ng=4   $ 1.05 uA at tt, as the branches per um
xdio   mir   mir    vss  vss  sg13_lv_nmos w=2.4u l=4u        $ gm/ID 15, 0.3 V at tt
xsink1 cas   mir    vss  vss  sg13_lv_nmos w=2.4u l=4u        $ two units of xdio, 2.1 uA
xsink2 cas   mir    vss  vss  sg13_lv_nmos w=2.4u l=4u
xcas   line  vcas   cas  vss  sg13_lv_nmos w=8u   l=4u        $ gm ro about 40, holds the sink's drain while the line follows vdd

* cascode bias from a quarter of the copy, because pbias moves with the
* supply at 100 kHz and took the cascode gate 1.1 mV with 20 mV of ripple
xcb_p  vcas  pgate  vdd  vdd  sg13_lv_pmos w=10u  l=4u        $ 0.26 uA at tt
xcb_n  vcas  vcas   vss  vss  sg13_lv_nmos w=0.15u l=6u       $ leaves the sink about 0.2 V

* Line, 40 unit widths in unit fingers, so that the ratio holds over corners.
* It is not filtered: pgate moves the copy by 2.9 %/V of supply at 100 kHz,
* but a filter that removed it held the DAC off its current for tens of us
* after each release of pd, through the units' gate leakage in its resistor.
xline  line  line   vdd  vdd  sg13_lv_pmos w=12u  l=36u ng=40

* Steering gate low level, about 1.5 Vdsat of the units below vdd. The
* units' sources are on vdd, so their drains must follow vdd too: with the
* steering gates on vss the units' Vds took the whole supply ripple (2.5 %/V
* of DAC current at 100 kHz). The sink moves its diode by 7 to 9 % of the
* ripple, so the level is filtered to vdd. The strips lie in an n-well on
* vdd, because their body capacitance to the substrate pulls the filtered
* node toward vss.
xcl_n  vcd   mir    vss  vss  sg13_lv_nmos w=4.8u l=4u        $ 2.1 uA, so vcd slews and settles within the wake-up
xcl_p  vcd   vcd    vdd  vdd  sg13_lv_pmos w=4.8u l=36u ng=16 $ 16 units at 2.6 times their density
xrv1   vcd   rv1    vdd   rhigh w=0.5u l=90u                   $ eight strips of 292 kOhm at tt
xrv2   rv1   rv2    vdd   rhigh w=0.5u l=90u
xrv3   rv2   rv3    vdd   rhigh w=0.5u l=90u
xrv4   rv3   rv4    vdd   rhigh w=0.5u l=90u
xrv5   rv4   rv5    vdd   rhigh w=0.5u l=90u
xrv6   rv5   rv6    vdd   rhigh w=0.5u l=90u
xrv7   rv6   rv7    vdd   rhigh w=0.5u l=90u
xrv8   rv7   vcasp  vdd   rhigh w=0.5u l=90u
xcl_c  vcasp vdd    cap_cmim w=56u l=56u                      $ 4.6 pF, a pole near 15 kHz

* Fast settle. hold is carried up with vdd by its capacitor at a supply ramp
* and pulled up in power-down, and the nbias copy discharges it once the bias
* is up. Until hold passes the inverter's threshold, 7 us later at tt, win
* shorts the filter, so the steering level settles with the diode's own
* speed. win is a full logic level because a gate on the slow ramp of hold
* left the switch too weak at slow.
xhp    hold  pd_off vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u
xhn    hold  nbias  vss  vss  sg13_lv_nmos w=0.3u l=30u       $ about 50 nA
xhc    hold  vdd    cap_cmim w=26u l=26u                      $ 1 pF
xwi1p  hold_b hold  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
xwi1n  hold_b hold  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xwi2p  win   hold_b vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
xwi2n  win   hold_b vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xbyv   vcd   win    vcasp vss sg13_lv_nmos w=1u   l=0.13u

* power-down: units off at once, whatever the code
xpdl   line  pd_off vdd  vdd  sg13_lv_pmos w=1u   l=0.5u

* dump, near the input rest level with 1.6 to 3.2 uA
xdump  dump  dump   vss  vss  sg13_lv_nmos w=8u   l=2u

* ---------------------------------------------------------------- bit 0, 1 unit
xbp0a   selb0   amb0    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u   $ selb low steers to in_lit
xbp0b   selb0   pd_off  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xbn0a   selb0   amb0    bm0    vss  sg13_lv_nmos w=1u   l=0.13u
xbn0b   bm0     pd_off  vcasp  vss  sg13_lv_nmos w=1u   l=0.13u
xip0    sel0    selb0   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xin0    sel0    selb0   vcasp  vss  sg13_lv_nmos w=0.5u l=0.13u
xsl0    in_lit  selb0   g0     vdd  sg13_lv_pmos w=1u   l=0.5u    $ gate at vcasp when on, so it cascodes the units
xsd0    dump    sel0    g0     vdd  sg13_lv_pmos w=1u   l=0.5u
xtl0    in_dark vdd     t0     vdd  sg13_lv_pmos w=1u   l=0.5u    $ twin, never on
xtd0    dump    vcasp   t0     vdd  sg13_lv_pmos w=1u   l=0.5u
xu0_00  g0      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u   $ gm/ID 5, 1.2 % sigma, about 50 nA at tt
xt0_00  t0      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u

* ---------------------------------------------------------------- bit 1, 2 units
xbp1a   selb1   amb1    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u   $ selb low steers to in_lit
xbp1b   selb1   pd_off  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xbn1a   selb1   amb1    bm1    vss  sg13_lv_nmos w=1u   l=0.13u
xbn1b   bm1     pd_off  vcasp  vss  sg13_lv_nmos w=1u   l=0.13u
xip1    sel1    selb1   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xin1    sel1    selb1   vcasp  vss  sg13_lv_nmos w=0.5u l=0.13u
xsl1    in_lit  selb1   g1     vdd  sg13_lv_pmos w=1u   l=0.5u    $ gate at vcasp when on, so it cascodes the units
xsd1    dump    sel1    g1     vdd  sg13_lv_pmos w=1u   l=0.5u
xtl1    in_dark vdd     t1     vdd  sg13_lv_pmos w=1u   l=0.5u    $ twin, never on
xtd1    dump    vcasp   t1     vdd  sg13_lv_pmos w=1u   l=0.5u
xu1_00  g1      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu1_01  g1      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt1_00  t1      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt1_01  t1      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u

* ---------------------------------------------------------------- bit 2, 4 units
xbp2a   selb2   amb2    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u   $ selb low steers to in_lit
xbp2b   selb2   pd_off  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xbn2a   selb2   amb2    bm2    vss  sg13_lv_nmos w=1u   l=0.13u
xbn2b   bm2     pd_off  vcasp  vss  sg13_lv_nmos w=1u   l=0.13u
xip2    sel2    selb2   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xin2    sel2    selb2   vcasp  vss  sg13_lv_nmos w=0.5u l=0.13u
xsl2    in_lit  selb2   g2     vdd  sg13_lv_pmos w=1u   l=0.5u    $ gate at vcasp when on, so it cascodes the units
xsd2    dump    sel2    g2     vdd  sg13_lv_pmos w=1u   l=0.5u
xtl2    in_dark vdd     t2     vdd  sg13_lv_pmos w=1u   l=0.5u    $ twin, never on
xtd2    dump    vcasp   t2     vdd  sg13_lv_pmos w=1u   l=0.5u
xu2_00  g2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu2_01  g2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu2_02  g2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu2_03  g2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt2_00  t2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt2_01  t2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt2_02  t2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt2_03  t2      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u

* ---------------------------------------------------------------- bit 3, 8 units
xbp3a   selb3   amb3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u   $ selb low steers to in_lit
xbp3b   selb3   pd_off  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xbn3a   selb3   amb3    bm3    vss  sg13_lv_nmos w=1u   l=0.13u
xbn3b   bm3     pd_off  vcasp  vss  sg13_lv_nmos w=1u   l=0.13u
xip3    sel3    selb3   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xin3    sel3    selb3   vcasp  vss  sg13_lv_nmos w=0.5u l=0.13u
xsl3    in_lit  selb3   g3     vdd  sg13_lv_pmos w=1u   l=0.5u    $ gate at vcasp when on, so it cascodes the units
xsd3    dump    sel3    g3     vdd  sg13_lv_pmos w=1u   l=0.5u
xtl3    in_dark vdd     t3     vdd  sg13_lv_pmos w=1u   l=0.5u    $ twin, never on
xtd3    dump    vcasp   t3     vdd  sg13_lv_pmos w=1u   l=0.5u
xu3_00  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu3_01  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu3_02  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu3_03  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu3_04  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu3_05  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu3_06  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu3_07  g3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_00  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_01  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_02  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_03  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_04  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_05  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_06  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt3_07  t3      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u

* ---------------------------------------------------------------- bit 4, 16 units
xbp4a   selb4   amb4    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u   $ selb low steers to in_lit
xbp4b   selb4   pd_off  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xbn4a   selb4   amb4    bm4    vss  sg13_lv_nmos w=1u   l=0.13u
xbn4b   bm4     pd_off  vcasp  vss  sg13_lv_nmos w=1u   l=0.13u
xip4    sel4    selb4   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xin4    sel4    selb4   vcasp  vss  sg13_lv_nmos w=0.5u l=0.13u
xsl4    in_lit  selb4   g4     vdd  sg13_lv_pmos w=1u   l=0.5u    $ gate at vcasp when on, so it cascodes the units
xsd4    dump    sel4    g4     vdd  sg13_lv_pmos w=1u   l=0.5u
xtl4    in_dark vdd     t4     vdd  sg13_lv_pmos w=1u   l=0.5u    $ twin, never on
xtd4    dump    vcasp   t4     vdd  sg13_lv_pmos w=1u   l=0.5u
xu4_00  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_01  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_02  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_03  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_04  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_05  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_06  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_07  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_08  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_09  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_10  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_11  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_12  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_13  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_14  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xu4_15  g4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_00  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_01  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_02  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_03  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_04  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_05  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_06  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_07  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_08  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_09  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_10  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_11  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_12  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_13  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_14  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
xt4_15  t4      line   vdd    vdd  sg13_lv_pmos w=0.3u l=36u
.ends ambdac
