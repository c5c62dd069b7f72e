.subckt preamp_ota inm inp out nbias vdd vss

* REFERENCE
* A 0.4 copy of the termination unit sets the 1.9 uA unit current into pb.
XNR1 nr nbias vss vss sg13_lv_nmos w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 0.4 unit bottom
XNR2 pb nbias nr vss sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u $ 0.4 unit top
XPB pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit, high Vsg for cascode bias

* TAIL
XPT1 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT2 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT3 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT4 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT5 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT6 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT7 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT8 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT9 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT10 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XPT11 tail pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit

* SINK GATE
* Wide-swing replica: XNS runs at the fold voltage nb, so the sinks copy it exactly.
XPS vsn pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit
XNSC vsn vcn nb vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ cascode replica, weak inversion
XNS nb vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit

* CASCODE GATE
* The self-cascode puts nb near 4 Ut, which tracks what the weakly inverted sinks need.
XPC vcn pb vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter unit, about 0.5 uA
XNCT vcn vcn nc vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ XNSC density at quarter current
XNCB nc vcn vss vss sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sets nb, 0.1 V cold to 0.15 V hot

* INPUT PAIR
XM1 f1 inp tail tail sg13_lv_pmos w=40u l=0.2u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ 8 um2 for flicker, W/L 200 for gm/Id
XM2 f2 inm tail tail sg13_lv_pmos w=40u l=0.2u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ 8 um2 for flicker, W/L 200 for gm/Id

* SINKS
XN1_1 f1 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN1_2 f1 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN1_3 f1 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN1_4 f1 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN1_5 f1 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN1_6 f1 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN2_1 f2 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN2_2 f2 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN2_3 f2 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN2_4 f2 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN2_5 f2 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit
XN2_6 f2 vsn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS sink unit

* CASCODES
XC1 a g1 f1 vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion, low Vdsat at 0.225 V out
XC2 out g2 f2 vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion, low Vdsat at 0.225 V out

* PMOS MIRROR
* pb biases the mirror cascodes too: Vsg(XPB) less Vsg(XP3) leaves about 0.2 V on XP1 and XP2.
XP1 p1 a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ small gate area keeps the mirror pole high
XP2 p2 a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ small gate area keeps the mirror pole high
XP3 a pb p1 vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for low Vsg
XP4 out pb p2 vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for low Vsg

* BOOSTERS
* NMOS output resistance is poor in this kit (gm ro near 30), so each fold node is held at nb by
* its own amplifier. The 150 fF on g1 and g2 slows the boosters to about 10 MHz, which keeps their
* doublet away from the reset-mode crossover and halves their noise.
XBT bt pb vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 1.5 uA, fast enough to recover from slewing
XB1 g2 f2 bt bt sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ moderate inversion, keeps XB1 out of triode
XB2 bd nb bt bt sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XB1
XB3 bd bd vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ strong inversion, low noise load
XB4 g2 bd vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ strong inversion, low noise load
XCG2 g2 vss cap_cmim w=9.9u l=9.9u $ 150 fF booster compensation
XBT1 bt1 pb vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 1.5 uA, fast enough to recover from slewing
XB5 g1 f1 bt1 bt1 sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ moderate inversion, keeps XB5 out of triode
XB6 bd1 nb bt1 bt1 sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XB5
XB7 bd1 bd1 vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ strong inversion, low noise load
XB8 g1 bd1 vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ strong inversion, low noise load
XCG1 g1 vss cap_cmim w=9.9u l=9.9u $ 150 fF booster compensation
.ends preamp_ota

.subckt preamp_network in inj sum hold out rst gain vrst vdd vss

* FEEDBACK CAPACITORS
XCIN sum in cap_cmim w=3.6u l=3.6u $ 20 fF
XCFB sum out cap_cmim w=3.6u l=3.6u $ 20 fF
XCINJ sum inj cap_cmim w=3.6u l=3.6u $ 20 fF
XCR r in cap_cmim w=10.9u l=10.9u $ 180 fF

* RANGE SWITCHES
* At gain 1 node r follows IN, so it never goes below 0.25 V and XMR always sees a negative Vgs.
* Tying r to VSS instead leaves XMR at Vgs = 0 with 0.225 V across it, which leaks tens of pA.
XMR r gain sum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 6 kOhm on, small gate leakage
XMG r gainb in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds r near IN
XINV gainb gain vdd vss sg13g2_inv_1

* RESET
XMRST sum rst out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum size leaks least when off

* HOLD
* The + input is a replica of the summing node: equal capacitance at both gains and equal switches.
* Gate leakage of the input pair and of XMR, and the charge of the reset switches, then move both
* inputs alike and leave VP in place. The off switches' leakage follows their far ends, so the
* replicas end on the same nodes: XMHD on VP like the open reset switch, XMHG on IN like XMG.
* Tied to V_RST instead, they left VP drifting by 50 to 150 uV/us at ff_hot after a full-range step.
* At gain 1 XMHG puts C_RANGE's replica on IN, about 180 fF more on the bump.
XMH hold rst vrst vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ replica of XMRST
XMHD hold vss out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ replica of the open XMRST
XCH1 hold vss cap_cmim w=3.6u l=3.6u $ replica of C_IN
XCH2 hold vss cap_cmim w=3.6u l=3.6u $ replica of C_FB
XCH3 hold vss cap_cmim w=3.6u l=3.6u $ replica of C_INJ
XCHR rh vss cap_cmim w=10.9u l=10.9u $ replica of C_RANGE
XMHR rh gain hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ replica of XMR
XMHG rh gainb in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ replica of XMG
.ends preamp_network

.subckt preamp in inj out rst gain vrst nbias vdd vss
XOTA sum hold out nbias vdd vss preamp_ota
XNET in inj sum hold out rst gain vrst vdd vss preamp_network
.ends preamp
