* sampling cell array
.subckt sca_array bus ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 ng9 ng10 ng11 ng12 ng13 ng14 ng15 pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 pg10 pg11 pg12 pg13 pg14 pg15 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 vdd vss

* hold left dummy
XMn_dummy_left bus vss dummy_left vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp_dummy_left bus vdd dummy_left vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs_dummy_left dummy_left vss cap_cmim w=10u l=10u

* sampling cells
XMn0 bus ng0 cell0 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u   ; 350 ohm at the top of the span with a 1.2 x vdd gate, shared drain on the bus
XMp0 bus pg0 cell0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small, helps only at the top
XCs0 cell0 vss cap_cmim w=10u l=10u   ; 150 fF, kT/C 0.18 mV at 85 C
XMn1 bus ng1 cell1 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp1 bus pg1 cell1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs1 cell1 vss cap_cmim w=10u l=10u
XMn2 bus ng2 cell2 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp2 bus pg2 cell2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs2 cell2 vss cap_cmim w=10u l=10u
XMn3 bus ng3 cell3 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp3 bus pg3 cell3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs3 cell3 vss cap_cmim w=10u l=10u
XMn4 bus ng4 cell4 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp4 bus pg4 cell4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs4 cell4 vss cap_cmim w=10u l=10u
XMn5 bus ng5 cell5 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp5 bus pg5 cell5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs5 cell5 vss cap_cmim w=10u l=10u
XMn6 bus ng6 cell6 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp6 bus pg6 cell6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs6 cell6 vss cap_cmim w=10u l=10u
XMn7 bus ng7 cell7 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp7 bus pg7 cell7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs7 cell7 vss cap_cmim w=10u l=10u
XMn8 bus ng8 cell8 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp8 bus pg8 cell8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs8 cell8 vss cap_cmim w=10u l=10u
XMn9 bus ng9 cell9 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp9 bus pg9 cell9 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs9 cell9 vss cap_cmim w=10u l=10u
XMn10 bus ng10 cell10 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp10 bus pg10 cell10 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs10 cell10 vss cap_cmim w=10u l=10u
XMn11 bus ng11 cell11 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp11 bus pg11 cell11 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs11 cell11 vss cap_cmim w=10u l=10u
XMn12 bus ng12 cell12 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp12 bus pg12 cell12 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs12 cell12 vss cap_cmim w=10u l=10u
XMn13 bus ng13 cell13 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp13 bus pg13 cell13 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs13 cell13 vss cap_cmim w=10u l=10u
XMn14 bus ng14 cell14 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp14 bus pg14 cell14 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs14 cell14 vss cap_cmim w=10u l=10u
XMn15 bus ng15 cell15 vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp15 bus pg15 cell15 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs15 cell15 vss cap_cmim w=10u l=10u

* hold right dummy
XMn_dummy_right bus vss dummy_right vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XMp_dummy_right bus vdd dummy_right vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCs_dummy_right dummy_right vss cap_cmim w=10u l=10u

.ends sca_array
