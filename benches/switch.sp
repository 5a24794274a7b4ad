* switch.sp   sampling switch on-resistance, stress, edge and hold droop
* ------------------------------------------------------------------------------

* Twelve fast-mode conversions and one quiet-mode conversion, timed as the
* controller runs them, from 1 us of idle. The first ten measure the
* on-resistance at ten input levels, the next two sample the two full-scale
* inputs back to back, and the quiet conversion holds full scale while the pins
* move to the opposite full scale.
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

* inputs, 1 kOhm and 2 pF per pin
* Each level is set in the middle of a hold. INP rises from 0.45 V to 1.35 V
* in 0.1 V steps while INN falls, then comes -0.9 V and +0.9 V differential,
* and the pins cross to the opposite full scale 30 ns into the quiet hold.
vinp inp_src 0 pwl(0 0.45
+ 1.5u 0.45 1.501u 0.55 2.5u 0.55 2.501u 0.65 3.5u 0.65 3.501u 0.75
+ 4.5u 0.75 4.501u 0.85 5.5u 0.85 5.501u 0.95 6.5u 0.95 6.501u 1.05
+ 7.5u 1.05 7.501u 1.15 8.5u 1.15 8.501u 1.25 9.5u 1.25 9.501u 1.35
+ 10.5u 1.35 10.501u 0.45 11.5u 0.45 11.501u 1.35
+ 14.03u 1.35 14.031u 0.45)
vinn inn_src 0 pwl(0 1.35
+ 1.5u 1.35 1.501u 1.25 2.5u 1.25 2.501u 1.15 3.5u 1.15 3.501u 1.05
+ 4.5u 1.05 4.501u 0.95 5.5u 0.95 5.501u 0.85 6.5u 0.85 6.501u 0.75
+ 7.5u 0.75 7.501u 0.65 8.5u 0.65 8.501u 0.55 9.5u 0.55 9.501u 0.45
+ 10.5u 0.45 10.501u 1.35 11.5u 1.35 11.501u 0.45
+ 14.03u 0.45 14.031u 1.35)
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp     0   2p
cinn inn     0   2p

* SAMPLE high in cycles 0 to 3, ZERO high in cycles 14 and 15 and while idle
* Fast conversions start every 1 us from 1 us, the quiet one at 13 us.
vsample sample_src 0 pwl(0 0
+ 1u 0 1.001u {vdd} 1.25u {vdd} 1.251u 0 2u 0 2.001u {vdd} 2.25u {vdd} 2.251u 0
+ 3u 0 3.001u {vdd} 3.25u {vdd} 3.251u 0 4u 0 4.001u {vdd} 4.25u {vdd} 4.251u 0
+ 5u 0 5.001u {vdd} 5.25u {vdd} 5.251u 0 6u 0 6.001u {vdd} 6.25u {vdd} 6.251u 0
+ 7u 0 7.001u {vdd} 7.25u {vdd} 7.251u 0 8u 0 8.001u {vdd} 8.25u {vdd} 8.251u 0
+ 9u 0 9.001u {vdd} 9.25u {vdd} 9.251u 0 10u 0 10.001u {vdd} 10.25u {vdd} 10.251u 0
+ 11u 0 11.001u {vdd} 11.25u {vdd} 11.251u 0 12u 0 12.001u {vdd} 12.25u {vdd} 12.251u 0
+ 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0)
vzero zero_src 0 pwl(0 {vdd}
+ 1u {vdd} 1.001u 0 1.875u 0 1.876u {vdd} 2u {vdd} 2.001u 0 2.875u 0 2.876u {vdd}
+ 3u {vdd} 3.001u 0 3.875u 0 3.876u {vdd} 4u {vdd} 4.001u 0 4.875u 0 4.876u {vdd}
+ 5u {vdd} 5.001u 0 5.875u 0 5.876u {vdd} 6u {vdd} 6.001u 0 6.875u 0 6.876u {vdd}
+ 7u {vdd} 7.001u 0 7.875u 0 7.876u {vdd} 8u {vdd} 8.001u 0 8.875u 0 8.876u {vdd}
+ 9u {vdd} 9.001u 0 9.875u 0 9.876u {vdd} 10u {vdd} 10.001u 0 10.875u 0 10.876u {vdd}
+ 11u {vdd} 11.001u 0 11.875u 0 11.876u {vdd} 12u {vdd} 12.001u 0 12.875u 0 12.876u {vdd}
+ 13u {vdd} 13.001u 0)
rsample sample_src sample 50
rzero   zero_src   zero   50

* test current on each plate while sampling, 5 uA from 10 ns after SAMPLE
* rises to its fall
itestp topp 0 pulse(0 5u 1.01u 1n 1n 238n 1u 10)
itestn topn 0 pulse(0 5u 1.01u 1n 1n 238n 1u 10)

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
.tran 0.1n 16.6u 0 0.5n

.control
set num_threads=1
save v(inp) v(inn) v(topp) v(topn) v(sample) v(zero) v(vdd) v(vref) v(xzero.zero_b)
+ v(xswitchp.boot_gate) v(xswitchp.bottom_on) v(xswitchp.cap_bottom)
+ v(xswitchp.cap_top) v(xswitchp.connect) v(xswitchp.delayed)
+ v(xswitchp.delay_b) v(xswitchp.discharge) v(xswitchp.gate_feed)
+ v(xswitchp.nand_mid) v(xswitchp.stack)
+ v(xswitchn.boot_gate) v(xswitchn.bottom_on) v(xswitchn.cap_bottom)
+ v(xswitchn.cap_top) v(xswitchn.connect) v(xswitchn.delayed)
+ v(xswitchn.delay_b) v(xswitchn.discharge) v(xswitchn.gate_feed)
+ v(xswitchn.nand_mid) v(xswitchn.stack)
run

* ------------------------------------------------------------------------------
* On-resistance, 2 ns before SAMPLE falls in each of the first ten conversions
* ------------------------------------------------------------------------------

* A failed measure keeps its old value, so each is first set to a value that
* fails the row.
let ron_kohm = 0
let vgs_min = 10
let slot = 0
while slot < 10
  let when = 1.248u + slot * 1u
  let inp_at = 1e3
  let topp_at = -1e3
  let inn_at = 1e3
  let topn_at = -1e3
  let gatep_at = -1e3
  let gaten_at = -1e3
  meas tran inp_at find v(inp) at=$&when
  meas tran topp_at find v(topp) at=$&when
  meas tran inn_at find v(inn) at=$&when
  meas tran topn_at find v(topn) at=$&when
  meas tran gatep_at find v(xswitchp.boot_gate) at=$&when
  meas tran gaten_at find v(xswitchn.boot_gate) at=$&when
  let ron_p = (inp_at - topp_at) / 5u / 1000
  let ron_n = (inn_at - topn_at) / 5u / 1000
  echo "ron_at $&inp_at $&ron_p $&inn_at $&ron_n"
  let ron_kohm = max(ron_kohm, max(ron_p, ron_n))
  let vgs_min = min(vgs_min, min(gatep_at - inp_at, gaten_at - inn_at))
  let slot = slot + 1
end
let vdd_at = -1
meas tran vdd_at find v(vdd) at=1u
let vgs_ratio = vgs_min / vdd_at
echo "ron_kohm = $&ron_kohm"
echo "vgs_ratio = $&vgs_ratio"

* ------------------------------------------------------------------------------
* Gate rising edge, 10% to 90%, in the two full-scale conversions
* ------------------------------------------------------------------------------

let rise_ns = 100
foreach side p n
  foreach start 11u 12u
    set gate = xswitch{$side}.boot_gate
    let after = $start + 200n
    let edge = 0
    meas tran gate_low find v($gate) at=$start
    meas tran gate_high find v($gate) at=$&after
    let low10 = gate_low + 0.1 * (gate_high - gate_low)
    let high90 = gate_low + 0.9 * (gate_high - gate_low)
    meas tran edge trig v($gate) val=$&low10 rise=1 td=$start targ v($gate) val=$&high90 rise=1 td=$start
    let rise_ns = min(rise_ns, edge * 1e9)
  end
end
echo "rise_ns = $&rise_ns"

* ------------------------------------------------------------------------------
* Largest |Vgs|, |Vgd| and |Vds| of every device of both sampling switches
* and the zero switch
* ------------------------------------------------------------------------------

let stress_v = 0
let forward_v = -10
foreach side p n
  set in = v(in{$side})
  set out = v(top{$side})
  set boot_gate = v(xswitch{$side}.boot_gate)
  set bottom_on = v(xswitch{$side}.bottom_on)
  set cap_bottom = v(xswitch{$side}.cap_bottom)
  set cap_top = v(xswitch{$side}.cap_top)
  set connect = v(xswitch{$side}.connect)
  set delayed = v(xswitch{$side}.delayed)
  set delay_b = v(xswitch{$side}.delay_b)
  set discharge = v(xswitch{$side}.discharge)
  set gate_feed = v(xswitch{$side}.gate_feed)
  set nand_mid = v(xswitch{$side}.nand_mid)
  set stack = v(xswitch{$side}.stack)

  * sampling switch, device by device
  let stress_v = max(stress_v, vecmax(abs($boot_gate - $out)))
  let stress_v = max(stress_v, vecmax(abs($boot_gate - $in)))
  let stress_v = max(stress_v, vecmax(abs($in - $out)))
  let stress_v = max(stress_v, vecmax(abs($boot_gate - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($boot_gate - $cap_top)))
  let stress_v = max(stress_v, vecmax(abs($cap_top - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs(v(vdd) - $stack)))
  let stress_v = max(stress_v, vecmax(abs(v(vdd) - $boot_gate)))
  let stress_v = max(stress_v, vecmax(abs($boot_gate - $stack)))
  let stress_v = max(stress_v, vecmax(abs($discharge)))
  let stress_v = max(stress_v, vecmax(abs($discharge - $stack)))
  let stress_v = max(stress_v, vecmax(abs($stack)))
  let stress_v = max(stress_v, vecmax(abs($discharge - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($stack - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($bottom_on)))
  let stress_v = max(stress_v, vecmax(abs($bottom_on - $cap_bottom)))
  let stress_v = max(stress_v, vecmax(abs($cap_bottom)))
  let stress_v = max(stress_v, vecmax(abs($boot_gate - $cap_bottom)))
  let stress_v = max(stress_v, vecmax(abs($cap_bottom - $in)))
  let stress_v = max(stress_v, vecmax(abs($connect - $gate_feed)))
  let stress_v = max(stress_v, vecmax(abs($connect - $boot_gate)))
  let stress_v = max(stress_v, vecmax(abs($boot_gate - $gate_feed)))
  let stress_v = max(stress_v, vecmax(abs($delayed - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($delayed - $connect)))
  let stress_v = max(stress_v, vecmax(abs($connect - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($delayed - $cap_bottom)))
  let stress_v = max(stress_v, vecmax(abs($connect - $cap_bottom)))
  let stress_v = max(stress_v, vecmax(abs($boot_gate - $connect)))
  let stress_v = max(stress_v, vecmax(abs(v(sample))))
  let stress_v = max(stress_v, vecmax(abs(v(sample) - $delay_b)))
  let stress_v = max(stress_v, vecmax(abs($delay_b)))
  let stress_v = max(stress_v, vecmax(abs(v(sample) - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($delay_b - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($delay_b - $delayed)))
  let stress_v = max(stress_v, vecmax(abs($delayed)))
  let stress_v = max(stress_v, vecmax(abs($delayed - $bottom_on)))
  let stress_v = max(stress_v, vecmax(abs($bottom_on - v(vdd))))
  let stress_v = max(stress_v, vecmax(abs($delayed - $nand_mid)))
  let stress_v = max(stress_v, vecmax(abs($delayed - $discharge)))
  let stress_v = max(stress_v, vecmax(abs($discharge - $nand_mid)))
  let stress_v = max(stress_v, vecmax(abs(v(sample) - $nand_mid)))
  let stress_v = max(stress_v, vecmax(abs($nand_mid)))
  let stress_v = max(stress_v, vecmax(abs(v(sample) - $discharge)))

  * zero switch on this plate
  let stress_v = max(stress_v, vecmax(abs(v(zero) - $out)))
  let stress_v = max(stress_v, vecmax(abs(v(zero) - v(vref))))
  let stress_v = max(stress_v, vecmax(abs($out - v(vref))))
  let stress_v = max(stress_v, vecmax(abs(v(xzero.zero_b) - $out)))
  let stress_v = max(stress_v, vecmax(abs(v(xzero.zero_b) - v(vref))))

  * forward bias of the boosted n-well and of n+ junctions on the substrate
  let forward_v = max(forward_v, vecmax(v(vdd) - $cap_top))
  let forward_v = max(forward_v, vecmax($boot_gate - $cap_top))
  let forward_v = max(forward_v, vecmax($boot_gate - $gate_feed))
  let forward_v = max(forward_v, vecmax(-$cap_bottom))
  let forward_v = max(forward_v, vecmax(-$boot_gate))
  let forward_v = max(forward_v, vecmax(-$stack))
  let forward_v = max(forward_v, vecmax(-$connect))
  let forward_v = max(forward_v, vecmax(-$out))
end
let stress_v = max(stress_v, vecmax(abs(v(zero) - v(xzero.zero_b))))
let stress_v = max(stress_v, vecmax(abs(v(zero) - v(vdd))))
let stress_v = max(stress_v, vecmax(abs(v(xzero.zero_b))))
echo "stress_v = $&stress_v"
echo "junction_forward_v = $&forward_v"

* ------------------------------------------------------------------------------
* Hold droop over a quiet-mode conversion
* ------------------------------------------------------------------------------

* From 60 ns after SAMPLE falls, once the pins have crossed, to the end of
* cycle 13, with +0.9 V held and -0.9 V on the pins
let plates = v(topp) - v(topn)
let held_start = 1e3
let held_end = -1e3
meas tran held_start find plates at=14.06u
meas tran held_end find plates at=16.5u
let droop_lsb = abs(held_end - held_start) / (1.8 / 1024)
echo "held_start = $&held_start"
echo "droop_lsb = $&droop_lsb"
* ------------------------------------------------------------------------------
* Zeroing
* ------------------------------------------------------------------------------

* Largest distance of a plate from VREF 1 ns before each sample that follows
* cycles 14 and 15
let zero_mv = 0
let slot = 1
while slot < 13
  let when = 1u + slot * 1u - 1n
  let plate_p = 1e3
  let plate_n = 1e3
  let reference = -1e3
  meas tran plate_p find v(topp) at=$&when
  meas tran plate_n find v(topn) at=$&when
  meas tran reference find v(vref) at=$&when
  let zero_mv = max(zero_mv, max(abs(plate_p - reference), abs(plate_n - reference)) * 1000)
  let slot = slot + 1
end
echo "zero_mv = $&zero_mv"
.endc

.end
