.subckt oc_case_block 04 clknet_0_clk o0 s0 s0n VDD VSS
X24 s0n s0 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X42 s0n s0 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X71 xu_c1_n2 clknet_1_0__leaf_clk VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X86 VSS 04 xu_c1_pl VSS sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X116 c1 xu_c1_qb VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=91.99999f ps=0.91u w=0.5u l=0.13u pre_layout=0
X131 VSS clknet_1_0__leaf_clk xu_c1_n3 VSS sg13_lv_nmos ad=91.99999f pd=0.91u as=18f ps=0.38u w=0.2u l=0.13u pre_layout=0
X202 xu_c1_x clknet_1_0__leaf_clk VDD VDD sg13_lv_pmos ad=0.1425p pd=1.55u as=61.5f ps=0.71u w=0.3u l=0.13u pre_layout=0
X222 VDD 04 xu_c1_n1 VDD sg13_lv_pmos ad=61.5f pd=0.71u as=42f ps=0.58u w=0.3u l=0.13u pre_layout=0
X248 c1 xu_c1_qb VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1363p ps=1.15u w=0.74u l=0.13u pre_layout=0
X272 VDD xu_c1_x xu_c1_qb VDD sg13_lv_pmos ad=0.1363p pd=1.15u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X283 xu_c1_x xu_c1_pl xu_c1_n2 VSS sg13_lv_nmos ad=0.168p pd=1.72u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0
X302 xu_c1_n1 clknet_1_0__leaf_clk xu_c1_pl VDD sg13_lv_pmos ad=42f pd=0.58u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X388 xu_c1_n3 xu_c1_x xu_c1_qb VSS sg13_lv_nmos ad=18f pd=0.38u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X10 VDD xu_s0_rc xu_s0_a_d VDD sg13_lv_pmos ad=0.239p pd=1.61u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X27 VSS xu_s0_rc xu_s0_a_d VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X129 net_26_96_32_89 xu_s0_rc VDD rppd l=1.8u w=0.5u
X135 VDD xu_s0_rc VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0 ps=0 w=1.2u l=0.95u pre_layout=0
X140 xu_s0_n1 xu_s0_a_n s0 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.5432p ps=3.21u w=1.12u l=0.13u pre_layout=0
X142 xu_s0_a_d xu_s0_rc VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=
X166 VDD xu_s0_rc VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0 ps=0 w=1.2u l=0.95u pre_layout=0
X185 VDD xu_s0_rc VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0 ps=0 w=1.2u l=0.95u pre_layout=0
X187 xu_s0_a_d xu_s0_rc VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X194 xu_s0_a_n o0 VDD VDD sg13_lv_pmos ad=0.153p pd=1.58u as=0.20615p ps=1.53u w=0.45u l=0.13u pre_layout=0
X208 s0 xu_s0_a_n VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X217 VSS xu_s0_rc VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0 ps=0 w=0.8u l=0.95u pre_layout=0
X223 VDD xu_s0_rc VDD VDD sg13_lv_pmos ad=0.239p pd=1.61u as=0 ps=0 w=1.2u l=0.95u pre_layout=0
X234 net_21_52_32_89 xu_s0_a_b VDD rppd l=1.8u w=0.5u
X237 xu_s0_a_b o0 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X255 VSS xu_s0_rc VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0 ps=0 w=0.8u l=0.95u pre_layout=0
X266 VSS xu_s0_rc VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0 ps=0 w=0.8u l=0.95u pre_layout=0
X270 VDD xu_s0_a_d xu_s0_n1 VDD sg13_lv_pmos ad=0.20615p pd=1.53u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X281 VDD xu_s0_rc VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0 ps=0 w=1.2u l=0.95u pre_layout=0
X291 VSS xu_s0_rc VSS VSS sg13_lv_nmos ad=0.164p pd=1.21u as=0 ps=0 w=0.8u l=0.95u pre_layout=0
X305 VSS xu_s0_rc xu_s0_a_d VSS sg13_lv_nmos ad=0.164p pd=1.21u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X307 xu_s0_a_n o0 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.1363p ps=1.15u w=0.3u l=0.13u pre_layout=0
X322 VSS xu_s0_a_d s0 VSS sg13_lv_nmos ad=0.1363p pd=1.15u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X345 VSS o0 xu_s0_a_b VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X348 VSS xu_s0_rc VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0 ps=0 w=0.8u l=0.95u pre_layout=0
X374 xu_s0_a_b o0 VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X378 VSS xu_s0_rc xu_s0_a_d VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X29 net_21_52_32_89 net_22_2_30_66 VDD rppd l=1.8u w=0.5u
X103 net_26_96_32_89 net_26_28_30_66 VDD rppd l=1.8u w=0.5u
X181 net_22_88_32_89 net_22_2_30_66 VDD rppd l=1.8u w=0.5u
X298 net_25_6_32_89 net_26_28_30_66 VDD rppd l=1.8u w=0.5u
X137 net_25_6_32_89 net_24_92_30_66 VDD rppd l=1.8u w=0.5u
X342 net_22_88_32_89 net_23_56_30_66 VDD rppd l=1.8u w=0.5u
X23 net_24_24_32_89 net_23_56_30_66 VDD rppd l=1.8u w=0.5u
X299 net_24_24_32_89 net_24_92_30_66 VDD rppd l=1.8u w=0.5u
X17 VDD clknet_0_clk xclkbuf_1_0__f_clk_net1 VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X123 clknet_1_0__leaf_clk xclkbuf_1_0__f_clk_net1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u pre_layout=0
X330 clknet_1_0__leaf_clk xclkbuf_1_0__f_clk_net1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u pre_layout=0
X407 VSS clknet_0_clk xclkbuf_1_0__f_clk_net1 VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X5 VSS VDD VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.14994n ps=0.77812m w=0.42u l=1u pre_layout=0
X11 VSS VDD VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0 ps=0 w=0.42u l=1u pre_layout=0
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.17546n ps=0.82241m w=1u l=1u pre_layout=0
X22 VDD VSS VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u pre_layout=0
Cw59 04 VDD 2.9834e-16
Cw60 04 VSS 5.6613e-16
Cw62 04 c1 9.3231e-16
Cw63 04 clknet_0_clk 4.163e-17
Cw64 04 clknet_1_0__leaf_clk 2.3942e-16
Cw70 04 xu_c1_pl 8.82e-17
Cw71 04 xu_c1_qb 1.424e-17
Cw72 04 xu_c1_x 3.243e-17
Cw87 VDD VSS 7.38804e-14
Cw89 VDD c1 8.691e-16
Cw91 VDD clknet_0_clk 1.68058e-15
Cw92 VDD clknet_1_0__leaf_clk 2.1653e-15
Rfloat0 net_11_2_8_79 0 1e15
.ends oc_case_block
