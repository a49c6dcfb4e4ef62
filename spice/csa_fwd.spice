.subckt csa_fwd VDD VSS IN OUT IB_IN IB_FC IB_BST

* INPUT DEVICE
xt0 D0 IN VSS VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad={80u*0.34u} as={80u*0.34u} pd={2*(80u+16*0.34u)} ps={2*(80u+16*0.34u)} $ noise-sized, gm 2.3 mS at 120 uA

* INPUT CASCODE
* F follows VDD through the booster, so T0 drains into D0, which sits near V(IN) from the
* VSS-referred VCN. T0's gate-drain capacitance then carries no supply step into IN, and its
* gate-drain leakage into IN, 89 pA at ff and 70 C with F at 1 V, falls away.
xt0c F VCN D0 VSS sg13_lv_nmos w=80u l=1u ng=16 ad={80u*0.34u} as={80u*0.34u} pd={2*(80u+16*0.34u)} ps={2*(80u+16*0.34u)} $ gain about 30 at ss, 40 at ff
xd0s VCND G1 VDD VDD sg13_lv_pmos w=1u l=3u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)} $ 1/120 of T1, 1.1 uA
xd0c VCND VCND X0 VSS sg13_lv_nmos w=2u l=1u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)} $ 1/40 of the cascode
xd0 X0 X0 VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)} $ 1/53 of T0
xrc0 VCND VCN VSS rppd w=0.5u l=96u b=19 $ 1 Mohm, keeps the stack noise off D0
xc0 VSS VCN VSS VSS sg13_lv_nmos w=40u l=10u ng=4 ad={40u*0.34u} as={40u*0.34u} pd={2*(40u+4*0.34u)} ps={2*(40u+4*0.34u)} $ about 3.6 pF, holds VCN against the F edge through the cascode overlap

* PMOS SOURCE
xd1 IB_IN IB_IN VDD VDD sg13_lv_pmos w=8.76u l=3u ng=1 ad={8.76u*0.34u} as={8.76u*0.34u} pd={2*(8.76u+0.34u)} ps={2*(8.76u+0.34u)} $ 1/13.7 of T1, ratio set for 132 uA at tt
xt1 F G1 VDD VDD sg13_lv_pmos w=120u l=3u ng=12 ad={120u*0.34u} as={120u*0.34u} pd={2*(120u+12*0.34u)} ps={2*(120u+12*0.34u)} $ gm/Id 6.6, long L for 1/f, Vdsat 0.27 V at ff

* SOURCE GATE FILTER
* The filter resistor is drawn over an n-well on VDD. With its body on VSS, G1 lagged a supply
* step by 2 % and T1 gave 0.37 uA more for the 7 us of the filter.
xr1 IB_IN G1 VDD rhigh w=0.5u l=96u b=18 $ 6 Mohm, carries no DC, so the rhigh spread does not matter
xc1 VDD G1 cap_cmim w=28.6u l=28.6u $ 1.2 pF, corner near 22 kHz, MIM because a MOS gate here starved T1

* CASCODE
xt2 OUT VCAS F F sg13_lv_pmos w=40u l=0.5u ng=4 ad={40u*0.34u} as={40u*0.34u} pd={2*(40u+4*0.34u)} ps={2*(40u+4*0.34u)} $ weak inversion for 0.5 V swing at ss, own well at F

* BOOSTER
xb1 VCAS F VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad={10u*0.34u} as={10u*0.34u} pd={2*(10u+0.34u)} ps={2*(10u+0.34u)} $ Vsg sets F, small gate load on F
xb2 VCAS GB VSS VSS sg13_lv_nmos w=5u l=4u ng=1 ad={5u*0.34u} as={5u*0.34u} pd={2*(5u+0.34u)} ps={2*(5u+0.34u)} $ 3 uA, low gm for noise, Vdsat 0.14 V at ss
xb3 IB_BST IB_BST VSS VSS sg13_lv_nmos w=2.1u l=4u ng=1 ad={2.1u*0.34u} as={2.1u*0.34u} pd={2*(2.1u+0.34u)} ps={2*(2.1u+0.34u)} $ ratio trimmed for 3 uA at tt
xrb IB_BST GB VSS rppd w=0.5u l=96u b=19 $ 1 Mohm, keeps diode noise off the sink
xcb0 VSS GB VSS VSS sg13_lv_nmos w=100u l=10u ng=10 ad={100u*0.34u} as={100u*0.34u} pd={2*(100u+10*0.34u)} ps={2*(100u+10*0.34u)} $ about 9 pF at 0.3 V
xcc VCAS VSS cap_cmim w=11u l=11u $ 0.18 pF, booster loop margin

* OUTPUT SINK
xd3 IB_FC IB_FC VSS VSS sg13_lv_nmos w=20u l=4u ng=2 ad={20u*0.34u} as={20u*0.34u} pd={2*(20u+2*0.34u)} ps={2*(20u+2*0.34u)} $ 1/4 of T3, same fingers
xr3 IB_FC G3 VSS rppd w=0.5u l=96u b=19 $ 1 Mohm, keeps the 4x mirrored diode noise out
xc30 VSS G3 VSS VSS sg13_lv_nmos w=100u l=10u ng=10 ad={100u*0.34u} as={100u*0.34u} pd={2*(100u+10*0.34u)} ps={2*(100u+10*0.34u)} $ about 7 pF at 0.2 V
xc31 VSS G3 VSS VSS sg13_lv_nmos w=100u l=10u ng=10 ad={100u*0.34u} as={100u*0.34u} pd={2*(100u+10*0.34u)} ps={2*(100u+10*0.34u)} $ about 7 pF at 0.2 V
xt3 OUT G3 VSS VSS sg13_lv_nmos w=80u l=4u ng=8 ad={80u*0.34u} as={80u*0.34u} pd={2*(80u+8*0.34u)} ps={2*(80u+8*0.34u)} $ 12 uA, Vdsat under 0.15 V at ff, long L for rout

* LOAD
xcl OUT VSS cap_cmim w=14.1u l=14.1u $ 0.3 pF, charge loop crossover 25 to 31 MHz
.ends csa_fwd
