* pfd, behavioural stand-in with XSPICE flip-flops, held cleared while cp_en is low
.subckt pfd ref_clk fb_clk cp_en up up_b dn dn_b vdd vss
ain [ref_clk fb_clk vdd cp_en] [dref dfb dhigh den] pfd_adc
aup dhigh dref null drst dup dup_b pfd_dff
adn dhigh dfb null drst ddn ddn_b pfd_dff
aboth [dup ddn] dboth pfd_and
ahold [dboth ~den] drst pfd_or
aout [dup dup_b ddn ddn_b] [up up_b dn dn_b] pfd_dac
.model pfd_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model pfd_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=300p fall_delay=300p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends pfd
