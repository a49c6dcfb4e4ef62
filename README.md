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
| sensitivity (mV/fC) | 80 to 130 | 120.0 | ss_bcs, 250 fF | 100.1 to 120.0 | `pulse` |
| ENC at 450 fF, 100 pA (e- rms) | at most 90 | 80.9 | ff_wcs, 70 C | 68.7 to 80.9 | `noise` |
| ENC at 1.08 V, 70 C (e- rms) | at most 90 | 83.1 | ff_wcs | 77.3 to 83.1 | `noise` |
| peaking time, untrimmed (ns) | 250 to 350 | 258.1 | ff, 250 fF | 258.1 to 339.7 | `pulse` |
| peaking time at 0 and 70 C, trimmed (ns) | 250 to 350 | 282.1 | ff | 282.1 to 320.2 | `trim` |
| trim pin below VDD at the chosen code (mV) | at least 300 | 746 | ss | 746 to 1025 | `trim` |
| supply step of 20 mV (e-) | at most 400 | 263 | ss | 178 to 263 | `supply` |
| spread of the CSA discharge time constant (%) | at most 10 | 1.97 | ff, 450 fF | 0.84 to 1.97 | `recovery` |
| residual 3 us after 3 fC (% of peak) | at most 1 | 0.48 | ss_bcs, 450 fF | 0.32 to 0.48 | `recovery` |
| CSA_OUT at rest, 0 and 1 nA (mV) | 200 to 300 | 229 | ff_wcs, 0 C | 229 to 267 | `leakage` |
| baseline spread, 30 samples (mV sigma) | at most 10 | 4.9 | tt | | `baseline` |
| baseline spread, 300 samples (mV sigma), not in CI | at most 10 | 6.26 | tt | | `make baseline-300` |
| power (mW) | at most 0.4 | 0.219 | tt | | `power` |
| charge-loop phase margin, core alone (deg) | at least 60 | 83.9 | ff, 250 fF | 83.9 to 92.8 | `core_loop` |
| model pulse at 1640 e- against the channel (%) | at most 5 | 0.73 | ss_bcs | 0.26 to 0.73 | `model` |
| stretch: ENC (e- rms) | at most 60 | 80.9 | ff_wcs, 70 C | missed | `noise` |

TRIM_TP is a current input for the chip's DAC: 63 steps of 100 nA (0.1 to 6.3 uA), default
1 uA (code 10), sunk into a diode to VSS at 0.29 to 0.40 V (hand copies of the trim deck at
the five corners, design notes). The `trim` bench finds the code once
per corner at 1.2 V and 27 C (codes 5 to 22 at the five corners) and judges 0 and 70 C at that
code; every other bench runs the default code, so the untrimmed figures stand beside the trimmed
ones above.

Every row of both configurations is met, and both `signoff run signoff/tavrel.toml` and
`signoff run signoff/csa_core.toml` end SIGNOFF PASS. The stretch ENC row (at most 60 e-) is
missed and gates nothing; it is the one entry of `signoff/pending`. The design notes
(`doc/design_notes.rst`) give the reasons behind the sizes and every design failure met; the
review table (`doc/design_review.rst`) gives each case with its fix and result.

## Model

`model/tavrel_channel.sv` is a real-number SystemVerilog model of the channel: hits with their
charge in electrons in, OUT and CSA_OUT as real voltages out, with the CSA's step and discharge,
the pole-zero error, the shaper's pulse and overshoot, pile-up, the swing limits and seeded
noise at the channel's ENC. The `model` bench takes its parameters at each corner from runs of
the core and the shaper and from the channel's `.noise`, and compares the model's pulse with the
whole channel's. `make model-test` runs its self-checking testbench in Icarus Verilog, and
`make model-transfer` and `make model-rate` make the long records of the datasheet. `make
train-check` compares the model with the channel on transistors in periodic trains of hits:
they agree for the first 40 us, and after that the channel's leakage servo, which the model
lacks, holds the heights lower (datasheet, Records from the model).

The drawn core is 124,700 um2 (figure `csa_core.area_um2` of `signoff run
signoff/csa_core.toml`), DRC-clean and LVS-matched.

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
`$PDK_ROOT` must be on the machine. The planted faults are a slipped Miller capacitor in the
shaper (caught by the shaper loop margin), the shaper's integrating capacitor drawn at half its
area (caught by the model's gain row: at tt the model reads 167.3 mV/fC and still agrees with
the channel within 0.41 %, in a run of the `model` bench on a patched copy), and a replica array
one unit short in the layout script (caught by LVS). The channel has no logic, so there is no
logic fault and no flow.

The whole run of `.ci/run` on a fresh clone, with `../shared` beside it and an empty HOME, took
919 s (15 minutes) on 8 cores for commit 3ed5cab, the last change to the circuits, benches,
model and scripts. It ended SIGNOFF PASS on `signoff/tavrel.toml` and SIGNOFF PASS on
`signoff/csa_core.toml` (DRC, LVS, extraction, the core's loop margin at tt, ss and ff, and the
planted layout fault). The figures above and in the datasheet are from that run. Earlier runs
of commits 16534d6, 6a00900 and e2820d6 took 908, 938 and 866 s; they differ from it only in
the discharge spread, the residual and the two-hit figure, because the shared rest level then
took in a few samples of the injection edge (design notes). The commits after 3ed5cab change
only documents.

The sign-off table labels every figure of `signoff/tavrel.toml` as met on the schematic,
because the shaper and the bias are schematics. The core in every one of those runs is its
extraction: each run's `cells.spice` opens with `csa_core, extracted by Magic`.
