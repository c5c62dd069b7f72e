# COMPARATOR DEVICES
# Flattened from the comparator subcircuit. Each input device is split in two halves for an ABBA
# row, which LVS merges back. The rows are ordered so that the two nets of every pair have the
# same neighbours: each half of the StrongARM's PMOS (half of the tail, cross-coupled device,
# input device) is drawn the same way, the loads and the latch follow a device that ends on
# ground, and the input pair follows one that ends on its own tail. With the nets of a pair
# unequal by 0.2 to 1.8 fF the drawn comparator had 5 to 7 mV of offset. The NMOS row ends with
# the latch's NMOS and the PMOS row starts with its PMOS, on either side of the SR latch's cells,
# so that the latch nodes (o1, o2, p1, p2) stay a few microns long.
set comp_nmos {
    {cMTB lv_nmos 0.4 2 cmp_tnx nbias vss vss}
    {cMBT lv_nmos 1.6 1 cmp_pbias nbias cmp_rx vss}
    {cMTT lv_nmos 3.2 1 cmp_tnx nbias cmp_tn vss}
    {cMN1a lv_nmos 2 2 cmp_dn1 inp cmp_tn vss}
    {cMN2a lv_nmos 2 2 cmp_dn2 lvl cmp_tn vss}
    {cMN2b lv_nmos 2 2 cmp_dn2 lvl cmp_tn vss}
    {cMN1b lv_nmos 2 2 cmp_dn1 inp cmp_tn vss}
    {cMBB lv_nmos 0.2 2 cmp_rx nbias vss vss}
    {cML1 lv_nmos 2 2 cmp_x cmp_x vss vss}
    {cMX1 lv_nmos 1.4 2 cmp_x cmp_y vss vss}
    {cMX2 lv_nmos 1.4 2 cmp_y cmp_x vss vss}
    {cML2 lv_nmos 2 2 cmp_y cmp_y vss vss}
    {cMRA lv_nmos 0.3 0.13 cmp_p1 cmp_fireb vss vss}
    {cMRC lv_nmos 0.3 0.13 cmp_o1 cmp_fireb vss vss}
    {cMNA lv_nmos 1 0.13 cmp_o1 cmp_o2 vss vss}
    {cMNB lv_nmos 1 0.13 cmp_o2 cmp_o1 vss vss}
    {cMRD lv_nmos 0.3 0.13 cmp_o2 cmp_fireb vss vss}
    {cMRB lv_nmos 0.3 0.13 cmp_p2 cmp_fireb vss vss}
}
set comp_pmos {
    {cMLTa lv_pmos 1 0.13 cmp_tl cmp_fireb vdd vdd}
    {cMCA lv_pmos 1 0.13 cmp_o1 cmp_o2 cmp_p1 vdd}
    {cMLA lv_pmos 2 0.5 cmp_p1 cmp_x cmp_tl vdd}
    {cMLTb lv_pmos 1 0.13 cmp_tl cmp_fireb vdd vdd}
    {cMCB lv_pmos 1 0.13 cmp_o2 cmp_o1 cmp_p2 vdd}
    {cMLB lv_pmos 2 0.5 cmp_p2 cmp_y cmp_tl vdd}
    {cMPD lv_pmos 1 2 cmp_pbias cmp_pbias vdd vdd}
    {cMPT1 lv_pmos 1 2 cmp_tp cmp_pbias vdd vdd}
    {cMPT3 lv_pmos 1 2 cmp_tp cmp_pbias vdd vdd}
    {cMO1 lv_pmos 2 2 cmp_x cmp_dn1 vdd vdd}
    {cMD1 lv_pmos 2 2 cmp_dn1 cmp_dn1 vdd vdd}
    {cMD2 lv_pmos 2 2 cmp_dn2 cmp_dn2 vdd vdd}
    {cMO2 lv_pmos 2 2 cmp_y cmp_dn2 vdd vdd}
    {cMPT2 lv_pmos 1 2 vdd cmp_pbias cmp_tp vdd}
    {cMP1a lv_pmos 2 1 cmp_y inp cmp_tp vdd}
    {cMP2a lv_pmos 2 1 cmp_x lvl cmp_tp vdd}
    {cMP2b lv_pmos 2 1 cmp_x lvl cmp_tp vdd}
    {cMP1b lv_pmos 2 1 cmp_y inp cmp_tp vdd}
}
# The firing delay's starved stage stands left of the clock's cells: a switch and a current source
# that discharge da, its gate capacitor, and the PMOS that restores it.
set comp_delay_nmos {
    {cMDS lv_nmos 0.5 0.13 cmp_da cmp_clkn cmp_dx vss}
    {cMDI lv_nmos 0.8 2 cmp_dx nbias vss vss}
    {cMDC lv_nmos 1.2 1.2 vss cmp_da vss vss}
}
set comp_delay_pmos {
    {cMDP lv_pmos 0.5 0.13 cmp_da cmp_clkn vdd vdd}
}
# The clock's cells stand left of the NMOS row, outside the latch's span. Each input inverter of
# the SR latch follows the NAND gate that its own output drives, so that o1 and o2 see the same
# neighbours.
set comp_clock_cells {
    {cICK inv_1 {Y cmp_clkn A clk}}
    {cIDD inv_1 {Y cmp_clkd A cmp_da}}
    {cIFR and3_1 {X cmp_fire A en B cmp_clkn C cmp_clkd}}
    {cIFB inv_1 {Y cmp_fireb A cmp_fire}}
}
set comp_cells {
    {cIQB nand2_1 {Y cmp_outb A cmp_s1n B comp}}
    {cIS1 inv_1 {Y cmp_s1n A cmp_o1}}
    {cIQ nand2_1 {Y comp A cmp_s2n B cmp_outb}}
    {cIS2 inv_1 {Y cmp_s2n A cmp_o2}}
    {cIDN nand2_1 {Y done A cmp_s1n B cmp_s2n}}
}

# The comparator's analog pairs and its bias nets run on their own band of channel tracks,
# nearest the devices, each between two grounded shields. With shared tracks, done ran beside y
# (10.6 fF) and en beside dn1 (10.8 fF), which kicked the held input by 2 mV at each firing; with
# the two nets of a pair side by side, o1 and o2 shared 10 fF and x and y 14 fF, which slowed the
# decision from 0.9 to 2.8 ns.
set comp_band {shield cmp_x shield cmp_y shield cmp_dn1 shield cmp_dn2 shield cmp_o1 shield cmp_o2 shield cmp_p1 shield cmp_p2 shield cmp_tl shield cmp_pbias shield cmp_tp shield cmp_tn shield}
# nets whose two tracks run over the same length
set comp_pairs {cmp_x cmp_y cmp_dn1 cmp_dn2 cmp_o1 cmp_o2 cmp_p1 cmp_p2}
