* core_report case: two transconductors, the CMFB's sensing strings, known capacitances
.subckt biquad_core bpp bpn lpp lpn vdd vss
X0 bpp net_a vss rhigh l=23u w=0.5u
X1 net_a xcm_vs vss rhigh l=23u w=0.5u
X2 bpn net_b vss rhigh l=23u w=0.5u
X3 net_b xcm_vs vss rhigh l=23u w=0.5u
X4 xgm2_dn lpp xgm2_sp vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u
X5 xgm2_dp lpn xgm2_sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u
X6 xgm3_sp net_c vss rppd l=9.9u w=1u
X7 net_c xgm3_sn vss rppd l=9.9u w=1u
Cw0 bpp vss 100f
Cw1 bpn vss 97f
Cw2 lpp vss 50f
Cw3 lpn vss 50f
Cw4 bpp lpp 2f
Cw5 bpn lpn 2f
Cw6 xgm2_sp vss 20f
Cw7 xgm2_sn vss 20f
Cw8 xgm2_dn vss 10f
Cw9 xgm2_dp vss 11f
Cw10 xgm2_ta vss 8f
Cw11 xgm2_tb vss 8f
Cw12 xgm2_lbp vss 6f
Cw13 xgm2_lbn vss 6f
Cw14 xgm2_lcp vss 4f
Cw15 xgm2_lcn vss 4f
Cw16 xgm3_sp vss 5f
Cw17 xgm3_sn vss 5f
Cw18 xgm3_dn vss 3f
Cw19 xgm3_dp vss 3f
Cw20 xgm3_ta vss 2f
Cw21 xgm3_tb vss 2f
Cw22 xgm3_lbp vss 1f
Cw23 xgm3_lbn vss 1f
Cw24 xgm3_lcp vss 1f
Cw25 xgm3_lcn vss 1f
Cw26 net_a vss 3f
Cw27 net_b vss 3.3f
Cw28 xgm2_sp xgm3_sp 0.5f
Cw29 net_c xgm2_ta 1.5f
.ends biquad_core
