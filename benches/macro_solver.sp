* Solver settings of the benches that run the whole clock generator (macro, macro_3g, wake, sleep,
* clkgen)
*
* These benches judge decisions on inputs of at least 4.5 mV, a worst skew against a 5 ps limit,
* currents and times of nanoseconds, so their step is set for picoseconds, not for the fractions of
* a millivolt that th_hd3, cmp_offset and cmp_memory judge. Those keep a 10 ps step and trtol 1;
* th_hd3 keeps every default, since its HD3 came out at -57.1 dBc with trtol 7 and -53.8 dBc with
* chgtol 100 fC, against -52.25 dBc at reltol=1e-4 (-52.49 dBc at the defaults).
* - chgtol is 100 fC, not 10 fC: below it lie most of the clock generator's gate charges, on which
*   the truncation test rejected a fifth of the time points.
* - trtol stays at ngspice's 7: the sequencer's XSPICE bridge makes ngspice cut it to 1 for the
*   whole circuit, which each deck with the sequencer undoes with 'set xtrtol=7' before its tran.
* - The step is held to 20 ps (the tran line), and the clocks come from bench_clock.sp, which puts
*   no breakpoints in the solver's way. sleep is the exception: its step grows to 1 ns through its
*   sleeps, so it keeps pulse sources, whose breakpoints put a time point on every clock edge.
* On the first 100 ns of the macro at tt (2026-12-21) this took half the solver iterations of the
* earlier setting (10 ps, trtol 1, pulse clocks). Against a run of the same clocks at reltol=1e-4,
* every sampling edge came 5.9 ps later on all four channels alike, held samples moved by at most
* 0.93 mV (the input's slope over that shift), the same decisions were judged with no miss, and the
* worst skew was 0.056 ps against 0.054 ps. The earlier setting had shown 0.40 ps there, against
* 0.06 ps at reltol=1e-4 with pulse clocks: the skew of its breakpoints, not of the circuit.
.option chgtol=1e-13
