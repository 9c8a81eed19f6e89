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

All figures come from the schematic (no block is drawn yet) with the kit's estimated wire loads,
from the `signoff run` of `.ci/run` on a clean clone (ramp, static, step, wakeup, supply,
powerdown, unit_mc) or from `signoff sim` (bias). The model is not built yet, so no
figure comes from it. Mismatch figures are the worst of the draws named.

| Row | Specification | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Ramp step error (function_typ, function) | 0.5 LSB at most | 0.0008 LSB | 0.0010 LSB | 0.0009 LSB | ramp |
| DNL, worst code | 0.5 LSB at most | 0.29 LSB | 0.35 LSB | 0.25 LSB | static, 20 draws |
| INL, endpoint fit | 1.0 LSB at most | 0.42 LSB | 0.51 LSB | 0.36 LSB | static, 20 draws |
| Wake-up to 0.5 LSB | 100 ns at most | 51.9 ns | 51.6 ns | 41.1 ns | wakeup |
| Full-scale step settling | 12 ns at most | 8.48 ns | 10.17 ns | 7.00 ns | step |
| Supply current, toggling | 1.0 mA at most | 0.533 mA | | | supply |
| Power-down current | 5 uA at most (stretch 0.5, missed) | | | 0.602 uA | powerdown |
| SFDR, worst of 20 draws | 50 dBc at least | not built (model) | | | |
| Unit current sigma (own row) | 2.2 % at most | 1.68 % | 2.01 % | 1.45 % | unit_mc, 2 seeds of 200 units (typ in CI, the others from `make unit-mc`) |
| Full scale, no mismatch (own row) | 306 to 332 uA | 319.1 uA | 306.9 uA | 329.1 uA | static |
| Full scale, 20 draws a corner (own row) | 306 to 332 uA | 281.6 to 345.3 uA | 263.7 to 335.8 uA | 296.0 to 353.0 uA (missed, 31 of 60 outside) | static, 20 draws |
| Lowest tail in a step, MSB / 1-unit cell (own rows) | 0.3 V at least | 0.635 / 0.638 V | 0.446 / 0.446 V | 0.821 / 0.831 V | step |

The ramp runs without mismatch, so its step error shows that every code converts in time, not
how well the units match. The bias bench (`make bias`, `make bias-crossing`) settles vbias to
0.2 % in 45 to 55 ns at the three corners and in 73 ns at ff, 85 C and 1.08 V. Full scale meets
its own band at the three corners without mismatch, with 0.9 uA to spare at slow_cold; with
mismatch it runs from 263.7 uA to 353.0 uA over the 60 draws, mostly from the bias mirror's input
devices and the bench reference, and that row stays in signoff/pending with its cause in
doc/design_notes.md.

## Blocks

| Block | File | Contents |
|---|---|---|
| thinstep_bias | design/thinstep_bias.sp | NMOS input stacks, low-voltage cascode PMOS mirror (ratio 16), bank of 129 TST units, power-down switch and clamps, RC-timed wake-up boost |
| thinstep_array | design/thinstep_array.sp | 255 TST units in 15 unary cells of 16 and binary cells of 1, 2, 4 and 8, typed out by design/array_netlist.py from design/placement.txt |
| thinstep_drivers | design/thinstep_drivers.sp | clock buffer and 19 master-slave latch drivers whose cross-coupled output stage crosses near 0.9 of vdda |
| thinstep_switches | design/thinstep_switches.sp | 19 NMOS pairs with one 0.5 um finger per unit, two 1.00 kOhm rppd loads |
| thinstep_core | design/thinstep_core.sp | hand-written level that connects the four, with estimated wire loads (kit cparasitic) |
| thinstep_logic | rtl/thinstep_logic.sv | input register with asynchronous reset to mid-scale, binary-to-thermometer decoder |

design/placement.py writes the placement table (an 18 x 18 grid with the dummy ring), and
`make check-generated` regenerates it, the array netlist and the typed-out benches and compares
them with the committed files.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.08 V to 1.32 V |
| vddd | supply | logic supply, same range |
| vss | ground | the only ground |
| iref | in | 10 uA into the pin from a source on vdda, opened in power-down |
| pd | in | power-down, active high |
| clk | in | 50 MHz sample clock, held low in power-down |
| d[7:0] | in | offset-binary code, sampled on the rising edge of clk |
| rst_n | in | asynchronous reset of the logic to mid-scale, active low |
| outp, outn | out | differential output, 1 kOhm to vdda each, 1 pF next stage |

The switches follow the falling clock edge after the register, so a code appears at the output
one and a half periods after it is sampled. A high data bit steers its cell to outn, so
outp - outn rises with the code.

## Set-up and use

Two commands set up a fresh machine and run the main job and the tests:

    make sim CORNER=typ     # ramp, wake-up and step of the whole DAC at one corner
    make test               # regenerated netlists compared, then pytest

Both install the Python packages of requirements.txt and build the logic for ngspice's d_cosim
first. Other targets:

| Target | Runs |
|---|---|
| `make mc SEEDS=20` | static DNL and INL over 20 fixed seeds at the three corners |
| `make unit-mc` | unit Monte Carlo at the three corners |
| `make bias`, `make bias-crossing` | bias bench at the three corners, and at ff, 85 C, 1.08 V |
| `make case-restart` | static deck with `.options itl2=3` beside the normal deck |
| `make case-flipped` | power-down bench with the latches forced to the opposite states |
| `make signoff` | `signoff run signoff/thinstep.toml`, as CI runs it |

CI runs `.ci/run`, which installs what it uses, builds from source, runs the tests and
`signoff run` on every configuration in signoff/, and prints signoff/pending.

## Sign-off

The project needs the `signoff` command on the machine. It runs every bench at the typ
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 85 C) corners and holds
each figure to the specification's rows in signoff/thinstep.limits.toml, a copy of the locked
limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is listed in signoff/pending, which holds the rows not met yet and the parts not
built yet.

## CPU time

Each bench run is one ngspice process on one thread. The times below are the wall times of single
runs inside a whole `signoff run` on this 8-core machine, with eight runs at once, so they are
close to CPU seconds.

| Bench | Seconds a run | Runs in CI |
|---|---|---|
| ramp | 2,070 to 2,170 | 3 |
| static (codes stepped in time) | about 280 | 60 draws and 3 nominal |
| wakeup | 232 to 272 | 3 |
| supply | 199 | 1 |
| step | 99 to 107 | 3 |
| powerdown, powerdown_flipped | 50 | 2, and 1 for the planted fault |
| unit_mc | 7 to 9 | 2 |
| bias (make target) | about 30 | not in CI |

The ramp sets the critical path. The whole of `.ci/run` on a clean clone took 58.1 minutes of
wall time and about 430 CPU minutes, above the 30 minute aim, mostly in the 63 static runs and
the three ramps. An earlier clean-clone run, before the bias change, took 40.6 minutes and 300
CPU minutes on this kind of machine; in the later run every bench ran 25 % to 70 % longer,
the unit Monte Carlo too, which holds no bias block, so the host's speed moves these figures
as much as the circuit does.

## Documents

- doc/design_review.rst holds the review findings and the runs that cover them.
- doc/design_notes.md records each design failure with its cause and fix.
