# piri-tune datasheet

piri-tune is an electronically tunable, low-noise band-pass channel on SKY130 for a
resonant-sensor interface. It passes a MEMS resonator's tone and rejects broadband noise and
drift. The circuit is a two-CFOA band-pass biquad with grounded MIM capacitors C1 and C2, whose
three resistors are voltage-controlled MOS quads. The differential control VC (pins VFP and VFN)
sets the centre frequency f0 from 10 kHz to 40 kHz, and the differential control VC0 (pins VBP
and VBN) sets the bandwidth from 2 kHz to 8 kHz. The gain at f0 is unity. Every device is a
g5v0d10v5 transistor or a kit resistor or capacitor.

```
                          VFP VFN (f0)                      VBP VBN (bandwidth)
                             |                                     |
   IN -------------------------------------------[ R0 quad_narrow || R0F ]--+
                                                                             |
   VREF -> Y1 [ CFOA1 ] X1 <-----[ R1 quad || R1F ]<---- W2                  Z1 -- C1 -- Rl
                        Z1 ------------------------------------------------- +--> Y2
                        W1 --> OUT
   Z1 ---> Y2 [ CFOA2 ] X2 ----->[ R2 quad || R2F ]----> VCM
                        Z2 -- C2 -- Rl,  W2 --> R1
```

The transfer function is H(s) = (s/(R0 C1)) / (s^2 + s/(R0 C1) + 1/(C1 C2 R1 R2)), so f0 = 1/(2 pi
sqrt(C1 C2 R1 R2)) and the -3 dB bandwidth is 1/(2 pi R0 C1). C1 and C2 are 50 pF each, drawn as
forty 25 um MIM units. R1F, R2F and R0F are res_high_po floors of 0.8 MOhm, 0.8 MOhm and 3.5 MOhm,
which keep the loop alive and damped with the quads off. Rl is the phase lead under each
capacitor's bottom plate, a triode nMOS of the cell `lead` whose gate a replica sets, so that it
follows 1/gm of a weak-inversion device. When slow and cold the CFOAs' up shifts starve, and the
block `leadbias` then takes part of the replica's current through the leads' gate LG, which raises
the leads further. The leads are 801 Ohm at tt, 974 Ohm at ff_hot and 843 Ohm at ss_cold (`signoff
sim signoff/bpf.toml lead --corner C -j 1 --samples 0`, schematic). The bias block mirrors the 5 uA
IBIAS current into the gate lines NB and PB of the CFOAs, the mid-rail buffer and the lead bias,
and the vcmgen block buffers a res_high_po mid-rail divider onto VCM.

The f0 quads R1 and R2 each have a main part, two nMOS and two pMOS with their wells at VCM, and
a top part, two nMOS on VSS and two pMOS in an n-well at VDD, which the body effect holds off until
the upper part of the range. Each gate takes its DC from VFP or VFN through a poly line of about
40 MOhm, and MIM dividers put 0.68 of the moving terminal's signal on the n gates and 0.60 on the p
gates. R0, the bandwidth quad, has plain gates on VBP and VBN.

## Sources of the figures

Every figure below names its run and its view. The behavioural model's figures are in their own
section and rows, each marked as the model's.
The extracted view is the Magic extraction of the drawn core `bpf_core` (capacitance only), with
the bias and vcmgen blocks simulated from their schematics around it.

| Run | Command | View |
|---|---|---|
| sign-off | `signoff run signoff/bpf.toml -j 4` on commit 3c06c5c, with 20 mismatch samples at tt for tune and ac and 10 for thd | extracted |
| crossings | `signoff run signoff/crossings.toml -j 3` on the same commit | schematic |
| span | `signoff run signoff/span.toml -j 4` on the same commit, with 10 mismatch samples at ss_cold_hv for stab and 8 at tt_cold and ss_cold_hv for span | extracted |
| core | `signoff run signoff/core.toml -j 3` on the same commit (DRC, LVS, extraction) | drawn core |
| model | `make model-records`, which runs `signoff sim signoff/bpf.toml model --corner C -j 1 --samples 0` at tt, ss_cold and ff_hot and then the model alone, on the same commit | model, compared with the extracted core |
| datasheet | `make datasheet`, each run `signoff sim benches/datasheet.toml BENCH --corner C -j 1 --samples 0` on the cells and benches of commit 3c06c5c | extracted, but schematic for the vcmgen block bench |
| lock loop parts | `signoff run signoff/lockloop.toml -j 2`, the CI run of commit 7f4894f, whose channel figures equal those of 9d59b76 | schematic for the phase front end, behavioural channel model for the logic bench, the flow's routed netlist for the reset test |

`make datasheet SIGNOFF=FOLDER` runs the datasheet's own runs into `build/datasheet/` and then
`tools/datasheet.py`, which reads the raw files and logs of the sign-off and crossings output folders
under FOLDER (by default `build/signoff`, which `make signoff` and `make crossings` fill) and of its
own runs. It draws the four plots below and prints the figures of the tables here, the fitted laws
included, to `build/datasheet/datasheet.txt`. This edition read the output of the runs above on commit
3c06c5c.

The sign-off tool labels the rows of the sign-off run "met on the schematic", although that
configuration simulates the extraction of the core. The pending list carries this as a tool row.

The corners of the specification and the crossings of its ranges are these.

| Corner | Process | VDD | Temperature | Poly and MIM |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss_cold | ss | 3.15 V | -40 C | high |
| ff_hot | ff | 3.45 V | 105 C | low |
| ss_hot (crossing) | ss | 3.15 V | 105 C | high |
| ff_cold (crossing) | ff | 3.45 V | -40 C | low |
| ff_hot_lv (crossing) | ff | 3.15 V | 105 C | low |
| ss_cold_hv (crossing) | ss | 3.45 V | -40 C | high |
| ss_hot_low (crossing) | ss | 3.15 V | 105 C | low |
| tt_cold (span) | tt | 3.3 V | -40 C | typical |

## Pins

The cell `bpf` holds the core, the bias block, the lead bias and the mid-rail generator.

| Pin | Direction | Function |
|---|---|---|
| IN | input | signal, at DC on VCM |
| OUT | output | band-pass output |
| VCM | output | buffered mid-rail, the reference of the control DACs and of the front end |
| VFP, VFN | input | f0 control, VCM + VC and VCM - VC, for R1 and R2 |
| VBP, VBN | input | bandwidth control, VCM + VC0 and VCM - VC0, for R0 |
| IBIAS | input | bias current, sunk into the chip |
| VDD, VSS | supply | positive supply and ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD | 3.15 | 3.3 | 3.45 | V | |
| Temperature | -40 | 27 | 105 | C | |
| IBIAS | | 5 | | uA | into the drain of an nMOS diode to VSS |
| VC, f0 control | 0.7 | | VDD/2 | V | VFP - VCM = VCM - VFN |
| VC0, bandwidth control | 0.7 | | VDD/2 | V | VBP - VCM = VCM - VBN |
| Control DAC source resistance | | 10 | | kOhm | each pin, as simulated |
| Signal source resistance | | 1 | | kOhm | as simulated |
| Input amplitude at f0 | | 100 | | mV peak | as the distortion rows |
| Load capacitance on OUT, to VSS | | 10 | | pF | as simulated |
| Load resistance on OUT, to VCM | | 1 | | MOhm | as simulated |

Every bench drives the four control pins from sources referenced to the VCM pin and the input from
a 1 kOhm source returned to VCM, and loads OUT as above (`benches/fixture.sp`).

## Tuning laws

Each quad conducts G = k (2 VC - VT), with VT = Vthn + |Vthp|, once it is on. Since R1 and R2
take the same control, f0 is proportional to their conductance. The top part of each f0 quad
turns on towards the top of the range and adds its own k, so the f0 law is two lines that meet
at the top part's threshold. Over the specified span of 10 kHz to 40 kHz it is fitted as

f0 = k_main (2 VC - VT_main) + k_top max(0, 2 VC - VT_top)

in relative error to the tune bench's eight points between the 10 kHz and 40 kHz settings. The
floors are folded into the main line, so the law holds inside the span only. Below 10 kHz the
floors take over, and f0 at VC = 0.7 V lies between 3.2 kHz and 6.1 kHz over the corners and
crossings.

| Corner | Run | k_main (kHz/V) | VT_main (V) | k_top (kHz/V) | VT_top (V) | Largest error |
|---|---|---|---|---|---|---|
| tt | sign-off, extracted | 22.61 | 1.587 | 32.56 | 2.585 | 2.0% |
| ss_cold | sign-off, extracted | 25.05 | 1.868 | 30.30 | 2.811 | 1.7% |
| ff_hot | sign-off, extracted | 20.03 | 1.228 | 25.45 | 2.208 | 2.7% |
| ss_hot | crossings, schematic | 17.93 | 1.541 | 21.15 | 2.440 | 1.5% |
| ff_cold | crossings, schematic | 27.49 | 1.601 | 11.85 | 2.149 | 2.2% |
| ff_hot_lv | crossings, schematic | 20.87 | 1.239 | 27.38 | 2.164 | 2.4% |
| ss_cold_hv | crossings, schematic | 25.19 | 1.861 | 26.26 | 2.843 | 2.0% |
| ss_hot_low | crossings, schematic | 18.07 | 1.314 | 26.52 | 2.354 | 2.3% |

The bandwidth law at f0 = 20 kHz is a line above 3 kHz,

BW = k0 (2 VC0 - V0),

fitted in relative error to the points of the datasheet's bw_sweep run (twelve equal VC0 steps
from 0.7 V to VDD/2 with f0 trimmed to 20 kHz at the nominal VC0) whose bandwidth is at least
3 kHz. Below 3 kHz R0 turns on gradually beside its floor, and the narrowest bandwidth, at
VC0 = 0.7 V, is 0.81 kHz to 1.79 kHz over the corners (sign-off run). A setting near 2 kHz is therefore best found by a trim.

| Corner | Run | k0 (kHz/V) | V0 (V) | Valid from VC0 | Largest error |
|---|---|---|---|---|---|
| tt | datasheet, extracted | 9.15 | 1.630 | 1.045 V | 0.7% |
| ss_cold | datasheet, extracted | 10.51 | 1.936 | 1.177 V | 0.5% |
| ff_hot | datasheet, extracted | 8.17 | 1.290 | 0.886 V | 1.6% |

The trim searches of the sign-off run (extracted) found the controls below for the
specification's points. VC for 20 kHz is searched at the nominal VC0 of 1.03 V, and each VC0 at
that VC.

| Corner | VC for 10 kHz | VC for 20 kHz | VC for 40 kHz | VC0 for 2 kHz | VC0 for 4 kHz | VC0 for 8 kHz |
|---|---|---|---|---|---|---|
| tt | 1.012 V | 1.233 V | 1.447 V | 0.890 V | 1.034 V | 1.251 V |
| ss_cold | 1.131 V | 1.332 V | 1.549 V | 1.028 V | 1.157 V | 1.350 V |
| ff_hot | 0.861 V | 1.095 V | 1.317 V | 0.728 V | 0.892 V | 1.131 V |

The law bench checks each law against the quad equation at tt, with each quad's own resistance
measured in the same deck. On the extraction f0 keeps within 2.77% of its law and the bandwidth
within 4.80% (each at most 5%). The bandwidth's margin is small, because the phase lead that keeps
the loop from ringing up at ff_hot widens the band at tt.

![f0 against VC and bandwidth against VC0](datasheet_laws.png)

f0 against VC from the tune bench of the sign-off run at tt, ss_cold and ff_hot (extracted, points,
with the fitted law over the span as a solid line) and at the five crossings (crossings run,
schematic, dashed). Bandwidth against VC0 at f0 = 20 kHz from the datasheet's bw_sweep runs
(extracted), with the fitted line dotted. The dotted horizontal lines mark 10 kHz and 40 kHz, and
2 kHz and 8 kHz.

## Electrical characteristics

Every row of the specification's limits, from the sign-off run on the extraction. Min and max are
taken over tt, ss_cold and ff_hot, or over the mismatch samples at tt where the row names them.
Typ is the tt figure without mismatch.

| Parameter | Conditions | Limit | Min | Typ | Max | Worst at |
|---|---|---|---|---|---|---|
| f0, lowest setting | VC = 0.7 V | at most 10 kHz | 3.18 kHz | 3.99 kHz | 6.00 kHz | ff_hot |
| f0, highest setting | VC = VDD/2 | at least 40 kHz | 43.63 kHz | 65.66 kHz | 81.98 kHz | ss_cold |
| f0, lowest setting, 20 mismatch samples | VC = 0.7 V, tt | at most 10 kHz | 3.949 kHz | 3.994 kHz | 4.079 kHz | sample 20 |
| f0, highest setting, 20 mismatch samples | VC = VDD/2, tt | at least 40 kHz | 65.12 kHz | 65.66 kHz | 66.95 kHz | sample 14 |
| f0 against a best-fit line in VC (stretch) | 10 to 40 kHz | at most 5% | 25.7% | 30.7% | 34.2% | ff_hot |
| Narrowest bandwidth | VC0 = 0.7 V, f0 = 20 kHz | at most 2 kHz | 813 Hz | 1053 Hz | 1792 Hz | ff_hot |
| Widest bandwidth | VC0 = VDD/2, f0 = 20 kHz | at least 8 kHz | 12.75 kHz | 15.17 kHz | 17.37 kHz | ss_cold |
| f0 shift with VC0 | 2 to 8 kHz, f0 = 20 kHz | at most 5% | 0.16% | 0.23% | 0.27% | ss_cold |
| Gain at f0 | bandwidth 2, 4 and 8 kHz, f0 = 20 kHz, worst of the three | -1 dB to +1 dB | -0.39 dB | -0.39 dB | -0.22 dB | tt |
| Gain at f0, 20 mismatch samples | nominal controls, tt | -1 dB to +1 dB | -0.17 dB | -0.13 dB, mean | -0.11 dB | sample 20 |
| Output noise | 1 to 100 kHz, f0 = 20 kHz, bandwidth 4 kHz | at most 150 uV | 66.9 uV | 83.7 uV | 107.7 uV | ff_hot |
| Output noise (stretch) | as above | at most 90 uV | 66.9 uV | 83.7 uV | 107.7 uV | ff_hot, missed |
| THD | 100 mV peak at f0, worst of 10, 20 and 40 kHz, bandwidth 4 kHz | at most -40 dB | -44.8 dB | -44.8 dB | -42.8 dB | ss_cold |
| THD, 10 mismatch samples | as above, tt | at most -40 dB | -45.2 dB | -44.8 dB | -42.5 dB | sample 1 |
| Supply current at idle | tt only | at most 200 uA | | 139.7 uA | | tt |
| f0 against its law | tt only, three VC settings | at most 5% | | 2.77% | | tt |
| Bandwidth against its law | tt only, three VC0 settings | at most 5% | | 4.80% | | tt |
| Tone at f0 after power-up | 50 mV at f0 with 50 mV at f0/10, nominal controls | -1 dB to +1 dB | -0.63 dB | -0.14 dB | +0.01 dB | ss_cold |
| Rejection of the f0/10 tone | as above | at least 20 dB | 30.5 dB | 31.1 dB | 31.1 dB | ff_hot |
| Ring ratio after a kick | VC = VDD/2, VC0 = 0.7 V, envelope at 2 ms over 1 ms | at most 0.3 | 0.050 | 0.050 | 0.275 | ff_hot |
| Largest gain from 1 MHz to 100 MHz | VC = VDD/2, VC0 = 0.7 V | at most -20 dB | -61.4 dB | -60.5 dB | -56.7 dB | ff_hot |
| Model f0 against the transistors, worst of a 4 by 4 grid of VC and VC0 | every corner, sign-off run | at most 3% | 0.33% | 0.33% | 0.42% | ss_cold |
| Model bandwidth against the transistors, same grid | every corner, sign-off run | at most 5% | 0.70% | 2.65% | 3.96% | ff_hot |
| Untrimmed f0 spread, sigma over mean (reported) | nominal controls, tt, 20 samples | none | | 0.54% | | |
| Untrimmed output offset from VCM, mean -/+ 3 sigma (reported) | nominal controls, tt, 20 samples | none | -28.2 mV | | +24.4 mV | |

The core run repeats f0 at both ends of VC and the output noise on the same extraction, with the
same figures. The nominal controls are VC = 1.10 V and VC0 = 1.03 V, about 14 kHz and 4 kHz at tt.
The f0 error budget (`make budget`, schematic blocks with the extracted wiring, design notes
section f0 error budget) predicts a spread of 0.62% at the nominal controls against the 0.54%
measured, with the quad thresholds carrying 96% of its variance, and the shifts to ss_cold and
ff_hot within 0.52% of ln f0.

At the crossings the project's own rows give these figures (crossings run, schematic). Each is
the row that the crossing threatens.

| Parameter | Limit | ss_hot | ff_cold | ff_hot_lv | ss_cold_hv | ss_hot_low |
|---|---|---|---|---|---|---|
| f0 at VC = 0.7 V | at most 10 kHz | 3.53 kHz | | 6.09 kHz | | 5.74 kHz |
| f0 at VC = VDD/2 | at least 40 kHz | 43.95 kHz | | | | |
| f0 at VC = VDD/2, worst of 10 mismatch samples | at least 40 kHz | 43.51 kHz | | | | |
| Narrowest bandwidth | at most 2 kHz | 1032 Hz | | | | |
| Widest bandwidth | at least 8 kHz | 9.48 kHz | | | | |
| f0 shift with VC0 | at most 5% | 0.34% | | | | |
| Gain at f0, bandwidth 2, 4 and 8 kHz | -1 dB to +1 dB | -0.38 dB | -0.34 dB | | -0.39 dB | |
| THD, worst of 10, 20 and 40 kHz | at most -40 dB | | -41.7 dB | -44.9 dB | -46.3 dB | -46.1 dB |
| Tone at f0 after power-up | -1 dB to +1 dB | | +0.07 dB | | -0.52 dB | |
| Rejection of the f0/10 tone | at least 20 dB | | | 30.7 dB | | |
| f0 against a best-fit line in VC (stretch) | at most 5% | 33.4% | 12.6% | 35.8% | 21.3% | 39.3% |

At the ends of the span the project's span configuration gives these figures (span run,
extracted). The gain row holds VC0 at each of the 2, 4 and 8 kHz settings found at f0 = 20 kHz
while VC takes f0 to 10 kHz and to 40 kHz, and reads the worst of the six.

| Parameter | Limit | tt | ss_cold | ff_hot | ss_cold_hv | tt_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| Gain at f0, f0 = 10 and 40 kHz | -1 dB to +1 dB | -0.38 dB | -0.29 dB | +0.52 dB | -0.27 dB | -0.36 dB | -0.51 dB |
| Gain at f0, 8 mismatch samples | -1 dB to +1 dB | | | | -0.87 dB to -0.12 dB | -1.21 dB to +0.15 dB, missed | |
| Ring ratio after a kick, VC = VDD/2, VC0 = 0.7 V | at most 0.3 | | | | 0.158 | | |
| Ring ratio, 10 mismatch samples | below 1 | | | | 0.091 to 0.287 | | |

The mismatch row misses in one sample at tt_cold, at 10 kHz with the 2 kHz setting, and is on the
pending list. Its worst at 40 kHz is -0.64 dB.

## Frequency response

![response at tt](datasheet_response.png)

|H| at tt from the sign-off run (extracted). On the left, five of the tune bench's VC settings at
the nominal VC0 of 1.03 V. On the right, the bw bench's VC0 settings with f0 trimmed to 20 kHz,
the control ends and the searches for 2, 4 and 8 kHz.

## Noise

![output noise density](datasheet_noise.png)

Output noise density at OUT with f0 trimmed to 20 kHz and the bandwidth to 4 kHz, from the
sign-off run's noise bench at tt, ss_cold and ff_hot (extracted). The integrated figure from
1 kHz to 100 kHz is 66.9 uV to 107.7 uV against the specification's 150 uV. The largest single
share at tt is 21.4 uV, from xa2.xmn2, one nMOS of the second CFOA's lower Z mirror. The Z mirrors
hold 61% to 66% of the noise power at the three corners, and the filtered bias lines 2.0% to 2.6%
(README, Noise).

## Distortion

The datasheet's thd_sweep runs (extracted) trim f0 to seven settings, trim the bandwidth to 4 kHz
there and trim f0 again, then take THD at 100 mV peak over ten periods after 1 ms of settling.
They run the thd bench's own setting, so they agree with the sign-off run at 10, 20 and 40 kHz.

| f0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 kHz | -48.1 dB | -44.7 dB | -44.3 dB |
| 15 kHz | -48.5 dB | -44.1 dB | -46.4 dB |
| 20 kHz | -48.2 dB | -43.9 dB | -45.1 dB |
| 25 kHz | -45.4 dB | -42.5 dB | -43.2 dB |
| 30 kHz | -44.1 dB | -42.5 dB | -43.0 dB |
| 35 kHz | -44.3 dB | -42.6 dB | -43.7 dB |
| 40 kHz | -44.8 dB | -42.8 dB | -44.4 dB |

The worst THD lies between the thd bench's settings, at 30 kHz at each corner and also at 25 kHz at
ss_cold, where the top parts of R1 and R2 have turned on, 0.3 dB to 1.3 dB above the worst of 10,
20 and 40 kHz. The worst figure over the range is -42.5 dB, at 25 kHz and 30 kHz at ss_cold. In mismatch the worst sample at tt reads
-42.5 dB at 10 kHz (sign-off run). At the crossings the worst is -41.7 dB, at 10 kHz at ff_cold
(crossings run, schematic).

![THD against f0](datasheet_thd.png)

THD at 100 mV peak at f0 with the bandwidth trimmed to 4 kHz. The lines are the datasheet's
thd_sweep runs (extracted) at seven f0 settings, the crosses the sign-off run's ten mismatch
samples at tt (extracted) and the open squares the crossings run at ff_cold, ff_hot_lv,
ss_cold_hv and ss_hot_low (schematic), each at the thd bench's 10, 20 and 40 kHz.

## Supply current

The idd bench averages the supply current from 2.5 ms to 3 ms after power-up and splits it by
block. The limit of 200 uA binds at tt only.

| Corner | Run | Core | vcmgen | bias | leadbias | Total |
|---|---|---|---|---|---|---|
| tt | sign-off, extracted | 80.8 uA | 47.7 uA | 10.2 uA | 0.9 uA | 139.7 uA |
| ss_cold | datasheet, extracted | 83.3 uA | 41.9 uA | 10.1 uA | 1.2 uA | 136.6 uA |
| ff_hot | datasheet, extracted | 136.4 uA | 54.1 uA | 10.2 uA | 0.9 uA | 201.7 uA |

At ff_hot the current is 1.7 uA over 200 uA, where the limit does not bind. The lead's replica
draws 1.15 uA at every corner and the lead bias 0.9 uA to 1.2 uA. The ss_cold and ff_hot figures
come from the datasheet's bench `supply`, a copy of the idd bench that carries no row, so that
the typical-only limit is not judged at corners where it does not bind.

## Start-up and settling

The settle bench ramps VDD and the control pins together over 10 us with VC = 0.7 V, steps VC to
VDD/2 at 6 ms and back to 0.7 V at 12 ms with 10 us edges, and demodulates f0 from the phase of
a 50 mV tone at each end's f0. Each time is the end of the last two-period window whose f0 lies
more than 1% from its final value, so it can read up to two periods of the tone long. The
plan's budget is 5 ms at every corner.

| Event | tt | ss_cold | ff_hot |
|---|---|---|---|
| power-up, VC = 0.7 V | 1.65 ms | 1.84 ms | 1.58 ms |
| VC from 0.7 V to VDD/2 | 1.29 ms | 1.85 ms | 0.92 ms |
| VC from VDD/2 to 0.7 V | 1.65 ms | 1.59 ms | 1.48 ms |

These are the datasheet's settle runs (extracted). The time is set by the gate nets of R1 and R2,
which charge through their 40 MOhm lines. The func bench powers the channel up in the same way and
records its tone from 1.3 ms on (the tone rows above).

## Application notes

Control DACs. The four control pins draw no DC current. VBP and VBN go straight to R0's gates,
and VFP and VFN reach the gates of R1 and R2 through the gate drives' 40 MOhm poly lines. Every
bench drives each pin through 10 kOhm, and no other source resistance was simulated. In the noise
bench at tt the four 10 kOhm resistors add under 0.01 uV to the output noise. The DACs must be
referenced to the VCM pin, because the quads see VC as the difference from VCM. At tt the f0 law
gives 45 kHz per volt of VC at 10 kHz, so an error of 10 mV in VC moves f0 there by about 4.5%.
After a step of VC, f0 takes up to 1.9 ms to settle within 1% at tt, ss_cold and ff_hot,
whatever the DAC's own speed. With fast transistors against high poly and MIM the gate nets
charge more slowly, and settling takes longer than at those corners.

VCM loading. VCM is the far end of R2 and the return of the output load, of the front end and
of the control DACs, so its output resistance is in series with R2. The plan's budget is at most
5 kOhm. The vcmgen block bench (datasheet run, schematic of vcmgen and bias, loaded by 1 MOhm
and 10 pF) gives the figures below. A 2 uA step into VCM overshoots by 1.2% to 2.0% of the
change that VCM shows 39 us after the step, before VCM has settled.

| Corner | VCM offset from VDD/2 | Output resistance at 20 kHz | VCM noise at 20 kHz |
|---|---|---|---|
| tt | +9.4 mV | 1765 Ohm | 21.1 nV/rtHz |
| ss_cold | +17.5 mV | 1630 Ohm | 16.2 nV/rtHz |
| ff_hot | -1.4 mV | 1945 Ohm | 27.7 nV/rtHz |

Any further load on VCM adds its signal current times this resistance to R2's far end and to
the reference of IN, and a DC load moves VCM by its current times the same resistance. No load
beyond the benches' own was simulated. VCM settles within 1 mV about 1.1 ms after a 10 us supply
ramp at ss_cold (design notes, Mid-rail start-up, schematic).

Input. IN sits at VCM for DC. The benches drive it from 1 kOhm, which adds to R0 in the bandwidth
law. At the narrowest settings R0's conductance follows the signal, so a DC voltage across R0 moves
the gain at f0. In one mismatch sample at tt, -40 C, with the 2 kHz setting at 10 kHz, shifting
IN's DC by 17.8 mV either way moved the gain by 0.9 dB to 1.0 dB (design notes, Gain at 10 kHz in
mismatch). The untrimmed output offset from VCM is -28.2 mV to +24.4 mV (mean -/+ 3 sigma of 20 samples
at tt, sign-off run, extracted).

Bias. IBIAS takes 5 uA into an nMOS diode to VSS. The pin carries no block current, since the
bias block mirrors it into its own gate lines.

## Layout

`layout/core.py` draws `bpf_core` with klayout.db from the kit's own Magic device generators. The
core measures 742.0 um by 769.0 um (570,600 um2). DRC finds no violation in the KLayout deck or in
Magic's full rules, LVS matches 314 devices and 12 ports, and the extraction adds 13.11 pF of
wiring capacitance (core run). Antenna rules were not run, and the density rules are not
applied to this cell. Each CFOA has a row of its own, the quads' main pairs of R1 and R2
are interdigitated with dummies at both ends, C1 and C2 are arrays of forty 25 um units each, and
the gate drives' 164 mm of poly stand beside them as forty snaked lines. The bias, vcmgen and
leadbias blocks are not drawn, and the leads' gate LG is a port of the core for leadbias.

![drawn core](core_layout.png)

## Behavioural model

`model/bpf.va` is a Verilog-A model of the cell `bpf` with the same pins, compiled for ngspice by
OpenVAF (`make model` writes `build/model/bpf.osdi`). It holds the channel's node equations with
each quad's conductance from a table over its control, the floors, the phase-lead resistors, the
CFOA port impedances, current gain, Z-node loss and lags, the W loads, the VCM pin resistance,
the output noise of the resistors, Z mirrors and X followers, and the quadratic and cubic terms
of the f0 quads' current. It is fitted at each corner by the sign-off bench `model` from block runs
of the two drawn CFOAs cut from the extraction, of the schematic quads with their gate drives, and
of the passive parts copied from the extraction, with the extracted wiring capacitance added. It
is not valid outside 0.5 V to 1.8 V of VC and VC0, where its tables end.

The model follows the extracted core within 0.42% in f0 and 3.96% in bandwidth over VC of 1.0 to
1.55 V and VC0 of 0.8 to 1.25 V at tt, ss_cold and ff_hot (sign-off run, table above). The
records below come from the model alone at VC0 = 1.03 V (model run). The dynamic range is the
output's rms at the input level that gives -40 dB THD, over the output noise from 1 kHz to 100 kHz.

| Corner | f0 | Bandwidth | Output noise | Input at -40 dB THD | Dynamic range |
|---|---|---|---|---|---|
| tt | 10 kHz | 3.95 kHz | 88.2 uV | 214 mV | 63.8 dB |
| tt | 20 kHz | 3.96 kHz | 86.1 uV | 308 mV | 65.8 dB |
| tt | 40 kHz | 3.95 kHz | 93.8 uV | 437 mV | 64.1 dB |
| ss_cold | 10 kHz | 2.05 kHz | 94.8 uV | 254 mV | 63.1 dB |
| ss_cold | 20 kHz | 2.05 kHz | 94.1 uV | 383 mV | 64.6 dB |
| ss_cold | 40 kHz | 1.96 kHz | 111.0 uV | 682 mV | 62.5 dB |
| ff_hot | 10 kHz | 6.34 kHz | 89.8 uV | 212 mV | 64.0 dB |
| ff_hot | 20 kHz | 6.31 kHz | 87.8 uV | 281 mV | 65.8 dB |
| ff_hot | 40 kHz | 6.12 kHz | 97.3 uV | 339 mV | 64.1 dB |

The model's THD at 100 mV is 2.4 dB to 7.0 dB lower than the extracted core's at tt, because the
CFOAs' own even order is not in it, so these dynamic ranges are high by up to that much at 40 kHz.
Its noise at 20 kHz at tt is 2.8% over the noise bench's on the extraction. The design notes,
section Behavioural model, give the fit and its failures.

## Lock loop parts

The parts of an f0 lock loop are built beside the channel. The loop itself, which closes them around
the channel in ngspice, is not built yet, so no figure below is of a lock on transistors.

The phase front end `phasefront` turns the tones at IN and OUT into the logic levels CI and CO for
the lock logic. Each input is coupled to VCM through 20 pF of MIM and 8 MOhm of poly, a corner near
1 kHz, which removes its DC offset from VCM. Transmission gates exchange the two paths while SWAP is
high. Each path amplifies about 25 times with a pole near 50 kHz, is coupled again, and ends in a
comparator `cmp` with a small hysteresis whose last inverter runs on VDDD.

| Pin | Direction | Function |
|---|---|---|
| IN | input | the channel's input tone, about VCM, 50 to 200 mV peak |
| OUT | input | the channel's output tone, about VCM, 1 to 200 mV peak, up to 25 mV of offset |
| VCM | input | mid-rail, the couplings' reference |
| SWAP | input, VDDD | low: IN to CI and OUT to CO; high: exchanged |
| CI, CO | output, VDDD | path 1's and path 2's comparators, high while the input lies above VCM |
| NB, PB | input | the bias cell's gate lines (PB is unused) |
| VDD, VDDD, VSS | supply | 3.3 V, the logic's 1.8 V, ground |

The figures come from the phasefront bench of `signoff run signoff/lockloop.toml` in the CI run
of commit 7f4894f, on the schematic of both cells with estimated wire loads. The mismatch range
is of ten samples at tt, and the ss_cold and ff_hot columns are without mismatch.

| Figure | tt, 10 samples | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| phase difference of the paths at 10 kHz, 50 mV (degree) | -0.478 to 0.401 | -0.0001 | -0.00005 | -0.0002 | 0.5 |
| phase difference of the paths at 40 kHz, 50 mV (degree) | -0.684 to 0.405 | -0.0008 | -0.0007 | -0.0008 | 0.5, missed in one sample |
| smallest OUT tone timed at 10 and 40 kHz (mV peak) | 0.3 to 1 | 0.3 | 0.5 | 0.5 | 1 |
| CI edge errors, 50 mV at 10 kHz with 5 mV rms of noise, 18 periods | 0 | 0 | 0 | 0 | 0 |
| current from VDD (uA) | 9.77 to 11.05 | 10.58 | 10.17 | 10.95 | 20 at tt |

From VDDD the cell draws switching current only (by design, not measured). Its inputs load IN and
OUT with 8 MOhm in series with 20 pF.

The lock logic `lockctl` is synthesisable SystemVerilog on sky130hd at 1.8 V, clocked at 1 MHz.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 1 MHz from the chip |
| RST_N | input | asynchronous reset, active low: CODE 512, LOCKED and SWAP low |
| LOCK | input | 1 tracks, 0 holds the code with no dither |
| LOAD, CODE_IN[9:0] | input | LOAD takes CODE_IN, and the tracker starts from it |
| CI, CO | input | the phase front end's comparators |
| CODE[9:0] | output | the code of the chip's f0 DAC, VC = 0.6 V + code (VDD/2 - 0.6 V)/1023 |
| LOCKED | output | high once the code has settled about the tone |
| SWAP | output | the exchange, to the phase front end |

The loop needs of the chip's f0 DAC 10 bits, a monotonic law referred to VCM, and settling within
0.1 ms. On its bench in Icarus around a behavioural model of the channel (`make logic`, 322 checks,
none failed), lock from reset takes at most 34.5 ms over 10 to 40 kHz at 50 and 200 mV at the three
corners, the zero-phase f0 stays within 0.54% of the tone after lock, and no tone, 3 kHz and 45 kHz
never raise LOCKED. The stock OpenROAD flow routes it with no DRC or antenna violation, with setup
slack of 4.17 ns and 4.77 ns and hold slack of 0.42 ns and 0.16 ns at the slow and fast Liberty
corners with a 5% derate, and no output is unknown after reset on the routed netlist.

## Open items

The pending list holds every row not yet met and every part not yet built.

| Item | State | Best figure |
|---|---|---|
| Row labels of the sign-off tool | the tool labels extracted rows as schematic | not a figure |
| Path difference of the phase front end at 40 kHz, 10 mismatch samples | missed in one sample | 0.684 degree against 0.5 |
| f0 lock loop closed in ngspice, its rows and the model's lock record | not built | not a figure |

Two stretch rows are missed and gate nothing. f0 lies 25.7% to 34.2% from its best-fit line in VC
at the corners and 12.6% to 39.3% at the crossings, against 5%, because the law bends where the
top parts of R1 and R2 turn on. The output noise is 66.9 uV to 107.7 uV against the stretch row's
90 uV, missed at ff_hot only.
