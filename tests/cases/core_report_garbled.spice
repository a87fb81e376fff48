* core_report case: the twins case with a garbled capacitance
.subckt biquad_core bpp bpn lpp lpn trim0 trim1 vbn vdd vss
X0 bpp net_p1 cap_cmim l=7u w=7u
X1 net_p1 trim1 vss vss sg13_lv_nmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.13u
X2 bpn net_n1 cap_cmim l=7u w=7u
X3 net_n1 trim1 vss vss sg13_lv_nmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.13u
X4 xgm2_dn lpp xgm2_sp vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u
X5 xgm2_dp lpn xgm2_sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u
Cw0 bpp vss 100f
Cw1 bpn vss 97f
Cw2 lpp vss 50f
Cw3 lpn vss 50f
Cw4 bpp trim0 1.2f
Cw5 bpn trim0 0.9f
Cw6 lpp trim0 0.5.0f
Cw7 lpn trim0 0.45f
Cw8 bpp vbn 0.4f
Cw9 bpn vbn 0.4f
Cw10 bpp lpp 2f
Cw11 bpn lpn 2.1f
Cw12 bpp lpn 1f
Cw13 bpn lpp 1f
Cw14 net_p1 lpp 0.35f
Cw15 net_n1 lpn 0.2f
Cw16 net_f bpp 0.8f
Cw17 xgm2_dn trim1 0.25f
Cw18 xgm2_dp trim1 0.05f
Cw19 xgm2_sp vss 20f
Cw20 xgm2_sn vss 20f
Cw21 xgm2_dn vss 10f
Cw22 xgm2_dp vss 10f
Cw23 xgm2_ta vss 8f
Cw24 xgm2_tb vss 8f
Cw25 xgm2_lbp vss 6f
Cw26 xgm2_lbn vss 6f
Cw27 xgm2_lcp vss 4f
Cw28 xgm2_lcn vss 4f
.ends biquad_core
