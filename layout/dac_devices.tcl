# DAC DEVICES
# Flattened from the dac subcircuit, with its output named lvl as in sar_core
set dac_mos {
    {bit_M1 lv_pmos 0.6 0.13 bit_m1p bit vdd vdd}
    {bit_M2 lv_pmos 0.6 0.13 bit_mx clkb bit_m1p vdd}
    {bit_M3 lv_nmos 0.3 0.13 bit_mx clkl bit_m1n vss}
    {bit_M4 lv_nmos 0.3 0.13 bit_m1n bit vss vss}
    {bit_M5 lv_pmos 0.6 0.13 bit_s1p bit_mx vdd vdd}
    {bit_M6 lv_pmos 0.6 0.13 bit_sx clkl bit_s1p vdd}
    {bit_M7 lv_nmos 0.3 0.13 bit_sx clkb bit_s1n vss}
    {bit_M8 lv_nmos 0.3 0.13 bit_s1n bit_mx vss vss}
    {charge_M1 lv_pmos 0.6 0.13 charge_m1p charge vdd vdd}
    {charge_M2 lv_pmos 0.6 0.13 charge_mx clkb charge_m1p vdd}
    {charge_M3 lv_nmos 0.3 0.13 charge_mx clkl charge_m1n vss}
    {charge_M4 lv_nmos 0.3 0.13 charge_m1n charge vss vss}
    {charge_M5 lv_pmos 0.6 0.13 charge_s1p charge_mx vdd vdd}
    {charge_M6 lv_pmos 0.6 0.13 charge_sx clkl charge_s1p vdd}
    {charge_M7 lv_nmos 0.3 0.13 charge_sx clkb charge_s1n vss}
    {charge_M8 lv_nmos 0.3 0.13 charge_s1n charge_mx vss vss}
    {share_M1 lv_pmos 0.6 0.13 share_m1p share vdd vdd}
    {share_M2 lv_pmos 0.6 0.13 share_mx clkb share_m1p vdd}
    {share_M3 lv_nmos 0.3 0.13 share_mx clkl share_m1n vss}
    {share_M4 lv_nmos 0.3 0.13 share_m1n share vss vss}
    {share_M5 lv_pmos 0.6 0.13 share_s1p share_mx vdd vdd}
    {share_M6 lv_pmos 0.6 0.13 share_sx clkl share_s1p vdd}
    {share_M7 lv_nmos 0.3 0.13 share_sx clkb share_s1n vss}
    {share_M8 lv_nmos 0.3 0.13 share_s1n share_mx vss vss}
    {clear_M1 lv_pmos 0.6 0.13 clear_m1p clear vdd vdd}
    {clear_M2 lv_pmos 0.6 0.13 clear_mx clkb clear_m1p vdd}
    {clear_M3 lv_nmos 0.3 0.13 clear_mx clkl clear_m1n vss}
    {clear_M4 lv_nmos 0.3 0.13 clear_m1n clear vss vss}
    {clear_M5 lv_pmos 0.6 0.13 clear_s1p clear_mx vdd vdd}
    {clear_M6 lv_pmos 0.6 0.13 clear_sx clkl clear_s1p vdd}
    {clear_M7 lv_nmos 0.3 0.13 clear_sx clkb clear_s1n vss}
    {clear_M8 lv_nmos 0.3 0.13 clear_s1n clear_mx vss vss}
    {en_M1 lv_pmos 0.6 0.13 en_m1p en vdd vdd}
    {en_M2 lv_pmos 0.6 0.13 en_mx clkb en_m1p vdd}
    {en_M3 lv_nmos 0.3 0.13 en_mx clkl en_m1n vss}
    {en_M4 lv_nmos 0.3 0.13 en_m1n en vss vss}
    {en_M5 lv_pmos 0.6 0.13 en_s1p en_mx vdd vdd}
    {en_M6 lv_pmos 0.6 0.13 en_sx clkl en_s1p vdd}
    {en_M7 lv_nmos 0.3 0.13 en_sx clkb en_s1n vss}
    {en_M8 lv_nmos 0.3 0.13 en_s1n en_mx vss vss}
    {dly_Mdp lv_pmos 0.8 1.5 clkdn clkl vdd vdd}
    {dly_Mdn lv_nmos 0.3 1.5 clkdn clkl vss vss}
    {dly_Mdc lv_nmos 1.2 1.2 vss clkdn vss vss}
    {ghi_M1 lv_pmos 0.5 0.13 ghi_ct ghi vdd ghi_ct}
    {ghi_M2 lv_pmos 1 0.13 ghi hi_onb ghi_ct ghi_ct}
    {ghi_M3 lv_nmos 1 0.13 ghi_cb ghi vref vss}
    {ghi_M4 lv_nmos 0.5 0.13 ghi_cb ghi_gl vss vss}
    {ghi_M7 lv_nmos 0.3 0.13 ghi_gl ghi vss vss}
    {ghi_M8 lv_pmos 0.3 0.13 ghi_gl ghi vdd vdd}
    {ghi_M5 lv_nmos 0.5 0.13 ghi vdd ghi_gx vss}
    {ghi_M6 lv_nmos 0.5 0.13 ghi_gx hi_onb vss vss}
    {gsh_M1 lv_pmos 0.5 0.13 gsh_ct gsh vdd gsh_ct}
    {gsh_M2 lv_pmos 1 0.13 gsh share_onb gsh_ct gsh_ct}
    {gsh_M3 lv_nmos 1 0.13 gsh_cb gsh vref vss}
    {gsh_M4 lv_nmos 0.5 0.13 gsh_cb gsh_gl vss vss}
    {gsh_M7 lv_nmos 0.3 0.13 gsh_gl gsh vss vss}
    {gsh_M8 lv_pmos 0.3 0.13 gsh_gl gsh vdd vdd}
    {gsh_M5 lv_nmos 0.5 0.13 gsh vdd gsh_gx vss}
    {gsh_M6 lv_nmos 0.5 0.13 gsh_gx share_onb vss vss}
    {Mhi lv_nmos 1 0.13 rtop ghi vref vss}
    {Mlo hv_nmos 2 0.45 rtop lo_on vss vss}
    {Msh lv_nmos 0.5 0.13 rtop gsh lvl vss}
    {Mcl hv_nmos 1.5 0.45 lvl clear_on vss vss}
    {MT0 hv_nmos 0.15 0.45 tb0 trim0 vss vss}
    {MU0 lv_nmos 0.15 0.13 tb0 trimb0 tu0 vss}
    {MV0 lv_nmos 0.15 0.13 tu0 trimb0 lvl vss}
    {MT1 hv_nmos 0.3 0.45 tb1 trim1 vss vss}
    {MU1 lv_nmos 0.15 0.13 tb1 trimb1 tu1 vss}
    {MV1 lv_nmos 0.15 0.13 tu1 trimb1 lvl vss}
    {MT2 hv_nmos 0.6 0.45 tb2 trim2 vss vss}
    {MU2 lv_nmos 0.15 0.13 tb2 trimb2 tu2 vss}
    {MV2 lv_nmos 0.15 0.13 tu2 trimb2 lvl vss}
    {MT3 hv_nmos 1.2 0.45 tb3 trim3 vss vss}
    {MU3 lv_nmos 0.15 0.13 tb3 trimb3 tu3 vss}
    {MV3 lv_nmos 0.15 0.13 tu3 trimb3 lvl vss}
    {MT4 hv_nmos 2.4 0.45 tb4 trim4 vss vss}
    {MU4 lv_nmos 0.15 0.13 tb4 trimb4 tu4 vss}
    {MV4 lv_nmos 0.15 0.13 tu4 trimb4 lvl vss}
    {MT5 hv_nmos 4.8 0.45 tb5 trim5 vss vss}
    {MU5 lv_nmos 0.15 0.13 tb5 trimb5 tu5 vss}
    {MV5 lv_nmos 0.15 0.13 tu5 trimb5 lvl vss}
    {MTF hv_nmos 4.8 0.45 tf vdd vss vss}
}
set dac_cells {
    {clkb inv_1 {Y clkb A clk}}
    {clkl inv_1 {Y clkl A clkb}}
    {clkd inv_1 {Y clkd A clkdn}}
    {clkdb inv_1 {Y clkdb A clkd}}
    {bit_qb inv_1 {Y bit_rb A bit_sx}}
    {bit_q inv_1 {Y bit_r A bit_rb}}
    {charge_qb inv_1 {Y charge_rb A charge_sx}}
    {charge_q inv_1 {Y charge_r A charge_rb}}
    {share_qb inv_1 {Y share_rb A share_sx}}
    {share_q inv_1 {Y share_r A share_rb}}
    {clear_qb inv_1 {Y clear_rb A clear_sx}}
    {clear_q inv_1 {Y clear_r A clear_rb}}
    {en_qb inv_1 {Y en_rb A en_sx}}
    {en_q inv_1 {Y en_r A en_rb}}
    {hi and4_1 {X hi_on A charge_r B bit_r C clkb D clkdb}}
    {lo and4_1 {X lo_on A charge_r B bit_rb C clkb D clkdb}}
    {sh and3_1 {X share_on A share_r B clk C clkd}}
    {ok nand2b_1 {Y clear_ok A_N done B en_r}}
    {cl and4_1 {X clear_on A clear_r B clkb C clkdb D clear_ok}}
    {hib inv_1 {Y hi_onb A hi_on}}
    {shb inv_1 {Y share_onb A share_on}}
    {trimb0 inv_1 {Y trimb0 A trim0}}
    {trimb1 inv_1 {Y trimb1 A trim1}}
    {trimb2 inv_1 {Y trimb2 A trim2}}
    {trimb3 inv_1 {Y trimb3 A trim3}}
    {trimb4 inv_1 {Y trimb4 A trim4}}
    {trimb5 inv_1 {Y trimb5 A trim5}}
}
