* Trim sequencer fixture

* Trim logic in Icarus through d_cosim, on vddd levels
.subckt sequencer hit arm az inj trim4 trim3 trim2 trim1 trim0 done low high vddd vss
+ params: injections=1 hold=1000 search=1 code=0 again=1

* Clock at 100 MHz, digital so that its edges add no analog time steps
vrate rate vss 1
aclock rate clock clock_source
.model clock_source d_osc cntl_array=[0 2] freq_array=[1e8 1e8] duty_cycle=0.5 init_phase=180 rise_delay=1p fall_delay=1p

* Reset at the start, and again at again, which lies past the run unless a bench sets it
vreset reset_level vss pwl(0 0 1n {vddd} 40n {vddd} 40.1n 0 {again} 0 {again+1n} {vddd} {again+40n} {vddd} {again+40.1n} 0)

* Set the static inputs from the parameters
vsearch search_level vss {vddd*min(max(search, 0), 1)}
vcode4 code4_level vss {vddd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3_level vss {vddd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_level vss {vddd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_level vss {vddd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_level vss {vddd*(floor(code/1) - 2*floor(code/2))}
vinjections7 injections7_level vss {vddd*(floor(injections/128) - 2*floor(injections/256))}
vinjections6 injections6_level vss {vddd*(floor(injections/64) - 2*floor(injections/128))}
vinjections5 injections5_level vss {vddd*(floor(injections/32) - 2*floor(injections/64))}
vinjections4 injections4_level vss {vddd*(floor(injections/16) - 2*floor(injections/32))}
vinjections3 injections3_level vss {vddd*(floor(injections/8) - 2*floor(injections/16))}
vinjections2 injections2_level vss {vddd*(floor(injections/4) - 2*floor(injections/8))}
vinjections1 injections1_level vss {vddd*(floor(injections/2) - 2*floor(injections/4))}
vinjections0 injections0_level vss {vddd*(floor(injections/1) - 2*floor(injections/2))}
vhold15 hold15_level vss {vddd*(floor(hold/32768) - 2*floor(hold/65536))}
vhold14 hold14_level vss {vddd*(floor(hold/16384) - 2*floor(hold/32768))}
vhold13 hold13_level vss {vddd*(floor(hold/8192) - 2*floor(hold/16384))}
vhold12 hold12_level vss {vddd*(floor(hold/4096) - 2*floor(hold/8192))}
vhold11 hold11_level vss {vddd*(floor(hold/2048) - 2*floor(hold/4096))}
vhold10 hold10_level vss {vddd*(floor(hold/1024) - 2*floor(hold/2048))}
vhold9 hold9_level vss {vddd*(floor(hold/512) - 2*floor(hold/1024))}
vhold8 hold8_level vss {vddd*(floor(hold/256) - 2*floor(hold/512))}
vhold7 hold7_level vss {vddd*(floor(hold/128) - 2*floor(hold/256))}
vhold6 hold6_level vss {vddd*(floor(hold/64) - 2*floor(hold/128))}
vhold5 hold5_level vss {vddd*(floor(hold/32) - 2*floor(hold/64))}
vhold4 hold4_level vss {vddd*(floor(hold/16) - 2*floor(hold/32))}
vhold3 hold3_level vss {vddd*(floor(hold/8) - 2*floor(hold/16))}
vhold2 hold2_level vss {vddd*(floor(hold/4) - 2*floor(hold/8))}
vhold1 hold1_level vss {vddd*(floor(hold/2) - 2*floor(hold/4))}
vhold0 hold0_level vss {vddd*(floor(hold/1) - 2*floor(hold/2))}

* Bridge the inputs
ainputs [reset_level hit search_level code4_level code3_level code2_level code1_level code0_level injections7_level injections6_level injections5_level injections4_level injections3_level injections2_level injections1_level injections0_level hold15_level hold14_level hold13_level hold12_level hold11_level hold10_level hold9_level hold8_level hold7_level hold6_level hold5_level hold4_level hold3_level hold2_level hold1_level hold0_level]
+ [reset hit_logic search code4 code3 code2 code1 code0 injections7 injections6 injections5 injections4 injections3 injections2 injections1 injections0 hold15 hold14 hold13 hold12 hold11 hold10 hold9 hold8 hold7 hold6 hold5 hold4 hold3 hold2 hold1 hold0] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}

* Trim logic
alogic [clock reset hit_logic search code4 code3 code2 code1 code0 injections7 injections6 injections5 injections4 injections3 injections2 injections1 injections0 hold15 hold14 hold13 hold12 hold11 hold10 hold9 hold8 hold7 hold6 hold5 hold4 hold3 hold2 hold1 hold0]
+ [arm_logic az_logic inj_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic done_logic low_logic high_logic] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_search.vvp"]

* Bridge the outputs with 100 ps edges and buffer them
aoutputs [arm_logic az_logic inj_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic done_logic low_logic high_logic]
+ [arm_level az_level inj_level trim4_level trim3_level trim2_level trim1_level trim0_level done_level low_level high_level] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
xbuffer_arm arm arm_level vddd vss sg13g2_buf_2
xbuffer_az az az_level vddd vss sg13g2_buf_2
xbuffer_inj inj inj_level vddd vss sg13g2_buf_2
xbuffer_trim4 trim4 trim4_level vddd vss sg13g2_buf_2
xbuffer_trim3 trim3 trim3_level vddd vss sg13g2_buf_2
xbuffer_trim2 trim2 trim2_level vddd vss sg13g2_buf_2
xbuffer_trim1 trim1 trim1_level vddd vss sg13g2_buf_2
xbuffer_trim0 trim0 trim0_level vddd vss sg13g2_buf_2
xbuffer_done done done_level vddd vss sg13g2_buf_2
xbuffer_low low low_level vddd vss sg13g2_buf_2
xbuffer_high high high_level vddd vss sg13g2_buf_2
.ends sequencer
