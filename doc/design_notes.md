# Design notes

Each design failure met while building the channel, with its cause and its fix. Figures are
from the schematic at the corner named, run with `signoff sim signoff/bpf.toml BENCH --corner C`.

## Q enhancement at the top of the tuning range

The first whole-channel run at tt gave a gain at f0 that rose from -0.3 dB at 4 kHz to +5.6 dB at
58 kHz, with the bandwidth falling from 3.87 kHz to 1.95 kHz at the nominal VC0. The CFOAs' excess
phase (X-to-Z and Z-to-W lag of about 0.4 degree each at 40 kHz) acts as negative damping that
grows with f0. A 1 kOhm res_high_po in series with each of C1 and C2 puts a zero near 3 MHz whose
phase lead also grows with f, and the bandwidth then stays within 4.6% of its low-f0 value from
4 kHz to 58 kHz at tt.

The resistor was retuned twice as the CFOA changed, to 1 kOhm and then to 0.74 kOhm. The section
on phase lead against corners below gives the reason.

## Sweep too coarse for a narrow peak

The tune bench first swept at 50 points a decade. At the top of the range the -3 dB band was
narrower than one sweep step and the extraction rightly refused a centre frequency. The bench
now sweeps at 200 points a decade.

## Noise shares that did not add up

The noise bench checks that the per-device shares add up to the total within 2%. The first run
missed by 2.8% because ngspice names resistor entries `onoise_r...` and MOS entries
`onoise.m...`, and only the second form was read. Both are read now.

## R0 could not reach 2 kHz with the R1 quad

With the R1/R2 quad reused for R0, the quad alone is 1.17 MOhm at VC0 = 0.7 V at ff_hot, so the
narrowest bandwidth is about 4 kHz. R0 is a separate cell, `quad_narrow`, with about 0.22 of the
quad's k, and reaches 1.6 kHz at ff_hot.

## CFOA X-port current

The plan's 2 uA a side gives rx of about 17 kOhm at 105 C, because the kit's weak-inversion slope
is about 2 there. The X stage runs at about 4 uA a side, which gives 9.8 kOhm at ss_hot.

## Divider noise

A 2 x 100 kOhm divider gives about 35 nV/rtHz on VREF at 105 C with res high, against 30 nV. The
divider is 2 x 66 kOhm with 3.9 pF of MIM on VREF.

## Mid-rail noise

The first vcmgen follower had 155 to 203 nV/rtHz of output noise at 20 kHz. VCM is the far end of
R2, so this noise enters as R2's own does (about 51 nV/rtHz), and it was the largest share of the
channel's output noise, 121 uV at tt and 150.5 uV at ff_hot. Most of it was the NB line's noise,
copied into the follower's gate drives. Each output gate now takes its diode voltage through
8 MOhm of res_high_po into 15 pF of MIM, a pole near 1.3 kHz, and the n output device is 2 um long
for its flicker noise. VCM noise is 17 to 29 nV/rtHz over the corners, and the channel's output
noise is 95 uV at tt and 120 uV at ff_hot.

## Distortion at the bottom of the tuning range

The quads are sized for 40 kHz at the slowest corner, so at 10 kHz the overdrive 2VC - VT is only
0.13 to 0.2 V, and the pMOS, whose threshold is 0.04 to 0.17 V above the nMOS's, barely conducts.
The nMOS alone then sees a 100 mV swing of the order of its overdrive. With the first CFOA, THD at
f0 = 10 kHz was -29.5 dB at tt, -21.8 dB at ss_cold and -37.0 dB at ff_hot, while 20 kHz and 40 kHz
met -40 dB at tt.

Three attempts were run on the whole channel with the thd bench (`--samples 0`), each giving
THD at 10, 20 and 40 kHz.

| Attempt | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 1. pMOS gate line PGATE from a replica of the threshold gap (cell `gateshift`) | -39.9 / -43.0 / -58.1 | -33.0 / -47.5 / -54.0 | -35.8 / -38.6 / -50.8 |
| 2. as 1, with the quad pMOS length 3.05 um raised to 3.45 um | -40.2 / -50.5 / -54.7 | -32.6 / -44.9 / -50.3 | -36.4 / -43.3 / -62.1 |
| 3. as 1, with the top-end clamp of PGATE doubled | -39.9 / -43.0 / -58.1 | -33.0 / -47.5 / -53.3 | -35.8 / -38.6 / -50.9 |

The gate line removes the even-order cause (HD2 of -64 dB at tt and 10 kHz), and third-order
distortion of the quad current is then the floor. A quad-only bench showed that HD3 does not move
with the gate offset, the floor share, the split of VC between the gates, or two quads in series.
It falls only with a lower k or a smaller swing across R1 and R2, and replacing the quads with linear
resistors gives -60 to -71 dB, so the CFOAs are not the source. Attempt 2 costs 5% of f0 at
VC = VDD/2, which ss_hot cannot spare, so the design carries attempt 1 with the first clamp.
Closing the row needs a change of architecture, such as gates and wells that follow the midpoint
of each quad's terminals, or a lower k with a separate element for the top of the range. The row
stays listed in `signoff/pending` with its best figures.

## Mid-rail start-up

Filtering the vcmgen output gates (8 MOhm into 15 pF) takes VCM 1.1 ms to settle within 1 mV after
a 10 us supply ramp at ss_cold, against about 15 us before. The func bench, which powers the
channel up and measures after 1.3 ms, gave the same tone gain and rejection as before within
0.1 dB at tt and ss_cold.

## Mid-rail output resistance

VCM's 3.4 kOhm carried R2's return current back into IN (through the front end's reference) and
into the wells, which took about 2.4% off the bandwidth against its law and pushed law_bw_tt to
6.3%. The follower's output devices are twice as wide, which gives 1.8 kOhm at tt for 8 uA more
supply current.

## Phase lead against corners

With the second CFOA (longer p devices, stronger W stage), 1.15 kOhm lead resistors kept the ring
ratio at 0.06 at ss_cold but put 6.3% on law_bw_tt, because the lead grows as f while the CFOAs'
lag grows faster and differs by corner. With 1 kOhm and the R0 floor at 3.5 MOhm instead of
4 MOhm, law_bw_tt was 3.2% and the ring ratio 0.12 at ss_cold, but 0.70 at ff_hot, where f0
reaches 70 kHz and the X and W ports were inductive (206 Ohm and 89 Ohm of reactance at 50 kHz).
The third CFOA doubles the level-shift currents, which halves the gate-drive resistance of the X
and W stages and so their reactance, and strengthens the W stage. Its lag at 70 kHz, X to Z, Z to
W and both port reactances against 50 kOhm, is 1.37 degree at tt and 1.83 degree at ff_hot, about
30% less than before. With 0.74 kOhm lead resistors the ring ratio is 0.072 at ff_hot and law_bw_tt
is 3.5% (block and filter runs with `--samples 0`).

## Tone gain at the slow, cold corner

The func bench passes a 50 mV tone at the small-signal f0 with a second 50 mV tone at f0/10, and
at ss_cold its tone gain is -0.99 dB against the limit of -1 dB (`signoff run signoff/bpf.toml`,
where tt gives -0.26 dB). At ss_cold the nominal controls put f0 at 14.8 kHz, where the quad
overdrive is small. The same run with both tones at 20 mV gives -0.32 dB
(`signoff sim signoff/bpf.toml func --corner ss_cold` on a copy of the bench), so the loss grows
with amplitude. The quad conductance compresses under the swing, which moves the large-signal peak
away from the small-signal f0. This is the same quad nonlinearity that holds THD at 10 kHz above
-40 dB, and the row has almost no margin until that is fixed.

## Tuning points outside the span

The tune bench stepped VC from 0.7 V to VDD/2 in twelve equal steps and fitted the line over the
points that fell between 10 and 40 kHz. At the ff_cold crossing f0 runs from 5.2 to 106 kHz, so
only two points fell in the span and the post exited with no figure. The bench now searches VC
for 10 kHz and for 40 kHz and fits the line over eight points between them. At ff_cold the two
searches end at 9.999 kHz and 39.97 kHz with all eight points in the span. Both decks were run
with `signoff sim signoff/crossings.toml tune --corner ff_cold` on the schematic.

## Line error over the whole span

With the span's ends searched, the line fit reaches down to 10 kHz, which the twelve-step grid
never did (its lowest point in the span was near 13 kHz at tt). The error against the best-fit
line rose from 0.55% to 3.98% at tt, and reads 2.14% at ss_cold and 7.60% at ff_hot, so the
stretch row of 5% is now missed at ff_hot (`signoff sim signoff/bpf.toml tune --corner C`,
schematic). The largest error is at the 10 kHz point at every corner and crossing but ss_cold.
At the typical and fast corners it lies 4% to 14% above the line, because the R1 and R2 floors
(0.8 MOhm each) still carry a large share of the conductance there. At ss_hot it lies 5.6% below
the line, where the quads are close to threshold at 10 kHz. The quad drive's change of k is
expected to move this point, and the figure stays printed until then.

## Phase demodulation in the settle bench

The settle bench takes f0 from the output's phase against a tone at the final f0, since
tan(phase) = Q (f0/f - f/f0) near resonance. A first cut fitted the tone together with an offset
and a drift over a window of one period, and at VC = 0.7 V, where Q is only 1.1, its f0 estimate
swung by more than the 1% band from window to window on a settled output. A drift term over one period
is nearly collinear with the tone's own sine, which amplifies the simulator's small errors. Over
two periods, with the other tone fitted beside it, the phase at tt scatters by 0.02 degree at
VC = 0.7 V and 0.1 degree at VDD/2, both under 0.03% of f0.

Each time below is the end of the last two-period window whose f0 lies more than 1% from the
final value, so it can read up to two periods of the tone long, 0.45 ms at the low end at tt. The
budget is 5 ms (`signoff sim signoff/bpf.toml settle --corner C`, schematic).

| Event | tt (ms) | ss_cold (ms) | ff_hot (ms) |
|---|---|---|---|
| power-up, VC = 0.7 V, DAC pins ramping with VDD | 1.01 | 1.39 | 0.69 |
| VC from 0.7 V to VDD/2 | 0.08 | 0.05 | 0.08 |
| VC from VDD/2 to 0.7 V | 0.58 | 0.84 | 0.25 |

## Crossings

Every channel bench was run once at each crossing of `signoff/crossings.toml` with
`signoff sim signoff/crossings.toml BENCH --corner C --samples 0`, on the schematic. Figures
past the specification's limit are in bold.

| Figure | Limit | ss_hot | ff_cold | ff_hot_lv | ss_cold_hv | ss_hot_low |
|---|---|---|---|---|---|---|
| f0 at VC = 0.7 V | at most 10 kHz | 4.22 kHz | 5.21 kHz | 7.81 kHz | 3.24 kHz | 6.60 kHz |
| f0 at VC = VDD/2 | at least 40 kHz | 40.53 kHz | 105.5 kHz | 62.37 kHz | 67.95 kHz | 52.43 kHz |
| f0 against its best-fit line (stretch) | at most 5% | **5.63%** | **14.4%** | **7.46%** | 2.84% | **5.08%** |
| narrowest bandwidth, f0 = 20 kHz | at most 2 kHz | 986 Hz | 1243 Hz | 1741 Hz | 825 Hz | 1454 Hz |
| widest bandwidth, f0 = 20 kHz | at least 8 kHz | 9.39 kHz | 26.5 kHz | 15.3 kHz | 16.0 kHz | 12.2 kHz |
| f0 shift with VC0 | at most 5% | 0.33% | 0.07% | 0.11% | 0.27% | 0.24% |
| gain at f0, bandwidth at 2, 4 and 8 kHz | -1 dB to +1 dB | -0.19 dB | -0.32 dB | +0.13 dB | -0.27 dB | +0.10 dB |
| output noise, 1 kHz to 100 kHz | at most 150 uV | 91.5 uV | 96.7 uV | 115.2 uV | 86.0 uV | 114.0 uV |
| THD at f0 = 10 kHz | at most -40 dB | -45.1 dB | **-30.1 dB** | **-39.6 dB** | **-33.7 dB** | **-34.6 dB** |
| THD at f0 = 20 kHz | at most -40 dB | -43.2 dB | **-35.3 dB** | **-39.0 dB** | -45.5 dB | -42.1 dB |
| THD at f0 = 40 kHz | at most -40 dB | -52.6 dB | -44.5 dB | -47.6 dB | -56.4 dB | -49.5 dB |
| tone at f0 after power-up | -1 dB to +1 dB | -0.16 dB | -0.46 dB | +0.19 dB | **-1.02 dB** | +0.03 dB |
| rejection of a tone at f0/10 | at least 20 dB | 33.5 dB | 36.8 dB | 33.4 dB | 38.6 dB | 34.0 dB |
| ring ratio after a kick | at most 0.3 | 0.034 | 0.014 | 0.037 | 0.032 | 0.029 |
| largest gain from 1 MHz to 100 MHz | at most -20 dB | -62.8 dB | -58.8 dB | -56.3 dB | -63.2 dB | -58.5 dB |
| supply current at idle (limit at tt only) | at most 200 uA | 139.8 uA | 147.4 uA | 194.2 uA | 139.0 uA | 146.7 uA |

With 10 mismatch samples at ss_hot, f0 at VC = VDD/2 runs from 40.23 kHz to 40.83 kHz
(`signoff sim signoff/crossings.toml tune --corner ss_hot --samples 10`), so the worst sample
keeps 0.6% of margin.

THD misses at four of the five crossings, worst at ff_cold, where k is highest and the quad
overdrive at 10 kHz smallest. The tone gain misses at ss_cold_hv by 0.02 dB. The func deck as
it was before its DAC pins ramped with VDD gives the same -1.02 dB there, so the ramp does not
cause it. Both come from the
quad nonlinearity described under distortion at the bottom of the tuning range and tone gain at
the slow, cold corner, and both wait for the new quad gate drive.

A figure that is past its limit at a crossing, or closer to it there than at every corner of
`signoff/bpf.toml`, is a row of `signoff/crossings.toml` at that crossing. So are f0 at
VC = 0.7 V at ff_hot_lv and ss_hot_low, which the plan lists, and f0 at VC = VDD/2 at ss_hot
with 10 mismatch samples. The rejection at ff_hot_lv (33.45 dB against 33.49 dB at ff_hot) and
the f0 shift at ss_hot (0.33% against 0.28% at ss_cold) are rows for that reason only.

The idd bench sums each block's supply-side device currents, which add up to the supply current
within 0.01 uA at every corner.

| Block | tt | ss_cold | ff_hot | ff_hot_lv |
|---|---|---|---|---|
| each CFOA | 39.6 uA | 41.0 uA | 66.8 uA | 65.9 uA |
| vcmgen | 47.5 uA | 41.8 uA | 53.9 uA | 51.1 uA |
| bias | 10.2 uA | 10.1 uA | 10.2 uA | 10.2 uA |
| gateshift | 1.0 uA | 1.0 uA | 1.0 uA | 1.0 uA |
| total | 138.0 uA | 134.9 uA | 198.8 uA | 194.2 uA |

The block benches of the CFOA and the mid-rail generator were run at the same five crossings
(`signoff sim` on a copy of `signoff/crossings.toml` that adds the benches cfoa and vcmgen,
`--samples 0`, schematic). Each stays inside its budget of the plan's operating-point table.

| Figure | Budget | ss_hot | ff_cold | ff_hot_lv | ss_cold_hv | ss_hot_low |
|---|---|---|---|---|---|---|
| CFOA follower headroom, Y at VCM +/- 0.1 V | above 0 mV | 56 mV | 61 mV | 56 mV | 56 mV | 62 mV |
| CFOA X-port resistance | at most 12 kOhm | 8.23 kOhm | 4.91 kOhm | 7.62 kOhm | 5.38 kOhm | 8.15 kOhm |
| CFOA Z-node resistance | at least 100 MOhm | 294 MOhm | 324 MOhm | 285 MOhm | 346 MOhm | 278 MOhm |
| CFOA X quiescent current | about 4 uA | 4.10 uA | 4.36 uA | 4.44 uA | 3.94 uA | 4.11 uA |
| VCM output resistance | at most 5 kOhm | 2.18 kOhm | 1.42 kOhm | 1.96 kOhm | 1.59 kOhm | 2.21 kOhm |
| VREF noise at 20 kHz | at most 30 nV/rtHz | 28.5 nV | 18.9 nV | 24.9 nV | 21.6 nV | 24.7 nV |
