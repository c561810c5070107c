* sca_array, extracted by Magic
.subckt sca_array bus ng0 pg0 cell0 vdd vss
X0 cell0 ng0 bus vss sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=0.13u
X1 cell0 vss cap_cmim l=10u w=10u
Cw0 bus cell0 1.5e-15
Cw1 ng0 bus 0.5f
Cw2 bus vss 49.5f
Cw3 cell0 vss 3.6e-15
.ends sca_array
.subckt other bus vss
C1 bus vss 1p
.ends other
