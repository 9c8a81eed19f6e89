.subckt thinstep_bias vdda vss iref pd vbias

* POWER-DOWN CONTROL
xcomplement_p pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u ; light load, the input switch and three gates
xcomplement_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; half the PMOS width for a mid-rail trip
xdelay_p pd_delayed pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ; drives only the timer resistor
xdelay_n pd_delayed pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives only the timer resistor

* INPUT SWITCH
xswitch iref pdb input vss sg13_lv_nmos w=8u l=0.2u ; 12 mV drop at slow_cold, l above minimum to cut leakage in power-down

* NMOS MIRROR
* Each side is one self-cascoded stack with a common gate, so the sink keeps the diode's current
* within about 1.2 % while its drain moves from 0.25 V (slow_cold) to 0.67 V (fast_hot).
* A resistor-biased NMOS cascode would double the pin impedance and slow the input node.
xdiode_top input input diode_mid1 vss sg13_lv_nmos w=32u l=0.3u ; wide and short, holds the drain of the device below nearly constant
xdiode_mid diode_mid1 input diode_mid2 vss sg13_lv_nmos w=8u l=0.3u ; second cascode stage of the stack
xdiode_bottom diode_mid2 input vss vss sg13_lv_nmos w=2u l=0.5u ; sets the current density, pin at 0.35 to 0.52 V
xsink_top cascode input sink_mid1 vss sg13_lv_nmos w=32u l=0.3u ; copy of the diode stack, ratio 1
xsink_mid sink_mid1 input sink_mid2 vss sg13_lv_nmos w=8u l=0.3u ; copy of the diode stack
xsink_bottom sink_mid2 input vss vss sg13_lv_nmos w=2u l=0.5u ; copy of the diode stack

* PMOS CASCODE MIRROR
* The bias resistor is drawn as two straight segments of half its length, joined at the far end,
* so both of its nodes stay at the mirror.
xcascode_bias1 gate cascode_fold vss rppd w=0.5u l=23.1u ; with its twin 24 kOhm, leaves 0.20 to 0.23 V on both main devices, clear of triode, so the output copies the input within 0.6 % while their drains differ by up to 0.4 V
xcascode_bias2 cascode_fold cascode vss rppd w=0.5u l=23.1u ; second half of the 24 kOhm
xinput_main input_source gate vdda vdda sg13_lv_pmos w=4u l=0.3u ; 10 uA, short enough to keep the gate node fast
xinput_cascode gate cascode input_source vdda sg13_lv_pmos w=4u l=0.2u ; shorter than the main device, keeps the cascode gate node light
xoutput_main output_source gate vdda vdda sg13_lv_pmos w=4u l=0.3u m=16 ; ratio 16, 160 uA into the bank
xoutput_cascode vbias cascode output_source vdda sg13_lv_pmos w=4u l=0.2u m=16 ; matches the input cascode

* BANK
* Array unit geometry with m=129 sets 1.24 uA per unit from 160 uA at the bank's drain (vbias).
* The array tails sit above vbias at typ (0.63 V against 0.55 V), so typ full scale lands on 255 x 1.25 uA.
* The bank gives about 0.9 mS on vbias.
xbank_drain vbias vbias bank1 vss sg13_lv_nmos w=1.0u l=0.5u m=129 ; array unit MD
xbank_source1 bank1 vbias bank2 vss sg13_lv_nmos w=0.5u l=1.3u m=129 ; array unit MS
xbank_source2 bank2 vbias bank3 vss sg13_lv_nmos w=0.5u l=1.3u m=129 ; array unit MS
xbank_source3 bank3 vbias bank4 vss sg13_lv_nmos w=0.5u l=1.3u m=129 ; array unit MS
xbank_source4 bank4 vbias vss vss sg13_lv_nmos w=0.5u l=1.3u m=129 ; array unit MS

* CLAMPS
xclamp_input input pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; long channel, 4 nA (0.04 % of the input) leakage at fast_hot
xclamp_gate gate pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ; also pulls the cascode gate up through the bias resistor
xclamp_vbias vbias pd vss vss sg13_lv_nmos w=2u l=0.13u ; takes the 10 pF on vbias below 10 mV in about 10 ns

* BOOST TIMER
* The timer node falls from vdda, and the skewed inverter trips near vdda minus a PMOS threshold.
* The pulse is therefore longer at low supply and slow process, where the mirror also starts later.
* The timer resistor is longer than the block is high: two segments of half its length along the bottom edge.
xtimer_resistor1 pd_delayed timer_fold vss rppd w=0.5u l=36.4u ; with its twin 38 kOhm, 10 % shorter than in the schematic bias, whose mirror nodes carried single-finger drain junctions and woke later; the drawn bias overshot by 0.49 % at fast_hot with 42 kOhm
xtimer_resistor2 timer_fold timer vss rppd w=0.5u l=36.4u ; second half of the 38 kOhm
xtimer_capacitor timer vss cap_cmim w=13u l=13u ; 0.25 pF, RC about 11 ns
xdetect_p expired timer vdda vdda sg13_lv_pmos w=2u l=0.13u ; strong side of the skewed inverter
xdetect_n expired timer vss vss sg13_lv_nmos w=0.15u l=2u ; weak side, raises the trip point
xrunning_p running expired vdda vdda sg13_lv_pmos w=1u l=0.13u ; restores a fast edge
xrunning_n running expired vss vss sg13_lv_nmos w=0.5u l=0.13u ; restores a fast edge
xnand_p1 boost_n pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ; edge on the switch gate is short beside the pulse
xnand_p2 boost_n running vdda vdda sg13_lv_pmos w=1u l=0.13u ; edge on the switch gate is short beside the pulse
xnand_n1 boost_n pdb nand_mid vss sg13_lv_nmos w=1u l=0.13u ; series pair, twice the inverter width
xnand_n2 nand_mid running vss vss sg13_lv_nmos w=1u l=0.13u ; series pair, twice the inverter width

* BOOST
* Current is set by the resistor, so the charge scales with vdda times the timer capacitor
* and the resistor corner cancels against the timer resistor.
xboost_switch boost_drain boost_n vdda vdda sg13_lv_pmos w=20u l=0.18u ; about 0.28 kOhm at slow_cold; 0.18 um because ten 2 um fingers at 0.13 um leaked 55 nA more than one 20 um device at fast_hot in power-down
xboost_resistor boost_drain vbias vss rppd w=2u l=14.8u ; 1.9 kOhm, shortened by the switch's extra 80 Ohm so the boost keeps its current

.ends thinstep_bias
