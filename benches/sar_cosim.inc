* search logic in d_cosim, verilated by `make rtl`
* the first node of each list is the most significant bit, so in[2:0]
* is CLK RST_N DEC and out[12:0] is LIMIT DONE CKC SLOW HALF CODE7 ... CODE0
* an Icarus model runs once in an ngspice process, and the noise sizing of the
* whole-channel benches needs analyses before the transient, so Verilator is used

* in_low equal to in_high leaves no unknown band, because a clock passing
* through X would give the registers two rising edges
asar_in [CLK RST_N DEC] [sar_clk sar_rst_n sar_dec] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* input pins, standard cell and wire
xcsar_clk CLK 0 cparasitic c=5f
xcsar_rst RST_N 0 cparasitic c=5f
xcsar_dec DEC 0 cparasitic c=5f

asar [sar_clk sar_rst_n sar_dec]
+ [sar_limit sar_done sar_ckc sar_slow sar_half sar_code7 sar_code6 sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0]
+ sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/rtl/sar_cosim.so" delay=100p

asar_out [sar_limit sar_done sar_ckc sar_slow sar_half sar_code7 sar_code6 sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0]
+ [LIMIT DONE CKC SLOW HALF CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
