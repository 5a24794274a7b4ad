* ------------------------------------------------------------------------------
* converter.inc   bench sources and loads around the whole converter
* ------------------------------------------------------------------------------

* Set by the including deck: period (clock period) and mode (MODE pin level).
* START is held, so conversions run back to back from the first accepted edge
* at tstart. Until then the converter idles in hold with its top plates on
* VREF. The input steps in cycle 14 of each conversion, while the DAC returns
* to reset and the plates are held on VREF, so every sample settles on the
* plates from VREF and on the pins from the previous input.
.param tstart = '4.5*period'
.param conversion = '16*period'
.param tstep = 'tstart+14.5*period'

* eight inputs across 90% of full scale, in an order with large steps
.param vd1 = -0.116 vd2 =  0.810 vd3 = -0.579 vd4 =  0.347
.param vd5 = -0.810 vd6 =  0.116 vd7 =  0.579 vd8 = -0.347

* supplies
vdd   vdd   0 {vdd}
vref_src vref_src 0 0.9
rvref vref_src vref 10
cvref vref  0 100n

* bias current, 2 uA from VDD with its source impedance
ibias vdd ibias 2u
rbias vdd ibias 10meg
cbias ibias 0 1p

* differential input, 1 kOhm and 2 pF per pin
vinp inp 0 pwl(0 {0.9+vd1/2}
+ {tstep}               {0.9+vd1/2} {tstep+1n}               {0.9+vd2/2}
+ {tstep+conversion}    {0.9+vd2/2} {tstep+conversion+1n}    {0.9+vd3/2}
+ {tstep+2*conversion}  {0.9+vd3/2} {tstep+2*conversion+1n}  {0.9+vd4/2}
+ {tstep+3*conversion}  {0.9+vd4/2} {tstep+3*conversion+1n}  {0.9+vd5/2}
+ {tstep+4*conversion}  {0.9+vd5/2} {tstep+4*conversion+1n}  {0.9+vd6/2}
+ {tstep+5*conversion}  {0.9+vd6/2} {tstep+5*conversion+1n}  {0.9+vd7/2}
+ {tstep+6*conversion}  {0.9+vd7/2} {tstep+6*conversion+1n}  {0.9+vd8/2})
vinn inn 0 pwl(0 {0.9-vd1/2}
+ {tstep}               {0.9-vd1/2} {tstep+1n}               {0.9-vd2/2}
+ {tstep+conversion}    {0.9-vd2/2} {tstep+conversion+1n}    {0.9-vd3/2}
+ {tstep+2*conversion}  {0.9-vd3/2} {tstep+2*conversion+1n}  {0.9-vd4/2}
+ {tstep+3*conversion}  {0.9-vd4/2} {tstep+3*conversion+1n}  {0.9-vd5/2}
+ {tstep+4*conversion}  {0.9-vd5/2} {tstep+4*conversion+1n}  {0.9-vd6/2}
+ {tstep+5*conversion}  {0.9-vd6/2} {tstep+5*conversion+1n}  {0.9-vd7/2}
+ {tstep+6*conversion}  {0.9-vd7/2} {tstep+6*conversion+1n}  {0.9-vd8/2})
rinp inp vinp 1k
rinn inn vinn 1k
cinp vinp 0 2p
cinn vinn 0 2p

* digital inputs, 50 Ohm and 1 ns edges; CLK rises at odd half periods
vclk   clk_src   0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst   rst_src   0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})
vstart start_src 0 pwl(0 0 {4*period} 0 {4*period+1n} {vdd})
vmode  mode_src  0 {mode*vdd}
rclk   clk_src   clk   50
rrst   rst_src   rst_n 50
rstart start_src start 50
rmode  mode_src  mode  50

xdut vinp vinn vref ibias clk start mode rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 zansar

* output loads
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cready ready 0 10f

.include ../cells/zansar.spice
.include ../build/sar_logic.spice

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready)
.save v(xdut.sample) v(inp) v(inn) i(vdd) i(vref_src)
