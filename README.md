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

Figures from the schematics with estimated wire loads; no layout is drawn yet. Unless the Run column
names a record, a figure comes from `.ci/run` on a clean clone of commit `706b375` with an empty HOME
(2026-12-21, "CI 706b375" below): its `signoff run` of `signoff/jewsa.toml` and
`signoff/jewsa_cross.toml` ended SIGNOFF OPEN with only the rows not built yet and the crossed stress
row open, pytest passed 137 tests, and it took 1339 s and 133 CPU-minutes. The sequencer runs as
d_cosim in Icarus in every macro bench, so it draws no supply current. The benches force 50 uA into
ibias while en is high and none in power-down, and load each output with 20 fF. cmp_offset,
cmp_memory and th_hd3 take their channel's clocks from the product's clock gate and channel drivers,
with the ring in XSPICE and delays from a chain of inverters (`benches/standin_clock.sp`).

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| Track-and-hold bandwidth (th_ac) | >= 3 GHz | 5.97 | 5.13 | 6.36 | CI 706b375 | met |
| Held-sample HD3, 200 mV at 1.72 GHz (th_hd3) | <= -45 dBc | -71.2 | -59.8 | -70.3 | CI 706b375 | met |
| Same on the whole clock generator | <= -45 dBc | -62.5 | -52.7 | -72.6 | `make standin-check` | met, reported |
| HD3 at CM 0.18 / 0.22 V (th_hd3, project row) | <= -45 dBc | | -61.3 / -61.0 | -76.0 / -70.3 | CI 706b375 | met |
| Worst device voltage in jw_th, CM 0.20 V (th_hd3, project row) | <= 1.32 V | 1.256 | 1.219 | 1.314 | CI 706b375 | met |
| Same at CM 0.18 / 0.22 V (th_hd3, project row) | <= 1.32 V | 1.254 / 1.258 | 1.219 / 1.219 | 1.312 / 1.316 | CI 706b375 | met |
| Offset after auto-zero, 30 samples from power-down (cmp_offset) | <= 2 mV sigma | 1.16 | 0.92 | | CI 706b375 | met |
| Mean offset, same samples (cmp_offset, project row) | +-0.5 mV | 0.047 | 0.068 | | CI 706b375 | met |
| Offset before auto-zero, reported (cmp_offset) | | 6.56 | 5.41 | | CI 706b375 | reported |
| Offset law error, 30 samples (oos_law, project row) | <= 1 mV at 3 sigma | 0.80 | | | CI 706b375 | met |
| Storage memory: the last decision, the wake level and 18 mV of one sign held (cmp_memory, project row) | <= 0.1 mV | 0.019 | 0.073 | 0.010 | CI 706b375 | met |
| Share of the stored error that one pulse closes (cmp_memory) | | 0.30 | 0.18 | 0.63 | CI 706b375 | reported |
| Running store less the halted store, 30 samples, worst (cmp_offset searched again after 150 ns) | | -0.076 mV | | | `make offset-walk` | reported |
| Latch clock falling to auto-zero rising (clkgen, project row) | >= 200 ps | 429 | 390 | 457 | CI 706b375 | met |
| Equalise rising to auto-zero rising (clkgen, project row) | >= 550 ps | 698 | 741 | 660 | CI 706b375 | met |
| Pulses per channel cycle on every phase line (clkgen) | exactly 1 | 1 | 1 | 1 | CI 706b375 | met |
| Decisions missed, 2 GS/s, 18 mV (macro) | 0 | 0 | 0 | 0 | CI 706b375 | met |
| Decisions judged (macro) | >= 400 | 440 | 439 | 441 | CI 706b375 | met |
| Worst channel skew on the nominal grid (macro, project row) | <= 5 ps | 0.39 | 0.03 | 0.45 | CI 706b375 | met |
| Decisions missed with mismatch, 8 samples a corner (macro) | 0 | 0 | 0 | | `make macro-mc` | met |
| Worst skew with mismatch, 8 samples a corner (macro) | <= 5 ps | 3.29 | 3.18 | | `make macro-mc` | met |
| Enable to first valid decision with mismatch, 8 samples a corner (wake) | <= 50 ns | 38.07 | 38.26 | | `make macro-mc` | met |
| Active power at 2 GS/s (macro) | <= 14 mW at tt | 12.14 | 10.30 | 14.28 | CI 706b375 | met at tt; ss_cold and ff_hot reported |
| Stretch: decisions missed at 3 GS/s (macro_3g) | 0 | 0 | | | CI 706b375 | met |
| Enable to first valid decision, worst of two wakes (wake) | <= 50 ns | 38.1 | 38.2 | 37.9 | CI 706b375 | met, open until the sequencer runs on transistors |
| Power-down current, clocks stopped, 1 us into the sleep (sleep) | <= 10 uA | 0.20 | 0.03 | 7.75 | CI 706b375 | met, open until the sequencer runs on transistors |
| ready low through a sleep whose clocks stop 1.1 ns after en (sleep, project row) | <= 0.1 V | 0 | 0 | 0 | CI 706b375 | met |
| ready rose in the wake between the sleeps (sleep, project row) | >= 1.0 V | 1.20 | 1.14 | 1.26 | CI 706b375 | met |
| Worst device voltage in jw_th at ss_hv_cold / fs_hv_hot (jewsa_cross, project row) | <= 1.32 V | | | | CI 706b375 | 1.334 / 1.326, open |
| Model agreement, sequencer bench and flow | | | | | | not built |

The storage now holds no input: the hold pair is shorted from the end of the decision slot, the
preamplifier is fast enough to forget the sample before az, and the latch reset is over first, so 18 mV
of one sign held for 3/alpha cycles and more shifts the threshold by at most 0.073 mV (at ss_cold),
against 2.8 to 4.5 mV on the earlier cells (design review, R20). The halted and the running store
agree: on the 30 tt samples, searched again after 150 ns of running, the offset moved by 0.0035 mV on
average, 0.034 mV sigma and 0.076 mV at worst (`runs/offset_walk.rst`, schematic), so cmp_offset, which
searches in the first channel cycles after the release, judges the running store too.

The stand-in clock follows the whole generator within 10 ps on every phase edge of channel 0 but az's
fall at ss_cold (20 ps early), and within 0.07 mV on the nominal offset and 0.006 mV on memory_mv
(`runs/standin_clock.rst`, 2026-12-21). Held-sample HD3 does not follow it. At ss_cold the whole
generator gives -52.7 dBc against -59.8 on the stand-in, and -52.9 against -62.3 at reltol=1e-4, so the
gap is not the solver's. trk0 and trkb0 agree within 2 ps there, and a drift over the record does not
explain it. The cause was not found. The row holds on the whole generator by 7.7 dB, and the gap stands
in `signoff/pending` as `standin_hd3`. At tt and ff_hot, figures below -60 dBc moved by 5 to 11 dB with
the solver's tolerance (the whole generator at tt: -62.5 and -73.4 dBc) and with the other channels'
pin loads (design failures), so they only show that HD3 lies far below the limit.

The active power at tt rose from 10.05 to 12.14 mW, 1.5 mW of it from the preamplifier tails (320 to
640 uA a channel). At ff_hot, which no row judges, it is 14.28 mW. The power-down current at ff_hot
rose from 4.57 to 7.75 uA, and which devices leak more was not traced. The hold nodes float in
power-down and drift by leakage, so over a longer sleep the current rises above this figure. The
planted fault (`tests/faults/azeq_equalise_own_phase.patch`, whose equalise gate takes the channel's
own phase where it should take the decision slot's) is caught by memory_mv: 0.31 mV at ss_cold. Every
block's short bench also ran at eight crossed corners on the cells of `8b61f4e`, before the dummies
were driven from azb (`runs/crossed_corners.rst`): only the track-and-hold's stress rule failed, at the
three crossings with the 1.26 V supply. With 8 fixed-seed mismatch samples at tt and 8 at ss_cold the
macro missed no decision, with 438 to 440 judged, and the wake took 38.06 to 38.26 ns (`make macro-mc`,
`runs/macro_mismatch.rst`, cells of `3b0aac4`, which are those of `706b375`). How HD3 and the skew
moved with the bench and the solver is in `runs/solver_accuracy.rst`. Everything that is not met or not
built yet stands in `signoff/pending`, which CI prints.

### CI cost

`.ci/run` prints, after the sign-off, each configuration's runs and minutes (`benches/cpu_table.py`,
from the run folders that signoff leaves; one thread a run, so a run's time is its CPU time while it
has a core), and at its end the CPU time of everything it ran. The run named above, on 8 cores and
alone on the machine:

| Bench | Runs | CPU-minutes |
|---|---|---|
| cmp_offset | 60 | 29.2 |
| macro | 3 | 26.7 |
| th_hd3 | 9 | 24.5 |
| sleep | 3 | 11.9 |
| wake | 3 | 10.1 |
| macro_3g | 1 | 6.2 |
| th_hd3 (jewsa_cross) | 2 | 5.8 |
| clkgen | 3 | 5.6 |
| cmp_memory | 3 | 4.7 |
| th_ac | 3 | 2.5 |
| all | 90 | 127.3 |
| `times` of all `.ci/run` ran | | 133 |

The budget is 100 CPU-minutes (design review, R18), and it is not met. It stands in `signoff/pending`
as `ci_budget`. One run's minutes move with the machine by a fifth to a third: nearly the same decks took 171
CPU-minutes an hour earlier, and the last cut's took 152 in our run of `ac72274`. Run side by side at
tt on the same machine, this cut's benches take 11 % longer than the last cut's at CI's run counts,
mostly in th_hd3 (+23 %), cmp_memory (+80 %, its held phase) and cmp_offset (+10 %). A trtol of 7 and a
20 ps step in cmp_offset and cmp_memory were tried and not taken, because they moved the offset by
three times its present solver error. The comparison, the earlier runs, the cuts made so far and what
limits the time are in `runs/ci_cost.rst`. After this run th_hd3's record was cut to end at 45.2 ns
in place of 46 ns, which gave every th_hd3 figure above to the last digit and pays back the solver
iterations that its new pin loads had added.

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
