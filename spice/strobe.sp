* strobe gates
.subckt strobe tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 run en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 ng9 ng10 ng11 ng12 ng13 ng14 ng15 pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 pg10 pg11 pg12 pg13 pg14 pg15 vctl stop_late vdd vss

* open on tap k, close on tap k+4, latch enable on tap k-2
Xgate0 tap0 tap4 tap14 run en0 ng0 pg0 vdd vss strobe_gate
Xgate1 tap1 tap5 tap15 run en1 ng1 pg1 vdd vss strobe_gate
Xgate2 tap2 tap6 tap0 run en2 ng2 pg2 vdd vss strobe_gate
Xgate3 tap3 tap7 tap1 run en3 ng3 pg3 vdd vss strobe_gate
Xgate4 tap4 tap8 tap2 run en4 ng4 pg4 vdd vss strobe_gate
Xgate5 tap5 tap9 tap3 run en5 ng5 pg5 vdd vss strobe_gate
Xgate6 tap6 tap10 tap4 run en6 ng6 pg6 vdd vss strobe_gate
Xgate7 tap7 tap11 tap5 run en7 ng7 pg7 vdd vss strobe_gate
Xgate8 tap8 tap12 tap6 run en8 ng8 pg8 vdd vss strobe_gate
Xgate9 tap9 tap13 tap7 run en9 ng9 pg9 vdd vss strobe_gate
Xgate10 tap10 tap14 tap8 run en10 ng10 pg10 vdd vss strobe_gate
Xgate11 tap11 tap15 tap9 run en11 ng11 pg11 vdd vss strobe_gate
Xgate12 tap12 tap0 tap10 run en12 ng12 pg12 vdd vss strobe_gate
Xgate13 tap13 tap1 tap11 run en13 ng13 pg13 vdd vss strobe_gate
Xgate14 tap14 tap2 tap12 run en14 ng14 pg14 vdd vss strobe_gate
Xgate15 tap15 tap3 tap13 run en15 ng15 pg15 vdd vss strobe_gate

* load tap16 like every other tap
Xdummy tap16 tap16 tap16 vss en_dummy ng_dummy pg_dummy vdd vss strobe_gate

* delay the stop by three locked stages for the capture
* The stop enters as a rising edge, the edge that the line locks, and each stage is loaded as a tap is.
XMstopn stop_early run vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstopp stop_early run vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xstop1 stop_early stop1 vctl vdd vss delay_stage
Xstop2 stop1 stop2 vctl vdd vss delay_stage
Xstop3 stop2 stop_late vctl vdd vss delay_stage
Xstop1_load stop1 stop1 stop1 vss en_stop1 ng_stop1 pg_stop1 vdd vss strobe_gate
Xstop2_load stop2 stop2 stop2 vss en_stop2 ng_stop2 pg_stop2 vdd vss strobe_gate
Xstop3_load stop_late stop_late stop_late vss en_stop3 ng_stop3 pg_stop3 vdd vss strobe_gate
XCwstop1 stop1 vss cparasitic c=8f
XCwstop2 stop2 vss cparasitic c=8f
XCwstop3 stop_late vss cparasitic c=8f

* estimate tap and run wiring
XCwtap0 tap0 vss cparasitic c=8f
XCwtap1 tap1 vss cparasitic c=8f
XCwtap2 tap2 vss cparasitic c=8f
XCwtap3 tap3 vss cparasitic c=8f
XCwtap4 tap4 vss cparasitic c=8f
XCwtap5 tap5 vss cparasitic c=8f
XCwtap6 tap6 vss cparasitic c=8f
XCwtap7 tap7 vss cparasitic c=8f
XCwtap8 tap8 vss cparasitic c=8f
XCwtap9 tap9 vss cparasitic c=8f
XCwtap10 tap10 vss cparasitic c=8f
XCwtap11 tap11 vss cparasitic c=8f
XCwtap12 tap12 vss cparasitic c=8f
XCwtap13 tap13 vss cparasitic c=8f
XCwtap14 tap14 vss cparasitic c=8f
XCwtap15 tap15 vss cparasitic c=8f
XCwtap16 tap16 vss cparasitic c=8f

.ends strobe
