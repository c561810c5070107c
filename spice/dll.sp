* delay-locked line
.subckt dll clk rst hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctl vdd vss

* buffer reference into tap0
XMb1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2p tap0 clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb2n tap0 clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* compare, pump and bias
Xdetector tap0 tap16 holdpd up upb dn dnb vdd vss phase_detector
Xpump up upb dn dnb rst vctl vdd vss charge_pump

* estimate wiring
XCwvctl vctl vss cparasitic c=40f  ; control line runs the length of the line
XCwup up vss cparasitic c=5f
XCwupb upb vss cparasitic c=5f
XCwdn dn vss cparasitic c=5f
XCwdnb dnb vss cparasitic c=5f
XCwfb tap16 vss cparasitic c=5f  ; feedback and reference wires drawn alike
XCwref tap0 vss cparasitic c=5f
.ends dll
