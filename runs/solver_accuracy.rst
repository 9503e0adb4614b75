Solver settings and held-sample HD3
===================================

Runs of 2026-12-20 and 2026-12-21 on the cells before the storage that holds no input (schematic),
kept because they set the solver settings that the benches use now.

HD3 against the bench and the solver
------------------------------------

With 16 samples of a 1.72 GHz tone, a tenth of a picosecond of sampling instant is 0.2 mV, half the
size of the third harmonic of those cells, so HD3 moved with the bench and the solver more than the
other figures.

- ss_cold: -51.4 dBc in the CI run of ``665f8d5``, -49.1 dBc in that of ``55c28c1`` after the stand-in
  clock followed the release and load of the clock generator (stand-in runs with only the earlier
  release or only the earlier gck load gave -51.7 and -51.9 dBc, and skipping the first held sample
  -49.7 dBc, so neither change alone explained it), and -51.1 dBc in that of ``1a7377a`` with the
  tanh-edged bench clock.
- tt, the same bench: -52.15 dBc in the run of ``1a7377a``, -52.49 dBc with the edge constant of the
  bench clock rounded to 7.28, -52.38 dBc with pulse clocks, -52.25 dBc at reltol=1e-4 with either
  clock, -57.1 dBc with trtol 7 and -53.8 dBc with a 100 fC charge tolerance. th_hd3 therefore keeps
  ngspice's defaults (trtol 1, which its XSPICE ring imposes, and chgtol 10 fC).

Skew and the bench clock
------------------------

On 100 ns of the macro at tt with a 10 ps step, the pulse sources' breakpoints showed a skew of
0.40 ps alternating between channels, against 0.06 ps at reltol=1e-4. The tanh-edged clock of
``benches/bench_clock.sp`` gave 0.04 ps at the same step and 0.05 ps at reltol=1e-4, and the macro's
skew at tt fell from 0.39 to 0.04 ps in CI. At ss_cold it stayed 0.56 ps; whether that is the
circuit's was not traced.

Whole-macro solver settings
---------------------------

``benches/macro_solver.sp`` holds the settings of macro, macro_3g, wake, sleep and clkgen (chgtol
100 fC, trtol 7 set back after the sequencer's XSPICE bridge cut it, a 20 ps step). On the first
100 ns of the macro at tt they took half the solver iterations of the earlier setting (10 ps, trtol 1,
pulse clocks); against a run of the same clocks at reltol=1e-4, every sampling edge came 5.9 ps later
on all four channels alike, held samples moved by at most 0.93 mV, the same decisions were judged with
no miss, and the worst skew was 0.056 against 0.054 ps.
