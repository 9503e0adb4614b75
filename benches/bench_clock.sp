* Bench clock source: a square wave whose edges follow tanh, free of solver breakpoints
*
* v = vdd/2 * (1 + tanh(k * sin(2 pi (t - delay - 15 ps) / period))), k = 2.197 period / (2 pi * 24 ps)
*
* It crosses vdd/2 rising at delay + 15 ps and falling half a period later, and takes 24 ps from 10
* to 90 %, as did the 30 ps linear ramps of the pulse sources that it replaces (tanh(x) = 0.8 at
* x = 1.0986). A pulse source gives the solver four breakpoints a period, and after each one
* ngspice restarts its step at a tenth: at 2 GS/s these were a fifth of the macro's time points,
* and they moved alternate channels' sampling instants by about 0.4 ps (skew 0.40 ps on 100 ns of
* the macro at tt with a 10 ps step, against 0.06 ps at reltol=1e-4; 0.04 ps with this source at
* the same step and 0.05 ps at reltol=1e-4; runs of 2026-12-21). Each bench drives its clock pin
* through its own 50 ohm resistor, as before.
.subckt bench_clock out period=500p delay=0
* the mid-point of the rising edge and the edge constant k, as parameters: written inline as
* {delay + 15e-12} in the expression below, ngspice 45 shifted the wave by 30 ps
.param tmid = {delay + 15e-12}
.param k = {2.1972 * period / (6.2832 * 24e-12)}
bclk out 0 v = {vdd} / 2 * (1 + tanh(k * sin(6.2832 * (time - tmid) / period)))
.ends bench_clock
