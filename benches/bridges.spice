* XSPICE bridges between analog nets and Icarus
* Every bridge gets 10 ps, against XSPICE's default of 1 ns. Inputs switch at half of vdd, and
* outputs swing from rail to rail with 1 ns edges.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
