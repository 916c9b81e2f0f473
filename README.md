# gainmatch-reference

gainmatch-reference is an untrimmed 0.6 V bandgap reference hard block on SKY130 (sky130A)
for the always-on supervisor and sleep-mode rail of a power-management chip. It draws about
1.28 uA from a 1.62 to 1.98 V supply and works from 0 to 70 C.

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

The figures below come from the CI run (.ci/run in a clean clone) on commit 582b64f, whose
`signoff run signoff/gainmatch.toml` ended SIGNOFF OPEN with only its two rows that stand in
`signoff/pending` missed. gm_core, gm_ota_err and gm_outmirror were extracted from their layouts
(capacitance only) and the other cells simulated as schematics. Corners are tt (1.8 V, 27 C),
slow (ss, high R and C, 1.62 V, 0 C), fast (ff, low R and C, 1.98 V, 70 C) and sf_cold (sf,
1.62 V, 0 C), the crossing with the lowest rejection. The mismatch row uses 30 fixed-seed
samples at tt. The datasheet gives every figure at every corner.

| figure | limit | result | worst at | bench |
|---|---|---|---|---|
| Vref at tt | 594 to 606 mV | 599.98 mV | tt | op |
| Vref at every corner | 582 to 618 mV | 598.36 to 599.98 mV | fast | op |
| sigma/mean of Vref, 30 samples | at most 0.6 % | 0.374 % | tt | op |
| box temperature coefficient at tt | at most 50 ppm/C | 29.1 ppm/C | tt | tc |
| box temperature coefficient at every corner | at most 100 ppm/C | 30.7 ppm/C | slow | tc |
| rejection at 100 Hz | at least 40 dB | 57.4 dB | sf_cold | psrr |
| supply current at tt | at most 1.5 uA | 1.282 uA | tt | op |
| start-up to 1 %, 0 and 70 C | at most 500 us | 432 us | slow, 0 C | startup |
| error loop phase margin, 0 and 70 C | at least 50 deg | 60.7 deg | fast, 0 C | stb_core |
| VBE loop phase margin, 0 and 70 C | at least 50 deg | 68.8 deg | fast, 70 C | stb_vbe |
| output noise at 1 kHz, tt | at most 3 uV/rtHz | 1.16 uV/rtHz | tt | noise |
| model against transistors, 0 and 70 C | at most 3 mV | 0.005 mV | slow, 0 C | model |
| stretch: sigma/mean | at most 0.4 % | 0.374 % | tt | op |
| stretch: rejection at 100 kHz | at least 20 dB | 26.1 dB | fast | psrr |

Rows of the project's own on supply events and power-down, same run:

| figure | limit | result | worst at | bench |
|---|---|---|---|---|
| peak Vref after a 400 us sag to 1.2 V that reaches the VBE loop's limit | at most +3 % | +1.90 % | sf_cold | supply_sag |
| peak Vref after any 400 us sag to 1.2 or 1.4 V | at most +3 % | +4.68 % (missed) | fast, 1.2 V | supply_sag |
| peak Vref after a ramp paused 700 us at 1.3 V | at most +3 % | +6.50 % (missed) | tt | supply_pause |
| Vref back within 1 % after a sag or a paused ramp | at most 500 us | 141 us | sf_cold, paused ramp | supply_sag, supply_pause |
| peak Vref during a start from a 10 us ramp, 0 and 70 C | at most +10 % | +7.49 % | fast, 0 C | startup |
| peak Vref after pd falls, and after the pd events | at most +10 % | +7.14 % | fast, pd released during a ramp | powerdown, pd_events |
| Vref within 1 % after pd falls, and after the pd events | at most 500 us | 435 us | slow, 5 us pd pulse | powerdown, pd_events |
| Vref and vdiv error 2 ms after a sag, a paused ramp or a wake-up (slow, sf_cold) | at most 0.1 % and 1 mV | 0.021 % and 0.13 mV | slow | all three |
| supply current with pd high, tt | at most 1 nA | 0.72 nA | tt | powerdown |
| supply current with pd high, 0 and 70 C | at most 10 nA | 1.03 nA | fast, 70 C | powerdown |
| box temperature coefficient at tt, as simulated | at most 30 ppm/C | 29.1 ppm/C | tt | tc |
| the model's box at tt with the resistors' coefficient | at most 30 ppm/C | 28.5 ppm/C | tt | model_tc |

The two missed rows are cases where neither loop reaches its limit: the 10 us supply step
itself reaches vref through the lag of vg2 and the drain junctions of M3 and M5, against the
block's 2 pF (design notes). Both stand in `signoff/pending` with three recorded attempts.

The benches that need only the settled state now start from the operating point rather
than from zero, which moved the box temperature coefficient from 28.6 to 29.1 ppm/C at tt
and from 28.1 to 30.7 ppm/C at slow, because the earlier bench read Vref 1.2 ms after a
start, before the divider had drained (design notes, Sign-off time).

The model takes its parameters from block simulations at each corner and predicts what CI
cannot afford to simulate: sigma/mean 0.366 % term by term on commit 50d3988 (two 300-sample
runs of `make mismatch` there give 0.349 % and 0.372 %, pooled 0.361 %), 1.10 uV/rtHz of
noise at 1 kHz against the bench's 1.15, and the box temperature coefficient once the
resistors' own coefficient, which ngspice drops, is put back (28.5 ppm/C at tt, and 26.9 to
32.8 ppm/C at the other corners).

Each drawn cell passes DRC, LVS and the whole reference's Vref with that cell extracted in its
own configuration. Rows of the project's own in signoff/gainmatch.toml also hold every headroom
margin, each loop's gain, the divider error after start-up, a rejection of at least 46 dB, the
recovery from 50 us supply dips to 1.0, 0.5 and 0 V, and a limit detector that stays quiet
after a normal start and fires in a 1.2 V sag. All four planted faults (two in the divider,
the drive discharge gated from pd, and a missing pd switch on drive) and the layout fault are
caught.

## Blocks

| cell | contents | view |
|---|---|---|
| gm_core | Q1 at the centre of a 5 x 5 pnp array with the 24 Q2 units around it; mirror units M1 (three), M2 and M3 interdigitated with end dummies, each above its own ten-segment string | drawn |
| gm_ota_err | error amplifier: nfet pair as a cross-coupled quad, pfet stacks as load, tail and bias from one degenerated unit on vg | drawn |
| gm_outmirror | M4 and M5 interdigitated (D M4 M5 M5 M4 D) with their strings; R1, R2 and R3 as one interdigitated array of 35 equal segments with end dummies, so the ratios that set Vref share one centre | drawn |
| gm_ota_vbe | VBE amplifier: pfet pair, nfet load, 15 pF dominant pole, an nfet driving a diode unit on vg2, the limit detector beside that nfet, and the switches that empty its drive node | schematic |
| gm_divider | two lvt pfet diodes in series from ve1, and the start-up equaliser with its timer | schematic |
| gm_startup | pulls vg low while the core current is under about a quarter of nominal | schematic |
| gm_load | 12 pF of MIM on vref, placed by gm_top, which with R3 filters supply steps | schematic |
| gm_control | power-down switches on vg and vg2, and the hold that the kick or the VBE loop's limit detector starts | schematic |
| gm_ready | ready: a nor of pd, the kick, the hold, both loops' limits and a fast supply fall, held low until the equaliser has let go, with a release delay | schematic |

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
wall time and the CPU time of the whole job. The CI run named above took 1051 s of wall time
and 6595 s (110 minutes) of user CPU time on 8 cores: 13 min 3 s for the rows of
signoff/gainmatch.toml, 115 s for its four circuit faults, and at most 2 minutes for each drawn
cell's configuration. The CPU time of each bench in that run, summed over its runs (`python3
doc/bench_times.py` on the run's folder; each ngspice run is one thread):

| bench | runs | CPU minutes | slowest run (minutes) |
|---|---|---|---|
| op | 34 | 30.4 | 1.07 |
| pd_events | 12 | 10.5 | 1.18 |
| startup | 12 | 9.6 | 0.92 |
| tc | 4 | 8.7 | 3.17 |
| supply_dip | 12 | 8.3 | 0.99 |
| powerdown | 9 | 7.9 | 1.14 |
| supply_sag | 8 | 6.3 | 1.55 |
| model_tc | 4 | 4.9 | 1.27 |
| supply_pause | 4 | 4.0 | 1.45 |
| model | 8 | 2.8 | 0.50 |
| stb_vbe | 8 | 2.6 | 1.05 |
| stb_core | 8 | 2.2 | 0.58 |
| psrr | 4 | 0.8 | 0.29 |
| noise | 1 | 0.2 | 0.22 |
| all | 128 | 99.1 | |

A bench's time varies with the load of the machine. Without op, the same benches took 22 %
more CPU time here than in a run of 97383cf, whose op bench started from the operating point
and left fewer long runs beside them, and tc took nearly twice as much. Each bench's time-out in signoff/gainmatch.toml is
at least five times its slowest run there, and the drawn cells' Vref bench has 10 minutes
against its slowest run of 111 s (gm_ota_err at slow, whose .op needs true gmin stepping).

`make bench BENCH=tc CORNER=slow` runs one bench at one corner while designing, and `make
layout` writes build/layout/CELL.gds for each drawn cell. Runs too long for CI are make targets
whose results are recorded in Records of the long runs, failures too: `make crossings` (the
corners where the ranges cross), `make ramp` (a start from a 10 ms supply ramp), `make
mismatch` (300 fixed-seed samples at tt) and `make model` (the model over temperature at every
corner and over supply and temperature at tt, and its mismatch and noise terms). `make plots`
draws the datasheet's curves from the last sign-off run and those records.

## Layout of the repository

| folder | contents |
|---|---|
| layout | one Magic script for each drawn cell, using the kit's device generators |
| circuits | one hand-written subcircuit per leaf cell, gm_loop and gm_top, and strings.py, which typed out the equal-segment resistor strings and the Q2 array in them |
| benches | ngspice decks, their post scripts, the noise and model commands and the supervisor's input stage |
| gainmatch | measurement code (box temperature coefficient, sigma over mean, settling time, peak) and the error and noise model of Vref |
| signoff | the configuration of the whole reference, one of kind analog for each drawn cell, the copy of the locked limits, and the pending list |
| tests | pytest known-answer tests, their inputs in tests/cases, planted faults in tests/faults |
| doc | datasheet, design review, design notes, records of the long runs, and the scripts that draw their plots |

Python packages are numpy, scipy, matplotlib and pytest, pinned in requirements.txt.
