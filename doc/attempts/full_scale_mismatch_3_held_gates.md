# Full scale over mismatch, attempt 3: large mirror with its gates held through power-down

Row: full_scale_mismatch (306 to 332 uA against the measured pin current, 20 draws at typ,
slow_cold and fast_hot, linearity bench, extracted array).

## Change
The large mirror of attempt 2 (NMOS stacks 48/1.5, 12/1.5 and 6/6 um, PMOS main devices 24/1.8 um,
and in one variant 16/1.2 um), with the clamps of the mirror gates replaced by switches at the
stack sources or drains, so that the gates keep their charge through power-down instead of being
pulled to the rails.

## Runs
The wake-up bench at each corner without mismatch, on the extracted array and the schematic bias.
Full scale over mismatch is that of attempt 2, since the devices are the same.

## Result
- Wake-up: 240 to 270 ns with the 24/1.8 um PMOS devices, 160 to 173 ns with 16/1.2 um devices.
- Cutting the drains moves the channel charge under the held gates: the cascode node fell by 0.33
  to 0.47 V at release, and the PMOS gate then recovered with a time constant of about 30 ns.

## Why not kept
Wake-up stayed 60 % or more over its row, and the 16/1.2 um variant gives back part of the
matching that attempt 2 bought.
