* switch_sfdr.sp   held top-plate levels of a sine near Nyquist
* ------------------------------------------------------------------------------

* 64 fast-mode conversions of a -0.5 dBFS sine of 31 periods in 64 samples,
* from 1 us of idle. Each held difference is read at the first decision, half
* a cycle after SAMPLE falls, and printed as "held_level INDEX VOLTS" for
* zansar.switch_sfdr.
.param vdd = 1.8

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd      vdd      0 {vdd}
vref_src vref_src 0 0.9
rvref    vref_src vref 10
cvref    vref     0    100n

ibias vdd   ibias 2u
rbias vdd   ibias 10meg
cbias ibias 0     1p

* 0.4248 V a pin is -0.5 dBFS of the 0.9 V differential peak, at 31/64 MHz
vinp inp_src 0 sin(0.9  0.42476 484.375k)
vinn inn_src 0 sin(0.9 -0.42476 484.375k)
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp     0   2p
cinn inn     0   2p

* SAMPLE high in cycles 0 to 3, ZERO high in cycles 14 and 15 and while idle
vsample sample_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
vzero   zero_src   0 pulse({vdd} 0 1u 1n 1n 874n 1u)
rsample sample_src sample 50
rzero   zero_src   zero   50

* ------------------------------------------------------------------------------
* Front end as in the top level, DAC in its reset state
* ------------------------------------------------------------------------------

xswitchp inp topp sample vdd 0 sample_switch
xswitchn inn topn sample vdd 0 sample_switch
xzero    topp topn zero vref vdd 0 zero_switch

rlow  0   ctl_low  50
rhigh vdd ctl_high 50
xdac topp topn
+ ctl_low ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low
+ ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low
+ ctl_low ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low
+ ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low ctl_high ctl_low
+ vref 0 dac

* comparator between decisions, STROBE low and FAST high
rstrobe 0   strobe 50
rfast   vdd fast   50
xbias ibias vbn 0 bias
xcomparator topp topn strobe fast vbn vref dout doutb vdd 0 comparator
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* route estimates
ctopp   topp   0 20f
ctopn   topn   0 20f
csample sample 0 10f
czero   zero   0 10f
cdout   dout   0 10f
cdoutb  doutb  0 10f
cvbn    vbn    0 10f
cstrobe strobe 0 10f
cfast   fast   0 10f

.options klu
.tran 0.5n 64.3u 0 2n

.control
set num_threads=1
save v(topp) v(topn)
run

* held difference at the first decision of each conversion
let plates = v(topp) - v(topn)
let slot = 0
while slot < 64
  let when = 1.28125u + slot * 1u
  let held = 999
  meas tran held find plates at=$&when
  echo "held_level $&slot $&held"
  let slot = slot + 1
end
.endc

.end
