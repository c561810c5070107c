* ramp generator
.subckt ramp_gen ibias rst range10 ramp vdd vss

* buffer reset and range
XMresetbarp reset_n rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMresetbarn reset_n rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMresetp reset reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresetn reset reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrangebarp range_n range10 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrangebarn range_n range10 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrangep range range_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrangen range range_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Every unit is a long mirror device and a cascode, each a separate instance.
* The cascode shares the mirror gate and sits in its own n-well tied to its source, so it
* holds the mirror drain about 0.2 V below vdd without a second bias line.
* An unused leg is steered to vss, never cut off, because a cut-off unit drains the charge
* of its floating nodes into the ramp for microseconds.
* Place the nine units in one row as E M E M T M E M E (E eight-bit, M master, T ten-bit),
* which puts all three centroids on the middle unit.

* mirror master, four units
XMmaster1 master1_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 0.25 uA in moderate inversion, 45 um2 for 0.4% unit matching
XMmaster1cascode ibias ibias master1_middle master1_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; weak inversion, holds the mirror drain 0.16 to 0.23 V below vdd at slow
XMmaster2 master2_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMmaster2cascode ibias ibias master2_middle master2_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMmaster3 master3_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMmaster3cascode ibias ibias master3_middle master3_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMmaster4 master4_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMmaster4cascode ibias ibias master4_middle master4_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* eight-bit leg, four units
XMeight1 eight1_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMeight1cascode eight1_steer ibias eight1_middle eight1_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMeight1toramp ramp range eight1_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; common gate at 0 V, so the cascode drain stays near 0.45 V on either side
XMeight1todump vss range_n eight1_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMeight2 eight2_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMeight2cascode eight2_steer ibias eight2_middle eight2_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMeight2toramp ramp range eight2_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMeight2todump vss range_n eight2_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMeight3 eight3_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMeight3cascode eight3_steer ibias eight3_middle eight3_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMeight3toramp ramp range eight3_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMeight3todump vss range_n eight3_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMeight4 eight4_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMeight4cascode eight4_steer ibias eight4_middle eight4_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMeight4toramp ramp range eight4_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMeight4todump vss range_n eight4_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ten-bit leg, one unit
XMten1 ten1_middle ibias vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMten1cascode ten1_steer ibias ten1_middle ten1_middle sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMten1toramp ramp range_n ten1_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMten1todump vss range ten1_steer vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset and hold the ramp
* The reset switch is a stack of two with its middle pulled to vdd while the ramp runs.
* A single device leaked 6 nA at fast, 2% of the ten-bit current but 0.5% of the eight-bit
* current, which moved the slope ratio by 1.5%.
XMresettop ramp reset reset_stack vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; under 5 mV across the stack at 1 uA while reset
XMresetbottom reset_stack reset vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresetguard reset_stack reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reverses the top device's Vgs
XChold ramp vss cap_cmim w=34u l=34u  ; 1.73 pF, plus 0.25 pF of comparator inputs gives 0.5 V/us at 1 uA

.ends ramp_gen
