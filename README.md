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

Every analog block is drawn, and every bench of the whole DAC simulates the four blocks
extracted from their layouts (capacitance only): the bias block, the source array, the drivers
and the switches with their loads. Only the wiring between the blocks is left out, and no
estimated wire load is left in any netlist. Unless a section says otherwise, the figures come from
the `signoff run` steps of a clean-clone `.ci/run` on commit 9453fce, whose circuits and benches
are those of this commit; the commits after it change documents and the datasheet. Its figures
are the same, to the printed digit, as those of the earlier clean-clone CIs of commits 0ae5012, 5597b28 and e46f671, and of the later one of commit 24de004. The View column says whether a figure comes from the extracted
core (all four blocks), a block alone, a schematic or the model. Mismatch figures are the worst of
the draws named.

| Row | Specification | typ | slow_cold | fast_hot | Bench | View |
|---|---|---|---|---|---|---|
| Ramp step error (function_typ, function) | 0.5 LSB at most | 0.0017 LSB | 0.0017 LSB | 0.0014 LSB | ramp | extracted core |
| DNL, worst code | 0.5 LSB at most | 0.25 LSB | 0.31 LSB | 0.21 LSB | linearity, 20 draws | extracted core |
| INL, endpoint fit | 1.0 LSB at most | 0.35 LSB | 0.42 LSB | 0.30 LSB | linearity, 20 draws | extracted core |
| Wake-up to 0.5 LSB | 100 ns at most | 50.4 ns | 41.8 ns | 40.8 ns | wakeup | extracted core |
| Full-scale step settling | 12 ns at most | 8.73 ns | 10.77 ns | 7.22 ns | step | extracted core |
| SFDR, -1 dBFS at 4.895 MHz | 50 dBc at least (stretch 56, met) | 57.98 dBc | 56.27 dBc | 59.34 dBc | linearity, 20 draws | model |
| Model INL against transistor INL | 0.25 LSB at most | 0.040 LSB | 0.043 LSB | 0.037 LSB | linearity, 20 draws | model against extracted core |
| Supply current, toggling | 1.0 mA at most | 0.578 mA |  |  | supply | extracted core |
| Power-down current at 20 us (change over the last microsecond 0.000 uA) | 5 uA at most (stretch 0.5: stretch met by vdda alone; with vddd (0.134 uA, the bench's kit buffers, without the logic's own cells) 0.591 uA, above the stretch goal) |  |  | 0.457 uA | powerdown | extracted core |
| Logic bench failures | 0 | 0 of 2332 checks |  |  | logic | RTL |
| Unknown outputs after reset | 0 | 0 of 95 checks |  |  | logic | RTL |
| Setup and hold slack, slow and fast corners, 5 % derate | 0 ns at least | 7.585 / 0.127 ns |  |  | flow | routed logic |
| Routing violations | 0 | 0 |  |  | flow | routed logic |
| Unit current sigma (own row) | 2.2 % at most | 1.57 to 1.68 % | 1.88 to 2.01 % | 1.35 to 1.45 % | unit_mc, 2 seeds of 200 units | schematic (single units) |
| Full scale, no mismatch (own row) | 306 to 332 uA | 319.68 uA | 306.97 uA | 330.06 uA | linearity | extracted core |
| Full scale, 20 draws a corner (own row, out of reach) | 306 to 332 uA | 308.25 to 348.42 uA | 293.80 to 340.01 uA | 319.85 to 355.36 uA | linearity, 20 draws (24 of 60 outside; pending) | extracted core |
| SFDR without mismatch (own row, planted model fault) | 50 dBc at least | 68.54 dBc | 68.44 dBc | 68.58 dBc | linearity | model |
| Lowest tail in a step, MSB / 1-unit cell (own rows) | 0.3 V at least | 0.619 / 0.601 V | 0.432 / 0.419 V | 0.806 / 0.785 V | step | extracted core |
| Power-down current, latches started flipped (own row) | 5 uA at most |  |  | 0.457 uA | powerdown_flipped | extracted core |
| Wake-up after 20 ns of power-down (own row) | 100 ns at most |  |  | 62.3 ns | wakeup_short | extracted core |
| Wake-up, 0 pF on the reference (own row) | 100 ns at most |  |  | 80.7 ns | wakeup_no_cpin | extracted core |
| Wake-up, 0.5 pF on the reference (own row) | 100 ns at most |  | 91.4 ns |  | wakeup_large_cpin | extracted core |
| Array DNL from the 19 cell currents (array_dnl) | 0.5 LSB at most | 0.30 LSB | 0.35 LSB | 0.26 LSB | array_cells, 20 draws | extracted array alone |
| Array current to 0.2 % after a release (bias_settle, own row) | 90 ns at most | 50.3 ns | 40.0 ns | 32.1 ns | bias | extracted bias and array |
| Full-scale step of the switches to 0.5 LSB (switch_step, own row) | 12 ns at most | 7.67 ns | 9.00 ns | 6.45 ns | switch_step | extracted switches, array schematic |
| Switch-gate crossing spread, 127 to 128 and 0 to 255 (driver_skew, own row) | 20 ps at most | 12.3 ps | 15.8 ps | 9.8 ps | driver_skew | extracted drivers, switches and array schematic |

Figures of the same runs that no row judges:

| Figure | typ | slow_cold | fast_hot | Bench | View |
|---|---|---|---|---|---|
| Glitch of the full-scale step, area against the step (larger of up and down) | 21.6 pV s | 22.5 pV s | 21.5 pV s | step | extracted core |
| Glitch peak of the full-scale step, against the step | 26.2 LSB | 18.9 LSB | 36.1 LSB | step | extracted core |
| Clock feedthrough with the code held, peak | 0.150 LSB | 0.153 LSB | 0.142 LSB | step | extracted core |
| Glitch impulse of the major transition (mean of 127 to 128 and back) | 2.69 pV s | 3.05 pV s | 2.61 pV s | linearity, driver step | model |
| Settling lag of a one-LSB change (driver delay and output time constant) | 2.93 ns | 4.63 ns | 2.29 ns | linearity, driver step | model |
| Output noise density at 1 MHz, mid-scale (estimate from .noise) | 7.86 nV/rtHz | 7.66 nV/rtHz | 7.82 nV/rtHz | linearity | extracted core |
| Model DNL against transistor DNL, worst of 21 runs a corner | 0.011 LSB | 0.012 LSB | 0.012 LSB | linearity | model against extracted core |
| Lowest tail in the switches' own step, MSB / 1-unit cell (gates from kit inverters) | 0.585 / 0.511 V | 0.401 / 0.342 V | 0.781 / 0.701 V | switch_step | extracted switches |
| Held switch gates' disturbance while the masters change | 1.35 mV | 1.06 mV | 1.58 mV | driver_skew | extracted drivers |

The ramp runs without mismatch, so its step error shows that every code converts in time, not
how well the units match. Full scale without mismatch keeps only 0.97 uA to the band's lower edge
at slow_cold and 1.94 uA to its upper edge at fast_hot: the drawn bias moved slow_cold down by
3.1 uA (310.04 uA with only the array drawn), and one bank unit more or less moves every corner by
0.8 %, so the bank was left at 129 units. Full scale with mismatch is out of reach with the 10 uA
reference of the port table: the 60 draws run from 293.80 to 355.36 uA, 24 of them outside the
band, set by the bias mirror on the 10 uA nodes. signoff/thinstep.toml names the records of the
three attempts in the row's `out_of_reach` (doc/attempts/), and doc/design_notes.md ("Full scale
spreads with mismatch") has the analysis: at a fixed reference current the product of a mirror
device's variance and its node's recovery time is fixed, so the band would need several hundred
nanoseconds of wake-up. The row stays printed as unmet and listed in signoff/pending.

The SFDR row holds at every draw, and so does the 56 dBc stretch goal: the worst, 56.27 dBc at
slow_cold draw 10, is a draw with 0.39 LSB of INL. Without mismatch the model gives 68.4 to
68.6 dBc, near the 67.86 dBc of an ideal 8-bit transfer, so the spurs come from the draws' unit
errors.

The drivers' own row is met, with the binary cells setting most of the spread: their matching
dummy fingers were sized as the schematic's multi-finger device, whose gate charge is lower than
that of the same width drawn as fingers, so they cross 10 to 15 ps late against the schematic
switches of the skew bench, and 14 to 24 ps early at typ in a scratch run of the same bench with
the drawn switches as the load. No row reads that, and the dummies were not resized
(doc/design_notes.md, "Drivers: skew set by the clock wiring").

### Crossings

`make crossings` runs the shortest bench of each block once, without mismatch, at the
specification's crossings (benches/crossings.toml). Extracted core, run on the circuits of commit
11f116f, whose circuits are those of this commit. Every row is met at every crossing.

| Crossing | Wake-up | Step settling | Full scale | Lowest tail MSB / LSB | Unit sigma, 2 seeds | Array current to 0.2 % (bias bench) | Model INL error |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.08 V | 66.2 ns | 7.41 ns | 321.81 uA | 0.593 / 0.578 V | 1.35 to 1.45 % | 70.5 ns | 0.037 LSB |
| ss, -40 C, 1.08 V, fast passives | 60.3 ns | 7.83 ns | 307.92 uA | 0.433 / 0.419 V | 1.88 to 2.01 % | 60.1 ns | 0.036 LSB |
| ff, 85 C, 1.32 V, slow passives | 61.0 ns | 10.10 ns | 329.08 uA | 0.802 / 0.780 V | 1.35 to 1.45 % | 67.0 ns | 0.028 LSB |
| tt, vdda 1.08 V, vddd 1.32 V | 60.3 ns | 8.89 ns | 314.37 uA | 0.513 / 0.498 V | 1.57 to 1.68 % | 62.1 ns | 0.040 LSB |
| tt, vdda 1.32 V, vddd 1.08 V | 37.4 ns | 8.64 ns | 323.97 uA | 0.725 / 0.704 V | 1.57 to 1.68 % | 48.7 ns | 0.035 LSB |

DNL and INL without mismatch stay below 0.015 LSB and the model's SFDR between 68.47 and
68.56 dBc at every crossing. The bias bench overshoots the final array current by 12.5 % at
ff, 85 C, 1.32 V with slow passives (8.0 % before the core was drawn) and by 2.2 % at tt with
vdda at 1.32 V, and settles within the bias_settle row at both. The boost's charge grows with the
timer's MIM capacitor, largest with slow passives, while the ff mirror comes back fastest; the
cause was not taken apart further. The locked wake-up row is met there (61.0 ns).

### Wake-up cases

Extracted core, without mismatch, the benches of `make wakeup-cases` run on the circuits of commit
11f116f. The datasheet states the range that these cases hold: a reference current of 10 uA from a
2/2 um sg13_lv_pmos source on vdda (the benches' reference) with 0 to 0.5 pF on its output, and a
power-down of 20 ns or longer. A larger source device can miss the wake-up row, and an 8/8 um
source does. The nominal case is the wakeup row (300 ns power-down, 0.2 pF). The cases that bite
are own rows in CI at the corner named.

| Case | typ | slow_cold | fast_hot | In CI |
|---|---|---|---|---|
| nominal, 300 ns power-down, 0.2 pF | 50.4 ns | 41.8 ns | 40.8 ns | wakeup, three corners |
| 20 ns power-down | 60.3 ns | 56.6 ns | 62.3 ns | wakeup_short at fast_hot |
| 10 us power-down | 51.7 ns | 45.7 ns | 31.0 ns | no |
| 0 pF on the reference | 75.2 ns | 70.6 ns | 80.7 ns | wakeup_no_cpin at fast_hot |
| 0.5 pF on the reference | 71.3 ns | 91.4 ns | 77.1 ns | wakeup_large_cpin at slow_cold |

With 0.5 pF on the reference the core wakes 4.6 ns later at slow_cold than with only the array
drawn (86.8 ns), and keeps 8.6 % of margin. The mirror nodes take 70 ns there to come back within
1 % after the reference's charge is dumped into the pin, so the pin, not vbias, sets that case.
A reference with 1 pF (outside the stated range) took 95.2, 135.9 and 100.2 ns with only the
array drawn (commit 252f8d1) and was not run on the drawn core.

### TST against the long-channel baseline

`make baseline`, both arrays as schematics without wiring loads, typ, run on the circuits of
commit 0ae5012 (the wake-up deck at reltol 1e-3). The baseline unit is one 0.55/6.0 um
sg13_lv_nmos, the TST's equivalent W/L, sized to the same unit sigma at slow_cold; both share one
bias block, with the boost scaled to each array's charge.

| Figure | TST | Long channel |
|---|---|---|
| Wake-up to 0.5 LSB | 52.24 ns | 47.93 ns |
| vbias within 0.25 mV | 60.13 ns | 53.37 ns |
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
output resistance. With only the array drawn and the earlier bias and drivers the two woke in
50.26 and 43.64 ns.

### Layout

Every analog block is drawn by a short klayout.db script under layout/ and simulated extracted,
capacitance only. The scripts share layout/primitives.py (layers, contact columns, vias, a row of
MOS fingers with contacted gate bars, ties, the rule margins and a picture), and `make layout`
runs all four into build/gds. The kit's PCells place the bias block's rppd resistors and its MIM
capacitor; every MOS device and the switches' loads are drawn by the scripts.

| Block | Script | Size | What the layout holds |
|---|---|---|---|
| thinstep_array | layout/array.py | 164.00 x 70.86 um | 255 units and the dummy ring on one poly pitch from design/placement.txt, rows mirrored in pairs on a shared vbias line; tail k leaves the bottom edge between columns k - 1 and k |
| thinstep_bias | layout/bias.py | 59.20 x 68.10 um | the bank as five rows of the array unit's fingers (129 each, each row one device of the stack), NMOS stacks and PMOS mirror as interdigitated common-centroid groups with end dummies, the boost switch and resistor beside the vbias strap on the left edge |
| thinstep_switches | layout/switches.py | 187.19 x 7.80 um | each pair centred under its tail's exit, outp and outn side by side through every cell, the two loads as two series segments each, interleaved between two dummy segments |
| thinstep_drivers | layout/drivers.py | 172.10 x 43.16 um | 19 identical cells on the switches' pitch, the clock buffer under cell 9 feeding clock and clockb spines from the middle, the held nets (pulln, pullp, swp, swn) mirrored behind vss shields |

The scripts' own measurements of LU.b (largest distance from N+ outside a well to a substrate tie,
20 um at most) and of the space beside wide lines; signoff's DRC is the judge of the rules.

| Block | LU.b distance (margin) | Metal1 beside lines over 0.3 um | Other metals |
|---|---|---|---|
| thinstep_array | 1.620 um (18.380 um) | 0.565 um (0.345 um) | Metal2 1.770 um (1.530 um) |
| thinstep_bias | 17.500 um (2.500 um) | 0.220 um (0.000 um) | no wide line with metal in reach |
| thinstep_switches | 1.600 um (18.400 um) | 0.420 um (0.200 um) | Metal3 2.020 um (1.780 um) |
| thinstep_drivers | 5.555 um (14.445 um) | no such line | no wide line with metal in reach |

Extracted wiring of the largest nets against the estimates that the schematics carried before
each block was drawn (Magic, total capacitance of the net; the estimates were kit `cparasitic`
elements):

| Block | Net | Extracted | Estimate before |
|---|---|---|---|
| thinstep_bias | vbias (inside the block) | 287 fF | 300 fF (bias bench) |
| thinstep_bias | input, gate, cascode (mirror nodes) | 19.6, 16.6, 19.9 fF | none |
| thinstep_array | vbias | 580 fF | drawn since the array was first drawn |
| thinstep_array | unary tails | 78 to 89 fF | drawn since the array was first drawn |
| thinstep_switches | outp, outn | 89.8, 89.9 fF (9.5 fF between them) | 100 fF each (core) |
| thinstep_switches | unary tails | 10.7 fF | none |
| thinstep_drivers | clock, clockb | 92.6, 79.5 fF | 15 fF each |
| thinstep_drivers | swp0, swn0 | 2.6, 2.7 fF | none |
| thinstep_drivers | masterb, pulln, pullp of a cell | 12.5, 10.3, 9.3 fF | none |

The blocks are extracted one by one, so the wiring between them (tails from the array to the
switches, swp and swn from the drivers, vbias from the bias to the array) is not in any netlist.
No top level of the core is drawn.

![source array](doc/layout_array.png)

![bias block](doc/layout_bias.png)

![switches](doc/layout_switches.png)

![drivers](doc/layout_drivers.png)

`make extracted` takes Magic's netlist of each block from its own configuration (`signoff extract`)
and writes a reduced copy with thinstep/extracted.py: every element whose terminals share one
net (the array's 345 dummy devices, the loads' dummy segments) is dropped, as LVS drops it, and
parallel fingers of one size are merged into one kit device with m, with their mean junction
areas and every capacitor kept. signoff/thinstep.toml simulates the reduced netlists through its
`extracted` key, and signoff checks that each matches its schematic and holds Magic's
capacitance. A merged device draws one mismatch value for its fingers, as the schematic's kit
devices with m do. The block configurations simulate Magic's netlist unreduced.

### Error and noise model

thinstep/model.py runs inside the linearity bench, once for each corner and draw, and is fitted
to three block runs of that run:

| Block run | Session | What the model takes from it | CPU a run |
|---|---|---|---|
| Eight cell patterns after the code sweep: codes 255 and 0 with the load supply raised by 0, 0.16 and 0.32 V, and codes 127 and 128 | the sweep's own session, so the same draw | each cell's current as a quadratic in its output node's voltage (a 0 V source in every tail), and each load's resistance as a line in its current | part of the sweep's 119 to 168 s (8 of its 264 holds) |
| `.noise` at code 128, without KLU | its own session | output noise density, integrated to 25 MHz and added to the samples as white noise with a fixed seed; an estimate, because ngspice's devices are silent in transient and it has no periodic noise analysis | 5 to 7 s |
| Driver step: codes 127, 127, 128 and 127 through kit buffers, the real drivers and 1 pF loads | its own session | the error area of a code change: a settling lag times the code step, and a glitch that grows with the weight of the binary cells that switch, whichever way | 24 to 32 s |

The model solves each output node against its load for every code, so the code-dependent output
resistance against the 1 kOhm loads comes in with the unit and cell errors. Its INL is compared
at every code with the transistor INL of the same sweep, which is never used to fit it
(model_inl_error_lsb). In the draw plotted in the datasheet that error is a smooth bow of about
0.03 LSB, largest near mid-scale, so it is common to the cells rather than a cell's own, and over
the 63 runs its worst lies between 0.030 and 0.043 LSB; its cause was not found. For the spectrum, each sample is the mean output over its 20 ns period: the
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

| Block | Files | Contents |
|---|---|---|
| thinstep_bias | design/thinstep_bias.sp, layout/bias.py | NMOS input stacks, low-voltage cascode PMOS mirror (ratio 16), bank of 129 TST units, power-down switch and clamps, RC-timed wake-up boost |
| thinstep_array | design/thinstep_array.sp, layout/array.py | 255 TST units in 15 unary cells of 16 and binary cells of 1, 2, 4 and 8, typed out by design/array_netlist.py from design/placement.txt |
| thinstep_drivers | design/thinstep_drivers.sp, layout/drivers.py | clock buffer and 19 master-slave latch drivers; a symmetric slave (two pass gates into pulln and pullp) and a cross-coupled output stage that crosses near 0.9 of vdda |
| thinstep_switches | design/thinstep_switches.sp, layout/switches.py | 19 NMOS pairs with one 0.5 um finger per unit, two 1.00 kOhm rppd loads of two segments each |
| thinstep_core | design/thinstep_core.sp | hand-written level that connects the four, with no wire estimate; each block's wiring comes from its extraction |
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
| iref | in | 10 uA from a 2/2 um sg13_lv_pmos source on vdda (the benches' reference), with 0 to 0.5 pF on its output, opened in power-down; a larger source device can miss the wake-up row, and an 8/8 um source does |
| pd | in | power-down, active high; 20 ns at least |
| clk | in | 50 MHz sample clock, held low in power-down |
| d[7:0] | in | offset-binary code, sampled on the rising edge of clk |
| rst_n | in | asynchronous reset of the logic to mid-scale, active low |
| outp, outn | out | differential output, 1 kOhm to vdda each, 1 pF next stage |

A code sampled on a rising edge of clk reaches the output at the next falling edge, half a
period plus the drivers' delay later. A high data bit steers its cell to outn, so
outp - outn rises with the code.

## Set-up and use

Two commands set up a fresh machine and run the main job and the tests:

    make sim CORNER=typ     # step, wake-up and ramp of the whole DAC at one corner (tt, ss, ff also name corners)
    make test               # regenerated netlists compared, then pytest

Both install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest,
klayout), build the logic for ngspice's d_cosim, draw the four blocks and extract them
(`make extracted`) first. `make sim` runs its benches one after the other and says before each
what it runs and about how long it takes on one core; the ramp prints nothing for about
12 minutes. Other targets:

| Target | Runs |
|---|---|
| `make mc SEEDS=20` | linearity (DNL, INL, full scale, and the model's INL error and SFDR) over 20 fixed seeds at the three corners |
| `make model CORNER=ss` | linearity and its model at one corner without mismatch, with the model's INL and spectrum plots in build/model/ |
| `make datasheet` | doc/datasheet.md and its plots, from the last `signoff run` in build/signoff/thinstep, the folders of `make baseline` and build/extracted |
| `make unit-mc` | unit Monte Carlo at the three corners |
| `make bias`, `make bias-crossing` | bias bench at the three corners, and at ff, 85 C, 1.08 V |
| `make wakeup-cases` | wake-up after 20 ns and 10 us of power-down, and with 0 and 0.5 pF on the reference, at the three corners |
| `make full-scale-draws` | full scale at the operating point, 20 draws at the three corners |
| `make crossings` | bias, step, wakeup, linearity and unit_mc at the crossings of benches/crossings.toml |
| `make baseline` | the TST and the long-channel baseline side by side |
| `make layout` | draws the four blocks into build/gds and prints their rule margins |
| `make extracted` | Magic's netlist of each block and its reduced copy in build/extracted |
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
signoff/pending, which holds the rows not met yet.

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/thinstep.toml | models | every row of the specification and the own rows of the whole DAC, on the four extracted blocks; the logic bench and the flow, command benches that no corner reaches (`no_corners`), whose rows are printed at typ |
| signoff/thinstep_array.toml | analog | DRC, LVS and extraction of the array, and array_dnl |
| signoff/thinstep_bias.toml | analog | DRC, LVS and extraction of the bias block and of the array that loads it, and bias_settle |
| signoff/thinstep_switches.toml | analog | DRC, LVS and extraction of the switches and loads, and switch_step |
| signoff/thinstep_drivers.toml | analog | DRC, LVS and extraction of the drivers, and driver_skew |

Four planted faults are patches that signoff applies to a copy. In signoff/thinstep.toml: the
iref switch's gate taken from pd instead of pdb in the bias schematic and its drawn riser
(powerdown_current), a decoder slip (logic_bench), and the outp switch of cell 7 on the tail of
cell 8 in the switches' schematic and drawn strap (sfdr_nominal, the model's SFDR without
mismatch); the two circuit faults draw and extract the copy again (`make extracted`). In
signoff/thinstep_array.toml a dummy's middle node is left open for LVS to find.

Only full_scale_mismatch stays in signoff/pending, with its `out_of_reach` records. In the CI run
named above thinstep ended SIGNOFF OPEN with its three faults caught, and the four block
configurations ended SIGNOFF PASS.

## CPU time

Each bench run is one ngspice process on one thread. The times below come from the run logs of
the clean-clone CI of commit 9453fce, with nothing else on this 8-core machine and eight runs at
once, so they are close to CPU seconds (`python3 -m thinstep.cputime`). Each command is timed
from its command line file to its log, so the three DRC decks that run side by side in one folder
count three times, and a planted fault's nested run is counted in its own run folders only.

| Bench | Seconds a run | Runs in CI | Minutes in all |
|---|---|---|---|
| linearity: sweep and cell patterns, `.noise`, driver step and model | 152 to 202 (sweep 119 to 168, `.noise` 5 to 7, driver step 24 to 32) | 66 (60 draws, 3 without mismatch, 3 in the planted model fault) | 187.8 |
| ramp | 637 to 755 | 3 | 34.9 |
| wakeup | 151 to 154 | 3 | 7.6 |
| wakeup_short, wakeup_no_cpin, wakeup_large_cpin | 143 to 156 | 1 each | 7.5 |
| step | 88 to 98 | 3 | 4.7 |
| array_cells (thinstep_array) | 4 to 9 | 60 | 4.6 |
| bias (thinstep_bias) | 52 to 60 | 3 | 2.8 |
| driver_skew (thinstep_drivers) | 39 to 45 | 3 | 2.1 |
| switch_step (thinstep_switches) | 24 to 29 | 3 | 1.3 |
| supply | 118 | 1 | 2.0 |
| powerdown, powerdown_flipped | 49 to 59 | 3 (one in the planted iref fault) | 2.7 |
| flow (OpenROAD, one thread) | 51 | 1 | 0.8 |
| logic (Icarus) | under 1 | 2 | 0.0 |
| planted faults: patch and `make extracted` (both configurations) | 0 to 21 | 4 | 0.8 |
| unit_mc | 6 to 7 | 6 | 0.6 |
| cell netlists, DRC, LVS and extraction checks | 0 to 15 | 43 | 1.5 |
| total printed by `.ci/run` (cpu_minutes) |  |  | 261.5 |
| total printed by `.ci/run` (cpu_minutes), clean-clone CI of commit 24de004 (linearity 197.1, ramp 39.9) |  |  | 277.2 |

The whole of `.ci/run` took 41.5 minutes of wall time and 261.5 CPU minutes of sign-off runs: under
the 300-minute cap and above the 200-minute aim, which is missed. The same benches on the same
blocks read 251.2 minutes at commit e46f671, 267.7 minutes at commit 5597b28, 265.6 minutes at
commit 0ae5012, 277.2 minutes at commit 24de004 (43.6 minutes of wall time, same benches and
figures) and 306.4 minutes at commit 3c8d2db, when the host was slower: the times are wall
times of each run, and the nominal typ sweep took 175 s in that CI beside seven other runs and 128
s alone on the same machine afterwards. Counted as now (each command, no nested fault run) that run
reads 299.0 minutes, and the operating points now start at gmin stepping, which every bench reached
anyway and which saves about 7 s a linearity run (doc/design_notes.md, "CI over 300 CPU minutes on
a busier host"). On that host the total would be about 290 minutes (299.0 less about 9 minutes of
operating points, an estimate, not a run), so the cap holds there by about 3 % only.

Simulated finger by finger, as Magic extracts them, the drawn bias and switches would have taken
the linearity bench alone near 300 minutes; the reduced netlists of `make extracted` (shorted
dummies dropped, parallel fingers merged) keep it at 187.8 (doc/design_notes.md, "Extracted
blocks far over the CPU budget"). The linearity bench holds 72 % of the total, its sweep alone
about 55 %; the sweep's cost is in the Newton iterations at the code changes (doc/design_notes.md,
"CI far over its CPU budget"), and the variants that did not help are listed in the design
notes.

CI cannot finish within its 120-minute limit on a 2-core machine. At the measured 251.2 to 277.2
CPU minutes two cores need at least 126 to 139 minutes of wall time, before the serial set-up, and
a linearity run pinned to two cores took as long as with eight runs at once (commit 252f8d1), so
the per-run times above hold there. No gate is eased for it: samples, corners and limits are as
locked and every code is simulated. Each ramp takes 10 to 13 minutes, over the 10 minutes a run
aimed at (doc/design_notes.md, "Ramp over 10 minutes a run"); every time-out is at least twice the
longest measured run. The make targets outside CI (wake-up cases, crossings, baseline, full-scale
draws, bias) are not counted here.

## Documents

- doc/datasheet.md, with its plots, is written by `make datasheet` (thinstep/datasheet.py) from the
  final clean-clone CI run and `make baseline`.
- doc/design_review.rst holds the review findings and the runs that cover them.
- doc/design_notes.md records each design failure with its cause and fix.
- doc/attempts/ holds the records of the three attempts at full scale over mismatch, which the
  row's `out_of_reach` names.
- doc/layout_array.png, layout_bias.png, layout_switches.png and layout_drivers.png are written by
  each layout script's `--png` option.
