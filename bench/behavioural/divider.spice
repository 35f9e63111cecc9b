* prescaler and program_counter, behavioural stand-ins for N = 16 only:
* the prescaler ignores mc and the counter divides by 8
.subckt prescaler clk mc pre_out vdd vss
ain [clk] [dclk] div_adc
adiv dclk dout div2
aout [dout] [pre_out] div_dac
.model div_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends prescaler

.subckt program_counter pre_out ref_clk cp_en swallow0 swallow1 swallow2 mc fb_clk vdd vss
ain [pre_out] [dclk] pc_adc
adiv dclk dout div8
aout [dout] [fb_clk] pc_dac
rmc mc vss 1meg
.model pc_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=10p fall_delay=10p)
.model pc_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends program_counter
