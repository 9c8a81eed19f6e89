# thinstep

thinstep is an 8-bit, 50 MS/s differential current-steering DAC on IHP SG13G2 for the transmit
baseband of a duty-cycled radio. Full scale is 320 uA (1.25 uA per LSB) into two 1 kOhm rppd
loads, from a 1.08 V to 1.32 V supply over -40 C to 85 C. The DAC must return within 0.5 LSB of
full scale 100 ns after power-down is released, so the bias line is its critical node.

Each current source is a T-shaped transistor (TST) stack: a 1.0/0.5 um drain-side device over
four 0.5/1.3 um source-side devices in series, all on one gate. The stack has the matching of a
0.5/5.2 um device but spreads its gate over short units on the array's poly pitch, and the bias
bank is built from the same unit, so full scale tracks the array over the corners.

```
 d[7:0] --> input register --> decoder --> th[14:0], bn[3:0] --> latch drivers --> swp, swn (19 pairs)
 clk ---------^  (logic, vddd)                     clk ------------^                  |
                                                                               NMOS switches --> outp, outn
 iref --> bias mirror --vbias--> TST array: 15 x 16 + 8 + 4 + 2 + 1 units --tail[18:0]--^   (1 kOhm rppd to vdda,
 pd -------^                                                                                 1 pF next stage)
```

## Results

The source array is drawn and extracted (capacitance only), and every bench of the whole DAC
simulates that extracted array; the bias block, drivers and switches are schematics, with an
estimated 100 fF of wiring on each output. Unless a section says otherwise, the figures come from
the `signoff run` steps of a clean-clone `.ci/run` on commit e3e31da, whose circuits, benches and
scripts are those of this commit. The View column says whether a figure comes from the extracted
array, a schematic or the model. Mismatch figures are the worst of the draws named.

| Row | Specification | typ | slow_cold | fast_hot | Bench | View |
|---|---|---|---|---|---|---|
| Ramp step error (function_typ, function) | 0.5 LSB at most | 0.0021 LSB | 0.0027 LSB | 0.0017 LSB | ramp | extracted array |
| DNL, worst code | 0.5 LSB at most | 0.28 LSB | 0.34 LSB | 0.24 LSB | linearity, 20 draws | extracted array |
| INL, endpoint fit | 1.0 LSB at most | 0.42 LSB | 0.50 LSB | 0.37 LSB | linearity, 20 draws | extracted array |
| Wake-up to 0.5 LSB | 100 ns at most | 53.5 ns | 52.3 ns | 45.7 ns | wakeup | extracted array |
| Full-scale step settling | 12 ns at most | 8.39 ns | 10.10 ns | 6.89 ns | step | extracted array |
| SFDR, -1 dBFS at 4.895 MHz | 50 dBc at least (stretch 56) | 57.26 dBc | 55.22 dBc | 58.91 dBc | linearity, 20 draws (stretch missed at slow_cold draw 20) | model |
| Model INL against transistor INL | 0.25 LSB at most | 0.036 LSB | 0.033 LSB | 0.037 LSB | linearity, 20 draws | model against extracted array |
| Supply current, toggling | 1.0 mA at most | 0.534 mA |  |  | supply | extracted array |
| Power-down current at 20 us (change over the last microsecond 0.000 uA; vddd 0.134 uA) | 5 uA at most (stretch 0.5, met) |  |  | 0.446 uA | powerdown | extracted array |
| Logic bench failures | 0 | 0 of 2332 checks |  |  | logic | RTL |
| Unknown outputs after reset | 0 | 0 of 95 checks |  |  | logic | RTL |
| Setup and hold slack, slow and fast corners, 5 % derate | 0 ns at least | 7.585 / 0.127 ns |  |  | flow | routed logic |
| Routing violations | 0 | 0 |  |  | flow | routed logic |
| Unit current sigma (own row) | 2.2 % at most | 1.56 to 1.62 % | 1.86 to 1.93 % | 1.35 to 1.40 % | unit_mc, 2 seeds of 200 units | schematic (single units) |
| Full scale, no mismatch (own row) | 306 to 332 uA | 319.59 uA | 310.04 uA | 327.76 uA | linearity | extracted array |
| Full scale, 20 draws a corner (own row) | 306 to 332 uA | 281.75 to 343.73 uA | 266.07 to 337.85 uA | 294.50 to 349.66 uA | linearity, 20 draws (missed: 9, 14 and 9 draws outside; pending) | extracted array |
| SFDR without mismatch (own row, planted model fault) | 50 dBc at least | 68.57 dBc | 68.49 dBc | 68.62 dBc | linearity | model |
| Lowest tail in a step, MSB / 1-unit cell (own rows) | 0.3 V at least | 0.629 / 0.626 V | 0.442 / 0.438 V | 0.816 / 0.814 V | step | extracted array |
| Power-down current, latches started flipped (own row) | 5 uA at most |  |  | 0.446 uA | powerdown_flipped | extracted array |
| Wake-up after 20 ns of power-down (own row) | 100 ns at most |  |  | 65.9 ns | wakeup_short | extracted array |
| Wake-up, 0 pF on the reference (own row) | 100 ns at most |  |  | 82.9 ns | wakeup_no_cpin | extracted array |
| Wake-up, 0.5 pF on the reference (own row) | 100 ns at most |  | 86.8 ns |  | wakeup_large_cpin | extracted array |
| Array DNL from the 19 cell currents (array_dnl) | 0.5 LSB at most | 0.30 LSB | 0.35 LSB | 0.26 LSB | array_cells, 20 draws | extracted array alone |

Figures of the same runs that no row judges:

| Figure | typ | slow_cold | fast_hot | Bench | View |
|---|---|---|---|---|---|
| Glitch of the full-scale step, area against the step (larger of up and down) | 18.7 pV s | 19.9 pV s | 17.9 pV s | step | extracted array |
| Glitch peak of the full-scale step, against the step | 31.7 LSB | 23.2 LSB | 40.5 LSB | step | extracted array |
| Clock feedthrough with the code held, peak | 0.157 LSB | 0.158 LSB | 0.151 LSB | step | extracted array |
| Glitch impulse of the major transition (mean of 127 to 128 and back) | 4.89 pV s | 3.69 pV s | 3.84 pV s | linearity, driver step | model |
| Settling lag of a one-LSB change (driver delay and output time constant) | 2.41 ns | 3.58 ns | 1.77 ns | linearity, driver step | model |
| Output noise density at 1 MHz, mid-scale (estimate from .noise) | 7.86 nV/rtHz | 7.68 nV/rtHz | 7.81 nV/rtHz | linearity | extracted array |
| Model DNL against transistor DNL, worst of 21 runs a corner | 0.011 LSB | 0.010 LSB | 0.011 LSB | linearity | model against extracted array |

The ramp runs without mismatch, so its step error shows that every code converts in time, not
how well the units match. Full scale with mismatch stays in signoff/pending: the 60 draws run
from 266.07 to 349.66 uA, 32 of them outside the band, mostly from the bias mirror on the 10 uA node, and three attempts with larger or
held mirror devices met the band only by waking in 160 to 440 ns (doc/design_notes.md,
"Full scale spreads with mismatch").

The SFDR row holds at every draw. Its worst, 55.22 dBc at slow_cold draw 20, is the draw with
the worst INL (0.50 LSB), and misses the 56 dBc stretch goal, which every other draw meets (next
57.26 dBc at typ draw 20). Without mismatch the model gives 68.5 to 68.6 dBc, near the 67.86 dBc
of an ideal 8-bit transfer, so the spurs come from the draws' unit errors; the dynamic terms
moved the SFDR of a draw by about 1 dB against its static transfer alone.

### Crossings

`make crossings` runs the shortest bench of each block once, without mismatch, at the
specification's crossings (benches/crossings.toml). Extracted array, run on these circuits with
the benches of commit 252f8d1; the linearity figures were run again after the supply fix of
doc/design_notes.md ("Linearity bench at 1.2 V at every corner"). Every row is met. The crossings
were not run again after the wake-up deck moved to reltol 1e-3 (0.7 ns later at typ) and the
linearity bench took in the model, so no model figure is given for them.

| Crossing | Wake-up | Step settling | Full scale | Lowest tail MSB / LSB | Unit sigma, 2 seeds | vbias to 0.2 % |
|---|---|---|---|---|---|---|
| ff, 85 C, 1.08 V | 68.4 ns | 7.01 ns | 321.07 uA | 0.602 / 0.600 V | 1.35 to 1.40 % | 75.8 ns |
| ss, -40 C, 1.08 V, fast passives | 60.3 ns | 7.19 ns | 310.34 uA | 0.443 / 0.440 V | 1.86 to 1.93 % | 64.6 ns |
| ff, 85 C, 1.32 V, slow passives | 62.5 ns | 9.92 ns | 327.00 uA | 0.809 / 0.807 V | 1.35 to 1.40 % | 68.1 ns |
| tt, vdda 1.08 V, vddd 1.32 V | 62.1 ns | 8.47 ns | 315.49 uA | 0.522 / 0.519 V | 1.56 to 1.62 % | 67.8 ns |
| tt, vdda 1.32 V, vddd 1.08 V | 24.7 ns | 8.34 ns | 322.99 uA | 0.736 / 0.733 V | 1.56 to 1.62 % | 27.7 ns |

DNL and INL without mismatch stay below 0.015 LSB at every crossing. The bias bench overshoots
by 8.0 % at ff, 85 C, 1.32 V with slow passives and settles within the wake-up limit.

### Wake-up cases

`make wakeup-cases`, extracted array, without mismatch, run on these circuits and benches after
the CI run named above, whose rows repeat the figures of the three corners to 0.001 ns. The
datasheet states the range that these cases hold: a reference current of 10 uA from a source with
0 to 0.5 pF on its output, and a power-down of 20 ns or longer. The nominal case is the wakeup
row (300 ns power-down, 0.2 pF). The cases that bite are own rows in CI at the corner named.

| Case | typ | slow_cold | fast_hot | In CI |
|---|---|---|---|---|
| nominal, 300 ns power-down, 0.2 pF | 53.5 ns | 52.3 ns | 45.7 ns | wakeup, three corners |
| 20 ns power-down | 63.0 ns | 60.3 ns | 65.9 ns | wakeup_short at fast_hot |
| 10 us power-down | 55.4 ns | 54.3 ns | 42.4 ns | no |
| 0 pF on the reference | 80.2 ns | 73.0 ns | 82.9 ns | wakeup_no_cpin at fast_hot |
| 0.5 pF on the reference | 73.4 ns | 86.8 ns | 80.3 ns | wakeup_large_cpin at slow_cold |
| 1 pF on the reference, wake-up deck at reltol 1e-4 (commit 252f8d1) | 95.2 ns | 135.9 ns | 100.2 ns | no; outside the stated range |

### TST against the long-channel baseline

`make baseline`, both arrays as schematics without wiring loads, typ, run on these circuits and
benches (the wake-up deck at reltol 1e-3; at 1e-4 the two woke in 48.59 and 42.02 ns). The
baseline unit is one 0.55/6.0 um sg13_lv_nmos, the TST's equivalent W/L, sized to the same unit
sigma at slow_cold; both share one bias block, with the boost scaled to each array's charge.

| Figure | TST | Long channel |
|---|---|---|
| Wake-up to 0.5 LSB | 50.26 ns | 43.64 ns |
| vbias settling | 54.89 ns | 48.85 ns |
| Gate area a unit | 3.10 um2 | 3.30 um2 |
| Gate area on vbias (array and bank) | 1190 um2 | 1267 um2 |
| vbias capacitance at the operating point | 8.34 pF | 9.07 pF |
| Charge to bring vbias up from 0 V | 2.97 pC | 2.75 pC |
| vbias | 0.545 V | 0.492 V |
| Unit output resistance, 0.63 V tail | 12.0 MOhm | 6.8 MOhm |
| Unit sigma, slow_cold, 2 seeds of 200 units | 1.88 to 2.01 % | 1.82 to 2.14 % |

The TST does not wake faster: its source devices in triode load vbias with about as much
capacitance per um2 as a long device, and its bank sits higher and needs more charge
(doc/design_notes.md, "TST wakes no faster than a long-channel unit"). It keeps the higher
output resistance.

### Layout of the source array

`make layout` draws the array with layout/array.py (klayout.db) from design/placement.txt into
build/gds/thinstep_array.gds: 164.00 x 70.86 um, 255 units and the dummy ring on one poly
pitch, rows mirrored in pairs on a shared vbias line, tails on Metal3 to one side. The script's
own measurements: largest distance from N+ outside a well to a substrate tie 1.620 um (LU.b,
margin 18.38 um); smallest space beside a wide line 0.565 um on Metal1 (margin 0.345 um) and
1.770 um on Metal2 (margin 1.53 um); no line on the other metals is wide enough for the rule. Extracted wiring: 1331 fF in all, 580 fF on vbias, 66 to
92 fF on each unary tail and 18 to 36 fF on each binary tail. signoff/thinstep_array.toml holds
DRC, LVS and extraction and the row array_dnl: in the same CI run DRC is clean, LVS matches 1275 devices and 21 ports, array_dnl reads 0.30, 0.35 and 0.26 LSB at worst over 20 draws at typ, slow_cold and fast_hot, and the planted fault (a dummy's middle node left open) is caught by LVS, so that configuration ends SIGNOFF PASS.

![source array](doc/layout_array.png)

### Error and noise model

thinstep/model.py runs inside the linearity bench, once for each corner and draw, and is fitted
to three block runs of that run:

| Block run | Session | What the model takes from it | CPU a run |
|---|---|---|---|
| Eight cell patterns after the code sweep: codes 255 and 0 with the load supply raised by 0, 0.16 and 0.32 V, and codes 127 and 128 | the sweep's own session, so the same draw | each cell's current as a quadratic in its output node's voltage (a 0 V source in every tail), and each load's resistance as a line in its current | part of the sweep's 135 to 167 s (8 of its 264 holds) |
| `.noise` at code 128, without KLU | its own session | output noise density, integrated to 25 MHz and added to the samples as white noise with a fixed seed; an estimate, because ngspice's devices are silent in transient and it has no periodic noise analysis | 7 to 15 s |
| Driver step: codes 127, 127, 128 and 127 through kit buffers, the real drivers and 1 pF loads | its own session | the error area of a code change: a settling lag times the code step, and a glitch that grows with the weight of the binary cells that switch, whichever way | 26 to 33 s |

The model solves each output node against its load for every code, so the code-dependent output
resistance against the 1 kOhm loads comes in with the unit and cell errors. Its INL is compared
at every code with the transistor INL of the same sweep, which is never used to fit it
(model_inl_error_lsb). In the draw plotted in the datasheet that error is a smooth bow of about
0.03 LSB, largest near mid-scale, so it is common to the cells rather than a cell's own, and over
the 63 runs its worst lies between 0.025 and 0.037 LSB; its cause was not found. For the spectrum, each sample is the mean output over its 20 ns period: the
static level of the code, plus the fitted error area of the change into it over the period, plus
noise. The tone is -1 dBFS at 401/4096 of 50 MHz (4.8950 MHz), coherent over 4096 samples, with no
window; model_sfdr_dbc is the tone against the largest other bin. The samples are not divided by
the sinc of the hold, so spurs near 25 MHz are not lowered by it. An ideal 8-bit transfer gives
67.86 dBc for this tone.

A fit of six codes (127, 127, 128, 127, 255, 0) in the first CI run gave the unary cells about a
tenth of the binary cells' glitch for each unit switched, and the four-code step that replaced it
moved the SFDR by 0.03 to 1.1 dB (doc/design_notes.md, "Model runs over the CPU budget"). The
glitch of the full-scale step and the clock feedthrough, which the model does not need, are read
from the step bench. `make model CORNER=ss` runs the bench at one corner without mismatch and
writes the INL and spectrum plots under build/model/.

### Logic and flow

| Check | Command | Result |
|---|---|---|
| Self-checking bench: every code in three orders through the register and decoder against an independent reference model, resets asynchronously in four clock phases, one-cycle latency, outputs that change between clock edges | benches/logic/thinstep_logic_tb.sv, `python3 -m thinstep.logic` | failures = 0 of 2,332 checks |
| Reset test: every output bit after reset with d unknown and no clock, at five instants | benches/logic/thinstep_logic_reset_tb.sv | reset_unknowns = 0 of 95 checks |
| Stock OpenROAD flow for ihp-sg13g2 (flow/), slow and fast corners, 5 % derate, 50 MHz, outputs 11 ns before the next edge (the 9 ns output budget) | `python3 -m thinstep.flow` | setup slack 7.585 ns, hold slack 0.127 ns (fast corner), 0 violations after detailed routing; 48 CPU seconds |

The flow routes the 71 cells of the logic in a 94 x 94 um die, whose core is the smallest that
takes the stock grid's straps. The reset input is a false path, because it has no phase relation
to clk and its release can cost one sample only.

## Blocks

| Block | File | Contents |
|---|---|---|
| thinstep_bias | design/thinstep_bias.sp | NMOS input stacks, low-voltage cascode PMOS mirror (ratio 16), bank of 129 TST units, power-down switch and clamps, RC-timed wake-up boost |
| thinstep_array | design/thinstep_array.sp, layout/array.py | 255 TST units in 15 unary cells of 16 and binary cells of 1, 2, 4 and 8, typed out by design/array_netlist.py from design/placement.txt, and drawn by layout/array.py |
| thinstep_drivers | design/thinstep_drivers.sp | clock buffer and 19 master-slave latch drivers whose cross-coupled output stage crosses near 0.9 of vdda |
| thinstep_switches | design/thinstep_switches.sp | 19 NMOS pairs with one 0.5 um finger per unit, two 1.00 kOhm rppd loads |
| thinstep_core | design/thinstep_core.sp | hand-written level that connects the four, with an estimated 100 fF of wiring (kit cparasitic) on each output; the array's wiring comes from its extraction |
| thinstep_logic | rtl/thinstep_logic.sv | input register with asynchronous reset to mid-scale, binary-to-thermometer decoder |

design/placement.py writes the placement table (an 18 x 18 grid with the dummy ring), and
`make check-generated` regenerates it, the array netlist, the typed-out benches and the
baseline's netlists and compares them with the committed files.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.08 V to 1.32 V |
| vddd | supply | logic supply, same range |
| vss | ground | the only ground |
| iref | in | 10 uA into the pin from a source on vdda with 0 to 0.5 pF on its output, opened in power-down |
| pd | in | power-down, active high; 20 ns at least |
| clk | in | 50 MHz sample clock, held low in power-down |
| d[7:0] | in | offset-binary code, sampled on the rising edge of clk |
| rst_n | in | asynchronous reset of the logic to mid-scale, active low |
| outp, outn | out | differential output, 1 kOhm to vdda each, 1 pF next stage |

The switches follow the falling clock edge after the register, so a code appears at the output
one and a half periods after it is sampled. A high data bit steers its cell to outn, so
outp - outn rises with the code.

## Set-up and use

Two commands set up a fresh machine and run the main job and the tests:

    make sim CORNER=typ     # ramp, wake-up and step of the whole DAC at one corner (tt, ss, ff also name corners)
    make test               # regenerated netlists compared, then pytest

Both install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest,
klayout), build the logic for ngspice's d_cosim and draw the array first. Other targets:

| Target | Runs |
|---|---|
| `make mc SEEDS=20` | linearity (DNL, INL, full scale, and the model's INL error and SFDR) over 20 fixed seeds at the three corners |
| `make model CORNER=ss` | linearity and its model at one corner without mismatch, with the model's INL and spectrum plots in build/model/ |
| `make datasheet` | doc/datasheet.md and its plots, from the last `signoff run` in build/signoff/thinstep and the folders of `make baseline` |
| `make unit-mc` | unit Monte Carlo at the three corners |
| `make bias`, `make bias-crossing` | bias bench at the three corners, and at ff, 85 C, 1.08 V |
| `make wakeup-cases` | wake-up after 20 ns and 10 us of power-down, and with 0 and 0.5 pF on the reference, at the three corners |
| `make full-scale-draws` | full scale at the operating point, 20 draws at the three corners |
| `make crossings` | bias, step, wakeup, linearity and unit_mc at the crossings of benches/crossings.toml |
| `make baseline` | the TST and the long-channel baseline side by side |
| `make layout` | draws the array into build/gds and prints its rule margins |
| `make case-restart` | linearity deck with `.options itl2=3` beside the normal deck |
| `make case-flipped` | power-down bench with the latches forced to the opposite states |
| `make signoff` | `signoff run signoff/thinstep.toml`, as CI runs it |

CI runs `.ci/run`, which installs what it uses, builds from source, runs the tests and
`signoff run` on every configuration in signoff/, prints signoff/pending and the CPU minutes of
the sign-off runs.

## Sign-off

The project needs the `signoff` command on the machine. It runs every bench at the typ
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 85 C) corners and holds
each figure to the specification's rows in signoff/thinstep.limits.toml and
signoff/thinstep_array.limits.toml, copies of the locked limits. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending, which holds the rows not met yet. The logic bench and the flow are command
benches that no corner reaches (`no_corners`), whose rows are printed at typ. Three planted
faults are patches that signoff applies to a copy: the iref switch gate tied to vdda
(powerdown_current), a decoder slip (logic_bench), and the outp switch of cell 7 on the tail of
cell 8 (sfdr_nominal, the model's SFDR without mismatch); a fourth, in
signoff/thinstep_array.toml, leaves a dummy's middle node open for LVS to find.

Only full_scale_mismatch stays in signoff/pending. The configuration thinstep therefore ends
SIGNOFF OPEN and thinstep_array SIGNOFF PASS. The sfdr_stretch row is printed and missed at one
draw; it gates nothing.

## CPU time

Each bench run is one ngspice process on one thread. The times below come from the run logs of
the clean-clone CI of commit a09dfda, on this 8-core machine with eight runs at once, so they are
close to CPU seconds (`python3 -m thinstep.cputime`). The commits after it change documents only.
The CI of commit a9b3360, with the same benches, read 282.6 CPU minutes. That of commit e3e31da
ran beside a second copy of itself for its first 22 minutes, which stretched its run times to
374.3 minutes, so it is not used.

| Bench | Seconds a run | Runs in CI | Minutes in all |
|---|---|---|---|
| linearity: sweep and cell patterns, `.noise`, driver step and model | 164 to 211 (sweep 132 to 171, `.noise` 7 to 14, driver step 24 to 33) | 66 (60 draws, 3 without mismatch, 3 in the planted model fault) | 204.9 |
| ramp | 656 to 757 | 3 | 36.1 |
| wakeup | 140 to 144 | 3 | 7.1 |
| wakeup_short, wakeup_no_cpin, wakeup_large_cpin | 113 to 141 | 1 each | 6.3 |
| step | 85 to 88 | 3 | 4.4 |
| array_cells (thinstep_array) | 4 to 7 | 60 | 4.4 |
| supply | 102 | 1 | 1.7 |
| powerdown, powerdown_flipped | 47 to 50 | 3 | 2.5 |
| flow (OpenROAD, one thread) | 44 | 1 | 0.7 |
| logic (Icarus) | under 1 | 2 | 0.0 |
| other planted faults (both configurations) | 1 to 347 | 4 | 6.8 |
| unit_mc | 7 to 8 | 6 | 0.7 |
| cell netlists, extraction | 1 to 5 | 6 | 0.3 |
| total printed by `.ci/run` (cpu_minutes) |  |  | 275.9 |

The whole of `.ci/run` took 39 minutes of wall time and 275.9 CPU minutes of sign-off runs:
under the 300-minute cap and far above the 200-minute aim. The first clean-clone CI of the model
(commit 5cc1403, a six-code driver step) read 304.8 CPU minutes, over the cap; the cuts that
followed are in doc/design_notes.md ("Model runs over the CPU budget"). The linearity bench holds
74 % of the total, its sweep alone 57 %; the sweep's cost is in the Newton iterations at the code
changes (doc/design_notes.md, "CI far over its CPU budget"). Each ngspice session of the model
spends about 4 s reading the netlist and 2 to 5 s on its operating point, through gmin stepping.
The host's load moved the total of one commit by about 10 % between two earlier runs, so the
margin to the cap is thin. Pinned to two cores, a linearity run took as long as with eight runs
at once (163 to 170 s for the sweep alone, commit 252f8d1), so a 2-core machine would need about
140 minutes of wall time, over CI's 120-minute limit. Each ramp takes 11 to 13 minutes, over the
10 minutes a run aimed at (doc/design_notes.md, "Ramp over 10 minutes a run"); every time-out is
at least twice the longest measured run. The make targets outside CI (wake-up cases, crossings,
baseline, full-scale draws, bias) are not counted here.

## Documents

- doc/datasheet.md, with its plots, is written by `make datasheet` (thinstep/datasheet.py) from the
  final clean-clone CI run and `make baseline`.
- doc/design_review.rst holds the review findings and the runs that cover them.
- doc/design_notes.md records each design failure with its cause and fix.
