* phase detector
.subckt phase_detector ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 up upb dn dnb vdd vss

* buffer reference and feedback alike
* Each first inverter drives its bank through rppd, so the trim step follows the passives' corner
* more than the MOS corner.
XMrp1 refdrive ref vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; recharges the bank well within the low phase
XMrn1 refdrive ref vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; strong against the resistor on the compared edge
XRref refdrive refi vss rppd w=1u l=2.2u b=0  ; 640 ohm, about 1.5 ps a bank unit at tt
XMrp2 refc refi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrn2 refc refi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfp1 fbdrive fb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMfn1 fbdrive fb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRfb fbdrive fbi vss rppd w=1u l=2.2u b=0
XMfp2 fbc fbi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfn2 fbc fbi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer trim bits
* A bit has one buffer unit for each bank unit, so every select line holds equally firm against the
* refi edge. With one buffer size for all bits, the kick on the MSB's select line cost it about a step.
XMtb0n select0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb0p select0b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMts0n select0 select0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMts0p select0 select0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtb1n select1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb1p select1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMts1n select1 select1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMts1p select1 select1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtb2n select2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb2p select2b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMts2n select2 select2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMts2p select2 select2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtb3n select3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb3p select3b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMts3n select3 select3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMts3p select3 select3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtb4n select4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb4p select4b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMts4n select4 select4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMts4p select4 select4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtb5n select5b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb5p select5b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=32 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMts5n select5 select5b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMts5p select5 select5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=32 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* switch bank onto refi
* Bit k is 2^k units of one transmission gate, one cap_cmim and one tie, so every parasitic scales
* with the weight and the MSB step is one unit at every corner.
XMrs0n refi select0 refcap0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum width, so an idle unit adds little to refi
XMrs0p refi select0b refcap0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCr0 refcap0 vss cap_cmim w=1.14u l=1.14u m=1  ; smallest cap_cmim, 2.1 fF
XMrt0 refcap0 select0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; idle plate at vdd, so no node floats and a unit switched in while refi is high moves no charge
XMrs1n refi select1 refcap1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs1p refi select1b refcap1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCr1 refcap1 vss cap_cmim w=1.14u l=1.14u m=2
XMrt1 refcap1 select1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs2n refi select2 refcap2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs2p refi select2b refcap2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCr2 refcap2 vss cap_cmim w=1.14u l=1.14u m=4
XMrt2 refcap2 select2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs3n refi select3 refcap3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs3p refi select3b refcap3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCr3 refcap3 vss cap_cmim w=1.14u l=1.14u m=8
XMrt3 refcap3 select3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs4n refi select4 refcap4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs4p refi select4b refcap4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCr4 refcap4 vss cap_cmim w=1.14u l=1.14u m=16
XMrt4 refcap4 select4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs5n refi select5 refcap5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrs5p refi select5b refcap5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCr5 refcap5 vss cap_cmim w=1.14u l=1.14u m=32
XMrt5 refcap5 select5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tie feedback bank at mid-code
XMmb0n fbselect0b vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmb0p fbselect0b vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMms0n fbselect0 fbselect0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMms0p fbselect0 fbselect0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmb1n fbselect1b vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmb1p fbselect1b vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMms1n fbselect1 fbselect1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMms1p fbselect1 fbselect1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmb2n fbselect2b vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmb2p fbselect2b vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMms2n fbselect2 fbselect2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMms2p fbselect2 fbselect2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmb3n fbselect3b vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmb3p fbselect3b vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMms3n fbselect3 fbselect3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMms3p fbselect3 fbselect3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmb4n fbselect4b vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmb4p fbselect4b vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMms4n fbselect4 fbselect4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMms4p fbselect4 fbselect4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmb5n fbselect5b vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmb5p fbselect5b vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=32 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMms5n fbselect5 fbselect5b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMms5p fbselect5 fbselect5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=32 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* switch bank onto fbi
XMfs0n fbi fbselect0 fbcap0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs0p fbi fbselect0b fbcap0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf0 fbcap0 vss cap_cmim w=1.14u l=1.14u m=1
XMft0 fbcap0 fbselect0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs1n fbi fbselect1 fbcap1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs1p fbi fbselect1b fbcap1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf1 fbcap1 vss cap_cmim w=1.14u l=1.14u m=2
XMft1 fbcap1 fbselect1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs2n fbi fbselect2 fbcap2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs2p fbi fbselect2b fbcap2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf2 fbcap2 vss cap_cmim w=1.14u l=1.14u m=4
XMft2 fbcap2 fbselect2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs3n fbi fbselect3 fbcap3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs3p fbi fbselect3b fbcap3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf3 fbcap3 vss cap_cmim w=1.14u l=1.14u m=8
XMft3 fbcap3 fbselect3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs4n fbi fbselect4 fbcap4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs4p fbi fbselect4b fbcap4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf4 fbcap4 vss cap_cmim w=1.14u l=1.14u m=16
XMft4 fbcap4 fbselect4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs5n fbi fbselect5 fbcap5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfs5p fbi fbselect5b fbcap5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf5 fbcap5 vss cap_cmim w=1.14u l=1.14u m=32
XMft5 fbcap5 fbselect5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* load feedback buffer like reference buffer
XMfdp1 vdd fbc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; blanking flop clock, gate load only
XMfdn1 vss fbc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfdp2 vdd fbc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; falling-edge inverter, gate load only
XMfdn2 vss fbc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* invert hold and reference
XMhp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrbp refb refc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrbn refb refc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* blank first reference edge, arm feedback side
XMa1p1 vdd hold a1n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1p2 a1n refc a1x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1n1 a1x hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa1p3 a1y a1x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1n2 a1y refc a1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa1n3 a1m a1x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa1p4 arm1 a1y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1n4 arm1 a1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear second blanking flop until the first is set
XMc2p1 clr2 holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2p2 clr2 arm1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2n1 clr2 holdb c2m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2n2 c2m arm1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* arm reference side on the falling edge
XMa2p1 vdd clr2 a2n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2p2 a2n refb a2x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2n1 a2x clr2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2p3 a2y a2x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2n2 a2y refb a2m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2n3 a2m a2x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2p4 arm2 a2y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2n4 arm2 a2y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set up on reference
XMupp1 vdd clrup upn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupp2 upn refc upx vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupn1 upx clrup vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; fast clear keeps the reset pulse short
XMupp3 upy upx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMupn2 upy refc upm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMupn3 upm upx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMupp4 up upy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMupn4 up upy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupp5 upb up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMupn5 upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set down on feedback
XMdnp1 vdd clrdn dnn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnp2 dnn fbc dnx vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnn1 dnx clrdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnp3 dny dnx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnn2 dny fbc dnm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdnn3 dnm dnx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdnp4 dn dny vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnn4 dn dny vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnp5 dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnn5 dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clear both when both are set
XMbp1 both up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp2 both dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbn1 both up bm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbn2 bm dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcup1 clrup both vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcup2 clrup arm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcun1 clrup both cum vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcun2 cum arm2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcdp1 clrdn both vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcdp2 clrdn arm1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcdn1 clrdn both cdm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcdn2 cdm arm1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends phase_detector
