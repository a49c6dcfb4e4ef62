Design notes
============

These notes give the reasons behind the sizes in ``spice/`` and keep every design failure we
met, with its cause and fix. Figures name the run that made them. A run written as
``pulse tt`` is ``signoff sim signoff/tavrel.toml pulse --corner tt`` on the schematic.

Input device
------------

T0 is an sg13_lv NMOS, W = 80 um, L = 0.5 um in 16 fingers. It was sized for 120 uA, and in
the channel it carries 107 uA at a V_DS of 0.286 V (tt, operating point of the channel). We sized it from the two
noise relations of the specification's technique,

* white: S_w = 4kT n gamma / g_m, giving ENC_w^2 = F_v S_w C_tot^2 / (q^2 t_p),
* flicker: S_f = K_f / (C_ox W L f), giving ENC_f^2 = F_f K_f C_tot^2 / (C_ox W L q^2),

with F_v = 0.924 and F_f = 3.69 for CR-RC shaping. The kit's own figures come from the single
device bench ``benches/device.sp`` at the point T0 has in the channel, 107 uA and a V_DS of 0.286 V
(run ``device tt``). The first column is the sizing point, 120 uA at a V_DS of 0.6 V:

======================  ================  ================
figure                  sizing point      in the channel
======================  ================  ================
V_GS                    0.296 V           0.304 V
g_m                     2.30 mS           2.09 mS
white noise             2.29 nV/rtHz      2.33 nV/rtHz
n gamma                 0.73              0.68
S_f at 1 Hz             3.9e-12 V^2/Hz    4.6e-12 V^2/Hz
======================  ================  ================

With C_tot of about 0.85 pF (450 fF detector, 0.35 pF of T0 gate, Cf, Cinj and wiring) and
t_p = 300 ns, the white term is 21 e- and the flicker term 19 e- at the sizing point, and 22 e- and
20 e- at the point in the channel. A wider device lowers the
flicker term but adds gate capacitance to both. Moderate inversion at 0.3 V of V_GS keeps g_m/I
high while leaving the PMOS source T1 and the cascode their headroom at 1.08 V.

Forward stage
-------------

The forward stage is a folded cascode. T1 (PMOS, 120 um / 3 um) sources 120 uA into the folded
node F at tt, T0 takes 107 uA of it and the PMOS cascode T2 passes the remaining 12 uA to CSA_OUT,
where the NMOS sink T3 (112 um / 4 um) takes it. The booster is a PMOS common-source stage (xb1,
1.4 um / 3 um in strong inversion) that drives the cascode gate. Its gate sits a PMOS diode's V_SG
below F (xbf, 1 uA from xb4), so T1's V_SD is the booster's V_SG less the diode's. The thresholds
of the two PMOS cancel, and what is left is the booster's overdrive, which follows T1's V_DSAT over
the corners. T1, T3 and the booster sink get their bias through
rppd filters, so the noise of the small bias diodes stays out of the band. The T1 gate filter is
6 MOhm of rhigh with a 1.2 pF MIM capacitor (corner near 22 kHz). It carries no DC, so the wide
corner spread of rhigh only moves the corner. A 0.3 pF MIM load on CSA_OUT sets the
charge-loop crossover well below the folded-node pole.

T0 drains into D0 through the NMOS cascode xt0c (80 um / 1 um), not into F. The booster holds
F at VDD minus its V_SG, so F follows the supply, and with T0 on F its gate-drain capacitance
carried a 20 mV supply step into IN as about 5000 electrons. The cascode gate VCN comes from a
stack of a scaled copy of the cascode and 270 kOhm of rppd, fed from a copy of T1 on G1, behind
1 MOhm and about 3.6 pF of NMOS gate capacitance. D0 is then the rppd drop of the T1 copy's
current, 0.24 V at ss, 0.29 V at tt and 0.34 V at ff, which rises when hot as T0's V_DSAT does.
A copy of T0 in that place held D0 near V(IN), 0.25 V at ff and 70 C, which left T0 only 50 mV
above its V_DSAT. The filter keeps the stack's noise off D0 (9.8 % of the output noise power
at ff and 70 C without it), and its size sets how far VCN follows F through the cascode's
overlap capacitance on a supply step. The T1 gate filter resistor has its body on VDD (drawn
over an n-well on VDD), so its body capacitance follows the supply with G1.

Feedback stage
--------------

The feedback transconductor is a PMOS pair with split 1 uA tails and 310 kOhm of rhigh between
the sources. One gate is CSA_OUT and the other a reference VREF, and a leakage servo holds the pair
balanced, so CSA_OUT rests at VREF for any leakage. VREF is 0.45 of an NMOS V_GS (xmdr) plus
the bias current into the rppd divider xrra and xrrb. The V_GS falls with temperature and fast
process while the current rises, so the two cancel and CSA_OUT rests at 239 to 277 mV at the five
corners, 0 and 70 C, and 0 and 1 nA of leakage (rows ``csa_rest_0na`` and ``csa_rest_1na``). The
ratio was 0.43, which left T3, whose V_DS is CSA_OUT, 99.4 mV above its V_DSAT at ff_wcs, 70 C
and 1.08 V on the extraction; at 0.45 it keeps 110.4 mV (section Saturation margin).
The pair steers fully only at about 0.4 V of input difference, which covers the whole CSA swing,
so the discharge stays exponential.

Each side ends in an NMOS diode (W/L 30). Every small current of the stage is one NMOS unit,
0.15 um / 100 um, on a side diode, with its source raised to NS (about 95 mV, 1 uA into 76 kOhm
of rppd). Raising the source divides the unit current by exp(V_NS/V_T), and both V_NS and the
bias current are PTAT, so the unit current stays between 70 and 85 pA over the corners (runs
``pulse tt``, ``pulse ss``, ``pulse ff``, operating point). A PMOS copy (1:1, 0.15 um / 20 um)
turns a unit into a source where one is needed. The outputs are:

===============  ======================================  =====================================
output           source                                  sink
===============  ======================================  =====================================
IN (feedback)    one side-2 unit through a PMOS copy     one side-1 unit, cascoded
IN (standing)                                            one side-1 unit at L = 200 um, on NS
PZ (replica)     40 side-2 units through a PMOS copy     40 side-1 units
VC (servo)       one side-1 unit through a PMOS copy     one side-2 unit
===============  ======================================  =====================================

The sink on IN is a full unit of the same length as the source's. The standing sink is a
unit of its own, 0.15 um / 200 um on NS, which carries 35 to 55 pA over the corners (operating
point at 0 and 100 pA). The compensation device supplies it along with the leakage, 39 to 53 pA
at zero leakage, so it never runs dry. The standing unit sits on NS also while the start-up pulls
the other units' sources to VSS (section Start-up). Both sink units reach IN through a short cascode (xnkc, 1 um / 4 um, gate on the
same side diode) with 55 fF of MIM on the joint, because the long unit's induced gate noise
otherwise reached IN through its drain. The replica is exactly 40 copies of the feedback output, which matches C1 = 40 Cf.

The servo compares the two sides through the same NMOS unit and the same PMOS copy, so the unit's
absolute value and its corner spread cancel, and it balances at equal side currents. VC carries a
3 pF MIM capacitor and drives the compensation PMOS (0.15 um / 50 um). A short PMOS cascode
(0.15 um / 0.5 um, gate at PB) passes its current into IN, and 55 fF of MIM from the joint to
VDD shunts the long channel's noise above about 15 kHz. The capacitor returns to VDD because PB
follows the supply; to VSS it made the current into IN dip by 67 pA for 16 us after a supply
step.

The feedback time constant was chosen against the shot noise of the stage itself. G_f is
proportional to the unit current, and so is the shot noise of the feedback outputs and the
compensation device, so ENC from the stage scales as 1/sqrt(tau_f). At 75 pA per unit the stage
and the compensation device carry about 0.4 nA of shot-noise current besides the leakage, about
37 e- at 300 ns from 2qI alone. A unit at half the current would save about 10 e- but double
tau_f and the CSA pile-up at high rate, and the units would run into their own gate leakage
(about 0.3 pA each at 70 C). The discharge time constant fitted to CSA_OUT is 66.6 us at tt,
76.1 us at ss and 55.6 us at ff (runs ``recovery tt``, ``recovery ss``, ``recovery ff`` at
450 fF), and it is the same within 1 % for 0.3, 3 and 6 fC.

Start-up
--------

From every node at zero the channel does not start by itself. The servo capacitor comes up with
its reference, so the compensation device starts off, IN starts at ground, and only the pA
currents of the feedback stage can move either. Before the repair, a 1640 e- hit 1 ms after a
10 us supply ramp gave 0.039 mV at ss (hand copy of the ``powerup`` deck on the extraction), with
CSA_OUT at 1.06 V and IN at 0.16 V.

Three parts bring the channel up within 1 ms after a 10 us ramp with 100 pA of leakage, and leave
nothing running afterwards (with 1 nA it takes longer, below):

* The servo capacitor returns to VR, a diode of ten copies of the compensation device carrying
  14 units (seven from each side, so the sum does not follow the steering). Every node starts at
  zero, so xmc starts as a mirror of VR at about 100 pA, near its current at the standard 100 pA
  of leakage, and the servo only has to find the leakage's share. VR follows VDD as VDD did.
* A timer, TMR on 1.35 pF of MIM to VDD, is pulled down by 24 units. While it is above the first
  threshold (about VDD less 0.35 V, EARLY), the sources of the feedback and replica units (NSB)
  switch from NS to VSS, which makes them 20 to 60 times stronger, so the charge loop charges IN
  in about 100 to 200 us and stays closed.
* Between the first and the second threshold (about half of VDD, STUP), NSB is back on NS and a
  0.15 um / 150 um unit on each side of the servo (drawn as a 100 um and a 50 um unit in series)
  has its source at VSS (SVB), so the servo finds the leakage about ten times faster than at rest. The start-up ends 0.5 to 0.8 ms after the
  ramp.

After the timer has run out every switch has its gate beyond its source: the NSB switch to VSS has
its gate at VSS, and the servo boost units have their source at VDD, 0.5 V above their gate. The
timer units sit at zero drain voltage. Nothing of the start-up carries current, and only the
static gates of the NAND and the inverters are left on TMR, LATE, EARLY, RUN, STUP and SVB.

The ``powerup`` bench ramps VDD and the trim current from zero in 10 us with every node at zero,
puts in the standard 1640 e- 1 ms after the ramp, and compares the pulse with the one of the
settled channel, started from its operating point in the same deck. The row ``powerup_pulse``
holds it within 2 % at 0 and 70 C at every corner. Runs outside CI, each a ``signoff sim
signoff/tavrel.toml powerup`` on the extraction with the options named:

* 0 pA (``--at ileak=0``) at the five corners and 0 and 70 C: -0.43 to -0.11 %; with the 100 pA
  of the row, -0.03 to +0.56 % (CI).
* A 100 us ramp (``--at tramp=100u``) at tt, ss and ff, 0 and 70 C: -0.04 to +0.65 %. Six
  mismatch samples at tt and 27 C (``--samples 6 --seed 3``): +0.07 to +0.29 %.
* A 1 ms ramp at 100 pA on the extraction (``signoff sim signoff/tavrel.toml powerup --corner C
  --at tramp=1m``, 0 and 70 C, and at tt also ``--at temp=27``): 1 ms after the ramp the pulse is
  0.003 mV or less, with CSA_OUT still at 0 V, at tt at 0 and 27 C (1.2 and 1.32 V), ss and 70 C
  and ss_bcs and 70 C, and -72.9 % at ss_bcs and 0 C. tt at 70 C, ss at 0 C, and ff and ff_wcs at
  0 and 70 C read -0.42 to +0.29 %. Hand copies of the 0 and 70 C runs with ``tdelay`` set to 3 ms
  (the hit 3 ms after the ramp) read -0.11 to +0.25 % at the five points that failed, and tt at 0
  C and 1.2 V reads +0.05 % with the hit 2 ms after it. At tt and 27 C hand copies read +0.001 %
  and +0.10 % (1.2 and 1.32 V) with the hit 3 ms after the ramp, and +0.004 % and +0.34 % 2 ms
  after it. The cause was not separated by a run, and 1 nA was not run with a 1 ms ramp.
* 1 nA with the 10 us ramp on the extraction (``--at ileak=1n``, 0 and 70 C, and at tt also 27 C),
  and hand copies with ``tdelay`` set to 3 and 10 ms:

  ==========  ==========================  ==========================  ====================
  corner      1 ms after the ramp         3 ms after the ramp         10 ms after the ramp
  ==========  ==========================  ==========================  ====================
  tt          missing at 0, 27 and 70 C   -0.0003 to +0.005 %         -0.0007 to -0.0003 %
  ss          missing at 0 and 70 C       missing at 0 and 70 C       +0.0004 to +0.0008 %
  ff          -0.021 to +0.002 %          not run                     not run
  ff_wcs      -0.47 to -0.006 %           not run                     not run
  ss_bcs      missing at 0 and 70 C       +0.03 % at 0 C, missing     -0.0003 to +0.0007 %
                                          at 70 C
  ==========  ==========================  ==========================  ====================

  Missing means 0.0001 to 0.011 mV (0.75 mV at ss, 70 C and 3 ms) against 26.5 to 30.9 mV
  settled, with CSA_OUT at its top (1.03 to 1.06 V) or at 0 V: the channel had not yet settled.
  With 100 pA the ss run reads within 2 % (row ``powerup_pulse``). The cause of the longer start
  with 1 nA was not separated by a run.
* On the fourth drawing extracted, ``make crossings`` reads -0.03 to +0.55 % at ss and ff, 0 and
  70 C, 1.08 and 1.32 V, and -0.03 to +0.33 % at ff_wcs and ss_bcs at 0 and 70 C. The first cuts
  of that drawing failed at every point, through the wiring of the slow nodes (section Core
  layout).
* An overload of 20 fC: the standard pulse is within 1.5 % of its settled size again 100 us later
  at tt and ss. 200 fC
  holds CSA_OUT at its top for more than 400 us at tt and ss, because the feedback pair discharges
  it with two units. The channel did the same before these changes (``overload`` hand deck, tt and
  ss, both designs).

Supply and ground steps
-----------------------

The ``supply`` bench steps VDD by 20 mV with a 10 ns edge, and then, in a second run, VSS. Each is
read at OUT as input charge from the run's own gain, and rows ``supply_step`` and
``supply_vss_step`` hold both to 400 e-. In the VSS run the detector, the injection and the load
on OUT return to the channel's VSS, which is how the detector must be returned on the chip: the
channel then reads 270.9 to 317.2 e- at the five corners, against 274.2 to 318.0 e- for the VDD
step (fourth drawing extracted, whole run of ``.ci/run``). Returned to a ground that the step
does not move, the 20 mV reaches IN through the whole detector capacitance, about 9 fC, and OUT
clips (37,600 e- at tt, hand copy of the deck).

Both steps come nearest their limit hot and at the low supply, so rows
``supply_step_crossings`` and ``supply_vss_step_crossings`` hold them at 0 and 70 C and 1.08 and
1.32 V at every corner. They read 229.4 to 397.4 e- and 220.1 to 398.5 e- (whole run), nearest
the limit at ss, 70 C and 1.08 V, 2.6 and 1.5 e- inside it. The margin there is small in the
circuit itself: on the schematic of the core, with the former shaper, that point read 377.6 and
384.9 e- and the extraction added about 25 e-.

Shaper
------

The shaper is a CR-RC stage around a two-stage Miller OTA, whose output stage runs at 12 uA. C1
(1 pF MIM) couples CSA_OUT to PZ, where the replica adds N G_f times the CSA signal, and R1
(section Peaking-time trim) carries the charge into the virtual ground VG; the differentiating
time constant tau_i is R1 times C1 and the gate capacitance below. C2 (205 fF of MIM) integrates
the charge onto OUT. G2, an NMOS pair with its own 0.75 uA tails and 876 um of rppd (about
455 kOhm) between the sources, compares OUT with VBL and feeds VG through a fold mirror that
divides by 6, so OUT rests at VBL and a pulse goes down from it. C2 over G2's transconductance is
the integrating time constant tau_2. The fold mirror has 300 kOhm of rppd in each NMOS source,
which divides its mismatch by about 2. The non-inverting OTA input is a filtered copy of the CSA
input device, so VG sits at the DC level of IN and the replica sees the terminal voltages of the
feedback pair.

The trim moves tau_i alone, and both time constants follow the passives, so fast passives put
tau_2 at its shortest and the trim then stretches tau_i past it. The pulse falls faster than the
noise as the two part (design failures, ENC at the trimmed code), so tau_2 is set long enough
that fast passives need little stretching, and G2's degeneration and C2 were sized together to
keep the gain near the middle of its row.

A plain CR-RC of rppd and MIM follows the kit's RC corners. rppd moves by +9.5 % (ss, 0 C) and
-9.2 % (ff, 70 C) and the MIM capacitor by +9.9 % and -9.9 %, so both poles move by about 19 %
each way, while the window is 300 ns +-17 %. The other passives were measured against the same
corners: rhigh +33 % and -32 %, rsil +4 % and -2 % (at 7 Ohm per square, too low for these
values), and an lv MOS gate capacitance -3 % to -5 % and +3 %. The first pole therefore holds a
PMOS gate capacitance (5.8 um / 5 um, about 0.35 pF) from PZ beside C1, so tau_i is
R1 (C1 + C_gate) and spreads less. C1 alone still sets the pole-zero match with Cf.

The gate capacitance's channel and well sit on VW, which follows VDD through 4 MOhm of rhigh into
5 pF of MIM (a 20 us corner). VW - PZ stays above 0.7 V, so the gate is inverted and the
capacitance flat, and a supply step reaches PZ only as a slow ramp that the CR-RC rejects. Its
gate current, a few nA at ff and 70 C, drops a few mV across the rhigh and is taken by G2 from VG.
A smaller gate capacitance than the first one (0.7 pF) lowers the noise gain of the OTA and of R1
at VG, and keeps most of the counter-tracking.

Peaking-time trim
-----------------

The passives spread the peaking time by 1.35 over their corners at one temperature, and it rises
3 to 5 % from 0 to 70 C, so the window (a ratio of 1.40) cannot hold untrimmed over process and
temperature together (three attempts, design failures below). The untrimmed shaper is centred so
that the locked corners and the project's passives-against-transistors corners hold untrimmed,
with the pin at its default of 1 uA (code 10). The temperature crossings are judged at a trim
setting.

R1 is 23 kOhm of rppd (xr1, 45 um) in series with 360 kOhm (xr1b, 700 um), which a triode NMOS
(xrtrim, 2.2 um / 3 um) shunts. TRIM_TP feeds only an NMOS diode to VSS, so the pin rests at 0.08 V
(code 1, ff, 70 C, 1.08 and 1.32 V) to 0.40 V (code 63, ss, 0 C, 1.08 V) (hand copies of the trim
deck, below). Its current is mirrored through a PMOS pair onto TG, where it crosses xngd, a diode of
the shunt's length (1.7 um / 3 um) that stands on TS, so the shunt's threshold cancels. TS is a copy
of T0 that carries only the trim current. It sits 24 to 62 mV below VG at the default code, more
when fast and hot, which weakens the shunt at ff and 70 C about as much as the process strengthens
it. More trim current gives a shorter tau_i and a higher gain. The pin is a DAC input of 63 steps of
100 nA (0.1 to 6.3 uA).

The peaking time follows R1 only weakly (as about R1 to the power 0.28 with the former shaper), so
the trim moves R1 over about 5 to 1. The law is steep at the low codes (15.3 ns per code at code 6,
ff, 27 C, 1.2 V) and flat at the top (0.12 ns per code at code 63, ss, 0 C, 1.08 V). At 27 C and 1.2
V, code 63 reaches 286.8 ns at ss and code 1 reaches 392.7 ns at ff. At code 63, ss, 0 C and 1.08 V
the pin keeps 682.5 mV below VDD (it sits at 0.40 V), and at code 1, ff and 70 C it sits at 0.08 V
at either supply. (Hand copies of the trim deck on the netlists of the whole run named in the
README.)

The ``trim`` bench bisects for the code nearest 300 ns at 1.2 V, 27 C and 450 fF in exactly six
runs, and takes the nearer of the two codes that bracket 300 ns, both among those runs, then runs 0
and 70 C at 250 and 450 fF at that code and the corner's supply, and the noise deck at that code at
0 and 70 C and 1.08 and 1.32 V. A PMOS mirror on VDD feeds the pin, as the DAC does; the noise deck
takes the trim current from its ideal source. The untrimmed figures at the crossings come from
``pulse`` at 0 and 70 C (section Crossings).

==========  ====  ==========  ====================  ============  =============  ========
corner      code  27 C (ns)   0 and 70 C (ns)       gain (mV/fC)  headroom (mV)  ENC (e-)
==========  ====  ==========  ====================  ============  =============  ========
tt          10    299.7       287.0 to 313.1        109 to 117    942            80.0
ss          28    300.1       294.4 to 314.6        113 to 119    734            77.2
ff          6     296.4       277.8 to 306.5        101 to 111    1018           87.4
ff_wcs      20    300.6       284.8 to 307.1        111 to 117    963            81.9
ss_bcs      7     294.3       288.7 to 319.8        103 to 112    796            82.0
==========  ====  ==========  ====================  ============  =============  ========

The table is from ``trim`` in the whole run of ``.ci/run`` named in the README; the ENC is the
highest of 0 and 70 C and 1.08 and 1.32 V at the code (row ``enc_trimmed``). Untrimmed, the same
run reads 263.2 to 344.1 ns (``pulse`` at 250 and 450 fF).

Every peaking row is for 1640 electrons. At 3 fC (``qe`` = 18725) the peaking time is longer. Hand
runs of ``signoff sim signoff/tavrel.toml pulse --corner C --at qe=18725`` at 250 and 450 fF on the
extraction, at the default code at each corner's own supply and temperature, and with ``--at
itrim`` and ``--at temp`` at the trim's code from the table above, at 0 and 70 C and the corner's
supply:

==========  ====  ==============  ==============  ==============
corner      code  code 10 (ns)    code, 0 C (ns)  code, 70 C (ns)
==========  ====  ==============  ==============  ==============
tt          10    326.8 to 329.1  321.5 to 323.6  337.3 to 339.8
ss          28    374.5 to 377.1  309.1 to 313.7  317.2 to 322.1
ff          6     291.1 to 293.1  330.1 to 330.7  346.1 to 347.4
ff_wcs      20    363.8 to 367.0  300.6 to 304.9  314.1 to 318.6
ss_bcs      7     301.7 to 302.8  341.2 to 341.7  354.0 to 355.4
==========  ====  ==============  ==============  ==============

At 3 fC the window is left at the default code at ss and ff_wcs, and at the trim's code at ss_bcs
and 70 C.

The ENC at codes below the trim's, from hand runs of ``signoff sim signoff/tavrel.toml noise
--corner ff --at temp=70 --at vdd=1.08 --at itrim=I`` (450 fF, 100 pA, extraction): 90.03 e- at
code 5, 93.59 e- at code 4 and 98.02 e- at code 3, against 87.4 e- at the trim's code 6 (row
``enc_trimmed``) and 82.6 e- at code 10 (row ``enc_low_supply``, CI run). A lower code lengthens
tau_i past tau_2, so the pulse falls faster than the noise (section Shaper). Other corners and 1.32
V were not run below the trim's code.

Bias
----

The reference is a weak-inversion beta multiplier with Vt ln 8 across 16 kOhm of rppd, cascoded so
that the current ignores the supply, with a start-up pull-up that draws under 0.15 uA once the loop
runs. Every source output is a number of one PMOS unit finger that carries a quarter of the
reference, so the reference current is exactly four times IB_FB. IB_IN is a cascoded sink. VBL is
the V_SG of a wide PMOS diode plus the drop of the same PTAT current across rppd, low-passed by a
weak-inversion PMOS of about 25 MOhm into a 1.35 pF MIM capacitor.

Stability benches
-----------------

Every loop of the channel closes inside a cell: the charge loop and the booster loop inside
the drawn core, the shaper loop inside the shaper. ``scripts/loop_break.py`` opens the cell
at one net in a copy of the netlist and runs the harness deck of the same name in
``benches/`` around it, with Middlebrook's voltage and current injections at the break. The
break is found by net, never by device name, because an extraction renumbers the devices.
On the opened net every MOS gate, and every resistor or capacitor to a named net across the
loop, moves to the feedback side. Drains, sources and capacitors to other nets stay on the
driving side.

=============  ==================  ==========================  ===================================
loop           cell and net        moved to the feedback side  load
=============  ==================  ==========================  ===================================
charge loop    csa_core, OUT       feedback pair gate, Cf      shaper input, 450 or 250 fF on IN
booster loop   csa_core, VCAS      cascode gate                whole channel, charge loop closed
shaper loop    shaper, OUT         G2 input gate, C2           whole channel
=============  ==================  ==========================  ===================================

On the hierarchical schematic the script opens the child cells that the net reaches, so
an inner net comes out under its flat name (``xforward_VCAS``), as in the extraction. The
booster loop used to be measured on the forward stage alone, with an ideal integrator from
CSA_OUT to IN in place of the feedback stage. It now runs with the real feedback stage and
the charge loop closed, which gave 75.1 deg at ss against 86.2 deg with the stand-in (runs
``boost ss`` before and after the change).

Operating point over the corners
--------------------------------

From the pulse bench at 450 fF and 100 pA, at the default code (``pulse`` at tt, ss and ff in the
whole run of ``.ci/run`` named in the README):

=================================  ========  ========  ========
figure                             tt        ss        ff
=================================  ========  ========  ========
CSA_OUT at rest (mV)               254       252       262
OUT at rest (mV)                   657       680       636
peak at 1640 e- (mV)               29.0      27.3      30.4
sensitivity (mV/fC)                110.5     104.1     115.7
peaking time (ns)                  301       344       268
replica PMOS V_SD (mV)             880       706       1057
=================================  ========  ========  ========

Saturation margin
-----------------

The ``headroom`` bench takes the operating point of the channel at rest (450 fF, 100 pA) and reads
V_DS, V_GS and the model's V_DSAT of every device of the signal path. It finds each device by its
nets in the netlist, so it reads the extraction as well as the schematic. In weak inversion the
model's V_DSAT is smaller than the 4 kT/q that saturation takes, so the bench uses 4 kT/q there.
A diode-connected device has V_DS equal to its V_GS, which exceeds V_DSAT by construction, so the
diodes (xpda, xpdb, xnna, xnld1) are printed and judged by no row. The rows run at every corner,
at 0 and 70 C and at 1.08 and 1.32 V.

Least margin over those 20 points, with the fourth drawing of the core extracted (``headroom`` in
the whole run of ``.ci/run`` named in the README):

=====================================  ==============  ======================  =====================
group (row)                            least margin    where                   device
=====================================  ==============  ======================  =====================
T0, cascode, T1, T2, T3 (core)         110.4 mV        ff_wcs, 70 C, 1.08 V    T3
shaper OTA (ota)                       110.5 mV        ff_wcs, 70 C, 1.08 V    xnld2
G2 fold output (fold)                  29.3 mV         ff_wcs, 70 C, 1.08 V    xnnb
sink on IN (sink)                      -79.8 mV        ff_wcs, 70 C, 1.32 V    xnst1
=====================================  ==============  ======================  =====================

The standing sink is one 200 um channel drawn as two units in series; the bench reads its drain
half xnst1, whose V_DS is NK less the joint between the halves, so the sink's figure is lower
than the -66.0 mV that the single device gave on the schematic.

The repairs that brought the core and the OTA above 100 mV:

* T1 had 20 mV at ff, 1.32 V and 70 C (V_SD 0.322 V against V_DSAT 0.302 V), because its V_SD was
  the booster's weak-inversion V_SG, which falls when fast and hot while T1's current rises 1.8
  times over the corners. The booster now runs in strong inversion with its gate a PMOS diode's
  V_SG below F (section Forward stage), and T1 keeps at least 117.8 mV. An NMOS follower in place
  of the diode lifted F with VDD through its body effect and took the supply step to 404 e- at ff.
* T0's drain D0 now follows T0's V_DSAT (section Forward stage).
* T3 is 112 um wide (was 80 um), with its mirror diode at 28 um. At 120 um it took 1.4 % off the
  gain at tt for 5 mV more margin on the schematic. On the extraction T3 then kept 99.4 mV, and
  120 and 128 um gave only 100.1 and 100.7 mV (``headroom ff_wcs`` at 70 C and 1.08 V on copies),
  because T3 runs near weak inversion. VREF's ratio went from 0.43 to 0.45 instead, which lifts
  CSA_OUT, T3's V_DS, by about 11 mV.
* The OTA's output NMOS runs at 1.8 times the load's current density (6.8 um at the present
  12 uA; at 6 uA it went from 4.5 to 3.4 um), so D2 leaves the mirror load its headroom.
* The bias cell's ref2 drain sat 120 mV below vn at ss. Its cascode now has a bias branch of its
  own that repeats the reference branch at one unit, so ref2 has ref1's V_DS, 72 mV or more above
  its gate at every point.

Two groups stay below 100 mV, and their rows are on the pending list:

* The sink on IN (the unit xnk, the standing unit xnst and the cascode xnkc) has V(IN) less NS
  across two weak-inversion devices. IN sits at T0's V_GS, 0.23 V at ff_wcs and 70 C, and NS at
  about 0.1 V, while the two devices need 2 (4 kT/q + 100 mV), 0.44 V, and one alone 0.22 V. The
  units need a raised source, because the kit's lv NMOS passes nA at zero V_GS at ff and 70 C.
  Three attempts, each at ff_wcs and 70 C on the schematic: the cascode gate on D1 (kept), -66 mV
  and ENC 79.4 e-; the cascode gate on IB_FB, which lifts NK, -115 mV and ENC 100.6 e-; no
  cascode, the units' drains on IN, -8 mV and ENC 177 e-, because the long units' induced gate
  noise then reaches IN. It is out of reach while IN sits at an NMOS V_GS.
* The G2 fold's output NMOS xnnb has VG, which the OTA holds at IN's level, 0.25 V at ff_wcs and
  70 C, less its source resistor's drop. A device in weak inversion with no resistor would keep
  about 130 mV, but its gate capacitance sets a pole of the G2 loop and moves the peaking time.
  Attempts (tt pulse at 450 fF, margin at ff_wcs, 70 C, 1.08 V): 1 um / 16 um and 600 kOhm (the
  former circuit) out of saturation; 1 um / 20 um and 300 kOhm (kept) 29.3 mV; 1 um / 40 um and
  100 kOhm, 320 ns against 294 ns; 2 um / 10 um and 100 kOhm, 94.5 mV, 276 ns; 2 um / 20 um and
  100 kOhm, 80.5 mV, 300 ns at tt but 343 ns at ss and a residual of 0.84 % after 3 fC at
  ff_wcs; 4 um / 20 um and 100 kOhm, 94.5 mV, 308 ns.

Noise
-----

ENC is integrated from .noise of the whole channel at 450 fF. ngspice's current source is
noiseless, so the bench gives the 100 pA leakage its shot noise from a resistor of
2kT/(q I_leak) on IN, behind a capacitor that keeps it out of the operating point. With the fourth
drawing of the core extracted (``noise`` at every corner at the default code, and ``trim`` for
the trimmed line, in the whole run of ``.ci/run`` named in the README):

==========  ======  ======  ======  ======  ======
ENC (e-)    tt      ss      ff      ff_wcs  ss_bcs
==========  ======  ======  ======  ======  ======
0 C         72.2    73.0    73.2    74.7    71.4
70 C        79.0    80.0    80.6    82.1    79.0
1.08 V      80.0    80.0    82.6    84.2    79.0
trimmed     80.0    77.2    87.4    81.9    82.0
==========  ======  ======  ======  ======  ======

The 1.08 V line is at 70 C. The trimmed line is row ``enc_trimmed``: the ``trim`` bench runs the
noise deck at the code it sets (codes 10, 28, 6, 20 and 7) at 0 and 70 C and 1.08 and 1.32 V, and
gives the highest, which is at 70 C and 1.08 V at every corner. At the default code the worst
case is fast transistors with slow passives at 1.08 V and 70 C, 5.8 e- inside the limit; at the
trimmed code it is ff, 2.6 e- inside. The aim of 80 e- is missed at 70 C at ff and ff_wcs. The
first channel read 84.9 e- at ff and 70 C and 88.6 e- at ff, 1.08 V, 70 C on the schematic.

At the trimmed code the output noise of ff, 70 C and 1.08 V splits as below, as electrons of ENC
from each group's noise power, which add in quadrature (a hand copy of the trim bench's noise deck
at code 6 with the contribution of every device, integrated from 10 Hz to 1 GHz):

===============================  =====
group                            e-
===============================  =====
core (every device)              62.8
G2 pair, tails and fold mirror   39.7
shaper OTA and its bias          33.5
R1 and its shunt                 22.9
leakage shot noise               16.7
bias cell                        10.6
VG reference copy and filter     8.8
trim mirror                      3.6
PZ gate capacitance and VW       2.1
total                            87.4
===============================  =====

The breakdown by device at ff, 1.08 V and 70 C (share of the output noise power, a hand copy of
the noise deck on the schematic) was made twice, once for the core's repairs with the old shaper
and once for the shaper's repairs with the old core:

=============================  ======  ======
device                         before  after
=============================  ======  ======
sink on IN (xnk)               17.0 %  0.2 %
its cascode (xnkc)             new     5.2 %
input device T0 (xt0)          10.8 %  12.9 %
compensation cascode (xmcc)    7.2 %   10.0 %
feedback source (xpfo)         6.8 %   7.5 %
T1 (xt1)                       4.4 %   6.8 %
booster (xb1)                  5.7 %   1.2 %
shaper R1                      7.2 %   5.4 %
G2 fold mirror PMOS (xpob)     5.7 %   5.0 %
G2 fold mirror PMOS (xpoa)     4.4 %   3.3 %
G2 fold mirror NMOS            6.1 %   below 1.8 %
=============================  ======  ======

Almost half of T0's share is flicker noise. The compensation cascode rose because T0's old
gate-drain leakage, itself shot noise, used to supply part of the standing current. The 60 e-
stretch row is not met. It would need T0's flicker and the feedback stage's shot noise cut
together.

Core layout
-----------

The core is drawn by ``layout/csa_core.py`` (``make layout``) from the kit's PCells, one device
at a time, in three rows with a wiring channel under each. Every transistor gets a contacted poly
bar, its source and drain go to two Metal2 buses, every terminal drops on Metal3 to a Metal4 track
of its net, and the tracks end on Metal3 trunks at the left edge in a fixed order that puts supply
shields on both sides of IN, F, OUT, VCAS and G1, and VSS lines between the slow nodes of the
feedback stage (NK, IR, IS, IF) and every other net. MC has a VDD line on one side and VSS on
the other. The fourth drawing, which follows the start-up and headroom changes, is 180,731 um2,
its bounding box of 611.92 by 295.35 um (``signoff run signoff/csa_core.toml`` in the whole run
named in the README, figure ``csa_core.area_um2``; the third was 124,700 um2). The sign-off run
of the same layout script before the shaper change printed 178,910 um2; the reason for the
difference was not looked into. It draws the circuit as it is and is not compacted.

- The feedback unit xnf sits between 20 and 20 of the 40 xnr units, and xnk in the middle of the
  xnrk units, so the pole-zero ratio follows the unit ratio. Both arrays sit on NSB. Tie columns
  every 15 units keep the 100 um channels within LU.b.
- A third array on NS holds the servo reference (7 and 7 units), the timer (12 and 12, in
  mirrored halves), the servo units, the standing sink and the servo boost units. The 200 um
  standing sink and the 150 um boost units are drawn as two units in series (100 and 100 um, 100
  and 50 um) joined at the top, so they keep the array's pitch; the schematic gives them as such
  pairs. The servo reference diode and the compensation device are the same 0.15 um / 50 um PMOS
  unit in one n-well, and the capacitors of MC, NK, VC, VR and TMR sit beside these arrays, so the
  tracks of the slow nodes end there.
- The feedback pair is drawn A B B A, the side diodes interdigitated, and the PB mirrors about one
  centre, with shorted dummies at both ends of each array. xt1 is split in two halves with its
  diode between them, and so is xt3.
- xt0 and xt0c share a substrate guard ring, with the stack diode xd0c beside them. xt2 and the
  booster's level shift xbf share a well at F. The T1 gate filter resistor sits in its own n-well
  tied to VDD. The start-up inverters and NAND take the ends of the two lower rows.
- Every device on IN sits at the left of the bottom row, so IN has one short track.

Wiring capacitance of the extraction (total on the net, or between two nets), from the extracted
netlist of each drawing (for the fourth, that of the final commit):

=========  =============  ==============  =============  ==============
net (fF)   first drawing  second drawing  third drawing  fourth drawing
=========  =============  ==============  =============  ==============
IN         38.2           25.6            24.8           25.6
IN-VDD                    4.16            1.92           1.93
OUT        56.4           71.9            76.4           75.4
PZ         91.6           31.7            34.1           35.2
F          58.9           75.2            78.4           76.2
VCAS       71.8           90.8            94.8           90.6
NK-D1                     31.9            3.88           5.26
IN-OUT     0.71           0.61            0.61           0.67
NK                                        106.8          113.2
MC                                        145.6          109.5
MC-VDD                                    3.76           45.5
IS                                        103.0          123.1
VC                                        132.7          153.7
=========  =============  ==============  =============  ==============

With the first drawing, ``pulse tt`` gave 102.7 mV/fC and 306 ns at 450 fF against 109.0 mV/fC
and 298 ns on the schematic, and ENC at tt and 70 C rose from 83 to 87 e-. The second drawing
gave 104.3 mV/fC and 297 ns, and the peaking time moved by about 1 % from the schematic at
every corner. With the third drawing and the third trim circuit, ``pulse tt`` read 108.1 mV/fC
and 292.8 ns at 450 fF (whole run of ``.ci/run``), and with the fourth drawing and the changed
circuit it reads 107.0 mV/fC and 298.6 ns (whole run of ``.ci/run`` named in the README).

Failures met while drawing:

- A single pSD rectangle over the whole guard ring turned xt0 into p+ diffusion and shorted F to
  VSS. pSD is drawn on the ring bars only.
- The MIM top-plate tab left TopMetal1 slivers (TM1.a) where the PCell was placed off the 5 nm
  grid. Every placement is snapped, and the inset is read from the PCell.
- IN and OUT trunks side by side gave 66 fF of coupling, more than twice Cf. Supply lines now run
  on both sides of IN, F, OUT and VCAS.
- A row's tie strip crossed the taller devices of the same row and shorted OUT to VSS. The strip
  is placed after every device of the row.
- The IN trunk spanned all three rows, about 200 um, and gave 23 fF to VSS. Gathering the IN
  devices in one row cut IN to 25.6 fF.
- PZ ran beside IR and reached xpro at the far end of the middle row, which put 33 fF between
  PZ and IR. PZ has its own shielded slot now, and xpro opens the middle row.
- The kit's LVS gives an rhigh the body of the well under it, so xr1 sits in its own n-well with
  a VDD tie column.
- The inner probe of the replica's NMOS headroom (NS) has another name in the extraction, so the
  pulse bench now reads only PZ and the PMOS side of the replica.
- The second drawing put 4.2 fF between IN and VDD, from a VDD track 1.3 um beside the IN track
  and from the IN stubs over the 13 um tall well of the input island. A 20 mV supply step then
  moved CSA_OUT by -5.0 mV at once instead of -1.9 mV, and ``supply`` read 774 to 867 e-
  against 266 to 350 e- on the schematic. VSS now flanks IN, and the island's well stops under
  its own tie, which left IN-VDD at 1.38 fF and ``supply`` at 274 to 362 e- over the five
  corners. The IN stubs of the island then still ran 0.6 um beside the PB, MC and IF stubs,
  about 1.1 fF each, and those nodes follow VDD. Removing these four capacitances from the
  extracted netlist cut ``supply ss`` from 362 to 91 e-. The island's IN buses now leave at their
  far ends, 3 um from the other stubs, and ``supply`` reads 268 e- at ss and 229 e- at tt.
- The island's own tie first sat 0.4 um under its lowest bus, and its via left 0.20 um of Metal2
  space to the drain bus above (M2.b asks 0.21 um, ``signoff run signoff/csa_core.toml``). The
  tie sits 0.6 um under the bus now.
- The second drawing ran the NK track between the D1 and S1 tracks, 0.5 um apart, so 32 fF
  from D1 and 21 fF from S1 sat on NK, against the 55 fF of xcnk. NK then followed the side-1
  signal, and the sink's share of the discharge grew with the step. The CSA discharge time
  constant spread by 8.1 to 22 % over 0.3, 3 and 6 fC (whole run). Removing the extracted
  capacitances of NK and IR from the netlist brought the spread at tt back to 0.2 %, and those of
  IF, IS, VC or MC alone changed nothing. VSS lines now separate the slow nodes from the signal
  nets, and ``recovery`` reads a spread of 1.48 % at tt and 450 fF and 1.56 % at ss_bcs and
  250 fF.

- The first cut of the fourth drawing laid the 200 um standing sink and the 150 um boost units
  flat at the far end of the middle row, so the tracks of IS, VC and NK ran its whole length:
  IS 197 fF, VC 206 fF and NK 243 fF. During the servo boost the servo then rang, CSA_OUT went to
  0 V, and the pulse 1 ms after the ramp read -99.99 % at ss and ff, 0 and 70 C (``powerup`` on
  that extraction). Hand copies of the deck with the wiring of IS, MC and NK taken out of the
  netlist came up. The long channels are now two units in series in the NS array.
- That drawing still read -60.9 to -99.99 % at the same four points. MC, the joint between the
  compensation device and its cascode, had 94.5 fF of wiring to VSS against the 55 fF of xcmc to
  VDD, so it came up with a third of VDD and took 0.7 ms to charge from the compensation device's
  100 pA. Until MC is up the compensation current does not reach IN, the servo winds up, and
  CSA_OUT ends at a rail. On the schematic MC came up with VDD through xcmc. MC's tracks now have
  VDD on both sides put 86 fF of its wiring to VDD, and the pulse read +0.10 to +0.47 % at those
  points.
- With VDD on both sides of MC, the supply steps read 340 to 380 e- at the five corners and up to
  457 e- at ss, 70 C and 1.08 V (``supply`` at the crossings on that extraction). Hand copies of
  the deck with MC's wiring to VDD moved to VSS read 305 e- at ff_wcs instead of 380 e-, and with
  half of it moved 417 e- at ss, 70 C and 1.08 V; with all of it moved the power-up failed at ss
  and 0 C (-20.4 %). We have not separated why MC following VDD more closely raises the step.
  MC has VDD on one side now (45 fF of wiring to VDD): the steps read 278.6 to 320.7 e- at the
  five corners and 232.4 to 401.5 e- at the 20 crossings, and the power-up -0.03 to +0.55 %
  (``supply`` and ``powerup`` on that extraction, with the former shaper).

Crossings
---------

The crossing runs outside CI, on the schematic unless named, were these. Every case that failed
is now a row of ``signoff/tavrel.toml`` or on the pending list.

- ``pulse CORNER --at ileak=0,1n --at temp=0,70 --at vdd=1.08,1.32`` at all five corners (60
  points): CSA_OUT rests at 217 to 284 mV, all converged. Rows ``csa_rest_0na`` and
  ``csa_rest_1na`` keep 0 and 70 C at every corner.
- ``trim`` at all five corners: the temperature crossings at 0 and 70 C at the code found at
  27 C (section Peaking-time trim). With the first trim circuit, untrimmed ss at 70 C read 354
  and 359 ns on the extraction.
- ``noise`` at 1.08 V and 70 C at tt, ff and ff_wcs on the extraction: 78.5 to 83.9 e- (row
  ``enc_low_supply``).
- ``supply``, ``loop``, ``boost``, ``shaper_loop``, ``startup``, ``two_hit``, ``leakage`` and
  ``recovery`` at all five corners (the whole CI run, extracted core).
- ``supply`` at ss and ff at 0 and 70 C and 1.08 and 1.32 V, and at ff_wcs, ss_bcs and tt at 0
  and 70 C, on the fourth drawing: the steps came nearest 400 e- hot at the low supply, so they
  are now rows ``supply_step_crossings`` and ``supply_vss_step_crossings`` of the whole run, both
  met (section Supply and ground steps).
- ``make crossings`` runs startup, the three loops, the pulse and the power-up at ss and ff at 0 and
  70 C and 1.08 and 1.32 V, and at ff_wcs and ss_bcs at 0 and 70 C, all at the default trim code. On
  the final design (fourth drawing extracted, with the present shaper) every row is met at all 12
  points but the untrimmed peaking row: charge-loop phase margin 85.8 to 91.2 deg, shaper loop 99.0
  to 111.4 deg, booster loop 68.9 to 72.3 deg (74.0 to 77.3 deg with the former booster), start-up
  current 3.11 to 4.97 uA, sensitivity 101.0 to 125.1 mV/fC, power-up pulse -0.03 to +0.56 % of the
  settled one. Untrimmed, the peaking time spans 243.9 to 368.4 ns. It misses at ff, 0 C and 1.32 V
  (243.9 and 247.9 ns) and at ss and 70 C (363.5 and 368.4 ns at 1.08 V, 353.7 ns at 1.32 V and 450
  fF), and holds at ff_wcs and ss_bcs (263.2 to 343.6 ns). Those cases are the temperature crossings
  that rows ``peaking_trimmed_low`` and ``peaking_trimmed_high`` judge at the trim code. The target
  exits with an error on those misses after running both parts.
- ``make baseline-300`` (300 samples at tt, final design, fourth drawing extracted): baseline
  spread 6.84 mV sigma, and CSA_OUT at rest with no leakage 170.1 to 343.4 mV over the samples
  (rows ``baseline_spread`` and ``csa_rest_mismatch`` met, the latter 6.6 mV inside its top).
  The 30 samples of CI read 7.16 mV. With the former shaper the 300 samples read 6.38 mV; G2's
  longer degeneration turns its tails' mismatch into more offset, which we take to be the cause,
  though no run separated it. With the former circuit and
  the third drawing they read 6.26 mV and 168 to 323 mV; VREF's new ratio lifts the rest level
  by about 10 mV at the corners (rows ``csa_rest_0na`` and ``csa_rest_1na``).
- ``noise ff,ff_wcs --at temp=70 --at vdd=1.08,1.32 --schematic``: 77.5 and 79.3 e- at ff,
  80.4 and 82.2 e- at ff_wcs (1.32 and 1.08 V). The aim of 80 e- on the schematic is missed at
  ff_wcs by 0.4 and 2.2 e-.

Operating point and bench run time
----------------------------------

Every deck of the channel includes ``benches/channel_setup.inc``, which holds the detector, the
injection, the trim source, the 100 fF load and the one operating-point search, with its reason.
The plain Newton attempt never converges on the pA nodes of the feedback stage, so the search is
dynamic gmin stepping with 300 iterations a step, then source stepping, with gmin at 1e-15 S
(``.option noopiter gminsteps=1 srcsteps=1 itl2=300 gmin=1e-15 dyngmin``). A failed search stops
the run (``optran 1 1 1 0 0 0`` in the configuration).

While the diagonal gmin outweighs the pA currents into IN, it holds IN low, so T0 draws less than
T1 gives, CSA_OUT and F sit at VDD and VCAS at 0. At ff, 0 C and 1.32 V this branch ends in a
fold at 2.3e-10 S, 0.9 V from the operating point, where no gmin step lands (hand copies of the
bench with ``set ngdebug``). More iterations or finer steps only succeed by chance near the fold.
Source stepping finds the right point, but ngspice then leaves gmin on the diagonal of every node
for the analyses that follow. At 1e-12 S that made the transient after it drift (0.25 mV on OUT
in 0.5 us at ff and 0 C), which was the source of the drifts noted below. At 1e-15 S the point
moves by under 0.5 uV. With the former shaper and 200 iterations a step, over the 63 points of
the five corners, 0 and 70 C, 1.08 and 1.32 V and 0, 100 pA and 1 nA, every search converged,
one of them by source stepping, and OUT drifted by at most 0.2 uV in 0.5 us. Mismatch samples
converged with other seeds too: ``baseline --seed 2 --samples 30`` at tt and five samples of
baseline, pulse and residual at ff, where the search before that failed sample 20005. These
were not run again with the present shaper.

With 200 iterations a step, the search cost 2.0 s at tt, 2.1 s at ff and 70 C and 5.4 s at ff
and 0 C for one operating point of the extracted channel, against 8.2, 12.3 and 17.0 s with 1000
iterations a step. Once the shaper's time constants changed (design failures, ENC at the trimmed
code), 200 iterations failed at ss_bcs, 0 C and 1.32 V, where both gmin and source stepping gave
up. With 300 every one of the 20 points of the five corners at 0 and 70 C and 1.08 and 1.32 V
converges, and the 20 took 197 s against 165 s (hand copies of the ``supply`` deck's operating
point, eight at a time). The
same benches at tt and ff took 3339 CPU s before and 2108 CPU s after, with every figure within
0.05 %, except the trim at ff and 0 C (282.1 to 281.2 ns, whose former point came from source
stepping) and the discharge spread (0.03 to 0.05 points).

The runs of a whole sign-off start in the order of the rows, and the trim bench runs its 10
decks one after another, so its rows stand ahead of the project's other rows. The transients of
the short benches step at most 5 ns, which moves the peak by under 0.03 %. The ``powerup`` bench
steps at most 100 ns for its first millisecond and 2.5 ns from 0.2 us before its hit, set by the
edges of a 5 ns clock source. With 100 ns through the hit the peak read 1.8 % high at tt.
Each of its ten runs takes about 150 s on the extracted channel, and a step of at most 1 us in
the first millisecond took as long at ss and ff and 0 C, with the same figures, so the circuit
and not the bound sets the step. Two whole runs of ``.ci/run`` on the same design took 1094 and
1306 s (README), against an aim of 20 minutes.

Model
-----

The real-number model (``model/tavrel_channel.sv``) keeps the channel's structure: a CSA step
that decays, the shaper's drive as the charge into C1 plus the replica's error, and the shaper
as a real pole and a pole pair. Its states move by the matrix exponential of their equations,
which is exact for any interval and needs no special case where two time constants meet. The
``model`` bench takes every parameter from block runs at the corner. The whole-channel pulse is
simulated only to be compared.

The core is run with the shaper as its load, joined as in the channel through zero-volt sources
in CSA_OUT and PZ. The C1 current and the replica current are then the Norton drive of the
shaper's PZ node, because the replica is a high-impedance output. The shaper is run from a
source step through 1 kOhm, with the core at rest beside it, so the replica's standing current
reaches PZ as in the channel. The ``.noise`` run is of the whole channel, because the noise of
the core and the shaper add at OUT; only its rms is used.

At tt (``model`` at tt in the whole run named in the README, extracted core) the fits give a
step of 9.21 mV for 1640 electrons, a discharge of 172 us over 2 to 11 us, a fast edge of
10.9 ns and a late share of 5.7 % over 228 ns. The shaper fits a real pole of 3.6 ns and a pair
of 254 ns with Q = 0.693, to 0.82 % rms, against 0.44 % with the former
shaper. The replica gives 1.92 times the
charge that C1 loses over 2 to 11 us. Because the discharge is 172 us long against a 300 ns
pulse, that error leaves a tail of about 0.3 % of the peak, as the recovery bench shows (0.32 %
at tt and 450 fF). With the former shaper the model's pulse lay within 0.35 mV of the channel's
from the edge to 2 us after it, and overshot by 1.5 mV at 1.3 us as the channel did (hand run
of the model with the bench's parameters against ``pulse tt``); that comparison was not made
again.

Design failures
---------------

* The first feedback stage attenuated each side 1200 times into nA PMOS and NMOS diodes and
  balanced a PMOS chain against an NMOS chain in the servo. The lv NMOS passes 0.45 nA at zero
  V_GS (0.4 um / 20 um, ff, 70 C), so the nA NMOS diodes sat at 15 mV, out of saturation, and at
  ff the channel latched with CSA_OUT at 0 V. At tt and ss the channel had no operating point at
  all: ngspice fell back to a 10 us transient without saying so, and CSA_OUT read 415 mV at
  450 fF and 17 mV at 250 fF. We rebuilt the stage from NMOS units on microampere diodes with PMOS
  copies, so that no NMOS diode runs below a microampere and the servo compares like with like.
  Every run now has ``optran 1 1 1 0 0 0`` in its set-up, so a failed operating point is an error.
* Long NMOS units (L = 100 um) carried 12 to 26 times the current that W/L predicts from a 1 um
  diode, because the threshold falls with length in this kit. A single 1/20000 step gave 1.3 nA
  per unit. The unit sources were raised to NS, which divides the current by about 20.
* A servo at a tenth of a unit (a ten-unit series stack) lost its balance to the gate leakage of
  the stack, which added 3 pA at tt and 9 pA at ff to a 5 to 9 pA current and moved CSA_OUT by up
  to 170 mV. The servo now runs at one unit into 3 pF.
* The first compensation PMOS (0.5 um / 5 um) still passed 430 pA at ff and 70 C with VC at its
  top, so the CSA latched at 0 V. It is 0.15 um / 50 um now and turns off below 20 pA.
* A 200 um2 NMOS capacitor on the servo node leaked 0.8 nA through its gate and held the servo at
  a rail. The servo capacitor is MIM.
* The T1 gate filter first used 8000 um2 of PMOS capacitors. Their gate and well leakage through
  1.5 MOhm lifted the T1 gate by 23 mV, T1 starved and CSA_OUT sat at 0 V. The filter capacitor is
  MIM now.
* The first VBL filter used an NMOS capacitor behind the tens-of-MOhm filter device. Gate leakage
  of about 20 pA/um2 at 0.65 V put VBL at 58 mV. The capacitor is MIM.
* The bias start-up pull-up first drew 0.54 uA and held the kick node at 0.26 V, so it injected
  0.25 uA into the running loop. It is two 0.15 um / 20 um devices in series with their gates on
  the loop node now.
* IB_IN came out 10 to 16 % high and moved 16 % over the supply, because the weak-inversion
  mirror's output V_DS was far from its diode's. A cascode fixed it, and a second cascode fixed
  the 6 % supply dependence of the reference.
* The shaper's first G2 was a PMOS pair, which has no headroom at ss with VBL at 0.65 V. It is an
  NMOS pair with separate tails. Its fold mirror first copied 8 % high because its diode sat at a
  different V_DS from VG, which put OUT 24 mV above VBL. The mirror is L = 16 um now.
* The shaper's first baseline sigma was 14.9 mV, from short G2 tails and mirrors in weak
  inversion. Longer devices (tails L = 6 um, mirrors L = 8 um) brought it down.
* ENC at ss and 70 C was first over the limit. The sink on IN was two full-length units, and in a .noise
  run with the contribution of every device it gave 49 % of the output noise power, far above
  the shot noise of its 150 pA. The kit's model gives a weak-inversion channel 100 um long a
  large noise at the frequencies that pass the shaper. One half-length unit carries the same
  current, and now gives 7 %. The compensation device drove IN directly, with the same effect.
  A short cascode now drives IN, with 55 fF of MIM at the joint.
* ENC at ss and 70 C was then 91.6 e-. The T1 gate filter (1.5 MOhm, corner near 90 kHz) passed
  the noise of the IB_IN diode in the band, and the feedback source used a two-finger PMOS
  diode. The filter is 6 MOhm of rhigh now (corner near 22 kHz) and the source is a one-finger
  copy, which gave 88.7 e- (run ``noise ss``).
* The peaking time was 305 ns at tt, 362 ns at ss and 257 ns at ff, because both shaper poles
  were rppd times MIM. The ss to ff ratio (1.42) was wider than the window allows (1.40), so
  centring alone could not fit. We tried three ways to make a pole counter-track. Doubling W and
  L of the G2 fold mirrors, whose pole moves against the passives, narrowed the ratio to 1.29
  only by letting the G2 loop ring (44 % overshoot, 2.7 % residual at ff). A floating MOS
  capacitor beside C2 has too little bias across it. A PMOS gate capacitance on PZ worked, and
  gives 298, 348 and 256 ns (runs ``pulse tt``, ``pulse ss``, ``pulse ff``). A larger gate
  capacitance does not widen the margin further, because it loads CSA_OUT and slows its rise.
* The baseline spread first read 10.8 mV sigma (tt, 30 samples), over the 10 mV limit, with an
  earlier feedback stage. The replica's standing current on PZ flows through R1 into VG, where
  G2 must take it, so its mismatch adds to the spread. The later feedback stage, with a smaller
  standing current on PZ, reads 9.2 mV (run ``baseline tt``). We did not run the changes one at
  a time, so the share of each in the drop is not separated.
* A 20 mV, 10 ns step on VDD moved CSA_OUT by -32 mV at tt, about 3000 e- at OUT (run
  ``supply tt`` on the first channel), because F follows VDD and T0's gate-drain capacitance
  sat on F. The input cascode took the core's part to about 300 e-. The channel then still read
  1928 to 2290 e-, because the PMOS gate capacitance on PZ had its channel and well on VDD and
  put about 14 fC on PZ. That capacitance now sits on VW, a node that follows VDD through
  4 MOhm of rhigh and 5 pF of MIM (a 20 us corner), and the channel reads 266 to 350 e-
  (``supply CORNER --schematic`` at all five corners). Doubling the cascode's gate capacitor
  took the worst corner from 405 to 350 e-. With the second drawing extracted the channel reads
  774 to 867 e- (whole run). We first suspected the 120 fF of wiring on VCN, but the cause was
  the 4.2 fF of wiring between IN and VDD (section Core layout). The third drawing reads 178 to
  263 e- (whole run of ``.ci/run``).
* With its body on VSS, the T1 gate filter resistor let G1 lag a supply step by 2 %, so T1 gave
  0.37 uA more for about 7 us. The resistor body is on VDD now.
* At ff and 70 C with no leakage, T0's gate-drain leakage (89 pA with F at 1 V) exceeded the
  standing sink, and CSA_OUT fell to 140 mV (58 mV with slow passives, where the sensitivity fell
  to 54 mV/fC). With D0 near V(IN) this leakage is 12.5 pA, and CSA_OUT rests at 269 and 265 mV
  there (``pulse ff --at ileak=0``, ``pulse ff_wcs --at ileak=0``).
* VREF from 1 uA into rhigh spread 170 to 390 mV over the corners. On rppd alone it spread 235
  to 392 mV, because the bias current also moves 28 % with MOS process. The V_GS divider holds
  it.
* The long sink on IN gave 17 % of the output noise power at ff, 1.08 V and 70 C, mostly its
  induced gate noise through the drain. Through the short cascode it gives 0.2 % plus 5.2 %.
* A 2 fF wire load on the cascode stack once made the ss, 1.08 V, 0 C operating point fail, and
  an operating point at ss_bcs, 0 C, 1.32 V with 1 nA failed after gmin and source stepping.
  The default 100 Newton iterations were too few for the pA nodes of the feedback stage, and
  both configurations now allow 1000 (``leakage ss_bcs --at temp=0 --at vdd=1.32``).
* The 30-sample baseline spread moved from 9.19 to 8.05 mV when one unconnected device was
  added, because the order of the mismatch draws changed. Over seeds 1 to 3 it read 10.13, 7.88
  and 7.62 mV with the cascoded core and the old shaper. The shaper repairs below cut it to
  6.5 mV (``baseline tt --schematic``, 30 samples).
* Three attempts to narrow the peaking spread without a trim failed. Shortening the NMOS fold
  mirror of G2 (L 16 to 4 um) moved every corner 4 % shorter and left the 0 to 70 C rise at 3
  to 10 %. With R1, the degeneration or the gate capacitance replaced by ideal parts, the 7 %
  rise at ss_bcs stayed, so the rise comes from the transistors of the shaper loop. Putting
  30 % of R1 in rhigh cut the rise to 2 to 6 %, but left the span at 247 to 368 ns.
* Half of the G2 tail from TRIM_TP moved the peaking time only 3 % each way. With the whole
  tail on the trim the range grew to 265 to 364 ns, but at 1.08 V the pair lost headroom above
  2 uA, and the gain rose with the peaking time, to 141 mV/fC at ff.
* G2 tails at 0.5 uA gave 83 e- at ff, 1.08 V and 70 C, but the INL rose to 2.0 % at ss and
  2.4 % at ss_bcs, because the pair's linear range is the fold current over G2. The tails are
  0.75 uA now.
* Doubling the OTA tail current, or its input-pair area, changed ENC by less than 0.5 e-.
* With the second drawing extracted, the spread of the CSA discharge time constant over 0.3,
  3 and 6 fC read 8.1 to 22 % (whole run), against 0.09 to 0.75 % on the schematic and 3.5 %
  with the first drawing. The NK sink node picked up the side-1 signal from its neighbouring
  tracks (section Core layout), and VSS shields mend it.
* The first trim circuit drove the shunt's gate from the pin, so the pin reached 1.24 V at ss
  with 6.3 uA, above VDD, and the search stopped at code 63 with 314 ns (``trim ss``). Folding
  the current onto an internal gate node over a PMOS mirror kept the pin at 0.40 V, but its
  weak-inversion shunt widened the untrimmed spread from 1.37 to 1.44 (ss 346.6 ns, ff 240.8 ns,
  ``trim CORNER --schematic``), so ff failed the locked peaking row and that circuit was not
  taken.
* In the third circuit, with TS held at VG (the trim current taken back by a second mirror) and a
  strong-inversion diode, the untrimmed span was 246.2 to 339.7 ns (ratio 1.38, hand copies of
  the deck at the corner temperatures), because the shunt came out stronger at ff and 70 C than
  at ss and 0 C. A TS diode that carries only the trim current sits lower when fast and hot, and
  gives 1.32.
* A 1.5 um shunt raised ENC at ff and 70 C from 77.54 to 78.42 e- (``noise ff --schematic``),
  because it lengthened the untrimmed ff peaking time to 262.3 ns and lowered the gain. The
  shunt is 1.7 um now, which gives 257.2 ns and 77.79 e-. At 1.08 V and 70 C ENC still reads
  80.08 against 79.26 e- with the former trim.
* Shortening the trim transient from 2 to 0.8 us saved only 2 s of 42 s per run on the extracted
  core, because the operating point needs about 9,300 Newton iterations of gmin stepping. A
  nodeset of every node from a converged run did not avoid the stepping, so the bench was made
  cheaper by running 10 decks instead of 16.

* At ff and 0 C, gmin steps cut off at 200, 300 or 500 iterations stall near a diagonal gmin of
  2.3e-10 S, and the search fell to source stepping. Its point is not at rest. OUT drifted
  0.07 mV in the first 0.2 us and the noise bench's gain moved by 0.7 % (ENC 72.35 to 71.86 e-,
  ``noise ff --at temp=0``). A finer gmin factor (2, 3 or 5, with 100 to 300 iterations) or
  20 and 30 fixed gmin steps did not converge either (hand copies of ``pulse ff --at temp=0``). The benches that reach ff and 0 C keep 1000 iterations. The leakage
  operating point at ff, 0 C and 1 nA falls to source stepping even with 1000 iterations, and
  OUT drifts 0.28 mV in its first 0.5 us (``leakage ff --at temp=0``). That drift came from the
  gmin that source stepping leaves on every node, and the search with gmin at 1e-15 S closes the
  point (section Operating point and bench run time).
* The decay fits of the recovery bench follow the operating point search. With the faster search
  the small-charge time constant moved from 83.20 to 83.14 us and the spread from 16.64 to
  16.55 % (``recovery tt``, 450 fF, second drawing), and the 3 fC constant by 0.55 % at ss,
  through a drift of 1 to 2 uV in CSA_OUT over 200 us. The recovery bench keeps the
  configuration's search, and its 3 fC run keeps a 20 ns step, because 50 ns moved the peak by
  0.73 % at ff_wcs and 250 fF.
* A 50 ns step in the two-hit bench moved the second pulse's loss from -0.768 to -0.594 %
  (``two_hit tt``), so that bench keeps 20 ns.
* The loop harness decks first carried the faster search as a ``.option`` line, which the
  corner's options, placed after the netlist by the script, overrode. The settings are
  commands in those decks.
* ``make crossings`` stopped after its first part, because ``signoff sim`` exits with an error
  on the expected untrimmed peaking misses, so the passives crossings never ran. Its pulse run
  also drew the 30 mismatch samples of the pulse mismatch row at a crossing point. The target
  now passes ``--samples 0``, runs both parts, and fails at the end if either printed a miss.
* The first model took the core's step with C1 tied to a fixed node and the shaper's response
  to an ideal step. Its pulse was 3.3 % above the channel's at tt (29.33 against 28.40 mV,
  ``model tt`` with that first core deck).
  Under the real load, CSA_OUT rises fast to 95 % and the rest follows over about 250 ns, as
  PZ falls back and C1 draws charge through the CSA's output resistance. The core now runs
  with the shaper as its load, and the late share is a parameter of the model. The error fell
  to 0.26 to 0.73 % over the five corners (``model`` at each corner).
* The rest level of the C1 current was averaged up to the midpoint of the injection edge, and
  the first half of the edge's current (369 nA) made C1 read 3.9 pF (``model tt``). The rest
  window of the shared baseline (``waves.baseline``) now ends 10 ns before the edge's midpoint,
  for every bench. The model bench gave the same figures with it. The CSA_OUT baselines of the
  recovery and two-hit benches lost the few edge samples they held: the discharge spread moved
  by up to 0.15 % (1.97 % at worst, was 2.07 %), the residual by 0.0001 % and the two-hit
  figure by up to 0.0007 % (clean-clone runs of 60c6aba and 3ed5cab).
* The first shaper model had two real poles. The best fit missed the pulse by 6 % rms, was
  twice as wide 800 ns after the edge (13.2 against 6.1 mV at tt, ``model tt`` and ``pulse tt``)
  and had no overshoot. A real pole and a pole pair fit to 0.3 to 0.44 % rms at every corner
  (``model`` at each corner) and give the overshoot.
* The model then peaked 9 to 10 ns before the channel at every corner, 252.2 ns at ff against
  the row's 250 ns (``model`` at each corner). The CSA's own edge was missing. Its delay, the area of what the edge still
  lacks over the first 200 ns, enters the model as one pole of 9.3 to 10.4 ns, and the model
  peaks within 0.6 ns of the channel.
* A discharge fitted over 2 to 75 us (91 us in ``model tt``, nearer the recovery bench's 68 us) moved the
  step and late share so that the model's OUT stood 0.32 mV off the channel's 2 us after the
  edge, against 0.07 mV with the fit over 2 to 11 us. We kept the short fit. The model's CSA_OUT
  therefore returns more slowly than the channel's after tens of microseconds.
* The rate record took 74 s for 40 hits at 1 kHz (the test's parameters). Event times carry
  rounding, so the exact comparison of each interval with the last one failed and the matrix
  exponential was made again at every probe. Intervals within 1 ppm now share it, and the
  test's two rates of 40 hits take 3.5 s. The model had also searched its peak on the output
  grid, 10 us in the rate record, so the peak search now has its own fine grid.
* The transfer record stopped at 6 fC and found no point 1 % below the line, because OUT's swing
  reaches 5 mV and clips only near 6.04 fC at tt (``make model-transfer``). The record now runs
  to 10 fC.
* In periodic trains on transistors (``make train-check``, tt), the channel's heights rise by up
  to 6.7 % at 500 kHz, 2.6 % at 200 kHz and 0.5 % at 50 kHz within 80 us, then fall back. The
  model follows for the first 40 us and then keeps rising (113.0 % after 118 us at 500 kHz). The
  cause is the leakage servo, which takes back the mean current of the hits over tens of
  microseconds and which the model does not have. Its one pole-zero tail of 131 us adds up
  instead. Not mended: a second tail fitted from a core run of about 150 us would cover it.
  The datasheet gives the transistor figures beside the model's.
* The rate record printed an rms of -nan for a train whose heights were all equal, because
  rounding left their variance a tiny negative number. A negative variance now reads as zero.
* The model's testbench took 103 s, most of it in 200 us of noise samples on the 300 ns shaper.
  Its noise channels now have poles of 5, 4 and 1 ns, so 40 us hold about 4000 independent
  samples, and the testbench takes 25 s with the same 5 % bound.

* From every node at zero the channel was dead for milliseconds: 0.039 mV for a 1640 e- hit 1 ms
  after the ramp at ss (hand copy of the ``powerup`` deck). The servo capacitor came up with VDD,
  so the compensation device started off, and IN had only pA to charge it. Attempts before the
  start-up of section Start-up, each a hand run of the deck on the schematic of the core:

  - The servo units' sources on VSS for the first 0.5 ms made the servo ten times faster, and VC
    moved 0.37 V/ms, too slow for the 0.3 to 0.4 V it has to go. The hit still read 0.01 mV.
  - Wide servo units behind PMOS switches, a hundred times stronger, pulled VC to 0.47 V while IN
    was still charging, so IN overshot to 1.04 V and CSA_OUT sat at ground. The switches, with
    their gates at 0 and sources near 0.47 V, then limited both directions alike.
  - A timer current from a PMOS mirror of PB spread 4.5 to 1 over the corners. Units on the side
    diodes carry a current that holds over the corners, but only as fingers of 0.15 um: single
    wide devices of the same total width spread 2.7 to 1.
  - The servo capacitor on VR with the feedback units boosted met the row at 100 pA, 0.42 % at
    worst, but missed at 0 and 1 nA (-9 to -45 % at 0 nA), because the boosted pair settled the
    servo where the normal pair does not. A second phase with the servo alone boosted mends 0 nA.
  - The sink cascode's gate on IB_FB kept the boosted sink out of triode, but its channel noise
    then reached IN and ENC rose from 79.4 to 92.5 e- at ff_wcs and 70 C. Its gate is on D1.
  - Three boosted source units into IF in the first phase charged IN past its point (0.47 V at tt,
    CSA_OUT at ground), because the pair cannot sink them.
  - An aid that put current into IN while CSA_OUT was high started a relaxation oscillation at
    1 nA, and the servo then ran the wrong way.
* The standing current on IN came from a short sink unit, so it moved with the sink when the
  start-up boosted the units. It is a unit of its own on NS. With the standing unit on D1 the CSA
  discharge spreads more over charge, 3.4 % at ss_bcs and 250 fF on the schematic (row at 10 %),
  against 1.0 % before.
* The headroom repairs moved ENC at ff_wcs, 70 C from 79.4 to 81.9 e- on the schematic (84.3 e- at
  1.08 V). A breakdown of the spectra shows the booster's level shift, the D0 stack's copy of T1
  and the fold mirror with less degeneration, each under 1 % of the output noise power.
* At ff and 0 C the gmin path of every operating point ended in a fold, and source stepping left
  gmin on every node (section Operating point and bench run time).
* ENC at the trimmed code: at ff, 70 C and 1.08 V the trim's code 5 gave 92.4 e-, where the
  default code 10 gave 83.7 e- (``noise ff --at temp=70 --at vdd=1.08 --at itrim=0.5u`` and
  ``1u`` at commit 01baa43). The trim moves tau_i alone, and fast passives shorten tau_2 with it, so the trim
  stretched tau_i well past tau_2: from code 10 to code 5 the pulse fell by 22 % and the output
  noise by 14 %, since the noise that G2's fold mirror puts into VG and the OTA's noise above
  10 MHz do not fall with the code. By groups (section Noise), code 5 read 62.4 e- from the core,
  43.9 e- from G2 and its fold, 38.8 e- from the OTA and 26.6 e- from R1 and its shunt. The ENC
  rows ran only at the default code, and the trim bench judged no noise. Row ``enc_trimmed`` now
  runs the noise deck at the trim's code. Attempts, at ff, 70 C and 1.08 V on hand copies of the
  shaper with the extracted core:

  - The Miller capacitor doubled cut the OTA's noise band, but the slower loop (unity gain 8.5
    against 17.7 MHz) took the peaking time at code 5 to 359 ns, and the ENC read 91.6 e-.
  - The OTA's tail doubled with its loads took the shaper loop's phase margin to 55 deg (92.9 e- at
    code 5); with the Miller capacitor doubled as well, 91.3 e-.
  - Source resistors in the fold's PMOS mirror (600 kOhm for a unit) gave 89.0 e- at code 5, but
    their drop (75 mV at 125 nA) comes off DA, where G2's pair has 81 mV of margin at ss, 0 C and 1.08 V. At
    1.2 MOhm G2 fell and the peaking time went to 459 ns at ff, which we take for the pair
    leaving saturation; its operating point was not read. Left out.
  - C2 20 % larger, with the shunt recentred: 92.6 e- at the trim's code, as the lower gain gave
    back what the longer tau_2 won.
  - G2's degeneration 20 % and 40 % longer, with the shunt recentred: 87.8 and 88.3 e- at the
    trim's code (``trim ff``), but the trimmed sensitivity reached 124.2 and 128.6 mV/fC at ss.

  The kept change lengthens tau_2 by G2's degeneration (365 to 438 um a half) and C2 (195 to 205 fF)
  together, widens the shunt from 1.7 to 2.2 um so that tt stays near 300 ns at the default code,
  and doubles the OTA's output stage to 12 uA (91.1 e- at code 5 alone, phase margin 87 deg).
  ``enc_trimmed`` reads 77.2 to 87.4 e- (CI; 77.2 to 92.4 e- before), the codes rise to 6 to 28, and
  the ENC at the default code falls by up to 1.4 e- (0.1 e- higher at ff_wcs and 0 C). The 3 fC
  recovery at ff, 0 C and 1.08 V at the new code 6 reads 0.967 % of the peak at 450 fF (``recovery
  ff --at temp=0 --at vdd=1.08 --at itrim=0.6u``), against 0.974 % at code 5 with the former shaper
  (the same run with ``itrim=0.5u`` on a copy of commit 01baa43). The supply-step rows at the
  crossings, which missed by 1.5 and 2.9 e-, now read 397.4 and 398.5 e- at ss, 70 C and 1.08 V
  (CI). The untrimmed peaking time at ss reads 344.1 ns (342.3 ns before) and the baseline spread
  7.16 mV sigma over 30 samples (6.68 mV before).
* With the shaper above, the operating point of the ``supply`` deck failed at ss_bcs, 0 C and
  1.32 V: dynamic gmin stepping and then source stepping gave up at 200 iterations a step, where
  the former shaper converged. The changed time constants alone, and the doubled output stage
  alone, each converged there (hand copies of the deck's operating point), so the cause is the
  search's sensitivity near the fold of its gmin path (section Operating point and bench run
  time), not a fault of the circuit. The search takes 300 iterations a step now, and all 20
  points of the five corners at 0 and 70 C and 1.08 and 1.32 V converge. The search itself is not
  made robust.
* The datasheet and the README said that the channel works within 1 ms of the supply reaching its
  value, and gave the peaking time without its charge. After a 1 ms ramp the channel did not yet
  work 1 ms later at five of twelve points (section Start-up), and at 3 fC the peaking time left
  350 ns at ss and ff_wcs at the default code and at ss_bcs and 70 C at the trim's code (section
  Peaking-time trim). Cause: the claims rested on the 10 us ramp of row ``powerup_pulse`` and on
  the standard charge alone; why the slow ramp takes longer was not separated by a run. Fix: the
  documents state what was run, with the ENC at codes below the trim's beside it. The circuit is
  unchanged, and no row judges either case.
* The design notes said that with 1 nA the pulse is right 3 ms after a 10 us ramp at ss (+0.17 %),
  and the datasheet said that the channel works within 1 ms after that ramp without naming the
  leakage. On the present core the pulse is still missing 3 ms after the ramp at ss and at ss_bcs
  and 70 C, and is right 10 ms after it (section Start-up). The list of points that fail after a
  1 ms ramp left out tt at its own 27 C, and the datasheet called the trim a bisection without its
  final comparison of the two codes that bracket 300 ns. Cause: the 1 nA figures, and those for
  0 pA, a 100 us ramp and mismatch beside them, came from runs on the schematic of an earlier core
  and were not run again after the core was changed and drawn; the 1 ms ramp was run at 0 and 70 C
  only. Fix: all of them run again on the extraction, tt at 27 C added, and the documents say what
  the runs show. The circuit is unchanged, and no row judges these cases.
