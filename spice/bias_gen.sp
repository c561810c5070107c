* bias generator
.subckt bias_gen iref ibuf icmp iramp vdd vss

* Every NMOS of the mirror is built from the same 1u by 4u finger, so the ten-to-one
* ramp sink does not take a narrow-width error that changes from corner to corner.

* take reference current
XMreference iref iref vss vss sg13_lv_nmos w=1u l=4u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA a finger, long L for mirror accuracy

* source input buffer bias
XMbuffersink buffergate iref vss vss sg13_lv_nmos w=1u l=4u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 uA
XMbufferdiode buffergate buffergate vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; Vsg 0.73 V and Vdsat 0.25 V at slow
XMbufferout ibuf buffergate vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA out, saturated up to ibuf = 0.8 V at slow

* set comparator tail line
XMcomparatorsink icmp iref vss vss sg13_lv_nmos w=1u l=4u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 uA
* Keep PMOS fingers at 5u. A single 40u finger needed 0.13 V more Vsg than 5u fingers at the
* same current density at slow, and the comparator tails then drew several times their current.
XMcomparatordiode icmp icmp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; same finger, L and density as the comparator tail

* sink ramp reference
XMrampsink iramp iref vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA, one finger

.ends bias_gen
