* ------------------------------------------------------------------------------
* spectrum.inc   back-to-back conversions of the whole converter from reset
* ------------------------------------------------------------------------------

* Set by the deck that includes it: period (clock period), mode (MODE pin
* level) and tstart (the edge that accepts the first START), and the input
* sources vinp and vinn on nodes inp and inn. START is held from tstart, so
* conversion j samples at tstart + (16 j + 4) periods.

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
rinp inp vinp 1k
rinn inn vinn 1k
cinp vinp 0 2p
cinn vinn 0 2p

* digital inputs, 50 Ohm and 1 ns edges; CLK rises at odd half periods
vclk   clk_src   0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst   rst_src   0 pwl(0 0 {period/4} 0 {period/4+1n} {vdd})
vstart start_src 0 pwl(0 0 {tstart-period/2} 0 {tstart-period/2+1n} {vdd})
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

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready)
.save v(xdut.sample) v(inp) v(inn)
