# Tavrel

Tavrel is a low-noise charge-sensitive readout channel for a hybrid pixel tracker on IHP SG13G2.
A charge amplifier with linearized transconductance feedback integrates the detector charge on a
MIM capacitor, a CR-RC shaper with a pole-zero replica turns the step into a unipolar pulse of
about 300 ns peaking time, and a beta-multiplier generates every bias. The channel runs from
1.08 to 1.32 V on sg13_lv MOS over 0 to 70 C.

```
            Cf (MIM)
      +------||------+
      |  G_f (lin)   |            C1 = N Cf         C2
IN ---+----[>>]------+ CSA_OUT --+--||--+     +----||----+
      +--[ csa_fwd ]-+           +-[N G_f]+-R1-+-[ shaper ]+--- OUT
      +--[ servo   ]-+            replica (PZ)   G2 to VBL
           bias (beta multiplier + start-up) -> all blocks
```

## Results

The datasheet (`doc/datasheet.rst`) gives the ports, the operating conditions and every figure
with its minimum, typical and maximum over the corners, its limit and its source, with the
model, its records and the plots. The main rows are below.

The core (forward and feedback stages with Cf) is drawn and extracted, and every row of
`signoff/tavrel.toml` runs with that extraction; the shaper and the bias are schematics. Figures
below are from the extracted core at tt (1.2 V, 27 C), ss (1.08 V, 0 C, slow passives), ff
(1.32 V, 70 C, fast passives) and the project's own corners ff_wcs (fast transistors, slow
passives, 1.32 V, 70 C) and ss_bcs (slow transistors, fast passives, 1.08 V, 0 C). They come
from the whole run of `.ci/run` on a clean clone of this state (`signoff run` on both
configurations); the bench is named beside each figure.

| row | limit | worst | at | range | bench |
|---|---|---|---|---|---|
| sensitivity (mV/fC) | 80 to 130 | 122.2 | ss_bcs, 250 fF | 102.6 to 122.2 | `pulse` |
| ENC at 450 fF, 100 pA (e- rms) | at most 90 | 82.1 | ff_wcs, 70 C | 71.4 to 82.1 | `noise` |
| ENC at 1.08 V, 70 C (e- rms) | at most 90 | 84.2 | ff_wcs | 79.0 to 84.2 | `noise` |
| ENC at the trimmed code, 0 and 70 C, 1.08 and 1.32 V (e- rms) | at most 90 | 87.4 | ff, 70 C, 1.08 V | 77.2 to 87.4 | `trim` |
| peaking time for 1640 e-, untrimmed (ns) | 250 to 350 | 344.1 | ss, 450 fF | 263.2 to 344.1 | `pulse` |
| peaking time for 1640 e- at 0 and 70 C, trimmed (ns) | 250 to 350 | 319.8 | ss_bcs | 277.8 to 319.8 | `trim` |
| trim pin below VDD at the chosen code (mV) | at least 300 | 733.6 | ss | 733.6 to 1018.0 | `trim` |
| pulse 1 ms after a 10 us supply ramp against the settled pulse, 0 and 70 C, 100 pA (%) | -2 to 2 | 0.56 | ss, 70 C | -0.03 to 0.56 | `powerup` |
| VDD step of 20 mV (e-) | at most 400 | 318.0 | ff_wcs | 274.2 to 318.0 | `supply` |
| VSS step of 20 mV, detector on VSS (e-) | at most 400 | 317.2 | ff_wcs | 270.9 to 317.2 | `supply` |
| VDD and VSS steps at 0 and 70 C, 1.08 and 1.32 V (e-) | at most 400 | 398.5 | ss, 70 C, 1.08 V | 220.1 to 398.5 | `supply` |
| least V_DS above V_DSAT, T0 to T3 (mV) | at least 100 | 110.4 | ff_wcs, 70 C, 1.08 V (T3) | 110.4 to 150.6 | `headroom` |
| least V_DS above V_DSAT, shaper OTA (mV) | at least 100 | 110.5 | ff_wcs, 70 C, 1.08 V | 110.5 to 267.8 | `headroom` |
| least V_DS above V_DSAT, sink on IN (mV), pending | at least 100 | -79.8 | ff_wcs, 70 C, 1.32 V | -79.8 to -44.6 | `headroom` |
| least V_DS above V_DSAT, G2 fold output (mV), pending | at least 100 | 29.3 | ff_wcs, 70 C, 1.08 V | 29.3 to 212.5 | `headroom` |
| spread of the CSA discharge time constant (%) | at most 10 | 1.25 | tt, 250 fF | 0.39 to 1.25 | `recovery` |
| residual 3 us after 3 fC (% of peak) | at most 1 | 0.39 | ss_bcs, 450 fF | 0.26 to 0.39 | `recovery` |
| CSA_OUT at rest, 0 and 1 nA (mV) | 200 to 300 | 277.3 | ss_bcs, 70 C | 238.6 to 277.3 | `leakage` |
| baseline spread, 30 samples (mV sigma) | at most 10 | 7.16 | tt | | `baseline` |
| baseline spread, 300 samples (mV sigma), not in CI | at most 10 | 6.84 | tt | | `make baseline-300` |
| power (mW) | at most 0.4 | 0.227 | tt | | `power` |
| charge-loop phase margin, core alone (deg) | at least 60 | 86.1 | tt, 250 fF | 86.1 to 90.8 | `core_loop` |
| model pulse at 1640 e- against the channel (%) | at most 5 | 1.62 | ss_bcs | 0.82 to 1.62 | `model` |
| stretch: ENC (e- rms) | at most 60 | 82.1 | ff_wcs, 70 C | missed | `noise` |

TRIM_TP is a current input for the chip's DAC: 63 steps of 100 nA (0.1 to 6.3 uA), default 1 uA
(code 10), sunk into a diode to VSS at 0.08 to 0.40 V from code 1 to code 63 (hand copies of the
trim deck, design notes). The `trim` bench finds the code nearest 300 ns once per corner at 1.2 V
and 27 C, by a bisection that ends by comparing the two codes that bracket 300 ns (codes 6 to 28 at
the five corners) and judges 0 and 70 C at that code, where it also holds the ENC; every other bench
runs the default code, so the untrimmed figures stand beside the trimmed ones above. The ENC holds
at the default code and at the trim's code; lower codes raise it, above 90 e- at ff, 70 C and 1.08 V
from code 5 down. The peaking time lengthens with the charge and leaves 350 ns at 3 fC at some
corners (hand runs of the `noise` and `pulse` benches; datasheet, Peaking-time trim).

The channel starts by itself from every node at zero and, with 100 pA of leakage, works within 1 ms
after a 10 us supply ramp (row `powerup_pulse`). After a 1 ms ramp it does not yet work 1 ms later
at some corners, tt at 27 C among them, and works 3 ms after it with 100 pA. With 1 nA it does not
yet work 3 ms after a 10 us ramp at ss and at ss_bcs and 70 C, and works 10 ms after it (hand runs
of the `powerup` bench, design notes). Its start-up timer then turns itself off. The detector must
return to the channel's VSS.

`signoff run signoff/csa_core.toml` ends SIGNOFF PASS. `signoff run signoff/tavrel.toml` ends
SIGNOFF OPEN: every row of the locked limits is met but the stretch ENC row, and two of the
project's own rows fail; those two stand on `signoff/pending` with their best figures, and no other
row fails. Both are saturation-margin rows, out of reach in this architecture after the attempts
that the design notes record: the sink on IN, whose two weak-inversion devices share IN's DC level
less their raised source, and the G2 fold's output NMOS, whose wider versions moved the peaking time
or the residual. The stretch ENC row (at most 60 e-) is missed and gates nothing. The design notes
(`doc/design_notes.rst`) give the reasons behind the sizes and every design failure met; the review
tables (`doc/design_review.rst`) give each case with its fix and result.

## Model

`model/tavrel_channel.sv` is a real-number SystemVerilog model of the channel: hits with their
charge in electrons in, OUT and CSA_OUT as real voltages out, with the CSA's step and discharge,
the pole-zero error, the shaper's pulse and overshoot, pile-up, the swing limits and seeded
noise at the channel's ENC. The `model` bench takes its parameters at each corner from runs of
the core and the shaper and from the channel's `.noise`, and compares the model's pulse with the
whole channel's. `make model-test` runs its self-checking testbench in Icarus Verilog, and
`make model-transfer` and `make model-rate` make the long records of the datasheet. `make
train-check` compares the model with the channel on transistors in periodic trains of hits:
they agree within 0.95 % of the first height for the first 40 us, and after that the channel's
heights fall back while the model's keep rising, up to 10.7 % apart at 500 kHz after 118 us
(`make train-check` on the final design; datasheet, Records from the model).

The drawn core is 180,731 um2 (figure `csa_core.area_um2` of `signoff run
signoff/csa_core.toml`), DRC-clean and LVS-matched. It draws the circuit with its start-up and is
not yet compacted.

![core layout](doc/csa_core_layout.png)

## Blocks

| block | file | ports |
|---|---|---|
| csa_fwd | spice/csa_fwd.spice | VDD VSS IN OUT IB_IN IB_FC IB_BST |
| csa_fb | spice/csa_fb.spice | VDD VSS IN OUT PZ IB_FB |
| shaper | spice/shaper.spice | VDD VSS IN PZ OUT IB_SH VBL TRIM_TP |
| bias | spice/bias.spice | VDD VSS IB_IN IB_FC IB_BST IB_FB IB_SH VBL |
| csa_core (drawn) | spice/csa_core.spice, layout/csa_core.py | VDD VSS IN OUT PZ IB_IN IB_FC IB_BST IB_FB |
| channel | spice/channel.spice | VDD VSS IN OUT CSA_OUT TRIM_TP |

## Tools and commands

The sign-off is `signoff`, a tool the project needs on the machine. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

| command | what it does |
|---|---|
| `make layout` | draws the core into `build/csa_core.gds` with KLayout |
| `make pulse` | the pulse bench at tt, printing its figures |
| `make model-test` | the testbench of the real-number model (`model/tb_tavrel_channel.sv`) in Icarus Verilog |
| `make test` | the model testbench and the script tests, then `signoff run` whole on `signoff/tavrel.toml` and `signoff/csa_core.toml` |
| `make baseline-300` | the baseline spread over 300 samples at tt (recorded, not in CI) |
| `make crossings` | the short benches at the temperature, supply and passives crossings (recorded, not in CI) |
| `make plots` | the plots in `doc/` (pulse at three corners, ENC against detector capacitance, noise spectrum, recovery after 3 fC, core layout), drawn by `scripts/plots.py` from short runs of the pulse, noise and residual benches (installs matplotlib, not in CI) |
| `make model-transfer` | the model's peak against charge from 0.1 to 10 fC, with its INL (recorded, not in CI) |
| `make model-rate` | the model's pulse heights at random hit rates from 1 kHz to 10 MHz (recorded, not in CI) |
| `make train-check` | the channel on transistors against the model in periodic trains of hits at 500, 200 and 50 kHz (recorded, not in CI) |

`.ci/run` installs numpy and pytest (and make, ngspice, python3, KLayout or Icarus Verilog from
Debian where one is missing) and runs `make test`. `signoff` and the IHP SG13G2 PDK under
`$PDK_ROOT` must be on the machine. The planted faults are a slipped Miller capacitor in the shaper
(caught by the shaper loop margin), the shaper's integrating capacitor drawn at half its area
(caught by the model's gain row, which reads 164.4 to 188.8 mV/fC over the corners in the fault run
of the CI run below), and a replica array one unit short in the layout script (caught by LVS). The
channel has no logic, so there is no logic fault and no flow.

The whole run of `.ci/run` on a fresh clone of commit 14d1ddb, with `../shared` beside it and an
empty HOME, took 1306 s (22 minutes) on 8 cores. It ended SIGNOFF OPEN on `signoff/tavrel.toml`,
with the two pending rows above as its only failures, and SIGNOFF PASS on `signoff/csa_core.toml`
(DRC, LVS, extraction, the core's loop margin at tt, ss and ff, and the planted layout fault). The
figures above and in the datasheet are from that run; the clean-clone runs of 087d324 (1301 s),
fc18a56 (1236 s), 4f22c07 (1231 s), 12f287e (1006 s) and f99509e (1282 s), with the same circuits,
gave the same values. A run of commit 8338486 gave the same figures in its sign-off of
`signoff/tavrel.toml` and stopped at the fault check, as the integrating-capacitor patch no longer
applied to the changed shaper; the next commit refreshed both shaper patches. Earlier states took
1094 to 1306 s, so the 20-minute aim is not always kept. The commits after 14d1ddb change only
documents.

The sign-off table labels every figure of `signoff/tavrel.toml` as met on the schematic,
because the shaper and the bias are schematics. The core in every one of those runs is its
extraction: each run's `cells.spice` opens with `csa_core, extracted by Magic`.
