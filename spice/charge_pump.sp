* charge pump
.subckt charge_pump up upb dn dnb rst hold vctl vdd vss

* hold loop at minimum delay in reset
XMrp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* park reset stack's middle at vss
* Out of reset the lower device's gate sits vdd - vctl above its source (vctl), so it does not leak while the loop holds.
XMresettop rmid rstb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; with the lower device, as strong as one 4 um device, which charges 2 pF to vdd in a few ns
XMreset vctl rstb rmid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrpark rmid rstb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; sinks only the top device's leakage

* hold control voltage
* vctl drives the starving gates directly, so the line adds about 0.5 pF to this capacitor and no bias pole.
XCloop vctl vss cap_cmim w=32u l=32u  ; 1.5 pF, with the gates about 0.4 of the error corrected per cycle at tt

* copy line current for the pump
XMreplica replica vctl rsrc vss sg13_lv_nmos w=2.2u l=0.5u as=0.75p ad=0.75p ps=5.08u pd=5.08u  ; same device as a starving NMOS, about 50 uA at lock
XMrswitch rsrc holdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; about 5 mV drop at 50 uA, a common scale on both pump currents
XMcascode vbp vdd replica vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; keeps the replica saturated when vbp falls at high current
XMdiode vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMbranch vbn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMndiode vbn vbn vss vss sg13_lv_nmos w=2.2u l=0.5u as=0.75p ad=0.75p ps=5.08u pd=5.08u  ; both pump currents come from one mirror, so they match

* park both sources' gates while held
* With vbp at vdd and the replica cut, the up source is off behind its open switch, and the branch
* leaves vbn at vss, so neither source leaks into vctl. The replica pulls vbp back within about
* 3 ns, inside the blanked first reference cycle. A switch in series with the up source's gate
* alone moved the pump's balance by 2 to 7 fC a cycle at tt, so the whole bias is parked instead.
XMhip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhin holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbpark vbp holdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* source up current, switched at its source
* Switching at the source keeps gate feedthrough off vctl, since the current device isolates it.
XMupswitch xp upb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; under 50 mV drop, so the source keeps headroom with vctl at 0.8 V at slow
XMupsource vctl vbp xp vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; mirrors the replica 1:1

* sink down current, switched at its source
XMdnsource vctl vbn xn vss sg13_lv_nmos w=2.2u l=0.5u as=0.75p ad=0.75p ps=5.08u pd=5.08u  ; mirrors the replica 1:1
XMdnswitch xn dn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; under 0.1 V drop
* Match the up side's source-node capacitance, so both tail charges after a pulse are alike.
XCtail xn vss cap_cmim w=4.2u l=4.2u  ; 26 fF, about the PMOS source's extra gate area, so the two tails cancel

.ends charge_pump
