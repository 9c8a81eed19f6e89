* Bench reference: a kit PMOS current source on vdda, so vdda carries whatever the iref pin draws.
* The mirror's diode side runs from its own supply, which no figure counts.
.subckt thinstep_reference vdda vsup vss iref cpin=200f
ibias gate vss 10u
xdiode gate gate vsup vsup sg13_lv_pmos w=2u l=2u
xsource iref gate vdda vdda sg13_lv_pmos w=2u l=2u
xcpin iref vss cparasitic c={cpin}
.ends thinstep_reference
