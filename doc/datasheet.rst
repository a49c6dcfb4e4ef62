Tavrel readout channel
======================

Tavrel is one charge-sensitive readout channel for a hybrid pixel tracker, on IHP SG13G2 with
sg13_lv devices. A charge amplifier with linearized transconductance feedback integrates the
detector charge on a MIM capacitor and discharges it over 67 to 172 us (the recovery bench's fit
from 80 to 20 % of a 3 fC step and the model bench's fit over 2 to 11 us after the standard
signal, both at tt in the CI run). A CR-RC shaper with a pole-zero replica of the feedback turns
the step into a unipolar pulse with a peaking time of about 300 ns and a small overshoot. A
beta-multiplier generates every bias current inside the channel, so the channel needs only its
supply, the detector and the trim current. The channel has no logic and no digital control.

The standard signal is 1640 electrons (0.263 fC, the 5.9 keV line). It gives a pulse of about 29
mV at OUT (row ``function_tt``). We designed the channel for detector capacitances of 250 and
450 fF and leakage currents up to 1 nA.

Ports
-----

The levels below are from the CI run named under Figures, by the row or bench given, unless
another run is named.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. The channel draws 0.189 mA at tt (0.227 mW at 1.2 V, row ``power``), bias
       included. It starts by itself from every node at zero. With 100 pA of leakage it works within
       1 ms after a 10 us supply ramp (row ``powerup_pulse``); after a 1 ms ramp it does not yet
       work 1 ms later at tt (0 and 27 C), at ss and 70 C and at ss_bcs, and works 3 ms after the
       ramp. With 1 nA it does not yet work 1 ms after a 10 us ramp at tt, ss and ss_bcs, nor 3 ms
       after it at ss and at ss_bcs and 70 C, and works 10 ms after it (hand runs of the ``powerup``
       bench, design notes, Start-up). Its start-up timer then turns itself off and leaves no
       current and no noise. The detector and the OUT load return to the channel's VSS: returned to
       another ground, a step between the two grounds reaches IN through the whole detector
       capacitance.
   * - IN
     - input
     - Detector input, DC coupled. The detector's leakage flows into the feedback, and IN rests
       near the V_GS of the input device (0.304 V at its 107 uA, ``device tt``, design notes).
   * - OUT
     - output
     - Shaper output. It rests at the internal baseline VBL (657 mV at tt, ``model`` bench) and
       falls by about 112 mV/fC (row ``sensitivity``). It is designed for a load of 100 fF, the
       discriminator's input.
   * - CSA_OUT
     - output
     - Charge amplifier output, for test only. It rests at 238.6 to 277.3 mV (rows ``csa_rest_*``)
       and steps up by about 35 mV/fC at 450 fF (``model`` bench at tt). It drives the shaper's
       1 pF input directly and should stay unloaded.
   * - TRIM_TP
     - input
     - Peaking-time trim, a current from the chip's DAC into a diode to VSS (see below).

Peaking-time trim
~~~~~~~~~~~~~~~~~

TRIM_TP takes a current of 0.1 to 6.3 uA in 63 steps of 100 nA (codes 1 to 63). The default is code
10 (1 uA). The pin rests at 0.08 V (code 1, ff, 70 C) to 0.40 V (code 63, ss, 0 C) (hand copies of
the trim deck, design notes), so the DAC's output device keeps more than 0.3 V across it (733.6 mV
at the worst corner at the chosen code, row ``trim_pin_headroom``). A higher code shortens the
peaking time and raises the gain.

The passives alone spread the peaking time by a factor of 1.35 over their corners, and it rises by 3
to 5 % from 0 to 70 C (design notes, Peaking-time trim). At the default code the peaking time stays
within 250 to 350 ns over the process and supply corners at their own temperature (263.2 to 344.1
ns, row ``peaking``), but not at every crossing of process and temperature (243.9 ns at ff, 0 C and
1.32 V, 368.4 ns at ss, 70 C and 1.08 V, from ``make crossings``). We set the code once per chip at
27 C and 1.2 V to the one whose peaking time is nearest 300 ns, by a six-step bisection that ends by
comparing the two codes that bracket 300 ns. A plain bisection, which keeps the code above 300 ns,
would end one code lower at tt, ff and ss_bcs (``trim`` bench); at ff that is code 5, with 90.03 e-
at 70 C and 1.08 V (below). With the nearest code the peaking time stays within 277.8 to 319.8 ns
from 0 to 70 C at both detector capacitances (codes 6 to 28 over the corners, ``trim`` bench), and
the ENC within 77.2 to 87.4 e- at 0 and 70 C and 1.08 and 1.32 V (row ``enc_trimmed``). The
untrimmed and trimmed figures both stand in the table below (rows ``peaking`` and
``peaking_trimmed_*``).

The peaking time is given for 1640 electrons. It lengthens with the charge. At 3 fC and the default
code it is above 350 ns at ss (374.5 to 377.1 ns) and at ff_wcs (363.8 to 367.0 ns), and 291.1 to
329.1 ns at tt, ff and ss_bcs (each corner at its own supply and temperature). At the code that
the trim sets it is 300.6 to 347.4 ns at 0 and 70 C, but 354.0 to 355.4 ns at ss_bcs and 70 C.
These are hand runs of the ``pulse`` bench at 250 and 450 fF (design notes, Peaking-time trim).

The ENC figures hold at the default code and at the code that the trim sets. A lower code lengthens
the peaking time and raises the ENC. At ff, 70 C and 1.08 V the ENC is 82.6 e- at code 10 (row
``enc_low_supply``) and 87.4 e- at code 6, the trim's code (row ``enc_trimmed``), and above 90 e-
from code 5 down: 90.03 e- at code 5, 93.6 e- at code 4 and 98.0 e- at code 3 (hand runs of the
``noise`` bench, design notes).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - detector capacitance
     - 250 and 450 fF (ENC against capacitance up to 1 pF in the plots)
   * - detector leakage
     - 0 to 1 nA
   * - OUT load
     - 100 fF
   * - input charge
     - linear to 3 fC; in the model OUT reaches the bottom of its swing near 5.8 fC (``make
       model-transfer``)

The rows of the channel are checked at five corners: tt (1.2 V, 27 C), ss (slow transistors and
passives, 1.08 V, 0 C), ff (fast transistors and passives, 1.32 V, 70 C), and the project's own
corners ff_wcs and ss_bcs, which pair fast transistors with slow passives and the reverse. Rows
with two temperatures run at 0 and 70 C at each corner. The mismatch rows run 30 fixed-seed
samples at tt, and the drawn core alone runs at tt, ss and ff.

Figures
-------

The table gives every row of the specification and every row of the project's own, with the
lowest, typical (tt, or the mean of the samples for a mismatch row) and highest value over the
corners and the limit. The source says which netlist made the figure:

* extracted core: the drawn core (forward and feedback stages with the feedback capacitor),
  extracted by Magic, with the shaper and the bias as schematics with estimated wire loads;
* extracted layout: the drawn core alone, extracted;
* model: the real-number model, with parameters from block simulations of the extracted core
  and the shaper at the same corner.

All figures come from ``.ci/run`` on a clean clone, which runs ``signoff run`` on
``signoff/tavrel.toml`` (run ``tavrel``) and ``signoff/csa_core.toml`` (run ``csa_core``). The
README names the clean-clone runs of this state. The table is printed by
``scripts/datasheet_table.py`` from the two runs' ``spec/values.csv``. Stretch rows are printed
and gate nothing. The sensitivity and peaking-time rows are for the standard 1640 electrons, which
the ``pulse``, ``trim`` and ``model`` benches inject.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - min
     - typ
     - max
     - unit
     - limit
     - source
     - run
   * - shaper pulse for 1640 electrons on 450 fF, whole channel on transistors
     - ``function_tt``
     - 29.05
     - 29.05
     - 29.05
     - mV
     - 21 to 34.2
     - extracted core
     - tavrel
   * - shaper pulse for 1640 electrons on 450 fF, whole channel on transistors
     - ``function``
     - 26.95
     - 29.05
     - 30.87
     - mV
     - 21 to 34.2
     - extracted core
     - tavrel
   * - charge sensitivity at the shaper output
     - ``sensitivity``
     - 102.6
     - 110.5 to 114.6
     - 122.2
     - mV/fC
     - 80 to 130
     - extracted core
     - tavrel
   * - ENC integrated from .noise, 450 fF and 100 pA
     - ``enc``
     - 71.36
     - 72.17 to 78.97
     - 82.07
     - e- rms
     - at most 90
     - extracted core
     - tavrel
   * - peaking time at the shaper output
     - ``peaking``
     - 263.1
     - 296.7 to 301.2
     - 344.1
     - ns
     - 250 to 350
     - extracted core
     - tavrel
   * - largest shaper deviation from baseline from 3 us after a 3 fC injection on
     - ``recovery``
     - 0.2563
     - 0.2928 to 0.3151
     - 0.3886
     - % of peak
     - at most 1
     - extracted core
     - tavrel
   * - shaper baseline shift as leakage rises from 0 to 1 nA
     - ``baseline_shift``
     - 0.12
     - 0.1523
     - 0.225
     - mV
     - at most 20
     - extracted core
     - tavrel
   * - shaper baseline spread before any trim, 30 mismatch samples
     - ``baseline_spread``
     - 7.155
     - 7.155
     - 7.155
     - mV
     - at most 10
     - extracted core
     - tavrel
   * - whole channel, bias included, from a transient
     - ``power``
     - 0.2266
     - 0.2266
     - 0.2266
     - mW
     - at most 0.4
     - extracted core
     - tavrel
   * - ENC integrated from .noise, 450 fF and 100 pA (stretch, gates nothing)
     - ``enc_stretch``
     - 71.36
     - 72.17 to 78.97
     - 82.07
     - e- rms
     - at most 60
     - extracted core
     - tavrel
   * - integral nonlinearity of the shaper peak up to 3 fC (stretch, gates nothing)
     - ``inl``
     - 0.18
     - 0.236
     - 0.326
     - % of full scale
     - at most 2
     - extracted core
     - tavrel
   * - phase margin of the charge-amplifier loop
     - ``charge_loop_pm``
     - 85.96
     - 86.06 to 90.27
     - 91.22
     - deg
     - at least 60
     - extracted core
     - tavrel
   * - phase margin of the shaper loop
     - ``shaper_loop_pm``
     - 101.3
     - 106.1
     - 109.6
     - deg
     - at least 60
     - extracted core
     - tavrel
   * - phase margin of the cascode gain-boost loop
     - ``boost_loop_pm``
     - 69.67
     - 70.12
     - 70.57
     - deg
     - at least 60
     - extracted core
     - tavrel
   * - bias reference current after the supply ramps from zero
     - ``startup``
     - 3.108
     - 3.81 to 3.852
     - 4.968
     - uA
     - at least 1
     - extracted core
     - tavrel
   * - model pulse amplitude at 1640 electrons against the transistors
     - ``model_agreement``
     - 0.816
     - 1.123
     - 1.622
     - %
     - at most 5
     - model
     - tavrel
   * - least V_DS above V_DSAT of T0, its cascode, T1, T2 and T3 at rest, 450 fF and 100 pA
     - ``headroom_core``
     - 110.4
     - 122.3 to 138.3
     - 150.6
     - mV
     - at least 100
     - extracted core
     - tavrel
   * - least V_DS above V_DSAT of the shaper OTA's tail, pair, load and output stage at rest
     - ``headroom_ota``
     - 110.5
     - 159 to 216.5
     - 267.8
     - mV
     - at least 100
     - extracted core
     - tavrel
   * - least V_DS above V_DSAT of the sink on IN (unit, standing unit and cascode) at rest
     - ``headroom_sink``
     - -79.8
     - -63.1 to -56.7
     - -44.6
     - mV
     - at least 100
     - extracted core
     - tavrel
   * - least V_DS above V_DSAT of the G2 fold's output devices at rest
     - ``headroom_fold``
     - 29.3
     - 77.4 to 162
     - 212.5
     - mV
     - at least 100
     - extracted core
     - tavrel
   * - charge sensitivity of the model at 450 fF, from its block parameters
     - ``model_gain``
     - 103.4
     - 111.8
     - 119.4
     - mV/fC
     - 80 to 130
     - model
     - tavrel
   * - peaking time of the model at 450 fF, from its block parameters
     - ``model_peaking``
     - 268.9
     - 302.4
     - 345.3
     - ns
     - 250 to 350
     - model
     - tavrel
   * - shortest peaking time for 1640 electrons at 0 and 70 C, 250 and 450 fF, with TRIM_TP set at 27 C
     - ``peaking_trimmed_low``
     - 277.8
     - 287
     - 294.4
     - ns
     - at least 250
     - extracted core
     - tavrel
   * - longest peaking time for 1640 electrons at 0 and 70 C, 250 and 450 fF, with TRIM_TP set at 27 C
     - ``peaking_trimmed_high``
     - 306.5
     - 313.1
     - 319.8
     - ns
     - at most 350
     - extracted core
     - tavrel
   * - VDD minus TRIM_TP at the chosen code, at 27 C and 1.2 V and at 0 and 70 C at the corner's supply
     - ``trim_pin_headroom``
     - 733.6
     - 941.8
     - 1018
     - mV
     - at least 300
     - extracted core
     - tavrel
   * - lowest charge sensitivity at 0 and 70 C, 250 and 450 fF, with TRIM_TP set at 27 C
     - ``sensitivity_trimmed_low``
     - 100.6
     - 108.6
     - 113.2
     - mV/fC
     - at least 80
     - extracted core
     - tavrel
   * - highest charge sensitivity at 0 and 70 C, 250 and 450 fF, with TRIM_TP set at 27 C
     - ``sensitivity_trimmed_high``
     - 110.6
     - 116.6
     - 118.7
     - mV/fC
     - at most 130
     - extracted core
     - tavrel
   * - highest ENC at the code that the trim sets, at 0 and 70 C and 1.08 and 1.32 V, 450 fF and 100 pA
     - ``enc_trimmed``
     - 77.2
     - 79.96
     - 87.43
     - e- rms
     - at most 90
     - extracted core
     - tavrel
   * - 1 when 300 ns at 27 C lies beyond code 1 or code 63
     - ``trim_in_range``
     - 0
     - 0
     - 0
     - 
     - at most 0
     - extracted core
     - tavrel
   * - charge sensitivity at 450 fF with no detector leakage
     - ``leakage_gain_0na``
     - 101
     - 108.1 to 112.1
     - 120.5
     - mV/fC
     - 80 to 130
     - extracted core
     - tavrel
   * - charge sensitivity at 450 fF with 1 nA of detector leakage
     - ``leakage_gain_1na``
     - 101
     - 108.2 to 112.1
     - 120.5
     - mV/fC
     - 80 to 130
     - extracted core
     - tavrel
   * - spread of the CSA discharge time constant over a small, a 3 fC and a near-full-swing charge
     - ``discharge_exponential``
     - 0.39
     - 0.82 to 1.25
     - 1.25
     - %
     - at most 10
     - extracted core
     - tavrel
   * - CSA_OUT at rest with no detector leakage
     - ``csa_rest_0na``
     - 238.6
     - 246.6 to 263.6
     - 271.5
     - mV
     - 200 to 300
     - extracted core
     - tavrel
   * - CSA_OUT at rest with 1 nA of detector leakage
     - ``csa_rest_1na``
     - 244.4
     - 252.1 to 272.4
     - 277.3
     - mV
     - 200 to 300
     - extracted core
     - tavrel
   * - largest shaper deviation from baseline from 3 us after the second of two 3 fC hits 10 us apart
     - ``two_hit_recovery``
     - 0.4637
     - 0.5427
     - 0.6358
     - % of peak
     - at most 1
     - extracted core
     - tavrel
   * - ENC integrated from .noise, 450 fF and 100 pA, at 1.08 V and 70 C
     - ``enc_low_supply``
     - 78.98
     - 79.96
     - 84.18
     - e- rms
     - at most 90
     - extracted core
     - tavrel
   * - shaper pulse for 1640 electrons on 450 fF, every mismatch sample, 30 mismatch samples
     - ``function_mismatch``
     - 28.29
     - 29.06 (mean)
     - 29.77
     - mV
     - 21 to 34.2
     - extracted core
     - tavrel
   * - residual 3 us after 3 fC, every mismatch sample, 30 mismatch samples
     - ``recovery_mismatch``
     - 0.2498
     - 0.3235 (mean)
     - 0.4171
     - % of peak
     - at most 1
     - extracted core
     - tavrel
   * - CSA_OUT at rest with no detector leakage, every mismatch sample, 30 mismatch samples
     - ``csa_rest_mismatch``
     - 204.1
     - 248.8 (mean)
     - 323
     - mV
     - 150 to 350
     - extracted core
     - tavrel
   * - largest shaper excursion after a 20 mV, 10 ns step on VDD, as input charge from the run's own gain
     - ``supply_step``
     - 274.2
     - 300.5
     - 318
     - e-
     - at most 400
     - extracted core
     - tavrel
   * - largest shaper excursion after a 20 mV, 10 ns step on VSS, as input charge from the run's own gain
     - ``supply_vss_step``
     - 270.9
     - 299.1
     - 317.2
     - e-
     - at most 400
     - extracted core
     - tavrel
   * - largest shaper excursion after a 20 mV, 10 ns step on VDD, at 0 and 70 C and 1.08 and 1.32 V
     - ``supply_step_crossings``
     - 229.4
     - 246.1 to 386.9
     - 397.4
     - e-
     - at most 400
     - extracted core
     - tavrel
   * - largest shaper excursion after a 20 mV, 10 ns step on VSS, at 0 and 70 C and 1.08 and 1.32 V
     - ``supply_vss_step_crossings``
     - 220.1
     - 242.7 to 388.7
     - 398.5
     - e-
     - at most 400
     - extracted core
     - tavrel
   * - standard pulse 1 ms after a 10 us supply ramp from zero against the settled pulse, 450 fF, 100 pA
     - ``powerup_pulse``
     - -0.02819
     - 0.04754 to 0.4044
     - 0.5623
     - %
     - -2 to 2
     - extracted core
     - tavrel
   * - phase margin of the charge-amplifier loop, extracted core with the shaper input as its load
     - ``core_loop_pm``
     - 86.06
     - 86.06 to 90.27
     - 90.76
     - deg
     - at least 60
     - extracted layout
     - csa_core

The stretch ENC row is missed: 82.07 e- rms at ff_wcs and 70 C against 60 e-, the best corner
reaching 71.36 e-. The stretch linearity row is met (0.326 % of full scale at worst). Two rows
are missed and stand on the pending list, each with its best figure:

* ``headroom_sink``, -79.8 mV at ff_wcs, 70 C and 1.32 V: the sink on IN has IN's DC level less
  its raised source across two weak-inversion devices. Out of reach while IN sits at an NMOS
  V_GS, after three recorded attempts (design notes, Saturation margin).
* ``headroom_fold``, 29.3 mV at ff_wcs, 70 C and 1.08 V: the G2 fold's output NMOS. Its wider
  versions reached 80.5 to 94.5 mV but moved the peaking time or the residual (design notes).

Beyond the table:

* The drawn core is 180,731 um2, clean in DRC and matched in LVS (run ``csa_core``). It draws the
  circuit with its start-up and is not yet compacted.
* The baseline spread over 300 mismatch samples at tt is 6.84 mV sigma (``make baseline-300`` on
  the final design), against 7.16 mV over the 30 samples of the CI run. Over those 300 samples
  CSA_OUT rests at 170.1 to 343.4 mV with no leakage (row ``csa_rest_mismatch``, 150 to 350 mV).
* At the temperature crossings, the untrimmed peaking time leaves its window as given under the
  trim, and every other short bench holds its rows (``make crossings``, design notes).

Model
-----

``model/tavrel_channel.sv`` is a real-number SystemVerilog model of the channel for the tracker
chip's simulations. It takes hits with their charge in electrons at any time and gives OUT and
CSA_OUT as real voltages. It is a simulation model only. Its real-valued ports and arithmetic are
not synthesisable.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - description
   * - hit
     - logic input
     - each rising edge injects ``charge_e``
   * - charge_e
     - real input
     - charge of the hit in electrons, sampled at the edge
   * - out_v
     - real output
     - OUT in volts
   * - csa_out_v
     - real output
     - CSA_OUT in volts

The model follows these equations between hits, and propagates them exactly by the matrix
exponential of the state equations, so hits may fall anywhere between its output steps:

* A hit of Q electrons steps CSA_OUT by CSA_V_PER_E Q, up to CSA_TOP_V, and the step decays with
  TAU_F_S. Under the shaper's load the step arrives through a fast edge (one pole, CSA_RISE_S)
  and a late share (CSA_SETTLE_SHARE, with CSA_SETTLE_S).
* The shaper is driven by the charge CIN_F times that step, and by the replica's error, a
  current that carries (PZ_RATIO - 1) times that charge over TAU_F_S.
* The shaper is a real pole (TAU_1_S) and a pole pair (TAU_0_S, SHAPER_Q) of unit gain each,
  scaled so that a lone small hit peaks at SHAPER_V_PER_C times its charge below OUT_REST_V.
  OUT stops at OUT_LOW_V.
* Noise is a white charge at the shaper input, scaled so that the rms of OUT equals ENC_E times
  the peak per electron. OUT then has the channel's rms but not its spectrum. The generator is
  seeded by SEED.

The command bench ``model`` finds the parameters at each corner from three block simulations and
one noise analysis:

* the core with the detector (450 fF, 100 pA) and the standard signal, loaded by the shaper
  exactly as in the channel, with zero-volt sources in CSA_OUT and PZ: CSA_OUT's rest, step,
  discharge, fast edge and late share, the replica's charge against C1's, and the top of the
  swing from a 20 fC charge;
* the shaper driven by a step of the core's height through 1 kOhm, with the core at rest beside
  it: the baseline, the peak per charge, the pole and pole pair fitted to the pulse's shape (0.41
  to 0.82 % rms misfit over the corners in the CI run), and the bottom of OUT's swing from a
  0.8 V step;
* ``.noise`` of the channel at 450 fF with the shot noise of 100 pA: the output rms, divided by
  the model's own gain per electron, gives ENC_E.

It then runs the model in Icarus Verilog with 1640 electrons, and the channel's pulse bench at
the same corner, and prints the model's gain and peaking time beside the amplitude error. The
whole-channel pulse is only compared, never used for a parameter. The parameters at tt below
come from ``signoff sim signoff/tavrel.toml model --corner tt``, the run that ``make
model-transfer`` makes first, which writes them to its ``model_params.txt``.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - tt
   * - CSA_REST_V
     - CSA_OUT at rest
     - 254.2 mV
   * - CSA_V_PER_E
     - CSA step per electron, 450 fF
     - 5.616 uV
   * - CSA_TOP_V
     - top of CSA_OUT's swing
     - 916 mV
   * - TAU_F_S
     - CSA discharge, fitted 2 to 11 us after the hit
     - 171.6 us
   * - CSA_RISE_S
     - the step's fast edge, one pole
     - 10.87 ns
   * - CSA_SETTLE_SHARE, CSA_SETTLE_S
     - the step's late share and its time constant
     - 5.70 %, 228 ns
   * - CIN_F
     - charge into the shaper per volt of step (C1)
     - 1000.6 fF
   * - PZ_RATIO
     - replica charge over C1's, 2 to 11 us
     - 1.924
   * - TAU_1_S
     - shaper real pole
     - 3.63 ns
   * - TAU_0_S, SHAPER_Q
     - shaper pole pair
     - 253.6 ns, Q = 0.693
   * - SHAPER_V_PER_C
     - OUT peak per charge into the shaper
     - 3.263 mV/fC
   * - OUT_REST_V
     - OUT at rest
     - 657.0 mV
   * - OUT_LOW_V
     - bottom of OUT's swing
     - 7.3 mV
   * - ENC_E
     - added noise at 450 fF and 100 pA
     - 72.0 e- rms
   * - STEP_S, SEED
     - output step and noise seed
     - 1 ns, 1

At every corner the model's pulse stands within 1.62 % of the channel's, and peaks within 1.6 ns
of it (``model`` bench in the same run, 1640 electrons on 450 fF):

.. list-table::
   :header-rows: 1

   * - corner
     - channel (mV)
     - model (mV)
     - error (%)
     - channel peaking (ns)
     - model peaking (ns)
   * - tt
     - 29.05
     - 29.37
     - 1.12
     - 301.2
     - 302.4
   * - ss
     - 27.35
     - 27.59
     - 0.90
     - 344.1
     - 345.3
   * - ff
     - 30.41
     - 30.89
     - 1.61
     - 268.0
     - 269.5
   * - ff_wcs
     - 26.95
     - 27.17
     - 0.82
     - 343.6
     - 344.5
   * - ss_bcs
     - 30.87
     - 31.37
     - 1.62
     - 267.3
     - 268.9

The model's testbench (``model/tb_tavrel_channel.sv``, ``make model-test``) checks its peak and
peaking time, two hits that pile up, the late share and fast edge, a ringing pole pair, the
return to baseline and the pole-zero tail of either sign, both swing limits, and the noise rms
over 40,000 seeded samples, against closed forms, and fails on any unknown or NaN output. CI
runs it before the sign-off.

Limits of the model:

* It is linear up to its swing limits. On transistors the INL is at most 0.326 % up to 3 fC (row
  ``inl``). Beyond 3 fC the channel was not simulated on transistors, so the model's transfer
  there is not checked.
* The charge amplifier's discharge is one exponential fitted from 2 to 11 us after the hit (172
  us at tt). The recovery bench fits 80 to 20 % of a 3 fC step and finds 67 us at tt (both in
  the CI run), so the model's CSA_OUT returns more slowly than the channel's after tens of
  microseconds.
* It has no leakage servo. In long trains above about 50 kHz its heights run high against the
  channel's, by 10.7 % at 500 kHz after 118 us (records below).
* The noise has the channel's rms but a white spectrum at the shaper input.
* Supply, temperature and mismatch enter only through the parameters of a corner.

Records from the model
----------------------

The model makes two records that are too long for CI, ``make model-transfer`` and ``make
model-rate``, both with the parameters that ``model`` finds at tt (table above). Neither is
checked against transistors beyond what the table's rows cover.

The transfer record hits one channel of the model per charge, from 0.1 to 10 fC in steps of
0.05 fC. The model is linear, 111.78 mV/fC, up to the bottom of OUT's swing at 7 mV, which it
reaches at 5.81 fC. The peak is 1 % below the line at 5.87 fC and 5 % below at 6.12 fC, and
stays at 649.7 mV above that (``make model-transfer`` on the final design). On transistors the
linearity row reaches only 3 fC (INL at most 0.326 %), so the model's transfer from 3 to 6 fC is
not checked, and the channel's own compression there may come earlier than the model's hard
limit.

The rate record sends 2000 hits of 1640 electrons at random (Poisson, fixed seed) at each rate,
with the noise off, and takes each height as OUT at rest minus the lowest OUT up to twice the
peaking time after the hit (``make model-rate`` on the final design).

.. list-table::
   :header-rows: 1

   * - rate (Hz)
     - mean height (% of a lone hit)
     - rms (%)
     - hits off by more than 5 %
   * - 1 k
     - 100.1
     - 2.4
     - 0.15 %
   * - 3.73 k
     - 100.4
     - 4.2
     - 0.35 %
   * - 13.9 k
     - 102.0
     - 9.5
     - 2.00 %
   * - 51.8 k
     - 106.3
     - 17.1
     - 5.75 %
   * - 193 k
     - 124.2
     - 31.8
     - 98.85 %
   * - 720 k
     - 106.1
     - 45.8
     - 93.75 %
   * - 2.68 M
     - 69.0
     - 54.7
     - 99.10 %
   * - 10 M
     - 79.5
     - 149.9
     - 100 %

Up to about 14 kHz a hit keeps its height within 5 % except when another hit falls within its pulse.
From about 50 kHz the heights grow, because every hit leaves a positive area at OUT (its charge and
the replica's error through the shaper's DC gain), and the record measures from OUT at rest. From
about 700 kHz CSA_OUT reaches the top of its swing, and the heights fall back and then collapse. The
channel has a leakage servo that the model lacks. It follows a mean current at IN over tens of
microseconds, as the discharge that speeds up from 172 us early to 67 us over 80 to 20 % of the step
suggests (the model's and the recovery bench's fits at tt in the CI run), so the channel may hold
its baseline better at high rates than the model. The record is a figure of the model alone.

``make train-check`` checks that on transistors. It sends periodic trains of the standard
signal into the channel at tt, 450 fF and 100 pA, and into the model with the parameters above,
and takes each height from OUT at rest before the train.

.. list-table::
   :header-rows: 1

   * - train
     - channel, highest height (% of the first)
     - channel, last height
     - model, last height
   * - 500 kHz, 60 hits
     - 104.88 at hit 28 (56 us)
     - 102.37
     - 113.11
   * - 200 kHz, 30 hits
     - 102.02 at hit 12 (60 us)
     - 100.50
     - 105.98
   * - 50 kHz, 20 hits
     - 100.37 at hit 3 (60 us)
     - 99.03
     - 102.24

The model follows the channel within 0.95 % of the first height for the first 40 us of each
train (``make train-check`` on the final design). After about 60 us the channel's heights fall
back while the model's keep rising, so the model's heights in long trains above about 50 kHz are
high, by 10.7 % of the first height at 500 kHz after 118 us. This is a miss of the model, and the
rate record above carries it.

Plots
-----

``make plots`` draws these with ``scripts/plots.py`` from short runs that it makes at tt
unless stated: ``signoff sim signoff/tavrel.toml pulse --corner tt,ss,ff --at cdet=450f``,
``noise --corner tt`` at six capacitances with 100 pA at 27 C and 1.2 V, and ``residual
--corner tt --at cdet=450f``, all on the extracted core.

.. figure:: pulse_corners.png

   OUT for 1640 electrons on 450 fF at tt, ss and ff: 29.05, 27.35 and 30.41 mV, peaking at 301,
   344 and 268 ns.

.. figure:: enc_cdet.png

   ENC against detector capacitance at tt and 27 C, with and without the shot noise of 100 pA:
   63.3 e- at 0 fF, 74.5 e- at 450 fF and 93.6 e- at 1 pF.

.. figure:: noise_spectrum.png

   Output noise density of OUT at tt, 450 fF and 100 pA: about 1.2 uV/rtHz from 10 to 500 kHz,
   1320 uV rms in all.

.. figure:: recovery_3fc.png

   OUT after 3 fC at tt and 450 fF, in % of the peak. The overshoot near 1.3 us runs off the
   scale; from 3 us the largest deviation is -0.32 % of the 327.7 mV peak, near 6.5 us.

.. figure:: csa_core_layout.png

   The drawn core, 611.9 by 295.4 um, rendered from ``build/csa_core.gds`` by KLayout.
