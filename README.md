# gainmatch-reference

gainmatch-reference is an untrimmed 0.6 V bandgap reference hard block on SKY130 (sky130A)
for the always-on supervisor and sleep-mode rail of a power-management chip. It draws about
1.33 uA from a 1.62 to 1.98 V supply and works from 0 to 70 C.

It is a current-mode (Banba) reference whose core makes only the PTAT current, after the
variability-aware design of F. Cucchi, S. Di Pascoli and G. Iannaccone, "Variability-aware
Design of a Bandgap Voltage Reference with 0.18% Standard Deviation and 68 nW Power
Consumption" (Sections II to IV). Its spread is held without trim by sizing. An emitter ratio
of 24 makes the PTAT drop (115 mV) large against the error amplifier's offset, and every pfet
mirror carries 0.2 V of res_xhigh_po source degeneration, which divides its threshold
mismatch. A second amplifier forces half of VEB1, taken from two lvt pfet diodes in series,
onto R2. Both currents sum into R3:

    Vref = R3 * (I3 + I5) = R3 * (a1 * dV / R1 + a2 * VEB1 / (2 * R2))

```
        vdd ──────────┬─────────────┬──────────────┬──────────────┐
                      │             │              │              │
              M1 (3)  M2 (1)   M3 (1)         M4 (1)          M5 (1)   every pfet a
             degenerated units on vg         units on vg2              degenerated unit
                │        │        │             │                │
   ve1 ─────────┤   vr1 ─┤        │        vr2 ─┤                │
    │           │    R1  │        │         R2  │                │
   Q1 (1)       │   Q2 (24)       └──────────── │ ──────── vref ─┴── R3 ── vss
    │           │                               │             │
  gm_ota_err: vr1 - ve1 ──> vg        gm_ota_vbe: vr2 - vdiv ──> nfet ──> diode unit on vg2
  gm_divider: vdiv = ve1 / 2          gm_startup: pulls vg low at zero current
  gm_control: pd switches, and the hold on the VBE amplifier's output
  gm_ready: ready, low until Vref can be used
  gm_load: 12 pF MIM on vref
```

## Results

The figures below come from the CI run (.ci/run in a clean clone) on commit 0a9c3d9, whose
`signoff run signoff/gainmatch.toml` ended SIGNOFF OPEN with every row of the specification met,
and every leaf extracted from its layout (capacitance only). In that configuration each leaf
is extracted on its own and joined by the schematic of gm_loop and gm_load, so the wiring
between the leaves is left out; the block as placed is judged on fewer rows (below). What
stands in `signoff/pending` is listed below the tables. Corners are tt (1.8 V, 27 C), slow
(ss, high R and C, 1.62 V, 0 C), fast (ff, low R and C, 1.98 V, 70 C) and sf_cold (sf, 1.62 V,
0 C), the crossing with the lowest rejection. The mismatch row uses 30 fixed-seed samples at
tt. The datasheet gives every figure at every corner.

| figure | limit | result | worst at | bench |
|---|---|---|---|---|
| Vref at tt | 594 to 606 mV | 599.99 mV | tt | op |
| Vref at every corner | 582 to 618 mV | 598.36 to 600.14 mV | fast | op |
| sigma/mean of Vref, 30 samples | at most 0.6 % | 0.391 % | tt | op |
| box temperature coefficient at tt, resistors flat as ngspice runs the kit | at most 50 ppm/C | 29.1 ppm/C | tt | tc |
| box temperature coefficient at every corner, resistors flat | at most 100 ppm/C | 30.7 ppm/C | slow | tc |
| rejection at 100 Hz | at least 40 dB | 56.5 dB | slow | psrr |
| supply current at tt | at most 1.5 uA | 1.333 uA | tt | op |
| start-up to 1 %, 0 and 70 C | at most 500 us | 437 us | slow, 0 C | startup |
| error loop phase margin, 0 and 70 C | at least 50 deg | 61.2 deg | fast, 0 C | stb_core |
| VBE loop phase margin, 0 and 70 C | at least 50 deg | 68.8 deg | fast, 70 C | stb_vbe |
| output noise at 1 kHz, tt | at most 3 uV/rtHz | 1.13 uV/rtHz | tt | noise |
| model against transistors, 0 and 70 C | at most 3 mV | 0.005 mV | slow, 0 C | model |
| stretch: sigma/mean | at most 0.4 % | 0.391 % | tt | op |
| stretch: rejection at 100 kHz | at least 20 dB | 40.2 dB | fast | psrr |

The 30 samples drew new values once every leaf was extracted, because extraction reorders each
leaf's devices and the kit draws mismatch per instance in netlist order. `make mismatch` on
102cda1 gives 0.344 % over 300 samples with every leaf extracted (95 % interval 0.318 to
0.374 %, Records of the long runs).

Rows of the project's own on supply events, power-down and the reference-good output, same run,
with the leaves extracted alone and without the block's wiring:

| figure | limit | result | worst at | bench |
|---|---|---|---|---|
| peak Vref after a 400 us sag to 1.2 or 1.4 V | at most +3 % | +1.94 % | fast, 1.4 V | supply_sag |
| peak Vref after a ramp paused 700 us at 1.3 V | at most +3 % | +2.63 % | tt | supply_pause |
| Vref back within 1 % after a sag or a paused ramp | at most 500 us | 138 us | sf_cold, paused ramp | supply_sag, supply_pause |
| peak Vref during a start from a 10 us ramp, 0 and 70 C | at most +10 % | +0.69 % | fast, 0 C | startup |
| peak Vref after pd falls, and after the pd events | at most +10 % | +1.04 % | fast, pd pulse in a sag | powerdown, pd_events |
| Vref within 1 % after pd falls, and after the pd events | at most 500 us | 485 us | slow, 5 us pd pulse | powerdown, pd_events |
| Vref and vdiv error 2 ms after a sag, a paused ramp or a wake-up (slow, sf_cold) | at most 0.1 % and 1 mV | 0.044 % and 0.27 mV | sf_cold, wake-up at 0 C | all three |
| supply current with pd high, tt | at most 1 nA | 1.04 nA (missed) | tt | powerdown |
| supply current with pd high, 0 and 70 C | at most 10 nA | 1.37 nA | fast, 70 C | powerdown |
| lowest Vref while ready is high, every event bench and the descent | at least -1 % | -0.36 % | sf_cold, dip to 0 V | all event benches |
| ready high after the supply reaches 1.62 V or pd falls | at most 1000 us | 659 us | slow, 5 us pd pulse | all event benches |
| ready falling above the supply at which Vref leaves its band, on the descent | at least 20 mV | 81 mV | slow | supply_descent |
| rejection at 100 kHz | at least 40 dB | 40.2 dB | fast | psrr |
| box temperature coefficient at tt, resistors flat | at most 30 ppm/C | 29.1 ppm/C | tt | tc |
| the model's box at tt with the coefficient on R1, R2 and R3 alone | at most 30 ppm/C | 28.5 ppm/C | tt | model_tc |

With the leaves extracted alone, the rejection at 10 kHz is 31.6 to 32.3 dB at the four
corners, and at 100 kHz 40.2 to 42.2 dB. The 12 pF output filter (gm_load) takes the 10 us
supply steps that the lag of the mirror gates passes, which peaked at +6.50 % with 2 pF. The
recovery after a 5 us pd pulse at slow keeps 15 us of margin, and a larger load would gain
rejection at the cost of that recovery (design notes, Output filter).

The event rows and the 100 kHz rejection hold for the leaves alone, not for the block as
placed. With the wiring between the leaves, gm_top's rejection at 100 kHz is 39.9, 41.0, 38.2
and 39.7 dB at tt, slow, fast and sf_cold (printed, not judged, by signoff/gm_top.toml in the
CI run on a50f86a), under the 40 dB at three corners and over the specification's stretch of
20 dB. Its peak after the paused ramp at tt is over +3 %. signoff/gm_top.toml runs no event
bench.

ready is never high while Vref is more than 1 % below its operating point in any event bench
at any corner. On a supply falling at 1 mV/us it falls 81 to 144 mV of supply before Vref leaves
its band, where the limit detector alone would fire only after Vref had left it.

The standby current at tt is 1.04 nA against its 1 nA and stands in `signoff/pending`, with the
planted fault that is judged on it (datasheet, Open items). The other items there are the
planted fault that drops the hold from ready, which no bench can see, and the block's area.

The model takes its parameters from block simulations at each corner and predicts what CI
cannot afford to simulate: sigma/mean 0.366 % term by term on commit 50d3988, 1.10 uV/rtHz of
noise at 1 kHz against the bench's 1.14, and the box temperature coefficient with the kit's
resistor coefficient, which ngspice drops, put back on R1, R2 and R3 alone (28.5 ppm/C at tt,
and 26.9 to 32.8 ppm/C at the other corners). That is not the block's box: every other
res_xhigh_po segment carries the same coefficient, and with it on every segment the block's
box at tt is over the project's own 30 ppm/C, though within the specification's 50 ppm/C.

Each leaf passes DRC, LVS and the whole reference's Vref with that leaf extracted in its own
configuration. gm_top, the block as placed, passes DRC, LVS and its LEF check, and
signoff/gm_top.toml holds Vref, the supply current, the rejection at 100 Hz (at least 46 dB)
and the start-up at every corner with the whole block extracted flat, the wiring between the
leaves included, and no other simulated row; its outline of 0.187 mm2 is over its goal of
0.15 mm2 and stands in `signoff/pending`. Rows of the project's own in signoff/gainmatch.toml
also hold every headroom margin, each loop's gain, the divider error after start-up, a
rejection of at least 46 dB, the
recovery from 50 us supply dips to 1.0, 0.5 and 0 V, and a limit detector that stays quiet
after a normal start and fires in a 1.2 V sag. The standby current at tt misses its 1 nA by
4 % with every leaf extracted and stands in `signoff/pending` (datasheet, Open items). Each
planted fault in a drawn leaf changes its layout script and its schematic alike. Of the six
circuit faults, four are caught: two in the divider, the drive discharge gated from pd, and
ready without the error loop's headroom comparator. A missing pd switch on drive is judged on
the standby current at tt, which misses on the clean block too. Ready without the hold cannot
be seen at ready, because the hold empties the equaliser's timer and the equaliser enable,
also an input of ready, covers every hold. Both stand in `signoff/pending`. The two layout
faults, an open Q2 emitter in gm_core and vdiv dropped onto its shield in gm_top, are caught
by LVS.

## Blocks

| cell | contents | view |
|---|---|---|
| gm_core | Q1 at the centre of a 5 x 5 pnp array with the 24 Q2 units around it; mirror units M1 (three), M2 and M3 interdigitated with end dummies, each above its own ten-segment string | drawn |
| gm_ota_err | error amplifier: nfet pair as a cross-coupled quad, pfet stacks as load, tail and bias from one degenerated unit on vg | drawn |
| gm_outmirror | M4 and M5 interdigitated (D M4 M5 M5 M4 D) with their strings; R1, R2 and R3 as one interdigitated array of 35 equal segments with end dummies, so the ratios that set Vref share one centre | drawn |
| gm_ota_vbe | VBE amplifier: pfet pair as a cross-coupled quad, interleaved nfet load stacks, 15 pF dominant pole over its strings, an nfet driving a diode unit on vg2 drawn like M4 and M5, the limit detector beside that nfet, and the switches that empty its drive node | drawn |
| gm_divider | two lvt pfet diodes in series from ve1, in wells upper, lower, lower, upper; the start-up equaliser's string with its halves interleaved, and its timer, under the timer's capacitors | drawn |
| gm_startup | pulls vg low while the core current is under about a quarter of nominal; its sense unit drawn like the core's mirror units | drawn |
| gm_load | 12 pF of MIM on vref, which with R3 filters supply steps | drawn |
| gm_control | power-down switches on vg and vg2, and the hold that the kick or the VBE loop's limit detector starts | drawn |
| gm_ready | ready: a nor of pd, the kick, the hold, both loops' limits and a fast supply fall, held low until the equaliser has let go, with a release delay | drawn |
| gm_top | the leaves in two rows on one routing channel, with vref and vdiv each between vss shields and the block's ports on metal3 at its left edge; writes its LEF | drawn |

R1 belongs to gm_outmirror rather than to the core, because its ratio to R3 sets the PTAT part of
Vref and only one array can give both a common centroid.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| pd | input | power-down, vdd domain, high to stop the block; tie to vss where it is always on |
| vref | output | 600 mV with its own 12 pF of MIM, for a comparator pair's gates |
| ready | output | reference good, vdd domain: never high while Vref is more than 1 % below its operating point |

## Commands

On a machine of the project's kind, with ngspice, Magic, Netgen and `signoff` installed:

    make op      # installs the Python packages, draws the layouts, runs the op bench at tt, prints vref_mv and idd_ua
    make test    # installs the Python packages, runs pytest, draws the layouts, then signoff run on every configuration

`signoff` is the project's sign-off command, a tool that the project needs and does not
contain. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
The block has no logic, so there is no logic flow to run and no Liberty view.
SIGNOFF OPEN means that all that failed stands in `signoff/pending`. CI (.ci/run) installs
the packages, runs `make test` and fails on SIGNOFF FAIL in any configuration, and prints the
wall time and the CPU time of the whole job. signoff runs four benches at a time. The CI run
named above took 3616 s of wall time and 12316 s (205 minutes) of user CPU time on 8 cores,
over the 150 minutes that a machine with 2 cores can give CI and twice the 30 minutes of wall
time that CI should take; both stand in `signoff/pending`. The CI run on a50f86a, which
changed documents only, took 3893 s and 13029 s (217 minutes). The earlier CI run on 9f58249,
with three leaves extracted and eight benches at a time, took 1450 s and 8905 s (148 minutes). The
time of each bench in the run named above, summed over its runs (`python3 doc/bench_times.py`
on the run's folder; each ngspice run is one thread, and four shared the machine):

| bench | runs | minutes | slowest run (minutes) |
|---|---|---|---|
| op | 34 | 34.0 | 1.29 |
| pd_events | 12 | 14.9 | 1.84 |
| tc | 4 | 13.8 | 6.46 |
| powerdown | 9 | 13.6 | 1.90 |
| supply_dip | 12 | 13.0 | 1.36 |
| startup | 10 | 10.7 | 1.23 |
| model_tc | 4 | 10.7 | 3.10 |
| supply_sag | 8 | 9.5 | 2.13 |
| supply_descent | 4 | 9.3 | 2.41 |
| supply_pause | 4 | 5.3 | 1.99 |
| stb_core | 8 | 4.7 | 1.95 |
| model | 8 | 4.6 | 0.79 |
| stb_vbe | 8 | 3.8 | 2.01 |
| psrr | 4 | 1.4 | 0.55 |
| noise | 1 | 0.2 | 0.23 |
| all | 130 | 149.6 | |

The planted faults of signoff/gainmatch.toml took about 70 minutes of runs more, the nine
leaves' own configurations 11 and gm_top's 14. Each bench's time-out is at least three times
its slowest run in that CI run: tc has 20 minutes, model_tc 10, the stability benches 6 and 7,
and gm_top's rejection bench 5 (its slowest run took 91 s). The drawn cells' Vref bench has 10
minutes against its slowest run of 146 s (gm_top at slow).

`make bench BENCH=tc CORNER=slow` runs one bench at one corner while designing, and `make
layout` writes build/layout/CELL.gds for each leaf, then the block's build/layout/gm_top.gds
and its LEF abstract, build/layout/gm_top.lef. `python3 doc/layout_png.py` draws the layout
plots from them. Runs too long for CI are make targets
whose results are recorded in Records of the long runs, failures too: `make crossings` (the
corners where the ranges cross), `make ramp` (a start from a 10 ms supply ramp), `make
mismatch` (300 fixed-seed samples at tt) and `make model` (the model over temperature at every
corner and over supply and temperature at tt, and its mismatch and noise terms). `make plots`
draws the datasheet's curves from the last sign-off run and those records.

## Layout of the repository

| folder | contents |
|---|---|
| layout | one Magic script for each leaf, using the kit's device generators, and gm_top.tcl, which places the leaves, routes them on one channel and writes the LEF |
| circuits | one hand-written subcircuit per leaf cell, gm_loop and gm_top, and strings.py, which typed out the equal-segment resistor strings and the Q2 array in them |
| benches | ngspice decks, their post scripts, the noise and model commands and the supervisor's input stage |
| gainmatch | measurement code (box temperature coefficient, sigma over mean, settling time, peak) and the error and noise model of Vref |
| signoff | the configuration of the whole reference, one of kind analog for each leaf and one for the drawn block (gm_top), the copy of the locked limits, and the pending list |
| tests | pytest known-answer tests, their inputs in tests/cases, planted faults in tests/faults |
| doc | datasheet, design review, design notes, records of the long runs, and the scripts that draw their plots |

Python packages are numpy, scipy, matplotlib and pytest, pinned in requirements.txt.
