* input buffer
.subckt input_buffer vin bus ibias conv vdd vss

* buffer conversion flag
XMconv_n recording conv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives 0.5 pF of switch gates in about 1 ns
XMconv_p recording conv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdrain_off_n converting recording vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives 0.3 pF of drain switch gate in about 0.5 ns
XMdrain_off_p converting recording vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror reference
XMdiode ibias ibias diode_source vss sg13_lv_nmos w=4.2u l=0.5u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u   ; 1/143 of the sink by width, and the narrow-width shift brings the current ratio near 200
XMdiode_switch diode_source vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; always on, 1/200 of the sink switch so the mirror sees the same drop

* filter sink gate
XRfilter ibias sink_gate vss rppd w=0.5u l=20u b=0   ; about 10 kohm, so the gate capacitor's leakage (up to about 70 nA at fast) drops under 1 mV
XCfilter sink_gate vss cap_cmim w=52u l=52u   ; 4 pF, can be drawn above the gate capacitor

* hold sink gate against bus steps
* The sink's drain overlap (about 0.23 pF) pulls the gate by 1/25 of every bus move, and the
* filter alone gave the charge back only over 200 ns. This capacitor cuts the pull to 1/1100.
* At L = 1 um it keeps 90% of its capacitance at 3 GHz in the kit's non-quasi-static model
* (rfmode=1), where 2 um keeps half.
XMgate_cap vss sink_gate vss vss sg13_lv_nmos w=25000u l=1u ng=1250 as=4756p ad=4750p ps=25515.6u pd=25475u   ; about 250 pF at 10 fF/um2 (25000 um2 of gate), 0.24 mV step error at slow

* follower, its drain cut while converting
* With the drain open, a pin driven above the span while converting cannot lift the bus under
* the held switches, so the clamp alone sets the bus.
XMdrain_switch follower_drain converting vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=30.4p ad=32.4p ps=166.1u pd=180.5u   ; about 20 ohm, 40 mV at 2 mA at slow
XMfollower follower_drain vin bus vss sg13_lv_nmos w=240u l=0.13u ng=24 as=45.6p ad=48.6p ps=249.1u pd=269.7u   ; 2 mA with Vgs 0.58 to 0.62 V at slow, -40 C, gm about 30 mS

* sink while recording
XMsink bus sink_gate sink_source vss sg13_lv_nmos w=600u l=0.5u ng=60 as=117p ad=114p ps=643.4u pd=622.8u   ; 2 mA, Vdsat about 0.12 V at slow, -40 C, drain adds about 0.25 pF to the bus
XMsink_switch sink_source recording vss vss sg13_lv_nmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   ; drops about 6 mV at 2 mA

* holding sink
XMhold bus sink_gate vss vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; about 40 uA, left on while converting

* set clamp level while converting
XMclamp_switch clamp_top recording vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRclamp_top clamp_top clamp_gate vss rppd w=0.5u l=58u b=0   ; about 30 kohm
XRclamp_bottom clamp_gate vss vss rppd w=0.5u l=173u b=0   ; about 90 kohm, so the gate sits near 0.75 x vdd, a mid-span pin level

* clamp follower
XMclamp vdd clamp_gate bus vss sg13_lv_nmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; holds the bus near mid-span if vin leaves the span

.ends input_buffer
