# Full scale over mismatch, attempt 2: large mirror devices on both 10 uA nodes

Row: full_scale_mismatch (306 to 332 uA against the measured pin current, 20 draws at typ,
slow_cold and fast_hot, linearity bench, extracted array).

## Change
The NMOS stacks became 48/1.5, 12/1.5 and 6/6 um, and the PMOS main devices 24/1.8 um, sized for
a mirror current sigma near 1 %. The gate area on the two 10 uA nodes grew from 46 to 986 um2.

## Runs
Linearity, 20 fixed-seed draws at each corner, and the wake-up bench at each corner without
mismatch, on the extracted array and the schematic bias.

## Result
- Sigma of full scale over the draws: 2.5 to 3.1 uA.
- Full scale: 312.1 to 322.4 uA at typ, 303.1 to 314.9 uA at slow_cold, 318.9 to 328.1 uA at
  fast_hot, so slow_cold still missed the band by 2.9 uA.
- Wake-up: about 420 ns (404 to 440 ns over the corners), against the 100 ns row.

## Why not kept
The locked wake-up row failed by a factor of four, and the band was still missed at slow_cold.
