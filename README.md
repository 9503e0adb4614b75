# Jewsa

Jewsa is a 2 GS/s, four-way time-interleaved one-bit sampler macro for the front end of a duty-cycled,
sub-sampling IR-UWB receiver on IHP SG13G2. It decides the sign of an 18 mV peak differential tone near
1.7 GHz, sleeps between bursts with its clocks stopped, and gives valid decisions within 50 ns of `en`.
Every analog block is a hand-written ngspice netlist in sg13_lv MOS, cap_cmim and rppd, for 1.14 to
1.26 V and -40 to 85 C. Four open-loop track-and-holds with bootstrapped NMOS switches share the input.
Each drives a pair of PMOS source followers and a comparator with output offset storage. A TSPC ring
counter turns the 2 GHz clock into the channels' phases, and a SystemVerilog sequencer brings the macro
up and times the ring's release on clk500.

```
             inp, inn  (CM 0.20 V, 50 ohm differential source)
                |
     +----------+----------+----------+
   ch0        ch1        ch2        ch3         jw_channel x4
   jw_th      jw_th      jw_th      jw_th       bootstrapped NMOS switches, half dummies, 80 fF, equaliser
   jw_sf      jw_sf      jw_sf      jw_sf       PMOS source followers
   jw_cmp     jw_cmp     jw_cmp     jw_cmp      R-loaded preamp, C_C storage, StrongARM, SR latch
     |          |          |          |
   dout0      dout1      dout2      dout3       dclk (500 MHz word clock)

   clk2g  --> jw_clkgen --> trk, trkb, eq, az, lclk per channel, dclk
              (jw_clkgate, jw_tspc ring and synchroniser, jw_ringctl, jw_pulse, jw_and, jw_phase,
               jw_azeq, jw_dclk)
   ibias  --> jw_bias   --> vbn, vbp, vrl
   clk500, rst_n, en --> jw_seq --> bias_en, rc_run, cm_trk, ring_go (to jw_clkgen), ready
```

## Results

All figures below are from the schematics with estimated wire loads (no layout is drawn yet), made by
`.ci/run` on a clean clone of commit `1a7377a` (its `signoff run` of `signoff/jewsa.toml` and
`signoff/jewsa_cross.toml`, 2026-12-21). The sequencer runs as d_cosim in Icarus in every macro bench,
so it draws no supply current. cmp_offset, cmp_memory and th_hd3 take their channels' clocks from the
product's clock gate and per-channel drivers, with the ring in XSPICE (`benches/standin_clock.sp`);
against the whole clock generator this gave -0.055 against -0.037 mV of nominal offset at tt with
these cells (`benches/blocks/cmp_offset_full.sp`, 2026-12-21), and -47.6 against -47.2 dBc of HD3 at
ss_cold on the earlier cells with 150 uA followers. The benches' clocks have tanh edges and no solver
breakpoints (`benches/bench_clock.sp`; sleep keeps pulse sources), and the whole-macro benches and
clkgen take the solver settings of `benches/macro_solver.sp`, which gives their accuracy (CI cost,
below).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Track-and-hold bandwidth (th_ac) | >= 3 GHz | 5.84 | 5.03 | 6.22 | met |
| Held-sample HD3, 200 mV at 1.72 GHz (th_hd3) | <= -45 dBc | -52.2 | -51.1 | -54.1 | met |
| Same at CM 0.18 / 0.22 V (th_hd3, project row) | <= -45 dBc | | -50.3 / -52.2 | -54.0 / -54.0 | met |
| Worst device voltage in jw_th, CM 0.20 V (th_hd3, project row) | <= 1.32 V | 1.258 | 1.223 | 1.316 | met |
| Same at CM 0.18 / 0.22 V (th_hd3, project row) | <= 1.32 V | 1.256 / 1.260 | 1.223 / 1.223 | 1.315 / 1.318 | met |
| Offset after auto-zero, 30 samples from power-down (cmp_offset) | <= 2 mV sigma | 1.36 | 0.92 | | met |
| Mean offset, same samples (cmp_offset, project row) | +-0.5 mV | -0.006 | -0.017 | | met |
| Offset before auto-zero, reported (cmp_offset) | | 4.77 | 3.10 | | reported |
| Offset law error, 30 samples (oos_law, project row) | <= 1 mV at 3 sigma | 0.50 | | | met |
| Storage memory of the last decision and the wake level (cmp_memory, project row) | <= 0.1 mV | 0.035 | 0.027 | 0.041 | met |
| Decisions missed, 2 GS/s, 18 mV (macro) | 0 | 0 | 0 | 0 | met |
| Decisions judged (macro) | >= 400 | 441 | 441 | 441 | met |
| Worst channel skew on the nominal grid (macro, project row) | <= 5 ps | 0.04 | 0.56 | 0.08 | met |
| Enable to first valid decision, worst of two wakes (wake) | <= 50 ns | 38.0 | 38.2 | 37.9 | met, open until the sequencer runs on transistors |
| Power-down current, clocks stopped (sleep) | <= 10 uA | 0.13 | 0.03 | 4.57 | met, open until the sequencer runs on transistors |
| ready low through a sleep whose clocks stop 1.1 ns after en (sleep, project row) | <= 0.1 V | 0 | 0 | 0 | met |
| ready rose in the wake between the sleeps (sleep, project row) | >= 1.0 V | 1.20 | 1.14 | 1.26 | met |
| Active power at 2 GS/s (macro) | <= 14 mW | 10.05 | 8.55 | 11.83 | met |
| Pulses per channel cycle on every phase line (clkgen) | exactly 1 | 1 | 1 | 1 | met |
| Stretch: decisions missed at 3 GS/s (macro_3g) | 0 | 0 | | | met |
| Worst device voltage in jw_th at ss_hv_cold / fs_hv_hot (jewsa_cross, project row) | <= 1.32 V | | | | 1.339 / 1.328, open |
| Model agreement, sequencer bench and flow | | | | | not built |

The wake's worst case is the wake whose clk2g starts 30 ns after en; the other takes 35 ns. HD3 at
ss_cold moves with the bench and the solver more than the other figures: -51.4 dBc in the run of
`665f8d5`, -49.1 dBc in that of `55c28c1` after the stand-in clock followed the release and load of
the clock generator (neither change alone explained it), and -51.1 dBc here with the tanh-edged clock.
At tt the same bench gave -52.15 dBc here, -52.49 dBc with the edge constant rounded to 7.28, -52.38
dBc with pulse clocks and -52.25 dBc at reltol=1e-4 with either clock, and -57.1 or -53.8 dBc with
trtol 7 or a 100 fC charge tolerance, which is why th_hd3 keeps ngspice's defaults (runs of
2026-12-21): with 16 samples of a 1.72 GHz tone, a tenth of a picosecond of sampling instant is
0.2 mV, half the size of the third harmonic. The row holds by 5.3 dB at its worst (CM 0.18 V,
ss_cold). The skew at tt fell from 0.39 to 0.04 ps with the
breakpoint-free clock (the pulse sources' breakpoints had shifted alternate channels); at ss_cold it
stays 0.56 ps. The
first planted circuit fault (`tests/faults/cmp_halt_switch_on_pulse.patch`, the storage's halt switches
wired to the auto-zero pulse) is caught by memory_mv. Every block's short bench was also run at eight
crossed corners (`runs/crossed_corners.rst`); only the track-and-hold's stress rule failed there, at the
three crossings with the 1.26 V supply. With 8 fixed-seed mismatch samples at tt and 8 at ss_cold
(`make macro-mc`, `runs/macro_mismatch.rst`, 2026-12-21) the macro missed no decision in any sample,
with 439 to 441 judged and a worst skew of 3.02 ps (ss_cold), and the wake took 38.02 to 38.03 ns at tt
and 38.20 to 38.22 ns at ss_cold. Everything that is not met or not built yet stands in
`signoff/pending`, which CI prints.

### CI cost

`.ci/run` prints, after the sign-off, each configuration's runs and minutes (`benches/cpu_table.py`,
from the run folders that signoff leaves; one thread a run, so a run's time is its CPU time while it
has a core), and at its end the CPU time of everything it ran. Runs on clean clones on 8 cores, alone
on the machine (2026-12-21):

| Bench | Runs | `1a7377a` | `3cefb48` | `55c28c1` |
|---|---|---|---|---|
| macro | 3 | 43.4 | 35.0 | 64.0 |
| cmp_offset | 60 | 42.7 | 32.2 | 41.7 |
| th_hd3 | 9 | 33.4 | 29.5 | 27.8 |
| sleep | 3 | 18.5 | (7.2, failed) | 15.9 |
| wake | 3 | 16.8 | 13.2 | 18.4 |
| macro_3g | 1 | 10.0 | 8.5 | 17.3 |
| clkgen | 3 | 8.1 | 6.6 | 12.4 |
| th_hd3 (jewsa_cross) | 2 | 6.2 | 5.0 | 7.1 |
| cmp_memory | 3 | 4.7 | 3.8 | 5.7 |
| th_ac | 3 | 3.9 | 3.6 | 3.0 |
| all | 90 | 187.6 | 144.5 | 213.2 |
| `times` of all `.ci/run` ran | | 172 | 149 | 220 |

`3cefb48` and `1a7377a` hold the same decks but sleep's, yet every bench took 20 to 33 % longer in the
later run: the machine's speed moved by that much within the hour, so a single run's minutes carry
that spread; the run of `991d99d`, with the same decks as `1a7377a`, took 182 CPU-minutes and 1943 s.
In the earlier run of `3cefb48` the sleep bench's clocks went unresolved (design failures);
its time is not a valid one.

What the cuts were, each measured in solver iterations on one run at tt (ngspice's rusage), which the
machine's speed does not move:

- First, th_hd3, cmp_offset and cmp_memory on the stand-in clock, which paid for the longer cmp_offset
  and wake that the storage's fixes asked for (310 to 303 CPU-minutes).
- Second, a 100 fC charge tolerance in the whole-macro benches and the release counter's seven
  flip-flops moved out of the clock generator into the sequencer (R19): 303 to 220 (the run of
  `665f8d5` before it had taken 303 CPU-minutes, macro 112 and wake 38 of them).
- Third (this run), the settings of `benches/macro_solver.sp` and `benches/bench_clock.sp`: half the
  iterations on the first 100 ns of the macro (47.8 to 23.8 thousand), 41 % fewer on a cmp_offset
  sample (31 % with the 100 fC charge tolerance alone, the rest from the tanh clock) and 37 % fewer
  on cmp_memory with that tolerance, 16 % fewer on sleep (trtol 7),
  8 % fewer on th_hd3 (the tanh clock alone: its HD3 needs trtol 1 and the default charge
  tolerance). 220 to 149 and 172 CPU-minutes in the two runs above.

Still more than the review's budget of 100 CPU-minutes (R18), which stands in `signoff/pending` as
`ci_budget`. What limits it: 91 % of a run is the evaluation of the PSP devices, at 7 to 10 us a
device and Newton iteration on this machine, and each row's record is as short as the row allows
(512 decisions after a wake for the macro, 30 samples at two corners for the offset, 16 held samples
at nine corner and common-mode points for HD3). The macro holds 813 PSP devices, 478 of them in the
clock generator; at a 25 ps step the skew moved to 0.42 ps and the sampling edges by 8.6 ps against
a 10 ps step, and a reltol of 3e-3 saved 1 % of the iterations. What is left is the circuit: a
leaner clock generator (its seven 24-device flip-flops and four 40-device auto-zero cells) would cut
the whole-macro benches and, through the stand-in clock's drivers, th_hd3 and cmp_offset.

## Commands

The main job runs the whole macro at the typical corner and prints its decisions' result (misses,
judged decisions and active power):

    make build macro

The tests (pytest on the checkers that the benches use):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` installs what CI needs, builds, runs `signoff run`
on every configuration in `signoff/`, prints each configuration's CPU table, runs the tests and prints
`signoff/pending`, its wall time and its CPU time.

Records outside CI:

| Command | Record |
|---|---|
| `make macro-mc` | the macro and the wake with 8 fixed-seed mismatch samples at tt and ss_cold (`runs/macro_mismatch.rst`) |
| `make offset-walk` | cmp_offset's 30 tt samples searched again after 150 ns of running (`runs/offset_walk.rst`) |
| `make standin-check` | the stand-in clock against the whole clock generator at tt, ss_cold and ff_hot (`runs/standin_clock.rst`) |
| `signoff sim benches/blocks/crossed.toml BENCH --corner CROSSING` | a block's bench at a crossed corner (`runs/crossed_corners.rst`) |

## Tools

- `signoff`, the sign-off command installed on this machine. The project needs it: it judges every row
  of the specification from the project's benches. Only a run whose last line is `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with XSPICE and its d_cosim code model, which runs the sequencer in Icarus Verilog.
- Icarus Verilog, to build `build/jw_seq.vvp` for d_cosim.
- Python 3.11 with numpy and pytest (`requirements.txt`).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE block a file; leaves are listed in `signoff/jewsa.toml`, parents (`jw_clkgen`, `jw_channel`, `jewsa`) are included by the decks |
| `benches/` | the sign-off decks, their checkers (`*_check.py`, `rawfile.py`), the d_cosim wrapper, the stand-in clock of the single-channel benches (`standin_clock.sp`), the benches' clock source (`bench_clock.sp`), the whole-macro benches' solver settings (`macro_solver.sp`), the CPU table (`cpu_table.py`), block benches and the crossed-corner configuration in `benches/blocks/`, the mismatch record in `benches/mc/` |
| `rtl/` | the sequencer |
| `signoff/` | the configuration (`jewsa.toml`), the crossed-corner rows (`jewsa_cross.toml`), the locked limits and `pending` |
| `runs/` | records made outside CI: the offset law's attempts, the crossed corners, the mismatch runs of the macro and wake, the offset walk, the stand-in clock's comparison, the CI cost and the solver settings' history |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` |
| `doc/` | design review, design failures |
