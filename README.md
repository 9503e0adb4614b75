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
              (jw_clkgate, jw_tspc ring and synchroniser, jw_ringctl, jw_pulse, jw_and, jw_azeq, jw_dclk)
   ibias  --> jw_bias   --> vbn, vbp, vrl
   clk500, rst_n, en --> jw_seq --> bias_en, rc_run, cm_trk, ring_go (to jw_clkgen), ready
```

## Results

All figures below are from the schematics with estimated wire loads (no layout is drawn yet), made by
`.ci/run` on a clean clone of commit `55c28c1` (its `signoff run` of `signoff/jewsa.toml` and
`signoff/jewsa_cross.toml`, 2026-12-21). The sequencer runs as d_cosim in Icarus in every macro bench,
so it draws no supply current. cmp_offset, cmp_memory and th_hd3 take their channels' clocks from the
product's clock gate and per-channel drivers, with the ring in XSPICE (`benches/standin_clock.sp`);
against the whole clock generator this gave -0.055 against -0.037 mV of nominal offset at tt with
these cells (`benches/blocks/cmp_offset_full.sp`, 2026-12-21), and -47.6 against -47.2 dBc of HD3 at
ss_cold on the earlier cells with 150 uA followers. The whole-macro benches (macro, macro_3g, wake,
sleep) and clkgen run with a 100 fC charge tolerance (CI cost, below).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Track-and-hold bandwidth (th_ac) | >= 3 GHz | 5.84 | 5.03 | 6.22 | met |
| Held-sample HD3, 200 mV at 1.72 GHz (th_hd3) | <= -45 dBc | -52.4 | -49.1 | -54.0 | met |
| Same at CM 0.18 / 0.22 V (th_hd3, project row) | <= -45 dBc | | -49.2 / -52.7 | -53.9 / -54.8 | met |
| Worst device voltage in jw_th, CM 0.20 V (th_hd3, project row) | <= 1.32 V | 1.258 | 1.224 | 1.317 | met |
| Same at CM 0.18 / 0.22 V (th_hd3, project row) | <= 1.32 V | 1.256 / 1.260 | 1.224 / 1.224 | 1.315 / 1.318 | met |
| Offset after auto-zero, 30 samples from power-down (cmp_offset) | <= 2 mV sigma | 1.36 | 0.93 | | met |
| Mean offset, same samples (cmp_offset, project row) | +-0.5 mV | -0.005 | -0.014 | | met |
| Offset before auto-zero, reported (cmp_offset) | | 4.76 | 3.09 | | reported |
| Offset law error, 30 samples (oos_law, project row) | <= 1 mV at 3 sigma | 0.52 | | | met |
| Storage memory of the last decision and the wake level (cmp_memory, project row) | <= 0.1 mV | 0.035 | 0.026 | 0.044 | met |
| Decisions missed, 2 GS/s, 18 mV (macro) | 0 | 0 | 0 | 0 | met |
| Decisions judged (macro) | >= 400 | 441 | 441 | 442 | met |
| Worst channel skew on the nominal grid (macro, project row) | <= 5 ps | 0.39 | 0.56 | 0.08 | met |
| Enable to first valid decision, worst of two wakes (wake) | <= 50 ns | 38.0 | 38.2 | 37.9 | met, open until the sequencer runs on transistors |
| Power-down current, clocks stopped (sleep) | <= 10 uA | 0.13 | 0.03 | 4.56 | met, open until the sequencer runs on transistors |
| ready low through a sleep whose clocks stop 1.1 ns after en (sleep, project row) | <= 0.1 V | 0 | 0 | 0 | met |
| ready rose in the wake between the sleeps (sleep, project row) | >= 1.0 V | 1.20 | 1.14 | 1.26 | met |
| Active power at 2 GS/s (macro) | <= 14 mW | 10.05 | 8.56 | 11.76 | met |
| Pulses per channel cycle on every phase line (clkgen) | exactly 1 | 1 | 1 | 1 | met |
| Stretch: decisions missed at 3 GS/s (macro_3g) | 0 | 0 | | | met |
| Worst device voltage in jw_th at ss_hv_cold / fs_hv_hot (jewsa_cross, project row) | <= 1.32 V | | | | 1.337 / 1.328, open |
| Model agreement, sequencer bench and flow | | | | | not built |

The wake's worst case is the wake whose clk2g starts 30 ns after en; the other takes 35 ns. HD3 at
ss_cold is 2.3 dB lower than in the run of `665f8d5` (-51.4 dBc); between the two runs the stand-in
clock followed the clock generator, its gck load falling by a third and its release moving by two gck
edges. Either change alone gave -51.7 and -51.9 dBc at ss_cold (runs of the stand-in with the earlier
release or the earlier load, 2026-12-21), and leaving the record's first held sample out gave -49.7 dBc,
so neither one cause nor the start of the record explains it; it is not traced yet. The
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
has a core), and at its end the CPU time of everything it ran. The run of `55c28c1` on 8 cores, alone
on the machine, against the run of `665f8d5`:

| Bench | Runs | CPU-minutes | Before (`665f8d5`) |
|---|---|---|---|
| macro | 3 | 64.0 | 111.9 |
| cmp_offset | 60 | 41.7 | 36.1 |
| th_hd3 | 9 | 27.8 | 25.1 |
| wake | 3 | 18.4 | 38.4 |
| macro_3g | 1 | 17.3 | 31.0 |
| sleep | 3 | 15.9 | 32.9 |
| clkgen | 3 | 12.4 | 15.7 |
| th_hd3 (jewsa_cross) | 2 | 7.1 | 5.0 |
| cmp_memory | 3 | 5.7 | 4.3 |
| th_ac | 3 | 3.0 | 2.8 |
| all | 90 | 213.2 | 303.2 |

Everything `.ci/run` ran took 220 CPU-minutes (219 user, 1 system) and 2182 s of wall time. That is
still more than twice the review's budget of 100 CPU-minutes (R18), which stands in `signoff/pending`
as `ci_budget`. ngspice's own account of the first 100 ns of the macro at tt (before the changes below)
put 91 % of the time in evaluating the 983 PSP devices, at about 3.5 Newton iterations a time point,
with a fifth of the time points rejected by the truncation test on small gate charges. Two changes cut
the whole-macro benches by about 45 %: a 100 fC charge tolerance in those decks and clkgen (a third
fewer iterations; against a run at reltol=1e-4 the held samples moved by at most 0.11 mV and the edges
by 0.8 ps, on the earlier clock generator), and the release counter's seven flip-flops moved out of the
clock generator into the sequencer's count (R19), which leaves 813 PSP devices in the macro; the wake's run is also 10 ns shorter. The
single-channel benches keep the default tolerance and grew a little with the later release (cmp_offset
34 ns a run, was 33).

## Commands

The main job runs the whole macro at the typical corner and prints its decisions' result (misses,
judged decisions and active power):

    make build macro

The tests (pytest on the checkers that the benches use):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` installs what CI needs, builds, runs `signoff run`
on every configuration in `signoff/`, prints each configuration's CPU table, runs the tests and prints
`signoff/pending`, its wall time and its CPU time.

Records outside CI: `make macro-mc` runs the macro and the wake with 8 fixed-seed mismatch samples at
tt and ss_cold and writes `runs/macro_mismatch.rst`; `signoff sim benches/blocks/crossed.toml BENCH
--corner CROSSING` runs a block's bench at a crossed corner (`runs/crossed_corners.rst`).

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
| `benches/` | the sign-off decks, their checkers (`*_check.py`, `rawfile.py`), the d_cosim wrapper, the stand-in clock of the single-channel benches (`standin_clock.sp`), the CPU table (`cpu_table.py`), block benches and the crossed-corner configuration in `benches/blocks/`, the mismatch record in `benches/mc/` |
| `rtl/` | the sequencer |
| `signoff/` | the configuration (`jewsa.toml`), the crossed-corner rows (`jewsa_cross.toml`), the locked limits and `pending` |
| `runs/` | records made outside CI: the offset law's attempts, the crossed corners, the mismatch runs of the macro and wake |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` |
| `doc/` | design review, design failures |
