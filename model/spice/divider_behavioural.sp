* ---------------------------------------------------------------------------
* divider_behavioural.sp  fitted divider for two-run loop benches
* ---------------------------------------------------------------------------
* The input is gated by rst, so the count starts at the first input edge
* after release. first_count places the first fb edge, and delay is the
* transistor divider's retiming delay at the bench's corner.
.subckt divider_behavioural in n4 n3 n2 n1 n0 rst fb vdd vss params: ratio=24 first_count=0 delay=20p

Ain     [in rst]  [din drst]  bridge_in
Agate   [din ~drst]  dclk  gate
Adiv    dclk  dfb  count
Aout    [dfb]  [fb]  bridge_out

.model bridge_in  adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12
.model gate       d_and rise_delay=1e-12 fall_delay=1e-12
.model count      d_fdiv div_factor={ratio} high_cycles={ratio/2} i_count={first_count}
+                 rise_delay={delay} fall_delay={delay}
.model bridge_out dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10e-12 t_fall=10e-12
.ends divider_behavioural
