* out_buffer
.subckt out_buffer clk clk_out vdd vss
N1 clk_out clk vss vss nmos_lvt l=20n nfin=4
N2 clk_out clk vdd vdd pmos_lvt l=20n nfin=4
.ends
