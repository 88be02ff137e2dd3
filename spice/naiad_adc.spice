* naiad-sampler top level
* The blocks below it are listed cells or included by the deck, so this file
* includes none of them.

.subckt naiad_adc vip vin vref clk rst_n start code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc vdd vss

* rails
* Only the two regulators and the pin receivers' pass devices see vdd. The
* analog blocks run from vdda and every kit cell of the logic from vddl,
* whose stack nodes are then clamped under the stress limit.
Xcore_ldo vdd vref vdda core_good vss core_ldo
Xlogic_ldo vdd vref vddl logic_good vss logic_ldo

* pin receivers
Xrx_clk clk clk_core vddl vss pin_receiver
Xrx_rst rst_n rst_core vddl vss pin_receiver
Xrx_start start start_core vddl vss pin_receiver

* internal reset, held until both rails are good
Xdown_good core_good core_good_l vddl vss level_down
Xrst_gate rst_core core_good_l logic_good vss vss vddl vddl rst_int sky130_fd_sc_hd__and3_1

* sampler
Xsampler vip vin topp topn trk_buf dbl_buf vdda vss bootstrap_pair

* capacitive DACs
Xdacp topp pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pu9 vref vss cdac
Xdacn topn na1 na2 na3 na4 na5 na6 na7 na8 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nu9 vref vss cdac
Xdecap vref vss vref_decap

* comparator, its decision taken down to the logic rail
Xcomparator topp topn cmp_buf cmp_out cmp_outb vdda vss comparator
Xdown_cmp cmp_out cmp_l vddl vss level_down

* SAR logic
Xlogic clk_core rst_int start_core cmp_l trk cmp dbl pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 na8 na7 na6 na5 na4 na3 na2 na1 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 pu9 nu9 logic9 logic8 logic7 logic6 logic5 logic4 logic3 logic2 logic1 logic0 logic_eoc vddl vss sar_logic

* phases up to the core rail
Xup_trk trk trk_up vddl vdda vss level_up
Xup_dbl dbl dbl_up vddl vdda vss level_up
Xup_cmp cmp cmp_up vddl vdda vss level_up

* phase buffers
* buf_4 for trk and dbl, each drives both switches of the pair
Xbuf_trk trk_up vss vss vdda vdda trk_buf sky130_fd_sc_hd__buf_4
Xbuf_dbl dbl_up vss vss vdda vdda dbl_buf sky130_fd_sc_hd__buf_4
* buf_2 for the latch clock, one tail device and four reset gates
Xbuf_cmp cmp_up vss vss vdda vdda cmp_buf sky130_fd_sc_hd__buf_2

* outputs up to the core rail
* A 1.8 V receiver reads vdda as high, where vddl would leave it 60 mV of margin.
Xup_code9 logic9 code9 vddl vdda vss level_up
Xup_code8 logic8 code8 vddl vdda vss level_up
Xup_code7 logic7 code7 vddl vdda vss level_up
Xup_code6 logic6 code6 vddl vdda vss level_up
Xup_code5 logic5 code5 vddl vdda vss level_up
Xup_code4 logic4 code4 vddl vdda vss level_up
Xup_code3 logic3 code3 vddl vdda vss level_up
Xup_code2 logic2 code2 vddl vdda vss level_up
Xup_code1 logic1 code1 vddl vdda vss level_up
Xup_code0 logic0 code0 vddl vdda vss level_up
Xup_eoc logic_eoc eoc vddl vdda vss level_up

* estimated wire loads
Cw_trk trk_buf vss 20f
Cw_dbl dbl_buf vss 20f
Cw_cmp cmp_buf vss 15f
Cw_cmp_out cmp_out vss 5f
Cw_cmp_l cmp_l vss 5f
Cw_cmp_outb cmp_outb vss 2f
Cw_pa1 pa1 vss 6f
Cw_pa2 pa2 vss 6f
Cw_pa3 pa3 vss 6f
Cw_pa4 pa4 vss 6f
Cw_pa5 pa5 vss 6f
Cw_pa6 pa6 vss 6f
Cw_pa7 pa7 vss 6f
Cw_pa8 pa8 vss 6f
Cw_pb1 pb1 vss 6f
Cw_pb2 pb2 vss 6f
Cw_pb3 pb3 vss 6f
Cw_pb4 pb4 vss 6f
Cw_pb5 pb5 vss 6f
Cw_pb6 pb6 vss 6f
Cw_pb7 pb7 vss 6f
Cw_pb8 pb8 vss 6f
Cw_na1 na1 vss 6f
Cw_na2 na2 vss 6f
Cw_na3 na3 vss 6f
Cw_na4 na4 vss 6f
Cw_na5 na5 vss 6f
Cw_na6 na6 vss 6f
Cw_na7 na7 vss 6f
Cw_na8 na8 vss 6f
Cw_nb1 nb1 vss 6f
Cw_nb2 nb2 vss 6f
Cw_nb3 nb3 vss 6f
Cw_nb4 nb4 vss 6f
Cw_nb5 nb5 vss 6f
Cw_nb6 nb6 vss 6f
Cw_nb7 nb7 vss 6f
Cw_nb8 nb8 vss 6f
Cw_pu9 pu9 vss 6f
Cw_nu9 nu9 vss 6f
* rails and receiver outputs
Cw_vdda vdda vss 50f
Cw_vddl vddl vss 50f
Cw_clk clk_core vss 20f
Cw_rst rst_core vss 5f
Cw_rst_int rst_int vss 15f
Cw_start start_core vss 5f
.ends naiad_adc
