.subckt csa_fb VDD VSS IN OUT PZ IB_FB

* FEEDBACK CAPACITOR
xcf OUT IN cap_cmim w=4.0u l=4.0u $ 24 fF plate plus 0.6 fF edge, sets Q/Cf

* BIAS
xmb0 IB_FB IB_FB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 uA in, long L for matching
xmb1 PB IB_FB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:1 into the PMOS diode
xmb2 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS reference, 1 uA
xmt1 S1 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ tail half, 1 uA
xmt2 S2 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ tail half, 1 uA

* REFERENCE LEVEL
* VREF is 0.45 of an NMOS V_GS plus the bias current into the divider. The V_GS falls with
* temperature and fast process, and the current rises, so CSA_OUT, held at VREF, rests at 239 to
* 277 mV at every corner from 0 to 70 C. One resistor spread 170 to 390 mV.
xmrf VREF PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1 uA into the divider tap
xmrd DR PB VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ 2 uA into the diode and divider
xmdr DR DR VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ near the input device's current density
xrra DR VREF VSS rppd w=0.5u l=94.2u b=3 $ 190 kOhm
xrrb VREF VSS VSS rppd w=0.5u l=78u b=3 $ 157 kOhm, 0.45 of V_GS at the tap, which keeps T3 100 mV above its V_DSAT
xcrf VSS VREF VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ filters the resistor noise, about 0.2 pF

* UNIT SOURCE LEVEL
xmns NS PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1 uA into the source resistor
xrns NS VSS VSS rppd w=0.5u l=150u b=0 $ raises every unit source by about 0.1 V, PTAT like the bias current

* LINEARIZED PAIR
xmp1 D1 OUT S1 VDD sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ weak inversion, gm 28 uS at 1 uA
xmp2 D2 VREF S2 VDD sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ matches xmp1
xrd S1 S2 VSS rhigh w=0.5u l=97u b=0 $ 310 kOhm, steers fully at about 0.4 V of input difference
xmd1 D1 D1 VSS VSS sg13_lv_nmos w=30u l=1u ng=15 ad=10.2p as=10.2p pd=64.08u ps=64.08u $ side 1 diode, W/L 30 sets the 1/20000 step
xmd2 D2 D2 VSS VSS sg13_lv_nmos w=30u l=1u ng=15 ad=10.2p as=10.2p pd=64.08u ps=64.08u $ side 2 diode, matches xmd1

* FEEDBACK OUTPUT
* Every small current is an NMOS unit (0.15u/100u) on a side diode. A PMOS copy turns a unit
* into a source, so both sides reach a summing node through the same NMOS unit and the
* ratio errors of the unit cancel. No NMOS diode runs at pA, because the kit's lv NMOS
* leaks nA at zero Vgs at ff and 70 C. The units of the feedback and the replica sit on NSB,
* which the start-up pulls to VSS.
xnf IF D2 NSB VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ side 2 unit, about 75 pA at tt
xpf IF IF VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long enough to stay saturated at the unit current at ff
xpfo IN IF VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ source into IN, one unit
* The long sink units carry a large channel noise at shaper frequencies, so they drain into xcnk
* and reach IN through a short cascode.
xnk NK D1 NSB VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ side 1 unit, balances the source
* The standing sink is one 200 um channel, drawn as two 100 um units in series to fit the arrays.
xnst1 NK D1 NST VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ standing sink, 40 to 50 pA, stays on NS through the start-up
xnst2 NST D1 NS VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ its source half
xnkc IN D1 NK VSS sg13_lv_nmos w=1u l=4u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)} $ strong enough to leave xnk 3 kT/q at ss and 0 C
xcnk NK VSS cap_cmim w=6u l=6u $ 55 fF

* REPLICA OUTPUT
xnr IR D2 NSB VSS sg13_lv_nmos w=6u l=100u ng=40 ad=2.04p as=2.04p pd=26.8u ps=26.8u $ 40 side 2 units, 40 times the source
xpr IR IR VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 3 nA, small gate to keep leakage out of the copy
xpro PZ IR VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ source into PZ, 1:1
xnrk PZ D1 NSB VSS sg13_lv_nmos w=6u l=100u ng=40 ad=2.04p as=2.04p pd=26.8u ps=26.8u $ 40 side 1 units, N = 40

* LEAKAGE SERVO
xns IS D1 NS VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ side 1 unit
xps IS IS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same PMOS copy as the feedback source
xpso VC IS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ side 1 unit into VC
xnsk VC D2 NS VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ side 2 unit out of VC, balances at equal sides
xcint VR VC cap_cmim w=44.7u l=44.7u $ 3 pF keeps the servo 60 deg inside the charge loop at 1 nA
xmc MC VC VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ compensation, long so it turns off below 20 pA at ff and 70 C
xmcc IN PB MC VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ cascode, keeps the noise of the long channel off IN
xcmc VDD MC cap_cmim w=6u l=6u $ 55 fF shunts that noise above about 15 kHz, to VDD so MC follows PB on a supply step

* SERVO REFERENCE
* The servo capacitor returns to VR, ten copies of the compensation device carrying 14 units.
* Every node starts at zero, so xmc comes up as a mirror of VR at about 100 pA and the servo
* has only the leakage's own share left to find. VR follows VDD, as VDD itself did.
xmvr VR VR VDD VDD sg13_lv_pmos w=1.5u l=50u ng=10 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnvr1 VR D1 NS VSS sg13_lv_nmos w=1.05u l=100u ng=7 ad=0.357p as=0.357p pd=6.86u ps=6.86u $ 7 side 1 units
xnvr2 VR D2 NS VSS sg13_lv_nmos w=1.05u l=100u ng=7 ad=0.357p as=0.357p pd=6.86u ps=6.86u $ 7 side 2 units, the sum follows no steering

* START-UP TIMER
* TMR comes up with VDD on its capacitor and 24 units pull it down. While it is above the
* first threshold (EARLY), the feedback units run on VSS, 20 to 60 times stronger, and charge IN.
* Until it passes the second (STUP), the servo gets a unit on VSS and finds the leakage about ten
* times faster. After that every switch is off with its gate beyond its source, and the timer
* units sit at zero drain voltage.
xntm1 TMR D1 NS VSS sg13_lv_nmos w=1.8u l=100u ng=12 ad=0.612p as=0.612p pd=11.76u ps=11.76u $ 12 side 1 units
xntm2 TMR D2 NS VSS sg13_lv_nmos w=1.8u l=100u ng=12 ad=0.612p as=0.612p pd=11.76u ps=11.76u $ 12 side 2 units
xctm VDD TMR cap_cmim w=30u l=30u $ 1.35 pF, about 500 us
xmlp LATE TMR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ high threshold, first phase
xmln LATE TMR VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmep EARLY LATE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmen EARLY LATE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1p RUN TMR VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mid threshold, end of start-up
xmi1n RUN TMR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2p STUP RUN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2n STUP RUN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmg1p SVB LATE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ SVB low in the second phase only
xmg2p SVB STUP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmg1n SVB LATE SVX VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmg2n SVX STUP VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* START-UP SWITCHES
xmsn NSB LATE NS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NS leaks through it only into its own 1 uA
xmsv NSB EARLY VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* With SVB at VDD these units see their gate 0.5 V below IS and VC, so they leak no fA.
* Each is one 150 um channel, drawn as a 100 um and a 50 um unit in series.
xnbs1 IS D1 NBS VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ about 10 servo units on VSS
xnbs2 NBS D1 SVB VSS sg13_lv_nmos w=0.15u l=50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnbk1 VC D2 NBK VSS sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ matches xnbs
xnbk2 NBK D2 SVB VSS sg13_lv_nmos w=0.15u l=50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends csa_fb
