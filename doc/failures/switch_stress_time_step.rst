Stress figure set by the time step
==================================

The switch bench first ran with a largest time step of 5 ns. A direct ngspice
run of the deck and the ``signoff sim`` run of the same deck at tt gave
2.008 V and 1.981 V for the same device, because the peaks last a fraction of
a nanosecond and fall between time points placed differently by the two runs'
settings.

The bench now limits the step to 0.5 ns. The figure at tt fell from 1.98 V to
1.95 V, and at ff_hot, where the real peak is, it moved by less than 1 mV. The
run costs about 40 CPU seconds a corner in place of 10.
