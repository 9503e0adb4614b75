Stand-in clock against the whole clock generator
================================================

Made by ``make standin-check`` on commit ``b9576ab``, 2026-12-21, with nominal devices; every figure is from the schematics with estimated wire loads, since signoff ran schematic netlists only (no layout is drawn).
The commands::

    signoff sim signoff/jewsa.toml clkgen cmp_offset cmp_memory th_hd3 --corner tt,ss_cold,ff_hot --samples 0 --out build/standin/standin
    signoff sim benches/blocks/blocks.toml cmp_offset_full cmp_memory_full th_hd3_full --corner tt,ss_cold,ff_hot --samples 0 --out build/standin/full

cmp_offset, cmp_memory and th_hd3 take their clocks from ``benches/standin_clock.sp``; their
copies in ``benches/blocks/`` (``cmp_offset_full``, and ``cmp_memory_full`` and ``th_hd3_full``
written from the benches by ``full_copy.py``) run the whole ``jw_clkgen`` on the same channel,
stimulus and solver settings. A difference is stand-in minus whole generator.

Channel 0's phases
------------------

From cmp_offset's raw file (one channel, ``ch0_clock``) and cmp_offset_full's, over the channel
cycles after 15 ns: each edge at vdd/2 as its mean delay after the clk2g rising edge
before it (ps, 0 to 500), and the storage window of the clkgen rows, least over the cycles.
clkgen is the whole generator with four channels.

tt (vdd 1.2 V)

=============  ========  ===============  ==========  ======
edge           stand-in  whole generator  difference  clkgen
=============  ========  ===============  ==========  ======
trk0_fall_ps   332.4     333.2            -0.8
lclk0_rise_ps  44.7      43.3             +1.4
lclk0_fall_ps  33.2      31.1             +2.1
eq0_rise_ps    258.6     260.8            -2.2
az0_rise_ps    363.8     364.2            -0.4
az0_fall_ps    44.1      43.8             +0.3
lclk_az_ps     328.1     332.4            -4.3        332.9
eq_az_ps       605.1     602.9            +2.2        603.3
=============  ========  ===============  ==========  ======

ss_cold (vdd 1.14 V)

=============  ========  ===============  ==========  ======
edge           stand-in  whole generator  difference  clkgen
=============  ========  ===============  ==========  ======
trk0_fall_ps   438.2     438.8            -0.6
lclk0_rise_ps  231.0     234.8            -3.8
lclk0_fall_ps  215.7     215.3            +0.4
eq0_rise_ps    446.1     168.8            -222.7
az0_rise_ps    463.4     460.2            +3.2
az0_fall_ps    116.2     112.2            +4.0
lclk_az_ps     245.6     243.4            +2.2        246.6
eq_az_ps       508.8     291.4            +217.5      289.5
=============  ========  ===============  ==========  ======

ff_hot (vdd 1.26 V)

=============  ========  ===============  ==========  ======
edge           stand-in  whole generator  difference  clkgen
=============  ========  ===============  ==========  ======
trk0_fall_ps   262.1     263.6            -1.5
lclk0_rise_ps  420.7     418.6            +2.1
lclk0_fall_ps  409.6     407.3            +2.3
eq0_rise_ps    202.6     205.6            -3.0
az0_rise_ps    296.6     298.9            -2.4
az0_fall_ps    480.6     482.7            -2.1
lclk_az_ps     385.0     391.5            -6.5        389.9
eq_az_ps       593.9     593.3            +0.6        593.4
=============  ========  ===============  ==========  ======

Differences of more than 20 ps, more than the solver's step and the bridges' timing explain:
eq0_rise_ps at ss_cold (-222.7 ps), eq_az_ps at ss_cold (+217.5 ps). Such an edge switches in a different way on the two, not later or
earlier: compare the waveforms in the run folders.

Figures
-------

====================================  =======  ========  ===============  ==========
figure                                corner   stand-in  whole generator  difference
====================================  =======  ========  ===============  ==========
nominal offset after auto-zero (mV)   tt       -0.0416   -0.0197          -0.0219
nominal offset after auto-zero (mV)   ss_cold  -0.0502   -0.0386          -0.0116
nominal offset after auto-zero (mV)   ff_hot   -0.0809   -0.0804          -0.0005
nominal offset before auto-zero (mV)  tt       -0.0527   -0.0309          -0.0218
nominal offset before auto-zero (mV)  ss_cold  -0.0471   -0.0383          -0.0088
nominal offset before auto-zero (mV)  ff_hot   -0.0843   -0.0836          -0.0007
storage memory, memory_mv (mV)        tt       0.0007    0.0022           -0.0015
storage memory, memory_mv (mV)        ss_cold  0.0008    0.0038           -0.0030
storage memory, memory_mv (mV)        ff_hot   0.0041    0.0033           +0.0008
  of the last decision (mV)           tt       0.0005    0.0005           +0.0000
  of the last decision (mV)           ss_cold  0.0002    0.0018           -0.0016
  of the last decision (mV)           ff_hot   0.0041    0.0033           +0.0008
  of the start level (mV)             tt       0.0007    0.0022           -0.0015
  of the start level (mV)             ss_cold  0.0008    0.0038           -0.0030
  of the start level (mV)             ff_hot   0.0002    0.0001           +0.0001
held-sample HD3 at CM 0.20 V (dBc)    tt       -68.27    -69.65           +1.38
held-sample HD3 at CM 0.20 V (dBc)    ss_cold  -59.10    -58.86           -0.24
held-sample HD3 at CM 0.20 V (dBc)    ff_hot   -65.35    -69.55           +4.20
cmp_memory: ready rises at (ns)       tt       36.66     36.66            +0.00
cmp_memory: ready rises at (ns)       ss_cold  36.66     36.66            -0.00
cmp_memory: ready rises at (ns)       ff_hot   36.66     36.66            +0.00
====================================  =======  ========  ===============  ==========

