# COMPARATOR DEVICES
# Flattened from the comparator subcircuit. Each input device is split in two halves for an
# ABBA row, which LVS merges back.
set comp_nmos {
    {cMTB lv_nmos 0.4 2 cmp_tnx nbias vss vss}
    {cMTT lv_nmos 3.2 1 cmp_tn nbias cmp_tnx vss}
    {cMBB lv_nmos 0.2 2 cmp_rx nbias vss vss}
    {cMBT lv_nmos 1.6 1 cmp_pbias nbias cmp_rx vss}
    {cMN1a lv_nmos 2 2 cmp_dn1 inp cmp_tn vss}
    {cMN2a lv_nmos 2 2 cmp_dn2 lvl cmp_tn vss}
    {cMN2b lv_nmos 2 2 cmp_dn2 lvl cmp_tn vss}
    {cMN1b lv_nmos 2 2 cmp_dn1 inp cmp_tn vss}
    {cML1 lv_nmos 2 2 cmp_x cmp_x vss vss}
    {cML2 lv_nmos 2 2 cmp_y cmp_y vss vss}
    {cMX1 lv_nmos 1.4 2 cmp_x cmp_y vss vss}
    {cMX2 lv_nmos 1.4 2 cmp_y cmp_x vss vss}
    {cMNA lv_nmos 1 0.13 cmp_o1 cmp_o2 vss vss}
    {cMNB lv_nmos 1 0.13 cmp_o2 cmp_o1 vss vss}
    {cMRA lv_nmos 0.3 0.13 cmp_p1 cmp_fireb vss vss}
    {cMRB lv_nmos 0.3 0.13 cmp_p2 cmp_fireb vss vss}
    {cMRC lv_nmos 0.3 0.13 cmp_o1 cmp_fireb vss vss}
    {cMRD lv_nmos 0.3 0.13 cmp_o2 cmp_fireb vss vss}
}
set comp_pmos {
    {cMPD lv_pmos 1 2 cmp_pbias cmp_pbias vdd vdd}
    {cMPT1 lv_pmos 1 2 cmp_tp cmp_pbias vdd vdd}
    {cMPT2 lv_pmos 1 2 cmp_tp cmp_pbias vdd vdd}
    {cMP1a lv_pmos 2 1 cmp_y inp cmp_tp vdd}
    {cMP2a lv_pmos 2 1 cmp_x lvl cmp_tp vdd}
    {cMP2b lv_pmos 2 1 cmp_x lvl cmp_tp vdd}
    {cMP1b lv_pmos 2 1 cmp_y inp cmp_tp vdd}
    {cMD1 lv_pmos 2 2 cmp_dn1 cmp_dn1 vdd vdd}
    {cMO1 lv_pmos 2 2 cmp_x cmp_dn1 vdd vdd}
    {cMD2 lv_pmos 2 2 cmp_dn2 cmp_dn2 vdd vdd}
    {cMO2 lv_pmos 2 2 cmp_y cmp_dn2 vdd vdd}
    {cMLT lv_pmos 2 0.13 cmp_tl cmp_fireb vdd vdd}
    {cMLA lv_pmos 2 0.5 cmp_p1 cmp_x cmp_tl vdd}
    {cMLB lv_pmos 2 0.5 cmp_p2 cmp_y cmp_tl vdd}
    {cMCA lv_pmos 1 0.13 cmp_o1 cmp_o2 cmp_p1 vdd}
    {cMCB lv_pmos 1 0.13 cmp_o2 cmp_o1 cmp_p2 vdd}
}
set comp_cells {
    {cICK inv_1 {Y cmp_clkn A clk}}
    {cIFR nand2_1 {Y cmp_fireb A en B cmp_clkn}}
    {cIS1 inv_1 {Y cmp_s1n A cmp_o1}}
    {cIS2 inv_1 {Y cmp_s2n A cmp_o2}}
    {cIQ nand2_1 {Y comp A cmp_s2n B cmp_outb}}
    {cIQB nand2_1 {Y cmp_outb A cmp_s1n B comp}}
    {cIDN nand2_1 {Y done A cmp_s1n B cmp_s2n}}
}
