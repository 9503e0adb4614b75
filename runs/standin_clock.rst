Stand-in clock against the whole clock generator
================================================

Made by ``make standin-check`` on commit ``706b375`` with changes not yet committed, 2026-12-21, with nominal devices; every figure is from the schematics with estimated wire loads, since signoff ran schematic netlists only (no layout is drawn).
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
trk0_fall_ps   352.5     352.2            +0.3
lclk0_rise_ps  36.8      32.8             +3.9
lclk0_fall_ps  27.0      23.1             +4.0
eq0_rise_ps    256.8     254.4            +2.4
az0_rise_ps    451.1     447.9            +3.2
az0_fall_ps    137.2     146.9            -9.7
lclk_az_ps     423.5     424.4            -0.9        428.8
eq_az_ps       694.3     693.7            +0.5        697.9
=============  ========  ===============  ==========  ======

ss_cold (vdd 1.14 V)

=============  ========  ===============  ==========  ======
edge           stand-in  whole generator  difference  clkgen
=============  ========  ===============  ==========  ======
trk0_fall_ps   463.6     463.1            +0.5
lclk0_rise_ps  219.9     220.4            -0.6
lclk0_fall_ps  207.1     204.5            +2.6
eq0_rise_ps    356.0     355.2            +0.8
az0_rise_ps    98.8      90.9             +7.9
az0_fall_ps    250.1     269.9            -19.8
lclk_az_ps     385.3     385.0            +0.3        390.4
eq_az_ps       742.6     735.7            +6.9        741.4
=============  ========  ===============  ==========  ======

ff_hot (vdd 1.26 V)

=============  ========  ===============  ==========  ======
edge           stand-in  whole generator  difference  clkgen
=============  ========  ===============  ==========  ======
trk0_fall_ps   279.1     279.3            -0.2
lclk0_rise_ps  414.7     411.6            +3.1
lclk0_fall_ps  406.5     402.0            +4.4
eq0_rise_ps    201.7     200.7            +1.0
az0_rise_ps    356.9     355.4            +1.5
az0_fall_ps    51.9      58.6             -6.7
lclk_az_ps     450.4     453.4            -3.0        456.5
eq_az_ps       655.2     654.8            +0.5        659.8
=============  ========  ===============  ==========  ======

Figures
-------

====================================  =======  ========  ===============  ==========
figure                                corner   stand-in  whole generator  difference
====================================  =======  ========  ===============  ==========
nominal offset after auto-zero (mV)   tt       -0.0806   -0.0716          -0.0090
nominal offset after auto-zero (mV)   ss_cold  0.0461    -0.0204          +0.0665
nominal offset after auto-zero (mV)   ff_hot   -0.0918   -0.0860          -0.0058
nominal offset before auto-zero (mV)  tt       -0.0818   -0.0727          -0.0091
nominal offset before auto-zero (mV)  ss_cold  0.0402    -0.0257          +0.0659
nominal offset before auto-zero (mV)  ff_hot   -0.0950   -0.0890          -0.0060
storage memory, memory_mv (mV)        tt       0.0187    0.0188           -0.0001
storage memory, memory_mv (mV)        ss_cold  0.0730    0.0675           +0.0055
storage memory, memory_mv (mV)        ff_hot   0.0101    0.0116           -0.0015
  of the last decision (mV)           tt       0.0010    0.0016           -0.0006
  of the last decision (mV)           ss_cold  0.0024    0.0027           -0.0003
  of the last decision (mV)           ff_hot   0.0017    0.0023           -0.0006
  of the start level (mV)             tt       0.0030    0.0009           +0.0021
  of the start level (mV)             ss_cold  0.0180    0.0147           +0.0033
  of the start level (mV)             ff_hot   0.0006    0.0008           -0.0002
held-sample HD3 at CM 0.20 V (dBc)    tt       -71.23    -62.45           -8.78
held-sample HD3 at CM 0.20 V (dBc)    ss_cold  -59.76    -52.69           -7.07
held-sample HD3 at CM 0.20 V (dBc)    ff_hot   -70.34    -72.59           +2.25
cmp_memory: ready rises at (ns)       tt       36.66     36.67            -0.00
cmp_memory: ready rises at (ns)       ss_cold  36.66     36.66            -0.00
cmp_memory: ready rises at (ns)       ff_hot   36.66     36.66            -0.00
====================================  =======  ========  ===============  ==========

