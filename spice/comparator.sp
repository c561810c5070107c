conversion comparator
.subckt comparator cell ramp icmp en out vdd vss

* buffer enable
XMenablebarp enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMenablebarn enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenablep enable enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenablen enable enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate the tail bias
* The tail is switched at its gate, not by a series device, because at slow with the input at
* 0.52 V only 0.12 V is left across the tail.
XMbiaspassn icmp enable bias vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no DC current
XMbiaspassp icmp enable_n bias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbiasoff bias enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds tail and load off while idle

* input pair
* Keep the ramp device conducting after the flip. It carries 16 times the current of the
* cell device at equal density, so a flip moves its current by only a sixteenth, and its gate
* charge, which the ramp capacitor supplies, hardly depends on the other cells' values.
XMtail common bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 5 uA, half the bias_gen diode, deep in weak inversion
XMcell first cell common common sg13_lv_pmos w=3.4u l=0.6u as=1.16p ad=1.16p ps=7.48u pd=7.48u  ; 2.0 um2 for 1.5 mV offset sigma, W/L one sixteenth of XMramp
XMramp second ramp common common sg13_lv_pmos w=32u l=0.35u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u  ; short L keeps its gate charge small, Vsg 0.44 V at slow

* mirror load, sixteen to one
XMdiode second second vss vss sg13_lv_nmos w=32u l=2u ng=16 as=10.9p ad=10.9p ps=69.4u pd=69.4u  ; sixteen fingers of XMmirror, Vgs 0.31 V at slow
XMmirror first second vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.3 uA trip current
XMfirstoff first enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the gain stage off while idle

* gain stage
XMgain stage first vss vss sg13_lv_nmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; switches fully with a cell at 0 V at fast, wider spreads the delay at slow
XMload stage bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 5 uA
XMstageoff stage enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds out low while idle

* drive output
XMoutp out stage vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMoutn out stage vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
