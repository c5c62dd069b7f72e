* Comparator: static complementary input stage, PMOS-input StrongARM latch and SR latch
.subckt comparator inp inn clk en out done nbias vdd vss

* BIAS
* 1 uA NMOS tail, 1.5 uA PMOS tail and 0.5 uA reference, scaled copies of the termination unit
XMTB tnx nbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMTT tn nbias tnx vss sg13_lv_nmos w=3.2u l=1u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBB rx nbias vss vss sg13_lv_nmos w=0.2u l=2u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMBT pbias nbias rx vss sg13_lv_nmos w=1.6u l=1u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMPD pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPT1 tp pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPT2 tp pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The third PMOS unit speeds the stage at low inputs, where the NMOS pair is off (0.225 V at
* ss_cold). With two units its memory of the share's step changed the decision within 2 ns.
XMPT3 tp pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT PAIRS
XMN1 dn1 inp tn vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2 dn2 inn tn vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1 y inp tp vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2 x inn tp vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* NMOS PAIR FOLD
XMD1 dn1 dn1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO1 x dn1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD2 dn2 dn2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO2 y dn2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LOAD
XML1 x x vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XML2 y y vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMX1 x y vss vss sg13_lv_nmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMX2 y x vss vss sg13_lv_nmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u

* FIRE
* The latch fires about 7 ns after the falling clock edge, so the share switch that opens on the
* same edge has dropped its charge on C_L first. It resets at the rising edge without the delay, so
* an enable that rises there never meets a delayed clock that is still high. The delay is one
* current-starved stage: da falls at the current of two tail-sized units (about 2 uA from nbias, so
* it follows the reference, not the process) once clkn rises, and an inverter squares it. The six
* kit delay cells that it replaces gave 1.9 to 3.4 ns and doubled the comparator benches'
* timepoints. With a 1 um gate capacitor (4.7 to 5.5 ns) the share deck saw 2 wrong decisions of
* 12 at ff_hot; with 1.2 um none at the four corners (done 7.3 to 10.3 ns after the edge).
XICK clkn clk vdd vss sg13g2_inv_1
XMDP da clkn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ restores da within 0.5 ns at the rising edge
XMDS da clkn dx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch; the current is set below it
XMDI dx nbias vss vss sg13_lv_nmos w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.48u ps=2.48u  $ two tail units' width, about 2 uA
XMDC vss da vss vss sg13_lv_nmos w=1.2u l=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ gate capacitor, about 18 fF while da is above the threshold (12 fF at 0.3 V)
XIDD clkd da vdd vss sg13g2_inv_1
XIFR fire en clkn clkd vdd vss sg13g2_and3_1
XIFB fireb fire vdd vss sg13g2_inv_1

* STRONGARM
XMLT tl fireb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLA p1 x tl vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLB p2 y tl vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCA o1 o2 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCB o2 o1 p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA o1 o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRA p1 fireb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRB p2 fireb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRC o1 fireb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRD o2 fireb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SR LATCH
XIS1 s1n o1 vdd vss sg13g2_inv_1
XIS2 s2n o2 vdd vss sg13g2_inv_1
XIQ out s2n outb vdd vss sg13g2_nand2_1
XIQB outb s1n out vdd vss sg13g2_nand2_1
XIDN done s1n s2n vdd vss sg13g2_nand2_1
.ends comparator
