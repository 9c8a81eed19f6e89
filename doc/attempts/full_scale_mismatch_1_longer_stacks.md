# Full scale over mismatch, attempt 1: longer NMOS stack bottoms

Row: full_scale_mismatch (306 to 332 uA against the measured pin current, 20 draws at typ,
slow_cold and fast_hot, linearity bench, extracted array).

## Change
The bottom device of each NMOS mirror stack (diode and sink) went from one 2/0.5 um device to four
4/1 um devices in series, with the upper devices kept at 32/0.3 and 8/0.3 um. Everything else as
in the bias block of that build.

## Runs
Linearity, 20 fixed-seed draws at each corner, and the wake-up bench at each corner without
mismatch, both on the extracted array and the schematic bias.

## Result
- Full scale: 306 to 326 uA at typ, 294 to 319 uA at slow_cold, 315 to 333 uA at fast_hot, so
  slow_cold and fast_hot still left the band.
- Wake-up: 72, 80 and 72 ns at typ, slow_cold and fast_hot, against 52, 52 and 44 ns before.
  The case with no capacitance on the reference, 82.8 ns at fast_hot before, would pass 100 ns.

## Why not kept
The band was still missed at two corners, and the larger gate area on the 10 uA input node cost
about 25 ns of wake-up.
