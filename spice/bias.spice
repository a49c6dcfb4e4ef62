.subckt bias VDD VSS IB_IN IB_FC IB_BST IB_FB IB_SH VBL
.param cwire=2f

* BETA MULTIPLIER
xmref1 vn vn VSS VSS sg13_lv_nmos w=32u l=2u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ 4 unit fingers, wide for weak inversion at 1 uA each
xmref2 nref vn vs VSS sg13_lv_nmos w=256u l=2u ng=32 ad=87.04p as=87.04p pd=533.76u ps=533.76u $ 8x ref1, Vt ln 8 across r1
xmcasr vp vcasr nref VSS sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ holds ref2 drain so the current ignores VDD
xr1 vs VSS VSS rppd w=0.5u l=33.6u b=0 $ sets 3.8 uA at tt

* REFERENCE CASCODE BIAS
* The cascode gate repeats the reference branch at one unit: four r1 in series, a ref1 finger and
* a copy of xmcasr. ref2's drain then sits one r1 drop above vn, so ref2 has ref1's V_DS at every
* corner. The shared narrow diode of the sink cascode left it 120 mV below vn at ss.
xmcbpr vcasr vp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one unit finger
xmcbnr vcasr vcasr vcr VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ xmcasr at one unit
xmcbr vcr vcr vcs VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one ref1 finger
xrcb vcs VSS VSS rppd w=0.5u l=134.4u b=0 $ four r1 at one unit
xmref3 vp vp VDD VDD sg13_lv_pmos w=16u l=4u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ diode, 1 uA unit finger for every source output
xmref4 vn vp VDD VDD sg13_lv_pmos w=16u l=4u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ matches ref3

* START-UP
xmpull1 pmid vn VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long and narrow, limits the static current
xmpull2 kick vn pmid VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ second half of the pull-up
xmsense kick vn VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ holds kick low once vn is up
xminject vp kick VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pulls vp down from the zero state

* SINK OUTPUT
xmin nin vn VSS VSS sg13_lv_nmos w=80u l=2u ng=10 ad=27.2p as=27.2p pd=166.8u ps=166.8u $ 10 unit fingers of ref1, 9.2 uA
xmcas IB_IN vcas nin VSS sg13_lv_nmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u $ cascode, keeps xmin out of the supply and load
xmcbp vcas vp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one unit finger for the cascode bias
xmcbn vcas vcas VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ narrow diode, vcas leaves xmin about 0.15 V

* SOURCE OUTPUTS
xmfc IB_FC vp VDD VDD sg13_lv_pmos w=12u l=4u ng=3 ad=4.08p as=4.08p pd=26.04u ps=26.04u $ 3 unit fingers, 3 uA
xmbst IB_BST vp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one unit finger, 1 uA
xmfb IB_FB vp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one unit finger, 1 uA
xmsh IB_SH vp VDD VDD sg13_lv_pmos w=16u l=4u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ 4 unit fingers, 4 uA

* BASELINE
xmvbl vblr vp VDD VDD sg13_lv_pmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ 2 unit fingers feed the baseline leg
xmrep vblt vblt vblr vblr sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ CTAT part of VBL, also biases xmfilt
xr2 vblt VSS VSS rppd w=0.5u l=342u b=0 $ PTAT part of VBL, same unit as r1

* BASELINE FILTER
xmfilt VBL vblt vblr vblr sg13_lv_pmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ W/L 1/2700 of xmrep, about 25 Mohm in weak inversion
xmfast VBL VBL vblr vblr sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ diode, charges VBL at power-up, off once settled
xcfilt VBL VSS cap_cmim w=30u l=30u $ 1.35 pF, MIM because a MOS gate leaks into 25 Mohm

* WIRE LOAD
cw_vn vn VSS {2*cwire}
cw_vp vp VSS {2*cwire}
cw_vs vs VSS {cwire}
cw_kick kick VSS {cwire}
cw_pmid pmid VSS {cwire}
cw_nin nin VSS {cwire}
cw_nref nref VSS {cwire}
cw_vcas vcas VSS {cwire}
cw_vcasr vcasr VSS {cwire}
cw_vcr vcr VSS {cwire}
cw_vcs vcs VSS {cwire}
cw_vblr vblr VSS {cwire}
cw_vblt vblt VSS {cwire}
.ends bias
