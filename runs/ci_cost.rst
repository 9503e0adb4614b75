CI cost
=======

``.ci/run`` prints, after the sign-off, each configuration's runs and minutes
(``benches/cpu_table.py``, from the run folders that signoff leaves; one thread a run, so a run's time
is its CPU time while it has a core), and at its end the CPU time of everything it ran as ``times``
prints it. The budget is 100 CPU-minutes on the developers' machine, 120 at most, because CI may run
on two cores of a machine twice as slow and must end within 120 minutes (design review, R18). It is
not met yet and stands in ``signoff/pending`` as ``ci_budget``.

Recorded runs
-------------

Clean clones on 8 cores, alone on the machine, with an empty HOME (2026-12-20 and 2026-12-21).
``706b375`` and ``6bef273`` hold the storage that holds no input, and their decks differ only in
th_hd3's pin loads. The three others hold the cells before it. Minutes per bench, from ``benches/cpu_table.py``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ``706b375``
     - ``6bef273``
     - ``1a7377a``
     - ``3cefb48``
     - ``55c28c1``
   * - macro
     - 3
     - 26.7
     - 34.0
     - 43.4
     - 35.0
     - 64.0
   * - cmp_offset
     - 60
     - 29.2
     - 39.8
     - 42.7
     - 32.2
     - 41.7
   * - th_hd3
     - 9
     - 24.5
     - 32.4
     - 33.4
     - 29.5
     - 27.8
   * - sleep
     - 3
     - 11.9
     - 14.0
     - 18.5
     - (7.2, failed)
     - 15.9
   * - wake
     - 3
     - 10.1
     - 12.8
     - 16.8
     - 13.2
     - 18.4
   * - macro_3g
     - 1
     - 6.2
     - 8.1
     - 10.0
     - 8.5
     - 17.3
   * - clkgen
     - 3
     - 5.6
     - 6.4
     - 8.1
     - 6.6
     - 12.4
   * - th_hd3 (jewsa_cross)
     - 2
     - 5.8
     - 7.6
     - 6.2
     - 5.0
     - 7.1
   * - cmp_memory
     - 3
     - 4.7
     - 7.2
     - 4.7
     - 3.8
     - 5.7
   * - th_ac
     - 3
     - 2.5
     - 3.1
     - 3.9
     - 3.6
     - 3.0
   * - all
     - 90
     - 127.3
     - 165.4
     - 187.6
     - 144.5
     - 213.2
   * - ``times`` of all ``.ci/run`` ran
     -
     - 172
     - 149
     - 220

The run of ``706b375`` came an hour after that of ``6bef273`` and took 22 % less, with every bench
between 13 and 35 % shorter. ``3cefb48`` and ``1a7377a`` hold the same decks but sleep's, yet every
bench took 20 to 33 % longer in the later run: the machine's speed moved by that much within the hour,
so one run's minutes carry that spread. The run of ``991d99d``, with the same decks as ``1a7377a``,
took 182 CPU-minutes and 1943 s, and that of ``ac72274`` 152 CPU-minutes and 1472 s. In the run of
``3cefb48`` the sleep bench's clocks went unresolved (design failures); its time is not a valid one.
Earlier totals: 138 CPU-minutes for the first cut on the machine that landed it, 310 for the same
decks on another, 303 on ``665f8d5``.

Cuts
----

Each cut was measured in solver iterations on one run at tt (ngspice's rusage), which the machine's
speed does not move.

- First, th_hd3, cmp_offset and cmp_memory on the stand-in clock, which paid for the longer cmp_offset
  and wake that the storage's fixes asked for (310 to 303 CPU-minutes).
- Second, a 100 fC charge tolerance in the whole-macro benches and the release counter's seven
  flip-flops moved out of the clock generator into the sequencer (R19): 303 to 220 (the run of
  ``665f8d5`` before it had taken 303 CPU-minutes, macro 112 and wake 38 of them).
- Third, the settings of ``benches/macro_solver.sp`` and ``benches/bench_clock.sp``: half the
  iterations on the first 100 ns of the macro (47.8 to 23.8 thousand), 41 % fewer on a cmp_offset
  sample (31 % with the 100 fC charge tolerance alone, the rest from the tanh clock) and 37 % fewer on
  cmp_memory with that tolerance, 16 % fewer on sleep (trtol 7), 8 % fewer on th_hd3 (the tanh clock
  alone, since its HD3 needs trtol 1 and the default charge tolerance). 220 to 149 and 172
  CPU-minutes in the two runs above.

The storage that holds no input
-------------------------------

One CI run cannot show whether this cut costs more than the last, so to compare the two cuts without
the machine's drift, each bench of ``ac72274`` and of ``6bef273`` ran once at tt, both at the same
time on the same machine (``signoff sim`` with ``--corner tt``, cmp_offset on its first four
mismatch samples, 2026-12-21). Minutes per bench from ``benches/cpu_table.py``:

.. list-table::
   :header-rows: 1

   * - Bench
     - ``ac72274``
     - ``6bef273``
     - Change
   * - th_hd3 (tt and its two CM points)
     - 9.47
     - 11.62
     - +23 %
   * - cmp_memory
     - 1.27
     - 2.28
     - +80 %
   * - cmp_offset (4 samples)
     - 2.0
     - 2.2
     - +10 %
   * - sleep
     - 4.71
     - 5.18
     - +10 %
   * - wake
     - 4.17
     - 4.47
     - +7 %
   * - macro
     - 12.00
     - 12.34
     - +3 %
   * - macro_3g
     - 8.57
     - 8.84
     - +3 %
   * - clkgen
     - 2.44
     - 2.41
     - -1 %
   * - th_ac
     - 1.24
     - 0.92
     - -26 %

Scaled to CI's runs, the second cut's benches would have taken about 149 CPU-minutes where this cut's
took 165 in the run of ``6bef273``, 11 % more. th_hd3 gives almost half of it. Its deck holds 488
PSP devices against 446 (the stand-in's delay chain and drivers of R21 and the phase latches), and
the cause of the rest was not traced. cmp_offset, and cmp_memory with its held phase, give most of
the remainder. The larger share per pulse did not pay it back, because cmp_memory must still run
each phase for 3/alpha cycles at ss_cold's share of 0.18.

Two solver settings for cmp_offset and cmp_memory were tried against a run at reltol=1e-4 on the
same eight cmp_offset samples (four at tt, four at ss_cold) and on cmp_memory at tt and ss_cold.
Neither was taken.

.. list-table::
   :header-rows: 1

   * - Setting
     - Offset against reltol=1e-4, worst of 8 samples
     - memory_mv and alpha at ss_cold
     - Time
   * - present (10 ps step, trtol 1, chgtol 100 fC)
     - 0.034 mV
     - 0.0730 mV, 0.175
     -
   * - reltol=1e-4 (reference)
     -
     - 0.0681 mV, 0.183
     -
   * - trtol 7 ('set xtrtol=7')
     - 0.111 mV
     - 0.0706 mV, 0.182
     - not measured alone
   * - 20 ps step
     - 0.101 mV
     - 0.0658 mV, 0.158
     - cmp_offset 21 % and cmp_memory 7 to 26 % less

Both moved the offset by three times the present error, against an offset law with 0.2 mV of
margin, and the 20 ps step took cmp_memory's alpha at ss_cold to 0.158, close to the 0.143 that its
held phase is long enough for. The trtol 7 runs shared the machine with other runs, so their time
was not compared.

After the CI run of ``706b375``, th_hd3's new pin loads for channels 1 to 3 were found to raise its
iterations by 0.9 % at tt and 1.8 % at ss_cold (ngspice's rusage, the same deck with the old and the
new loads). th_hd3 now ends at 45.2 ns in place of 46 ns, 0.2 ns after the sampling edge that follows
its record. Every figure of th_hd3 at its nine points and of the two crossing rows came out the same
to the last digit, and the iterations are now 1.1 % (tt) and 0.2 % (ss_cold) below those of the deck
with the old loads (2026-12-21).

What limits it
--------------

91 % of a run is the evaluation of the PSP devices, at 7 to 10 us a device and Newton iteration on
this machine, and each row's record is as short as the row allows (512 decisions after a wake for the
macro, 30 samples at two corners for the offset, 16 held samples at nine corner and common-mode points
for HD3). The macro holds 801 PSP devices by a count of its cells' instances (799 before the storage that
holds no input), 512 of them in the clock generator. At a 25 ps step the skew
moved to 0.42 ps and the sampling edges by 8.6 ps against a 10 ps step, and a reltol of 3e-3 saved
1 % of the iterations. What is left is the circuit: a leaner clock generator (its seven 24-device
flip-flops, four 36-device auto-zero cells and four phase latches) would cut the whole-macro benches and, through the stand-in
clock's drivers, th_hd3 and cmp_offset.
