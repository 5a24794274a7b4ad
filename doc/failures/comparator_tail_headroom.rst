Tail headroom at ss_cold
========================

The first cut used a standard-threshold input pair (nfet_01v8, 6 um by
0.4 um) and a 30 uA second tail. ``signoff sim signoff/zansar.toml delay
--corner tt,ss_cold`` gave td_fast_ns = 5.14 at tt and 6.71 at ss_cold on the
schematic. At ss_cold with a 0.9 V common mode the pair needed most of the
input voltage as gate drive, the common source settled at 0.01 to 0.06 V, and
the mirror of the second tail sat in deep triode with about 20 mV across it.
Tripling the second tail to 90 uA only brought ss_cold to 4.84 ns.

The input pair and the latch NMOS are now low-threshold devices. The common
source then rises by about 0.15 V, the mirror works as a current source, and
the final design gives td_fast_ns = 3.63 at ss_cold (worst corner) with a
60 uA second tail.
