* Serial charge-redistribution DAC: C_R and C_L with the 6-bit trim array on C_L

* Boosted gate for an NMOS switch: Abo-Gray style pump whose cap bottom follows VREF, so the gate sits at VDD + VREF
.subckt dac_boost g on onb vref vdd vss
XC1 ct cb cap_cmim w=10u l=10u                                                       $ 150 fF; the drawn gate and top plate carry 33 to 37 fF of wiring
XM1 ct g vdd ct sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ recharge top to VDD while off
XM2 g onb ct ct sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ top onto the gate while on
XM3 cb g vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ bottom to VREF, self-boosted
* The bottom is grounded only once the gate has fallen, so M3 and M4 never tie VREF to ground together
XM4 cb gl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bottom to ground while off
XM7 gl g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM8 gl g vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM5 g vdd gx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode keeps M6 below VDD
XM6 gx onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends dac_boost

* Falling-edge C2MOS flop: the master follows D while CLK is high and the slave passes it on when CLK falls
.subckt dac_flop q qb d ck ckb vdd vss
XM1 m1p d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM2 mx ckb m1p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM3 mx ck m1n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM4 m1n d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM5 s1p mx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM6 sx ck s1p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM7 sx ckb s1n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM8 s1n mx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqb qb sx vdd vss sg13g2_inv_1
Xq q qb vdd vss sg13g2_inv_1
.ends dac_flop

.subckt dac vref out clk bit charge share clear en done trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* RETIMING
* Controls are taken on the falling edge, so a bit never changes at the edge that ends its own charge phase
* CLK arrives with edges of a few ns; the flip-flops take sharp local copies so that they never run through
Xclkb clkb clk vdd vss sg13g2_inv_1
Xclkl clkl clkb vdd vss sg13g2_inv_1
* The phases open on the flip-flops' own clock delayed by about 1 ns, after the retimed controls have
* settled. A delay cell on CLK itself switched before clkb on the drawn core, and the VREF phase then
* opened for 0.6 ns on the old bit at the falling edge. The delay is one slow inverter on a gate
* capacitor, squared by a kit inverter: 0.89 to 1.16 ns on both edges at tt, ss_cold and ff_hot,
* against 0.61 to 0.96 ns from the two kit delay cells (eight stages) that it replaces, whose
* staggered edges cost the channel's transient about 15% of its timepoints.
XMdp clkdn clkl vdd vdd sg13_lv_pmos w=0.8u l=1.5u ng=1 ad=0.272p as=0.272p pd=2.48u ps=2.48u  $ long and weak; wider than the NMOS for equal edges
XMdn clkdn clkl vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMdc vss clkdn vss vss sg13_lv_nmos w=1.2u l=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ gate capacitor, about 18 fF above the threshold (12 fF at 0.3 V)
Xclkd clkd clkdn vdd vss sg13g2_inv_1
Xclkdb clkdb clkd vdd vss sg13g2_inv_1
Xbit bit_r bit_rb bit clkl clkb vdd vss dac_flop
Xcharge charge_r charge_rb charge clkl clkb vdd vss dac_flop
Xshare share_r share_rb share clkl clkb vdd vss dac_flop
Xclear clear_r clear_rb clear clkl clkb vdd vss dac_flop
Xen en_r en_rb en clkl clkb vdd vss dac_flop

* PHASES
* Each phase opens on the delayed clock and closes on the plain one, which keeps successive phases apart
Xhi hi_on charge_r bit_r clkb clkdb vdd vss sg13g2_and4_1
Xlo lo_on charge_r bit_rb clkb clkdb vdd vss sg13g2_and4_1
Xsh share_on share_r clk clkd vdd vss sg13g2_and3_1
* After a firing, C_L holds until the comparator is done; before approximation 1 the clear is not gated
Xok clear_ok done en_r vdd vss sg13g2_nand2b_1
Xcl clear_on clear_r clkb clkdb clear_ok vdd vss sg13g2_and4_1
Xhib hi_onb hi_on vdd vss sg13g2_inv_1
Xshb share_onb share_on vdd vss sg13g2_inv_1

* SWITCHES
Xghi ghi hi_on hi_onb vref vdd vss dac_boost
Xgsh gsh share_on share_onb vref vdd vss dac_boost
* The ground switches of C_R and C_L are thick-oxide: an lv NMOS at Vgs = 0 leaks about 1 nA per um
* at ff_hot, which moved C_L by 6 LSB over 10 clocks, and the hv device leaks about 100 times less.
* The boosted switches stay lv: an hv VREF switch did not charge C_R once the drawn pump's wiring
* took part of the boost, and the share switch is kept small for its charge.
XMhi rtop ghi vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ C_R to VREF within L, tau near 2 ns
XMlo rtop lo_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ C_R to ground, same
XMsh rtop gsh out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ under 10 kOhm at 0.5 V; small for low injection
XMcl out clear_on vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ clears C_L in one low half at ss_cold; no wider, for its charge

* C_R AND C_L MAIN UNITS
* U is 15.1 um square, about 344 fF, so the trim unit is 0.148 % of C_R
XCR1 rtop vss cap_cmim w=15.1u l=15.1u
XCR2 rtop vss cap_cmim w=15.1u l=15.1u
XCR3 rtop vss cap_cmim w=15.1u l=15.1u
XCR4 rtop vss cap_cmim w=15.1u l=15.1u
XCL1 out vss cap_cmim w=15.1u l=15.1u
XCL2 out vss cap_cmim w=15.1u l=15.1u
XCL3 out vss cap_cmim w=15.1u l=15.1u
XCL4 out vss cap_cmim w=15.1u l=15.1u

* TRIM UNITS
* t is the DRC-minimum MIM, 1.14 x 1.145 um, about 2.14 fF. C_R carries 32 fixed twins behind a switch that is always on, so both sides see the same switch
* bank 0
XCT0_0 out tb0 cap_cmim w=1.14u l=1.145u
* bank 1
XCT1_0 out tb1 cap_cmim w=1.14u l=1.145u
XCT1_1 out tb1 cap_cmim w=1.14u l=1.145u
* bank 2
XCT2_0 out tb2 cap_cmim w=1.14u l=1.145u
XCT2_1 out tb2 cap_cmim w=1.14u l=1.145u
XCT2_2 out tb2 cap_cmim w=1.14u l=1.145u
XCT2_3 out tb2 cap_cmim w=1.14u l=1.145u
* bank 3
XCT3_0 out tb3 cap_cmim w=1.14u l=1.145u
XCT3_1 out tb3 cap_cmim w=1.14u l=1.145u
XCT3_2 out tb3 cap_cmim w=1.14u l=1.145u
XCT3_3 out tb3 cap_cmim w=1.14u l=1.145u
XCT3_4 out tb3 cap_cmim w=1.14u l=1.145u
XCT3_5 out tb3 cap_cmim w=1.14u l=1.145u
XCT3_6 out tb3 cap_cmim w=1.14u l=1.145u
XCT3_7 out tb3 cap_cmim w=1.14u l=1.145u
* bank 4
XCT4_0 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_1 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_2 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_3 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_4 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_5 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_6 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_7 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_8 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_9 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_10 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_11 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_12 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_13 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_14 out tb4 cap_cmim w=1.14u l=1.145u
XCT4_15 out tb4 cap_cmim w=1.14u l=1.145u
* bank 5
XCT5_0 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_1 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_2 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_3 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_4 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_5 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_6 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_7 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_8 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_9 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_10 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_11 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_12 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_13 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_14 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_15 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_16 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_17 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_18 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_19 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_20 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_21 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_22 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_23 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_24 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_25 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_26 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_27 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_28 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_29 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_30 out tb5 cap_cmim w=1.14u l=1.145u
XCT5_31 out tb5 cap_cmim w=1.14u l=1.145u
XCF0 rtop tf cap_cmim w=1.14u l=1.145u
XCF1 rtop tf cap_cmim w=1.14u l=1.145u
XCF2 rtop tf cap_cmim w=1.14u l=1.145u
XCF3 rtop tf cap_cmim w=1.14u l=1.145u
XCF4 rtop tf cap_cmim w=1.14u l=1.145u
XCF5 rtop tf cap_cmim w=1.14u l=1.145u
XCF6 rtop tf cap_cmim w=1.14u l=1.145u
XCF7 rtop tf cap_cmim w=1.14u l=1.145u
XCF8 rtop tf cap_cmim w=1.14u l=1.145u
XCF9 rtop tf cap_cmim w=1.14u l=1.145u
XCF10 rtop tf cap_cmim w=1.14u l=1.145u
XCF11 rtop tf cap_cmim w=1.14u l=1.145u
XCF12 rtop tf cap_cmim w=1.14u l=1.145u
XCF13 rtop tf cap_cmim w=1.14u l=1.145u
XCF14 rtop tf cap_cmim w=1.14u l=1.145u
XCF15 rtop tf cap_cmim w=1.14u l=1.145u
XCF16 rtop tf cap_cmim w=1.14u l=1.145u
XCF17 rtop tf cap_cmim w=1.14u l=1.145u
XCF18 rtop tf cap_cmim w=1.14u l=1.145u
XCF19 rtop tf cap_cmim w=1.14u l=1.145u
XCF20 rtop tf cap_cmim w=1.14u l=1.145u
XCF21 rtop tf cap_cmim w=1.14u l=1.145u
XCF22 rtop tf cap_cmim w=1.14u l=1.145u
XCF23 rtop tf cap_cmim w=1.14u l=1.145u
XCF24 rtop tf cap_cmim w=1.14u l=1.145u
XCF25 rtop tf cap_cmim w=1.14u l=1.145u
XCF26 rtop tf cap_cmim w=1.14u l=1.145u
XCF27 rtop tf cap_cmim w=1.14u l=1.145u
XCF28 rtop tf cap_cmim w=1.14u l=1.145u
XCF29 rtop tf cap_cmim w=1.14u l=1.145u
XCF30 rtop tf cap_cmim w=1.14u l=1.145u
XCF31 rtop tf cap_cmim w=1.14u l=1.145u

* An off bank's bottom plate is tied to C_L's top, so it holds no charge. Left floating, it drifted
* with its switch's leakage and moved C_L from one frame to the next. The ground switches are
* thick-oxide for low leakage, each as wide as its bank, so every unit sees the same switch
* resistance. The ties must stay lv to conduct at 0.6 V on C_L at ss_cold; a tie that is off leaks
* from C_L, so it is a stack of two.
Xtrimb0 trimb0 trim0 vdd vss sg13g2_inv_1
Xtrimb1 trimb1 trim1 vdd vss sg13g2_inv_1
Xtrimb2 trimb2 trim2 vdd vss sg13g2_inv_1
Xtrimb3 trimb3 trim3 vdd vss sg13g2_inv_1
Xtrimb4 trimb4 trim4 vdd vss sg13g2_inv_1
Xtrimb5 trimb5 trim5 vdd vss sg13g2_inv_1
XMT0 tb0 trim0 vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ bank to ground while its bit is 1
XMU0 tb0 trimb0 tu0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ tie to the top while its bit is 0; minimum, it carries only leakage
XMV0 tu0 trimb0 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the tie's stack
XMT1 tb1 trim1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMU1 tb1 trimb1 tu1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMV1 tu1 trimb1 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMT2 tb2 trim2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMU2 tb2 trimb2 tu2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMV2 tu2 trimb2 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMT3 tb3 trim3 vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMU3 tb3 trimb3 tu3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMV3 tu3 trimb3 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMT4 tb4 trim4 vss vss sg13_hv_nmos w=2.4u l=0.45u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMU4 tb4 trimb4 tu4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMV4 tu4 trimb4 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMT5 tb5 trim5 vss vss sg13_hv_nmos w=4.8u l=0.45u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XMU5 tb5 trimb5 tu5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMV5 tu5 trimb5 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMTF tf vdd vss vss sg13_hv_nmos w=4.8u l=0.45u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ twin of bank 5, held on
.ends dac
