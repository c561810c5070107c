* presto-strobe channel
.subckt channel vin iref clk_ref clk_cnt dll_rst rst_n trigger arm range10 rd_addr3 rd_addr2 rd_addr1 rd_addr0 rd_code11 rd_code10 rd_code9 rd_code8 rd_code7 rd_code6 rd_code5 rd_code4 rd_code3 rd_code2 rd_code1 rd_code0 trig_cell3 trig_cell2 trig_cell1 trig_cell0 valid done locked vdd vss

* bias
Xbias iref ibuf icmp iramp vdd vss bias_gen

* input buffer and cells
Xbuffer vin bus ibuf conv_en vdd vss input_buffer
Xcells bus ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 ng9 ng10 ng11 ng12 ng13 ng14 ng15 pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 pg10 pg11 pg12 pg13 pg14 pg15 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 vdd vss sca_array

* comparators and ramp
Xcmp0 cell0 ramp icmp conv_en cmp0 vdd vss comparator
Xcmp1 cell1 ramp icmp conv_en cmp1 vdd vss comparator
Xcmp2 cell2 ramp icmp conv_en cmp2 vdd vss comparator
Xcmp3 cell3 ramp icmp conv_en cmp3 vdd vss comparator
Xcmp4 cell4 ramp icmp conv_en cmp4 vdd vss comparator
Xcmp5 cell5 ramp icmp conv_en cmp5 vdd vss comparator
Xcmp6 cell6 ramp icmp conv_en cmp6 vdd vss comparator
Xcmp7 cell7 ramp icmp conv_en cmp7 vdd vss comparator
Xcmp8 cell8 ramp icmp conv_en cmp8 vdd vss comparator
Xcmp9 cell9 ramp icmp conv_en cmp9 vdd vss comparator
Xcmp10 cell10 ramp icmp conv_en cmp10 vdd vss comparator
Xcmp11 cell11 ramp icmp conv_en cmp11 vdd vss comparator
Xcmp12 cell12 ramp icmp conv_en cmp12 vdd vss comparator
Xcmp13 cell13 ramp icmp conv_en cmp13 vdd vss comparator
Xcmp14 cell14 ramp icmp conv_en cmp14 vdd vss comparator
Xcmp15 cell15 ramp icmp conv_en cmp15 vdd vss comparator
Xramp iramp ramp_rst range10 ramp vdd vss ramp_gen

* strobe
Xcontrol arm arm_ready trigger rst_n dll_rst clk_ref line_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 run clk_line hold captured0 captured1 captured2 captured3 captured4 captured5 captured6 captured7 captured8 captured9 captured10 captured11 captured12 captured13 captured14 captured15 stop_late vdd vss strobe_control
Xline clk_line dll_rst hold trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctl late vdd vss dll
Xstrobe tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 run en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 ng9 ng10 ng11 ng12 ng13 ng14 ng15 pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 pg10 pg11 pg12 pg13 pg14 pg15 vctl stop_late vdd vss strobe

* estimate logic input pins
XCpin_rst_n rst_n vss cparasitic c=5f
XCpin_dll_rst dll_rst vss cparasitic c=5f
XCpin_late late vss cparasitic c=5f
XCpin_arm arm vss cparasitic c=5f
XCpin_clk_line clk_line vss cparasitic c=5f
XCpin_run run vss cparasitic c=5f
XCpin_rd_addr0 rd_addr0 vss cparasitic c=5f
XCpin_rd_addr1 rd_addr1 vss cparasitic c=5f
XCpin_rd_addr2 rd_addr2 vss cparasitic c=5f
XCpin_rd_addr3 rd_addr3 vss cparasitic c=5f

* conversion control, the RTL itself
* The counter clock reaches only the logic, so clk_cnt is an event-driven node and its edges force no analog time steps.
* ngspice lowercases every path in the netlist, so the bench links the compiled logic into its run folder under a lowercase name.
Adigital_in [rst_n dll_rst arm run clk_line late cmp15 cmp14 cmp13 cmp12 cmp11 cmp10 cmp9 cmp8 cmp7 cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0 captured15 captured14 captured13 captured12 captured11 captured10 captured9 captured8 captured7 captured6 captured5 captured4 captured3 captured2 captured1 captured0 rd_addr3 rd_addr2 rd_addr1 rd_addr0] [d_rst_n d_dll_rst d_arm d_run d_clk_line d_late d_cmp15 d_cmp14 d_cmp13 d_cmp12 d_cmp11 d_cmp10 d_cmp9 d_cmp8 d_cmp7 d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_captured15 d_captured14 d_captured13 d_captured12 d_captured11 d_captured10 d_captured9 d_captured8 d_captured7 d_captured6 d_captured5 d_captured4 d_captured3 d_captured2 d_captured1 d_captured0 d_rd_addr3 d_rd_addr2 d_rd_addr1 d_rd_addr0] logic_in
Alogic [clk_cnt d_rst_n d_dll_rst d_arm d_run d_clk_line d_late d_cmp15 d_cmp14 d_cmp13 d_cmp12 d_cmp11 d_cmp10 d_cmp9 d_cmp8 d_cmp7 d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_captured15 d_captured14 d_captured13 d_captured12 d_captured11 d_captured10 d_captured9 d_captured8 d_captured7 d_captured6 d_captured5 d_captured4 d_captured3 d_captured2 d_captured1 d_captured0 d_rd_addr3 d_rd_addr2 d_rd_addr1 d_rd_addr0] [d_line_en d_conv_en d_ramp_rst d_arm_ready d_locked d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rd_code11 d_rd_code10 d_rd_code9 d_rd_code8 d_rd_code7 d_rd_code6 d_rd_code5 d_rd_code4 d_rd_code3 d_rd_code2 d_rd_code1 d_rd_code0 d_trig_cell3 d_trig_cell2 d_trig_cell1 d_trig_cell0 d_valid d_done] null conversion_control
Adigital_out [d_line_en d_conv_en d_ramp_rst d_arm_ready d_locked d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rd_code11 d_rd_code10 d_rd_code9 d_rd_code8 d_rd_code7 d_rd_code6 d_rd_code5 d_rd_code4 d_rd_code3 d_rd_code2 d_rd_code1 d_rd_code0 d_trig_cell3 d_trig_cell2 d_trig_cell1 d_trig_cell0 d_valid d_done] [line_en conv_en ramp_rst arm_ready locked trim5 trim4 trim3 trim2 trim1 trim0 rd_code11 rd_code10 rd_code9 rd_code8 rd_code7 rd_code6 rd_code5 rd_code4 rd_code3 rd_code2 rd_code1 rd_code0 trig_cell3 trig_cell2 trig_cell1 trig_cell0 valid done] logic_out
* Bridges switch at vdd/2 with equal thresholds, because a gap sends an unknown state that Icarus counts as an edge.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model conversion_control d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p

.ends channel
