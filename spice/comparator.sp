* conversion comparator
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
XMtail common bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 5 uA, half the bias_gen diode, deep in weak inversion
XMcell first cell common common sg13_lv_pmos w=16u l=0.35u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 5.6 um2 for 1.3 mV pair offset sigma, Vsg 0.44 V at slow
XMramp second ramp common common sg13_lv_pmos w=16u l=0.35u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; matches XMcell

* mirror load
XMdiode second second vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; Vgs 0.40 V at slow keeps the pair saturated at the span bottom
XMmirror first second vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfirstoff first enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the gain stage off while idle

* gain stage
XMgain stage first vss vss sg13_lv_nmos w=1.2u l=0.5u as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; trips near the diode voltage at 5 uA
XMload stage bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 5 uA
XMstageoff stage enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds out low while idle

* drive output
XMoutp out stage vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMoutn out stage vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
