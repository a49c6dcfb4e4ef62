.subckt csa_fwd VDD VSS IN OUT IB_IN IB_FC IB_BST

* INPUT DEVICE
xt0 D0 IN VSS VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad={80u*0.34u} as={80u*0.34u} pd={2*(80u+16*0.34u)} ps={2*(80u+16*0.34u)} $ noise-sized, gm 2.09 mS at 107 uA and V_DS 0.29 V (tt)

* INPUT CASCODE
* F follows VDD through the booster, so T0 drains into D0, which is held from the VSS-referred
* VCN. T0's gate-drain capacitance then carries no supply step into IN, and its gate-drain
* leakage into IN, 89 pA at ff and 70 C with F at 1 V, falls away.
* The stack under VCN ends in rppd, so D0 is the drop of the T1 copy's current, PTAT and free of
* the MOS threshold. It rises when hot as T0's V_DSAT does. A T0 copy there put D0 near V(IN),
* which fell to 0.25 V at ff and 70 C and left T0 50 mV above its V_DSAT.
xt0c F VCN D0 VSS sg13_lv_nmos w=80u l=1u ng=16 ad={80u*0.34u} as={80u*0.34u} pd={2*(80u+16*0.34u)} ps={2*(80u+16*0.34u)} $ gain about 30 at ss, 40 at ff
xd0s VCND G1 VDD VDD sg13_lv_pmos w=1u l=3u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)} $ 1/120 of T1, 1.0 uA
xd0c VCND VCND X0 VSS sg13_lv_nmos w=2u l=1u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)} $ 1/40 of the cascode
xd0 X0 VSS VSS rppd w=0.5u l=104u b=4 $ 270 kOhm, D0 0.24 V at ss, 0.28 V at tt, 0.34 V at ff
xrc0 VCND VCN VSS rppd w=0.5u l=96u b=19 $ 1 Mohm, keeps the stack noise off D0
xc0 VSS VCN VSS VSS sg13_lv_nmos w=40u l=10u ng=4 ad={40u*0.34u} as={40u*0.34u} pd={2*(40u+4*0.34u)} ps={2*(40u+4*0.34u)} $ about 3.6 pF, holds VCN against the F edge through the cascode overlap

* PMOS SOURCE
xd1 IB_IN IB_IN VDD VDD sg13_lv_pmos w=8.76u l=3u ng=1 ad={8.76u*0.34u} as={8.76u*0.34u} pd={2*(8.76u+0.34u)} ps={2*(8.76u+0.34u)} $ 1/13.7 of T1, 120 uA at tt
xt1 F G1 VDD VDD sg13_lv_pmos w=120u l=3u ng=12 ad={120u*0.34u} as={120u*0.34u} pd={2*(120u+12*0.34u)} ps={2*(120u+12*0.34u)} $ gm/Id 6.6, long L for 1/f, V_DSAT 0.30 V at ff and 70 C

* SOURCE GATE FILTER
* The filter resistor is drawn over an n-well on VDD. With its body on VSS, G1 lagged a supply
* step by 2 % and T1 gave 0.37 uA more for the 7 us of the filter.
xr1 IB_IN G1 VDD rhigh w=0.5u l=96u b=18 $ 6 Mohm, carries no DC, so the rhigh spread does not matter
xc1 VDD G1 cap_cmim w=28.6u l=28.6u $ 1.2 pF, corner near 22 kHz, MIM because a MOS gate here starved T1

* CASCODE
xt2 OUT VCAS F F sg13_lv_pmos w=40u l=0.5u ng=4 ad={40u*0.34u} as={40u*0.34u} pd={2*(40u+4*0.34u)} ps={2*(40u+4*0.34u)} $ weak inversion for 0.5 V swing at ss, own well at F

* BOOSTER
* The booster gate sits a PMOS diode's V_SG below F, so T1's V_SD is the booster's V_SG less
* the diode's. Both are PMOS, so the thresholds cancel, and what is left is the booster's
* overdrive, which follows T1's V_DSAT because the booster runs in strong inversion. A weak-inversion
* booster held T1's V_SD at its own V_SG, which fell to 0.32 V at ff and 70 C against a V_DSAT
* of 0.30 V. An NMOS follower in place of the diode lifted F with VDD through its body effect,
* which took the supply step to 404 e- at ff.
xbf FB FB F F sg13_lv_pmos w=16u l=1u ng=2 ad={16u*0.34u} as={16u*0.34u} pd={2*(16u+2*0.34u)} ps={2*(16u+2*0.34u)} $ level shift, weak inversion, well at F as for T2
xb4 FB GB VSS VSS sg13_lv_nmos w=1.7u l=4u ng=1 ad={1.7u*0.34u} as={1.7u*0.34u} pd={2*(1.7u+0.34u)} ps={2*(1.7u+0.34u)} $ 1 uA through the diode, taken from F
xb1 VCAS FB VDD VDD sg13_lv_pmos w=1.4u l=3u ng=1 ad={1.4u*0.34u} as={1.4u*0.34u} pd={2*(1.4u+0.34u)} ps={2*(1.4u+0.34u)} $ strong inversion, same length as T1
xb2 VCAS GB VSS VSS sg13_lv_nmos w=5u l=4u ng=1 ad={5u*0.34u} as={5u*0.34u} pd={2*(5u+0.34u)} ps={2*(5u+0.34u)} $ 3 uA, low gm for noise, Vdsat 0.14 V at ss
xb3 IB_BST IB_BST VSS VSS sg13_lv_nmos w=2.1u l=4u ng=1 ad={2.1u*0.34u} as={2.1u*0.34u} pd={2*(2.1u+0.34u)} ps={2*(2.1u+0.34u)} $ ratio trimmed for 3 uA at tt
xrb IB_BST GB VSS rppd w=0.5u l=96u b=19 $ 1 Mohm, keeps diode noise off the sink
xcb0 VSS GB VSS VSS sg13_lv_nmos w=100u l=10u ng=10 ad={100u*0.34u} as={100u*0.34u} pd={2*(100u+10*0.34u)} ps={2*(100u+10*0.34u)} $ about 9 pF at 0.3 V
xcc VCAS VSS cap_cmim w=11u l=11u $ 0.18 pF, booster loop margin

* OUTPUT SINK
xd3 IB_FC IB_FC VSS VSS sg13_lv_nmos w=28u l=4u ng=2 ad={28u*0.34u} as={28u*0.34u} pd={2*(28u+2*0.34u)} ps={2*(28u+2*0.34u)} $ 1/4 of T3, same fingers
xr3 IB_FC G3 VSS rppd w=0.5u l=96u b=19 $ 1 Mohm, keeps the 4x mirrored diode noise out
xc30 VSS G3 VSS VSS sg13_lv_nmos w=100u l=10u ng=10 ad={100u*0.34u} as={100u*0.34u} pd={2*(100u+10*0.34u)} ps={2*(100u+10*0.34u)} $ about 7 pF at 0.2 V
xc31 VSS G3 VSS VSS sg13_lv_nmos w=100u l=10u ng=10 ad={100u*0.34u} as={100u*0.34u} pd={2*(100u+10*0.34u)} ps={2*(100u+10*0.34u)} $ about 7 pF at 0.2 V
xt3 OUT G3 VSS VSS sg13_lv_nmos w=112u l=4u ng=8 ad={112u*0.34u} as={112u*0.34u} pd={2*(112u+8*0.34u)} ps={2*(112u+8*0.34u)} $ 12 uA, Vdsat under 0.15 V at ff, long L for rout

* LOAD
xcl OUT VSS cap_cmim w=14.1u l=14.1u $ 0.3 pF, charge loop crossover 25 to 31 MHz
.ends csa_fwd
