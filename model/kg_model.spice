* kagelo loop model
* the values come as kgm_* parameters and the kgm_oscillator table from the model lines of
* kagelo.model, and kg_vco_va.osdi and kg_cplf_va.osdi must be loaded with pre_osdi

.subckt kg_pll_model vdd vss ref ref_en bias_en cp_en ring_en preset div_rst band0 band1 band2 band3
+ div_p0 div_p1 div_p2 div_ext clk_out div_clk lockwin goodwin vcn strobe clock=1
xenable vdd vss bias_en ring_en cp_en ring_on pump_on kg_enable_model
xpfd vdd vss ref div_clk ref_en div_rst up upb dn dnb lockwin goodwin kg_pfd_model
ncplf vdd vss pump_on up dn vcn cap preset pumpfilter
.model pumpfilter kg_cplf_va icp_up={kgm_icp_up} icp_dn={kgm_icp_dn} r={kgm_r} c1={kgm_c1} c2={kgm_c2}
+ preset_v={kgm_preset_v} preset_ohms={kgm_preset_ohms}
+ shape={kgm_shape} current_up={kgm_current_up} current_dn={kgm_current_dn} fast_up_s={kgm_fast_up}
+ fast_dn_s={kgm_fast_dn} charge_up={kgm_charge_up} charge_dn={kgm_charge_dn} kick_up={kgm_kick_up}
+ kick_dn={kgm_kick_dn} share_up={kgm_share_up} share_dn={kgm_share_dn} slow1_up_s={kgm_slow1_up}
+ slow1_dn_s={kgm_slow1_dn} slow2_up_s={kgm_slow2_up} slow2_dn_s={kgm_slow2_dn}

* the divider is the oscillator's own phase over n, so without clock=1 the time step follows
* the reference and clk_out stays low
nosc vdd vss vcn ring_on band0 band1 band2 band3 div_p0 div_p1 div_p2 div_ext div_rst vss vss clk_out
+ div_clk kgm_oscillator clock={clock}
* the model has no strobe, so it is held low
rstrobe strobe vss 1k
.ends

* kg_pll_model with the oscillator's push input on a last port, which takes a frequency offset
* against vss, and tests/test_supply.py keeps the two bodies alike
.subckt kg_pll_push_model vdd vss ref ref_en bias_en cp_en ring_en preset div_rst band0 band1 band2 band3
+ div_p0 div_p1 div_p2 div_ext clk_out div_clk lockwin goodwin vcn strobe push clock=1
xenable vdd vss bias_en ring_en cp_en ring_on pump_on kg_enable_model
xpfd vdd vss ref div_clk ref_en div_rst up upb dn dnb lockwin goodwin kg_pfd_model
ncplf vdd vss pump_on up dn vcn cap preset pumpfilter
.model pumpfilter kg_cplf_va icp_up={kgm_icp_up} icp_dn={kgm_icp_dn} r={kgm_r} c1={kgm_c1} c2={kgm_c2}
+ preset_v={kgm_preset_v} preset_ohms={kgm_preset_ohms}
+ shape={kgm_shape} current_up={kgm_current_up} current_dn={kgm_current_dn} fast_up_s={kgm_fast_up}
+ fast_dn_s={kgm_fast_dn} charge_up={kgm_charge_up} charge_dn={kgm_charge_dn} kick_up={kgm_kick_up}
+ kick_dn={kgm_kick_dn} share_up={kgm_share_up} share_dn={kgm_share_dn} slow1_up_s={kgm_slow1_up}
+ slow1_dn_s={kgm_slow1_dn} slow2_up_s={kgm_slow2_up} slow2_dn_s={kgm_slow2_dn}

* the divider is the oscillator's own phase over n, so without clock=1 the time step follows
* the reference and clk_out stays low
nosc vdd vss vcn ring_on band0 band1 band2 band3 div_p0 div_p1 div_p2 div_ext div_rst vss push clk_out
+ div_clk kgm_oscillator clock={clock}
* the model has no strobe, so it is held low
rstrobe strobe vss 1k
.ends

* bias and ring ready t_bias after bias_en rises; a bias_en high at the operating point counts as settled
.subckt kg_enable_model vdd vss bias_en ring_en cp_en ring_on pump_on
ain [bias_en ring_en cp_en] [dbias dring dpump] sense
abias dbias biased settle
aring [biased dring] ringok gate
apump [biased dpump] pumpok gate
aout [ringok pumpok] [ring_on pump_on] drive
.model sense adc_bridge in_low={kgm_half} in_high={kgm_half} rise_delay=1e-12 fall_delay=1e-12
.model settle d_buffer rise_delay={kgm_t_bias} fall_delay=1e-12 input_load=0
.model gate d_and rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model drive dac_bridge out_low=0 out_high={kgm_vdd} out_undef={kgm_half} input_load=0
+ t_rise=10e-12 t_fall=10e-12
.ends

.subckt kg_vco_model vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe
nosc vdd vss vcn ring_en band0 band1 band2 band3 vss vss vss vss vss vss vss clk_out count kgm_oscillator
+ clock=1
rdiv clk_out div_in 10
* the model has no strobe, so it is held low
rstrobe strobe vss 1k
.ends

* pump with kg_cp's ports, then kg_lf's preset; pump=0 or filter=0 leaves that half to a transistor block;
* kgm_shape=1 gives the pump the measured lags of kagelo.model.PumpShape
.subckt kg_cplf_model vdd vss en up upb dn dnb vbp vbn vbpc vbnc vcn preset pump=1 filter=1
ncplf vdd vss en up dn vcn cap preset pumpfilter
.model pumpfilter kg_cplf_va icp_up={kgm_icp_up} icp_dn={kgm_icp_dn} r={kgm_r} c1={kgm_c1} c2={kgm_c2}
+ preset_v={kgm_preset_v} preset_ohms={kgm_preset_ohms} pump={pump} filter={filter}
+ shape={kgm_shape} current_up={kgm_current_up} current_dn={kgm_current_dn} fast_up_s={kgm_fast_up}
+ fast_dn_s={kgm_fast_dn} charge_up={kgm_charge_up} charge_dn={kgm_charge_dn} kick_up={kgm_kick_up}
+ kick_dn={kgm_kick_dn} share_up={kgm_share_up} share_dn={kgm_share_dn} slow1_up_s={kgm_slow1_up}
+ slow1_dn_s={kgm_slow1_dn} slow2_up_s={kgm_slow2_up} slow2_dn_s={kgm_slow2_dn}
.ends

* three-state detector; the divided input passes a twin of the reference gate with its enable high
* lockwin samples up at the gated reference and dn at the gated divided edge, each delayed by the
* window plus the detector's own clock and reset delays, so it is high when the error is within window_s;
* goodwin does the same with the clock-good window good_window_s
.subckt kg_pfd_model vdd vss ref div ref_en rst up upb dn dnb lockwin goodwin
ain [ref div ref_en rst] [dref ddiv den drst] sense
aone one high
agref [dref den] gref gate
agdiv [ddiv one] gdiv gate
aup one gref NULL clear dup dupb flop
adn one gdiv NULL clear ddn ddnb flop
aboth [dup ddn] both resetdelay
aclear [both drst] clear merge
awref gref wref window
awdiv gdiv wdiv window
aqu dup wref NULL NULL qu NULL sample
aqd ddn wdiv NULL NULL qd NULL sample
alock [qu qd drst] inside clean
awgoodref gref gwref good
awgooddiv gdiv gwdiv good
agu dup gwref NULL NULL gu NULL sample
agd ddn gwdiv NULL NULL gd NULL sample
agood [gu gd drst] inside_good clean
aout [dup dupb ddn ddnb inside inside_good] [up upb dn dnb lockwin goodwin] drive
.model sense adc_bridge in_low={kgm_half} in_high={kgm_half} rise_delay=1e-12 fall_delay=1e-12
.model high d_pullup load=0
.model gate d_and rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model flop d_dff clk_delay={kgm_pfd_clock} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0
.model resetdelay d_and rise_delay={kgm_pfd_reset} fall_delay=1e-12 input_load=0
.model merge d_or rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model window d_buffer rise_delay={kgm_pfd_window} fall_delay={kgm_pfd_window} input_load=0
.model good d_buffer rise_delay={kgm_pfd_good} fall_delay={kgm_pfd_good} input_load=0
.model sample d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0
.model clean d_nor rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model drive dac_bridge out_low=0 out_high={kgm_vdd} out_undef={kgm_half} input_load=0
+ t_rise={kgm_edge} t_fall={kgm_edge}
.ends

* counting divider for mixing with a transistor oscillator; ratios 11 to 16 as the pins select
* d_fdiv has no reset, so rst gates the input and the count resumes where it stopped
.subckt kg_div_model vdd vss fin rst div_p0 div_p1 div_p2 div_ext fout
ain [fin rst div_p0 div_p1 div_p2 div_ext] [dfin drst dp0 dp1 dp2 dext] sense
ahold drst run0 invert
arun run0 dfin NULL NULL run NULL flop
agate [dfin run] count gate
a11 count c11 by11
a12 count c12 by12
a13 count c13 by13
a14 count c14 by14
a15 count c15 by15
a16 count c16 by16
as11 [dp0 dp1 ~dp2 dext c11] o11 and5
as12 [~dp0 ~dp1 dp2 dext c12] o12 and5
as13 [dp0 ~dp1 dp2 dext c13] o13 and5
as14 [~dp0 dp1 dp2 dext c14] o14 and5
as15 [dp0 dp1 dp2 dext c15] o15 and5
as16 [~dp0 ~dp1 ~dp2 ~dext c16] o16 and5
aany [o11 o12 o13 o14 o15 o16] dout any
aout [dout] [fout] drive
.model sense adc_bridge in_low={kgm_half} in_high={kgm_half} rise_delay=1e-12 fall_delay=1e-12
.model invert d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model gate d_and rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model and5 d_and rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model any d_or rise_delay={kgm_div_delay} fall_delay={kgm_div_delay} input_load=0
.model flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0
.model by11 d_fdiv div_factor=11 high_cycles=5 i_count={kgm_div_count} rise_delay=1e-12 fall_delay=1e-12
.model by12 d_fdiv div_factor=12 high_cycles=6 i_count={kgm_div_count} rise_delay=1e-12 fall_delay=1e-12
.model by13 d_fdiv div_factor=13 high_cycles=6 i_count={kgm_div_count} rise_delay=1e-12 fall_delay=1e-12
.model by14 d_fdiv div_factor=14 high_cycles=7 i_count={kgm_div_count} rise_delay=1e-12 fall_delay=1e-12
.model by15 d_fdiv div_factor=15 high_cycles=7 i_count={kgm_div_count} rise_delay=1e-12 fall_delay=1e-12
.model by16 d_fdiv div_factor=16 high_cycles=8 i_count={kgm_div_count} rise_delay=1e-12 fall_delay=1e-12
.model drive dac_bridge out_low=0 out_high={kgm_vdd} out_undef={kgm_half} input_load=0
+ t_rise={kgm_edge} t_fall={kgm_edge}
.ends

.subckt kg_bias_model vdd vss en vbp vbn vbpc vbnc
rbp vbp vdd 1meg
rbn vbn vss 1meg
rbpc vbpc vss 1meg
rbnc vbnc vdd 1meg
.ends
