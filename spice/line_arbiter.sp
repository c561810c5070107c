* line arbiter
.subckt line_arbiter ref fb late vdd vss

* input buffers
* The NMOS decides the rising tap edge, since the PMOS is nearly off by the time the output falls at slow.
* It is sized from the NMOS mismatch (3.9 mV um). Every device that times the rising edge has L of 0.2 or more,
* because the kit's length mismatch (2 nm a device) does not shrink with width and moves 0.13 um devices by 1.5 %.
XMref_in_n ref_n ref vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1.2 um2 for about 1 ps rms at slow, more area slows the tap as much as it gains
XMref_in_p ref_n ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; restores on the falling edge only, kept small for the input load
XMfb_in_n fb_n fb vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfb_in_p fb_n fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* request drivers
XMref_req_p ref_req ref_n vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; decides the second edge, 1.6 um2
XMref_req_n ref_req ref_n vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak, so it hardly fights the rising request
XMfb_req_p fb_req fb_n vdd vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMfb_req_n fb_req fb_n vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mutex, cross-coupled NAND
* The request transistor sits at the output, so its source node is already discharged when the request rises.
XMref_win_p ref_win_n ref_req vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref_cross_p ref_win_n fb_win_n vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref_win_n ref_win_n ref_req ref_mid vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1.2 um2
XMref_cross_n ref_mid fb_win_n vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; regenerative pair, sized as the request
XMfb_win_p fb_win_n fb_req vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfb_cross_p fb_win_n ref_win_n vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfb_win_n fb_win_n fb_req fb_mid vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfb_cross_n fb_mid ref_win_n vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* metastability filter
* Each PMOS takes its source from the other mutex output, so no grant rises while the two sit within a threshold.
XMref_grant_p ref_grant ref_win_n fb_win_n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_grant_n ref_grant ref_win_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfb_grant_p fb_grant fb_win_n ref_win_n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfb_grant_n fb_grant fb_win_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* both taps high, from the input buffers
* Each input drives one upper and one lower PMOS of two stacks, so both taps see the same load.
XMhigh_pa high_x1 ref_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhigh_pb both_high fb_n high_x1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhigh_pc high_x2 fb_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhigh_pd both_high ref_n high_x2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhigh_na both_high ref_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhigh_nb both_high fb_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* both taps low, from the requests
XMlow_pa low_x1 ref_req vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlow_pb both_low fb_req low_x1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlow_pc low_x2 fb_req vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlow_pd both_low ref_req low_x2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlow_na both_low ref_req vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlow_nb both_low fb_req vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold latch, open while both taps are high
* It closes two gates after the first tap falls, before the mutex can pass the loser a grant on release.
XMset_pa set_n ref_grant vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMset_pb set_n both_high vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMset_na set_n ref_grant set_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMset_nb set_x both_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_pa reset_n fb_grant vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_pb reset_n both_high vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_na reset_n fb_grant reset_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_nb reset_x both_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_pa hold set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_pb hold hold_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_na hold set_n hold_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_nb hold_x hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_n_pa hold_n reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_n_pb hold_n hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_n_na hold_n reset_n hold_n_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_n_nb hold_n_x hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch, open while both taps are low
XMout_set_pa out_set_n hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_set_pb out_set_n both_low vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_set_na out_set_n hold out_set_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_set_nb out_set_x both_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_reset_pa out_reset_n hold_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_reset_pb out_reset_n both_low vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_reset_na out_reset_n hold_n out_reset_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_reset_nb out_reset_x both_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_q_pa out_q out_set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_q_pb out_q out_q_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_q_na out_q out_set_n out_q_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_q_nb out_q_x out_q_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_q_n_pa out_q_n out_reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the output inverter
XMout_q_n_pb out_q_n out_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMout_q_n_na out_q_n out_reset_n out_q_n_x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMout_q_n_nb out_q_n_x out_q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver
XMlate_p late out_q_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 fF of wire and a bridge input in about 30 ps
XMlate_n late out_q_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends line_arbiter
