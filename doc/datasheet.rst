Tavrel readout channel
======================

Tavrel is one charge-sensitive readout channel for a hybrid pixel tracker, on IHP SG13G2 with
sg13_lv devices. A charge amplifier with linearized transconductance feedback integrates the
detector charge on a MIM capacitor and discharges it with a time constant of about 100 us. A
CR-RC shaper with a pole-zero replica of the feedback turns the step into a unipolar pulse with
a peaking time of about 300 ns and a small overshoot. A beta-multiplier generates every bias
current inside the channel, so the channel needs only its supply, the detector and the trim
current. The channel has no logic and no digital control.

The standard signal is 1640 electrons (0.263 fC, the 5.9 keV line). It gives a pulse of about
28 mV at OUT. We designed the channel for detector capacitances of 250 and 450 fF and leakage
currents up to 1 nA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. The channel draws 0.182 mA at tt (0.219 mW at 1.2 V), bias included.
   * - IN
     - input
     - Detector input, DC coupled. The detector's leakage flows into the feedback, and IN rests
       near the V_GS of the input device (about 0.3 V).
   * - OUT
     - output
     - Shaper output. It rests at the internal baseline VBL (about 0.66 V) and falls by about
       108 mV/fC. It is designed for a load of 100 fF, the discriminator's input.
   * - CSA_OUT
     - output
     - Charge amplifier output, for test only. It rests at 229 to 267 mV and steps up by about
       36 mV/fC at 450 fF. Any load on it adds to the shaper's input capacitance.
   * - TRIM_TP
     - input
     - Peaking-time trim, a current from the chip's DAC into a diode to VSS (see below).

Peaking-time trim
~~~~~~~~~~~~~~~~~

TRIM_TP takes a current of 0.1 to 6.3 uA in 63 steps of 100 nA (codes 1 to 63). The default is
code 10 (1 uA). The pin rests at 0.29 to 0.40 V, so the DAC's output device keeps more than 0.3 V
across it (746 mV at the worst corner at the chosen code, row ``trim_pin_headroom``). A higher
code shortens the peaking time and raises the gain.

The passives alone spread the peaking time by a factor of 1.35 over their corners, and it rises by
3 to 5 % from 0 to 70 C. At the default code the peaking time stays within 250 to 350 ns over
the process and supply corners at their own temperature (258.1 to 339.7 ns), but not at every
crossing of process and temperature (237.5 ns at ff and 0 C, 358.8 ns at ss, 70 C and 1.08 V, from
``make crossings``). We set the code once per chip at 27 C and 1.2 V for 300 ns, by a
six-step bisection. With that code the peaking time stays within 282.1 to 320.2 ns from 0 to
70 C at both detector capacitances (codes 5 to 22 over the corners). The untrimmed and trimmed
figures both stand in the table below (rows ``peaking`` and ``peaking_trimmed_*``).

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
     - linear to 3 fC; OUT reaches the bottom of its swing near 6 fC

Every figure is checked at five corners: tt (1.2 V, 27 C), ss (slow transistors and passives,
1.08 V, 0 C), ff (fast transistors and passives, 1.32 V, 70 C), and the project's own corners
ff_wcs and ss_bcs, which pair fast transistors with slow passives and the reverse. Rows with
two temperatures run at 0 and 70 C at each corner.

Figures
-------

The table gives every row of the specification and every row of the project's own, with the
lowest, typical (tt) and highest value over the corners and the limit. The source says which
netlist made the figure:

* extracted core: the drawn core (forward and feedback stages with the feedback capacitor),
  extracted by Magic, with the shaper and the bias as schematics with estimated wire loads;
* extracted layout: the drawn core alone, extracted;
* model: the real-number model, with parameters from block simulations of the extracted core
  and the shaper at the same corner.

All figures come from one run: ``.ci/run`` on a clean clone of this state, which runs
``signoff run`` on ``signoff/tavrel.toml`` (run ``tavrel``) and ``signoff/csa_core.toml`` (run
``csa_core``). The table is printed by ``scripts/datasheet_table.py`` from the two runs'
``spec/values.csv``. Stretch rows are printed and gate nothing.

.. FIGURE TABLE

The stretch ENC row is missed: 80.91 e- rms at ff_wcs and 70 C against 60 e-, the best corner
reaching 68.74 e-. The stretch linearity row is met (0.367 % of full scale at worst). No other
row is missed, and no row stands as out of reach.

Beyond the table:

* The drawn core is 124,700 um2, clean in DRC and matched in LVS (run ``csa_core``).
* The baseline spread over 300 mismatch samples at tt is 6.26 mV sigma (``make baseline-300``),
  against 4.91 mV over the 30 samples of the CI run.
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
  it: the baseline, the peak per charge, the pole and pole pair fitted to the pulse's shape (0.3
  to 0.44 % rms misfit), and the bottom of OUT's swing from a 0.8 V step;
* ``.noise`` of the channel at 450 fF with the shot noise of 100 pA: the output rms, divided by
  the model's own gain per electron, gives ENC_E.

It then runs the model in Icarus Verilog with 1640 electrons, and the channel's pulse bench at
the same corner, and prints the model's gain and peaking time beside the amplitude error. The
whole-channel pulse is only compared, never used for a parameter. At the typical corner the
parameters are:

.. PARAMETER TABLE

The model's testbench (``model/tb_tavrel_channel.sv``, ``make model-test``) checks its peak and
peaking time, two hits that pile up, the late share and fast edge, a ringing pole pair, the
return to baseline and the pole-zero tail of either sign, both swing limits, and the noise rms
over 40,000 seeded samples, against closed forms, and fails on any unknown or NaN output.

Limits of the model:

* It is linear up to its swing limits. On transistors the INL is at most 0.367 % up to 3 fC
  (row ``inl``). Beyond 3 fC the channel was not simulated on transistors, so the model's
  transfer there is not checked.
* The charge amplifier's discharge is one exponential fitted from 3 to 12 us after the hit. The
  recovery bench fits 80 to 20 % of a 3 fC step and finds a shorter time constant, so the
  model's CSA_OUT returns more slowly than the channel's after tens of microseconds.
* The noise has the channel's rms but a white spectrum at the shaper input.
* Supply, temperature and mismatch enter only through the parameters of a corner.

Records from the model
----------------------

.. RECORDS

Plots
-----

``make plots`` draws these with ``scripts/plots.py`` from short runs that it makes at tt
unless stated: ``signoff sim signoff/tavrel.toml pulse --corner tt,ss,ff --at cdet=450f``,
``noise --corner tt`` at six capacitances with 100 pA at 27 C and 1.2 V, and ``residual
--corner tt --at cdet=450f``, all on the extracted core.

.. figure:: pulse_corners.png

   OUT for 1640 electrons on 450 fF at tt, ss and ff: 28.40, 27.03 and 29.49 mV, peaking at 293,
   340 and 261 ns.

.. figure:: enc_cdet.png

   ENC against detector capacitance at tt and 27 C, with and without the shot noise of 100 pA:
   62.1 e- at 0 fF, 72.8 e- at 450 fF and 91.3 e- at 1 pF.

.. figure:: noise_spectrum.png

   Output noise density of OUT at tt, 450 fF and 100 pA: about 1 uV/rtHz from 10 to 500 kHz,
   1261 uV rms in all.

.. figure:: recovery_3fc.png

   OUT after 3 fC at tt and 450 fF, in % of the peak. The overshoot of 5.2 % at 1.3 us runs off
   the scale; from 3 us the largest deviation is -0.33 %, at 6.4 us.

.. figure:: csa_core_layout.png

   The drawn core, 470.9 by 264.9 um, rendered from ``build/csa_core.gds`` by KLayout.
