.subckt shaper VDD VSS IN PZ OUT IB_SH VBL TRIM_TP
.param cwire=2f

* BIAS
xnbias IB_SH IB_SH VSS VSS sg13_lv_nmos w=16u l=12u ng=8 ad=5.44p as=5.44p pd=38.88u ps=38.88u $ eight 0.5 uA units, 24 um2 each for tail match
xnpref VBP IB_SH VSS VSS sg13_lv_nmos w=4u l=12u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u $ 1 uA into the PMOS reference
xpref VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS unit at 1 uA

* VGREF COPY
xpgref VGREF VBP VDD VDD sg13_lv_pmos w=6.8u l=1u ng=4 ad=2.312p as=2.312p pd=16.32u ps=16.32u $ 3.75 uA, trimmed for the Vds gap to the reference diode
xngref VGREF VGREF VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ T0 copy at 1/32 width and current
xrfilt VGREF VGF VSS rhigh w=0.5u l=600u b=0 $ about 1.6 MOhm, only a gate behind it
xcfilt VSS VGF VSS VSS sg13_lv_nmos w=20u l=10u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u $ NMOS cap near threshold, corner about 40 kHz

* PEAKING TRIM
* The pin feeds only a diode to VSS, so it rests near 0.4 V and leaves the DAC its headroom. The
* current is mirrored up to TG, where it crosses xngd, a diode matched to the shunt xrtrim, so the
* shunt's overdrive and not its threshold follows the code.
* TS stands on a copy of T0 that carries the trim current, so it sits below VG by a few tens of mV,
* more when fast and hot. That balances the shunt between ss at 0 C and ff at 70 C.
xntrim TRIM_TP TRIM_TP VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=9.36u ps=9.36u $ pin at 0.4 V with 6.3 uA, ss and 0 C
xntm1 TD TRIM_TP VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xptd TD TD VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ wide, so xptg stays saturated with TG at 0.97 V
xptg TG TD VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ad=5.44p as=5.44p pd=33.36u ps=33.36u
xngd TG TG TS VSS sg13_lv_nmos w=1.7u l=3u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ moderate inversion at 1 uA, same length as the shunt
xntsrc TS TS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ same as xngref

* OTA FIRST STAGE
xptail TAIL VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u $ 4 uA tail
xpin1 D1 VG TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ weak inversion, bulk at source for headroom
xpin2 D2 VGF TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ matched to the inverting side
xnld1 D1 D1 VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ mirror load
xnld2 D2 D1 VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ mirror load

* OTA SECOND STAGE
xpout OUT VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=12 ad=8.16p as=8.16p pd=56.16u ps=56.16u $ 12 uA output load, so its noise at OUT above the loop's unity gain is half that at 6 uA
xnout OUT D2 VSS VSS sg13_lv_nmos w=6.8u l=1u ng=4 ad=2.312p as=2.312p pd=16.32u ps=16.32u $ 1.8 times the load's density, so D2 leaves xnld2 its headroom
xrz D2 CZ VSS rppd w=0.5u l=10u b=0 $ nulling resistor, about 1/gm of the output stage
xcc CZ OUT cap_cmim w=14.1u l=14.1u $ Miller cap

* CR-RC NETWORK
xc1 IN PZ cap_cmim w=25.8u l=25.8u $ 1 pF, N = 40 for the pole-zero replica
* The PMOS gate cap on PZ shrinks at ss and grows at ff, against the MIM and rppd, so tau_i spreads less.
* Its gate current reaches a few nA at ff, which G2 takes from VG, so OUT rests a few mV lower there.
* Its channel and well sit on VW, which follows VDD only through a 20 us low-pass. On VDD itself
* a 20 mV supply step put about 7 fC on PZ, over 1000 e- at the input.
xcp VW PZ VW VW sg13_lv_pmos w=5.8u l=5u ng=1 ad=1.972p as=1.972p pd=12.28u ps=12.28u $ 0.35 pF, inverted with VW - PZ above 0.7 V
xrw VDD VW VSS rhigh w=0.5u l=1470u b=0 $ about 4 MOhm, carries only the gate current of xcp
xcw VW VSS cap_cmim w=58u l=58u $ 5 pF
xr1 PZ R1T VSS rppd w=0.5u l=45u b=0 $ fixed part of R1, about 23 kOhm, shortest tau_i at full trim
xr1b R1T VG VSS rppd w=0.5u l=700u b=0 $ trimmed part, about 360 kOhm, longest tau_i at code 1
xrtrim R1T TG VG VSS sg13_lv_nmos w=2.2u l=3u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u $ length matched to xngd, width centres the untrimmed span
xc2 OUT VG cap_cmim w=11.7u l=11.7u $ integrating cap, 205 fF, sets the gain with C1

* G2 TRANSCONDUCTOR
xg2a DA VBL SA VSS sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ low Vgs so the OUT side keeps headroom
xg2b DB OUT SB VSS sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ matched to the VBL side
xrs1 SA SM VSS rppd w=0.5u l=438u b=0 $ degeneration, half, sets tau_2 with C2
xrs2 SM SB VSS rppd w=0.5u l=438u b=0 $ degeneration, half
* Each tail is 0.75 uA, so the fold outputs carry 125 nA. Less would lower their noise, but the
* pair's linear range is the fold current over G2, and at 0.5 uA the INL reached 2.4 % at ss_bcs.
xtba SA IB_SH VSS VSS sg13_lv_nmos w=2u l=12u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one 0.5 uA unit, 24 um2 so tail mismatch stays small
xtta SA IB_SH VSS VSS sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half unit, 0.25 uA
xtbb SB IB_SH VSS VSS sg13_lv_nmos w=2u l=12u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to xtba
xttb SB IB_SH VSS VSS sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to xtta
xpda DA DA VDD VDD sg13_lv_pmos w=6u l=8u ng=6 ad=2.04p as=2.04p pd=16.08u ps=16.08u $ 6 units, output attenuated by 6
xpdb DB DB VDD VDD sg13_lv_pmos w=6u l=8u ng=6 ad=2.04p as=2.04p pd=16.08u ps=16.08u $ 6 units, output attenuated by 6
xpoa NA DA VDD VDD sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one unit
xpob VG DB VDD VDD sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one unit, sources into VG
xnna NA NA NAS VSS sg13_lv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NA with the xrna drop stays near VG, so the copy matches
xnnb VG NA NBS VSS sg13_lv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks from VG when OUT is below VBL
* The mirror's source resistors divide its Vt mismatch by about 2. At 600 kOhm they divided it by
* 3, but their 75 mV left xnnb out of saturation at ff and 70 C, where VG sits at 0.25 V.
xrna NAS VSS VSS rppd w=0.5u l=577u b=0 $ 300 kOhm, 38 mV at tt
xrnb NBS VSS VSS rppd w=0.5u l=577u b=0 $ same as xrna

* WIRE LOAD
cw_VG VG VSS {cwire}
cw_VW VW VSS {cwire}
cw_VGREF VGREF VSS {cwire}
cw_VGF VGF VSS {cwire}
cw_VBP VBP VSS {cwire}
cw_TAIL TAIL VSS {cwire}
cw_D1 D1 VSS {cwire}
cw_D2 D2 VSS {cwire}
cw_CZ CZ VSS {cwire}
cw_SA SA VSS {cwire}
cw_SB SB VSS {cwire}
cw_SM SM VSS {2*cwire}
cw_DA DA VSS {cwire}
cw_DB DB VSS {cwire}
cw_NA NA VSS {cwire}
cw_NAS NAS VSS {cwire}
cw_NBS NBS VSS {cwire}
cw_R1T R1T VSS {cwire}
cw_TS TS VSS {cwire}
cw_TD TD VSS {cwire}
cw_TG TG VSS {cwire}
.ends shaper
