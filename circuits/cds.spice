* CDS stage: two 0.8 pF sampling capacitors flipped in series onto the comparator input

* LEVEL SHIFTER
* Output swings from vneg to vdd and follows in
.subckt cds_level_shift in in_b out out_b vneg vdd vss
XP1 out in_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u          ; overpowers the stack at ss_cold
XP2 out_b in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u          ; same
XN1 out out_b stack1 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; weak, stacked for low leakage
XN2 stack1 out_b vneg vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; same
XN3 out_b out stack2 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; same
XN4 stack2 out vneg vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; same
.ends cds_level_shift

* BOOTSTRAPPED GATE
* While on is high the gate rides at in plus about vdd, so the switch takes the same channel
* charge anywhere in the VP swing. While off it sits at vneg, reached through a cascode that
* keeps the pull-down within vdd of its source.
.subckt cds_bootstrap in gate on off_low vneg vdd vss
XCB boost base cap_cmim w=6.3u l=6.3u                                                                ; 60 fF, 20 times the gate load
* The capacitor is grounded only once the gate is down. While the gate is still high, XIN ties the
* base to in, and grounding it then would pull in (and the switched plate) toward ground.
XSENSE gate vdd gate_low vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; follows the gate below vdd
Xdown ground_base on gate_low vdd vss sg13g2_nor2_1
XBASE base ground_base vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; recharge, few ns
XCHARGE boost gate vdd boost sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; recharge; well on boost, which rises above vdd
XPASS boost control gate boost sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; lifts the gate within a few ns
XCTLP control on vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      ; minimum, drives one gate
XCTLN control on base vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; minimum, drives one gate
XIN base gate in vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           ; ties the capacitor to the input
XCASC gate vdd cascode vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; shields the pull-down, as wide
XOFF cascode off_low vneg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; opens the switch within 1 ns
.ends cds_bootstrap

.subckt cds vp top vrst vref pre track bottom conv clk vdd vss

* V_RST LADDER
* Eight equal segments, five above the tap and three below, so vrst is 3/8 of vref
XR1 vref r1 vss rppd w=0.5u l=57u       ; 29 kOhm, 2.6 uA at tt and under 3 uA at ff_hot
XR2 r1 r2 vss rppd w=0.5u l=57u         ; same
XR3 r2 r3 vss rppd w=0.5u l=57u         ; same
XR4 r3 r4 vss rppd w=0.5u l=57u         ; same
XR5 r4 vrst vss rppd w=0.5u l=57u       ; same
XR6 vrst r6 vss rppd w=0.5u l=57u       ; same
XR7 r6 r7 vss rppd w=0.5u l=57u         ; same
XR8 r7 vss vss rppd w=0.5u l=57u        ; same
XCD vrst vss cap_cmim w=8.2u l=8.2u     ; 0.1 pF; the tap feeds only the preamp's hold node

* SAMPLING CAPACITORS
* The bottom plates sample against vref, which the macro's reference holds stiff. Behind the V_RST
* tap's 54 kOhm, C_samp's track charge slowed VP's settling at gain 10. The held node depends only
* on VP's step, whatever the bottom plates sat at, as long as it is the same at both sample instants.
XCP pre_top joined cap_cmim w=23.1u l=23.1u   ; C_pre, 0.8 pF for the kT/C budget
XCS top joined cap_cmim w=23.1u l=23.1u       ; C_samp, same
XCT top vss cap_cmim w=4u l=4u             ; C_T, 25 fF, which with the comparator input sets V_ZERO near 32 mV

* PHASES
* Each switch that could short vp, vss or vrst, or discharge a held plate, waits for the delayed
* gate of every switch that it conflicts with.
Xconvb conv_b conv vdd vss sg13g2_inv_1
Xconvon conv_on conv_b bottom_late pre_late complement_late vdd vss sg13g2_nor4_1
Xconvlate conv_late conv_on vdd vss sg13g2_dlygate4sd1_1
Xbottomon bottom_on conv_late bottom vdd vss sg13g2_nor2b_1
Xbottomb bottom_b bottom_on vdd vss sg13g2_inv_1
Xpreon pre_on conv_late pre vdd vss sg13g2_nor2b_1
Xpreb pre_b pre_on vdd vss sg13g2_inv_1
Xprelate pre_late pre_on vdd vss sg13g2_dlygate4sd1_1

* C_samp's top is tied to vrst from the falling edge of clock 1 to the end of clock 4, so each frame
* starts from the same charge and the track phase finds top at VP's reset level. The tie waits until
* the preamp's reset and hold switches have opened at the rising edge, because the last conversion's
* charge on top kicks vrst. The second flip-flop takes the first one's output half a clock after it
* changed; a latch there raced it at the rising edge.
Xdischargeq discharge_q discharge_qb clk pre conv_b vdd vss sg13g2_dfrbp_1
Xdischargelow discharge_low discharge_lowb clk_b discharge_q conv_b vdd vss sg13g2_dfrbp_1
Xdischargeon discharge_on pre_on discharge_low vdd vss sg13g2_and2_1
Xdischargeb discharge_b discharge_on vdd vss sg13g2_inv_1

* The complement gate opens in conversion too: closed, its gate oxide would leak into top. The
* track gate opens after it, so that its own charge stays on track_out. The complement gate is a
* bootstrapped NMOS alone, because a PMOS beside it would only add well leakage and a
* signal-dependent charge to top.
Xcomplementon complement_on pre conv discharge_late vdd vss sg13g2_nor3_1
Xcomplementb complement_b complement_on vdd vss sg13g2_inv_1
Xtrackhold track_hold track complement_late vdd vss sg13g2_nor2_1
Xtrackon track_on track_hold pre_late vdd vss sg13g2_nor2_1
Xtrackb track_b track_on vdd vss sg13g2_inv_1

* HELD-NODE GATES
* The held plates sit 15 to 35 mV above ground at zero scale, where an lv NMOS with its gate at
* vss leaks about 1 nA per um at ff_hot (8 nA per um at L = 0.5 um). Their switches are turned
* off to vneg instead.
Xbottomshift bottom_on bottom_b bottom_gate bottom_off vneg vdd vss cds_level_shift
Xdischargeshift discharge_on discharge_b discharge_gate discharge_off vneg vdd vss cds_level_shift
Xcomplementshift complement_on complement_b complement_level complement_off vneg vdd vss cds_level_shift
Xcomplementboot track_out complement_gate complement_on complement_off vneg vdd vss cds_bootstrap
Xbottomlate bottom_late bottom_gate vdd vss sg13g2_dlygate4sd1_1
Xdischargelate discharge_late discharge_gate vdd vss sg13g2_dlygate4sd1_1
Xcomplementlate complement_late complement_level vdd vss sg13g2_dlygate4sd1_1

* NEGATIVE RAIL
* Cross-coupled PMOS pump on clk, clamped by a diode NMOS near -0.3 V so that no n+ junction
* is forward biased by more than that.
Xclkb clk_b clk vdd vss sg13g2_inv_1
Xclkbuf clk_buf clk_b vdd vss sg13g2_inv_1
XCF1 clk_buf pump1 cap_cmim w=5.8u l=5.8u   ; 50 fF, carries the shifters' leakage at ff_hot
XCF2 clk_b pump2 cap_cmim w=5.8u l=5.8u     ; same
XMF1 vss pump2 pump1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; resets pump1 to vss within a half clock
XMF2 vss pump1 pump2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; same
XMO1 pump1 pump1 vneg vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; output diode, as wide
XMO2 pump2 pump2 vneg vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; same
XMC vss vss vneg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; clamp, minimum for the steepest knee
XCR vneg vss cap_cmim w=25.8u l=25.8u    ; 1 pF, so a switching event moves vneg by 20 mV at most

* SWITCHES
XPREN vp pre_on pre_top vss sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; L = 0.25 um has no dead band at ss_cold
XPREP vp pre_b pre_top vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; under 20 kOhm with its twin
XTRKN vp track_on track_out vss sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the pre gate
XTRKP vp track_b track_out vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; same
XCMPN track_out complement_gate top vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; bootstrapped, small charge on top
XDIS top discharge_gate vrst vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u          ; minimum, ties top to vrst in 20 ns
XBOT vref bottom_gate joined vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u            ; transmission gate with XBOTP
* XBOTP's well sits on vref, not vdd: with the well on vdd its junction and GIDL leakage into the
* joined plates raised the full-scale droop at ff_hot from 0.07 to 0.20 LSB, and on vref to 0.13 LSB.
* A 0.3 um device left C_pre and C_samp slow to settle at ss_cold (ghost 0.22 LSB against 0.05).
XBOTP vref bottom_off joined vref sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            ; gate at vneg, conducts at 0.6 V at ss_cold
XGND pre_top conv_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              ; flips in 5 ns

.ends cds
