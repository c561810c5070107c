* delay-locked line
.subckt dll clk rst hold trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctl late vdd vss

* form tap0 with a stage of the line
* tap0 and tap16 then rise through the same starved stage, so the detector and the arbiter compare
* edges of one shape at every corner and control voltage.
Xstage0 clk tap0 vctl vdd vss delay_stage

* hold detector in reset too
XMo1 holdn hold orm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo2 orm rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo3 holdn hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4 holdn rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo5 holdpd holdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo6 holdpd holdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* line
Xstage1 tap0 tap1 vctl vdd vss delay_stage
Xstage2 tap1 tap2 vctl vdd vss delay_stage
Xstage3 tap2 tap3 vctl vdd vss delay_stage
Xstage4 tap3 tap4 vctl vdd vss delay_stage
Xstage5 tap4 tap5 vctl vdd vss delay_stage
Xstage6 tap5 tap6 vctl vdd vss delay_stage
Xstage7 tap6 tap7 vctl vdd vss delay_stage
Xstage8 tap7 tap8 vctl vdd vss delay_stage
Xstage9 tap8 tap9 vctl vdd vss delay_stage
Xstage10 tap9 tap10 vctl vdd vss delay_stage
Xstage11 tap10 tap11 vctl vdd vss delay_stage
Xstage12 tap11 tap12 vctl vdd vss delay_stage
Xstage13 tap12 tap13 vctl vdd vss delay_stage
Xstage14 tap13 tap14 vctl vdd vss delay_stage
Xstage15 tap14 tap15 vctl vdd vss delay_stage
Xstage16 tap15 tap16 vctl vdd vss delay_stage

* load tap16 with a next stage, as every other tap
Xstage17 tap16 tap17 vctl vdd vss delay_stage

* buffer the compared taps, and load every other tap with the same input
* The detector's trimmed inputs and the arbiter's matched inputs together load a tap with about
* 25 fF, which slowed tap0 and tap16 to 150 ps edges against 93 ps on the other taps and put the
* cells that close on tap0 58 ps off the grid at tt and 85 C.
Xbuffer0 tap0 ref_cmp vdd vss tap_buffer
Xbuffer16 tap16 fb_cmp vdd vss tap_buffer
Xload1 tap1 load1 vdd vss tap_buffer
Xload2 tap2 load2 vdd vss tap_buffer
Xload3 tap3 load3 vdd vss tap_buffer
Xload4 tap4 load4 vdd vss tap_buffer
Xload5 tap5 load5 vdd vss tap_buffer
Xload6 tap6 load6 vdd vss tap_buffer
Xload7 tap7 load7 vdd vss tap_buffer
Xload8 tap8 load8 vdd vss tap_buffer
Xload9 tap9 load9 vdd vss tap_buffer
Xload10 tap10 load10 vdd vss tap_buffer
Xload11 tap11 load11 vdd vss tap_buffer
Xload12 tap12 load12 vdd vss tap_buffer
Xload13 tap13 load13 vdd vss tap_buffer
Xload14 tap14 load14 vdd vss tap_buffer
Xload15 tap15 load15 vdd vss tap_buffer

* compare, trim, decide and pump
Xdetector ref_cmp fb_cmp holdpd trim0 trim1 trim2 trim3 trim4 trim5 up upb dn dnb vdd vss phase_detector
Xarbiter ref_cmp fb_cmp late vdd vss line_arbiter
Xpump up upb dn dnb rst holdpd vctl vdd vss charge_pump

* estimate wiring
XCwvctl vctl vss cparasitic c=40f  ; control line runs the length of the line
XCwup up vss cparasitic c=5f
XCwupb upb vss cparasitic c=5f
XCwdn dn vss cparasitic c=5f
XCwdnb dnb vss cparasitic c=5f
XCwfb fb_cmp vss cparasitic c=5f  ; feedback and reference wires drawn alike
XCwref ref_cmp vss cparasitic c=5f
XCwlate late vss cparasitic c=10f  ; to the logic's bridge
.ends dll
