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
Closing the row needed a change of architecture, which the next section describes. It replaced
the gate line.

## Quad gate drive

Each of R1 and R2 is now a `quad` whose k is split in two parts, and whose gates follow the
moving terminal through a `gatedrive` cell. R1's gates follow W2 and R2's follow OUT, which
carries the signal of X2, so neither X port carries coupling current. The pMOS gates take their
DC from VFN, that is VCM - VC, and the cell `gateshift` is gone.

| Part | Devices | Purpose |
|---|---|---|
| main n pair | 2 nfet, each two 0.7/10.5 um segments, p-well at VB | half the k of the earlier quad, so the 10 kHz point sits at twice the overdrive |
| main p pair | 2 pfet 0.7/6.1 um, n-well at VB | same length ratio of 3.44 as the n pair |
| top pairs | 2 nfet 0.7/14 um on the substrate (VSS), 2 pfet 0.7/1.5 um in an n-well at VDD | body effect holds them off until the upper part of the range, where they add the k that 40 kHz needs at ss_hot |
| n gate | 3 MIM units (25 um) from S to GN, 1 unit to VSS, 12 res_high_po segments of 0.35/4100 um from VFP | GN follows 0.68 of S above 0.46 to 0.76 kHz |
| p gate | 2 units from S to GP, 1 unit to VSS, 8 segments from VFN | GP follows 0.60 of S above 0.89 to 1.53 kHz |

The two gate drives use 14 MIM units (17.5 pF drawn) and 40 segments of 4.1 mm of 0.35 um
poly, 164 mm in all. The poly, not the MIM, sets the area of the drive.

### Choice of the two levers

The quad bench (`benches/quad.sp`) holds one quad at the conductance that f0 = 10 kHz needs
beside its floor, 1/R_total - 1/R_floor with R_total from forty capacitor units at the corner, with
a 100 mV peak tone across it, and prints HD2 and HD3 of the quad current alone and with the floor.
At ff_cold (ff, 3.45 V, -40 C, res and cap low) that conductance is 1.35 uS against the floor's
1.46 uS, and with the earlier k it left each device about 30 mV of overdrive, which is moderate
inversion against a 100 mV swing. Halving k doubles that overdrive. Gates that follow n/2 of the
moving terminal make each device's current odd in the swing, so HD2 needs no n/p balance, and
with the EKV model they take 7 to 10 dB off HD3 at this overdrive. Neither lever alone was
expected to reach -40 dB at ff_cold.

Scratch decks (not committed) put behavioural sources on the quad gates to compare the levers
before the network was drawn. HD3 of the quad and floor current at 10 kHz (tt, ss_cold, ff_cold):

| Drive | tt (dB) | ss_cold (dB) | ff_cold (dB) |
|---|---|---|---|
| earlier quad, gate line | -29.3 | -28.0 | -24.4 |
| k halved, fixed gates | -38.0 | -37.4 | -30.9 |
| earlier k, ideal following gates | -36.4 | -35.3 | -32.9 |
| k halved, ideal following gates | -42.9 | -42.9 | -39.8 |

A top pair with fixed gates gave -37.7 dB at 30 kHz at ss_cold, where it turns on, and -41.0 dB
on the following gates, so both pairs share the gate nets. A main part with a third of the k gave
-44.1 dB at ff_cold and 10 kHz but -36.9 dB at 40 kHz, so the split stays at one half. With the
gate line as the pMOS gates' DC, HD2 at ff_cold was 2 dB worse, so the line was dropped.

Quad bench figures of the drawn network, attempt 3 below (`signoff sim signoff/bpf.toml quad`,
schematic; ff_cold and ss_hot from a working configuration that adds those corners):

| Corner | VC (V) | ratio n / p | lead n / p at 10 kHz | HD2, quad and floor (dB) | HD3, quad and floor (dB) |
|---|---|---|---|---|---|
| tt | 1.000 | 0.676 / 0.603 | 4.8 / 7.4 deg | -49.7 | -42.4 |
| ss_cold | 1.123 | 0.676 / 0.599 | 4.7 / 6.5 deg | -51.3 | -42.6 |
| ff_hot | 0.847 | 0.680 / 0.605 | 5.1 / 8.7 deg | -47.8 | -42.6 |
| ff_cold | 0.977 | 0.676 / 0.605 | 5.4 / 9.3 deg | -46.1 | -40.2 |
| ss_hot | 1.031 | 0.678 / 0.600 | 4.6 / 6.2 deg | -48.3 | -44.1 |

The high-pass corners are 0.45 to 0.76 kHz for the n gate and 0.89 to 1.53 kHz for the p gate
over these corners. In 5 mismatch samples at tt HD2 spans -50.1 to -49.0 dB and HD3 -42.4 to
-42.2 dB, against -53.2 to -34.2 dB of HD2 for the earlier quad and gate line in the same 5
samples.

### Attempts

Each attempt ran the thd bench on the whole channel (`signoff sim signoff/bpf.toml thd --corner C
--samples 0`, schematic; ff_cold from the working configuration), giving THD at 10, 20 and 40 kHz.

| Attempt | tt (dB) | ss_cold (dB) | ff_hot (dB) | ff_cold (dB) |
|---|---|---|---|---|
| 1. n gate 3:1 units with 10 segments, p gate 2:1 units with 13 segments | -45.7 / -47.2 / -46.5 | -42.9 / -42.6 / -42.1 | -44.9 / -46.4 / -46.9 | -39.2 / -42.2 / -41.6 |
| 2. as 1, with 12 n and 8 p segments, and 0.85 kOhm phase-lead resistors | -48.2 / -48.3 / -46.6 | -44.6 / -42.7 / -42.2 | -44.8 / -47.7 / -47.4 | -41.8 / -43.5 / -41.8 |
| 3. as 2, with the top n pair at 14 um (was 7 um) and the top p pair at 1.5 um (was 2.03 um) | -48.3 / -49.0 / -45.8 | -44.7 / -44.1 / -43.9 | -44.7 / -46.2 / -45.2 | -41.8 / -43.6 / -44.8 |

Attempt 1 missed at ff_cold, where its output held HD2 of -39.9 dB and HD3 of -47.6 dB at 10 kHz.
Each gate leads its terminal by 5 to 7 degrees at 10 kHz, and that quadrature part of the gate
turns part of each device's current into a second harmonic, of opposite sign for the nMOS and the
pMOS. At ff_cold the pMOS carries a sixth of the nMOS current at 10 kHz, so the two do not
cancel. A longer poly line barely lowers the lead, because the line's own capacitance to the
substrate then sets it (twenty n segments gave 5.5 degrees against 5.9 with ten). Attempt 2
shortens the p line instead, so the larger p lead balances the stronger nMOS. This puts the p
gate's high-pass corner at 0.9 to 1.5 kHz, above the plan's 1 kHz, on purpose, and attempt 3
keeps this network. With 10 mismatch samples at tt attempt 2's worst THD was -42.9 dB, at
10 kHz (`signoff sim signoff/bpf.toml thd --corner tt --samples 10`).

Attempt 2 left ss_cold at -40.3 dB at 25 kHz in the THD sweep below, where the top n pair turns
on. A quad bench run split by device showed that pair carrying both the largest HD2 and the
largest HD3 of the current at 30 kHz at ss_cold, while the top p pair was still nearly off. With
its body at VSS the top nMOS wants a gate share near 0.6, and the n gate gives it 0.68. The top p
pair, whose gate share of 0.60 suits a pMOS with its body at VDD, takes over most of the top k in
attempt 3, which the design carries. Its tt figure at 40 kHz, -45.8 dB, is 0.2 dB short of the
plan's -46 dB target, against -46.6 dB for attempt 2.

### THD over the tuning range

`make thd-sweep` runs `benches/thd_sweep.sp` at ff_cold and ss_cold, the corners where THD is
worst. It runs the thd bench's setting, `benches/tone.sp` with its post in `benches/tone.py`, at
seven f0 targets. Each trims f0, trims the bandwidth to 4 kHz there and trims f0 again, then takes
THD at 100 mV peak over ten periods after 1 ms of settling.
The present design (phase-lead resistors at 1.12 kOhm and no wire estimates in the cells),
schematic, from `make thd-sweep`:

| f0 (kHz) | VC at ff_cold (V) | THD at ff_cold (dB) | VC at ss_cold (V) | THD at ss_cold (dB) |
|---|---|---|---|---|
| 10 | 0.982 | -41.7 | 1.128 | -44.8 |
| 15 | 1.068 | -42.7 | 1.233 | -44.4 |
| 20 | 1.138 | -43.6 | 1.327 | -44.3 |
| 25 | 1.204 | -45.2 | 1.406 | -43.0 |
| 30 | 1.268 | -47.0 | 1.463 | -43.3 |
| 35 | 1.330 | -46.5 | 1.508 | -43.9 |
| 40 | 1.380 | -45.3 | 1.545 | -44.7 |

Attempt 3, with the earlier lead resistors and the cells' wire estimates, gave a worst of
-41.8 dB at 10 kHz at ff_cold and -42.6 dB at 25 kHz at ss_cold, after the finer bandwidth search
described under the next heading.
An earlier form of the sweep, which trimmed the bandwidth once at 20 kHz, gave a worst of
-41.8 dB at 10 kHz at ff_cold and -40.3 dB at 25 kHz at ss_cold with attempt 2.

### Bandwidth search too coarse for its check

With the sweep on the shared trim search, its post refused the 30 kHz setting at ss_cold, where
the trimmed bandwidth read 3914 Hz against 4000 Hz, 2.15% off and past the 2% check. Trimming f0
and the bandwidth twice gave the same 3913 Hz, so the search had converged on a wrong value. It
took the peak as the largest point of a sweep at 100 points a decade, 2.3% apart, so at Q near 7
the peak could read about 0.1 dB low and the -3 dB edges fall outside the true ones. The search
now sweeps at 400 points a decade and the same setting trims to within the check (runs:
`signoff sim benches/thd_sweep.toml thd_sweep --corner ss_cold`, schematic).

### Other rows with attempt 3

Schematic, `signoff sim` one bench at a time, `--samples 0` unless a count is given.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 at VC = 0.7 V | 4.03 kHz | 3.21 kHz | 6.05 kHz |
| f0 at VC = VDD/2 | 66.4 kHz | 44.1 kHz | 82.9 kHz |
| narrowest and widest bandwidth at 20 kHz | 1058 Hz, 15.4 kHz | 844 Hz, 12.9 kHz | 1766 Hz, 17.6 kHz |
| worst gain at f0, bw bench | -0.35 dB | -0.39 dB | +0.08 dB |
| output noise | 92.2 uV | 86.0 uV | 115.6 uV |
| ring ratio | 0.010 | 0.040 | 0.146 |
| tone gain and rejection, func bench | -0.05 dB, 31.1 dB | -0.40 dB, 29.8 dB | +0.08 dB, 30.2 dB |
| f0 from a best-fit line in VC (stretch row) | 20.0% | 13.5% | 26.0% |

At tt the law bench gives 1.7% for f0 and 4.0% for the bandwidth, and the idd bench 137 uA. With 20 mismatch samples at tt
f0 at VC = VDD/2 spans 65.6 to 68.1 kHz, and at ss_hot (`signoff/crossings.toml`, 10 samples)
43.2 to 44.4 kHz, 43.7 kHz without mismatch. THD at the other crossings of the plan is -44.3 dB at
ss_cold with 3.45 V, -45.0 dB at ff_hot with 3.15 V, -45.7 dB at ss_hot and -47.8 dB at ss_hot
with res and cap low, each the worst of 10, 20 and 40 kHz.

The split bends the law where the top pairs turn on, so the stretch row on the f0 line, 0.55% at tt
with the earlier quad, is now missed. The gate-drive resistors add 0.08 uV of output noise at tt
and 0.10 uV at ff_hot in the noise bench, which has no tone, so the modulation of the quad
conductance by gate noise under a signal is not in that figure. The gate nets draw no DC current,
and no leakage onto them was simulated. Their settling is in the settle bench below.

### Gate area of the main pairs in mismatch

The worst of 10 mismatch samples at tt read -40.6 dB of THD at 10 kHz on the extraction, where the
plan's budget is -42 dB. One attempt gave the main pairs more gate area at the same W/L. The n
segments went from 0.7/10.5 um to 0.98/14.7 um, twice the area, whose conductance stays within 1% of
the earlier segments at tt from VC = 0.65 to 1.35 V. The pMOS could not be scaled that way. A
0.98/8.54 um device, and each other width or length tried (0.98/4.27 um twice in series, 0.74/7.9
um, 0.74/4.5 um twice), falls in another bin of the kit's model or another part of one. At tt these
conduct, per unit W/L, 4 to 12% off the earlier device at VC = 1.0 V, where f0 is 10 kHz, and 13 to
26% off at VC = 0.65 V, which would move the n/p balance that nulls the even order. Each main pMOS
therefore became two parallel strings of two 0.7/6.1 um segments, four times the area with the same
bins. `quad_narrow` was left alone, since at f0 R0 carries only the small difference of IN and OUT.
The core still drew (744.3 x 661.8 um against 744.3 x 662.5 um).

The runs are on the extraction at tt, `signoff sim signoff/bpf.toml BENCH --corner tt` with `-j 2
--samples 10` for thd and `-j 1 --samples 0` for law and tune. The unchanged figures come from the
same commands on an unchanged copy and repeat the review's -40.6 dB. The
added devices change the mismatch draws, so the samples of the two runs do not pair one to one.

| Figure | Unchanged | More gate area |
|---|---|---|
| THD, worst of 10 samples | -40.6 dB at 10 kHz | -42.4 dB at 10 kHz, HD2 -42.5 dB |
| THD, second worst sample | -43.9 dB at 10 kHz | -43.4 dB at 10 kHz |
| THD without mismatch, 10 / 20 / 40 kHz | -48.1 / -48.4 / -45.4 dB | -49.7 / -48.6 / -45.5 dB |
| law, bandwidth error at VC0 = 0.7 V | 8.28% (1071 Hz against 989 Hz) | 12.13% (1109 Hz against 989 Hz) |
| law, f0 error | 2.75% | 2.76% |
| tune, f0 at VC = 0.7 V and VDD/2 | 3995 Hz, 65.7 kHz | 3999 Hz, 65.3 kHz |
| tune, f0 from a best-fit line (stretch) | 30.7% | 31.5% |

In the three worst samples the THD at 10 kHz is second harmonic (HD2 and HD3 read from the raw files
with the project's harmonic projection), and the larger pairs took the worst sample inside the
budget. The cost is in the bandwidth law. The larger pairs add about 160 fF of gate capacitance to
each quad, and in triode that capacitance reaches both terminals. The likely path, not separated by
a run, is R1's X1 end, where the gate moves at 0.68 of W2, so that CFOA1 copies the charge current
into Z1 in phase with OUT and widens the band. The narrowest bandwidth rose by 38 Hz, and law_bw_tt,
already past its 5%, moved from 8.28% to 12.13%. The attempt is not kept. Another one needs the
extra gate area without its coupling current in X1, or a lead that makes up the added bandwidth.

## Ringing at the top of the range at ff_hot

With the gate drives of attempt 1 above, the stab bench gave a ring ratio of 0.50 at ff_hot
against 0.3. The coupling capacitors load W2 and OUT with about 2.3 pF each, which adds to the
lag of the W followers, and the new quads reach 82.7 kHz at VC = VDD/2 at ff_hot against about
70 kHz before, where the CFOAs' excess phase is larger. With both gate drives tied to VCM the ratio
was 0.28, and with either one on its W output 0.36 to 0.39. The phase-lead resistors in series
with C1 and C2 are now 0.85 kOhm (1.41/2.5 um), which gives 0.144 at ff_hot, with law_bw_tt at
3.9% (0.74 kOhm gave 2.8% and 0.50, 0.97 kOhm gave 5.3% and 0.042). Runs:
`signoff sim signoff/bpf.toml stab --corner ff_hot` and `law --corner tt`, schematic.

## Gate drive from the Z nodes

Taking each gate drive from the Z node that carries the same signal (Z2 for R1, Z1 for R2)
instead of the W output gave a ring ratio of 0.067 at ff_hot, but the phase lead of each gate
network puts a real admittance of about 50 nS on its Z node. At tt the narrowest bandwidth then
read 1205 Hz against its law's 996 Hz, a law_bw_tt error of 21% against 5%, and the loss comes
out of R0's share of the gain at f0. The drives stay on W2 and OUT. Runs: `stab --corner ff_hot`
on a copy of `bpf_core`, and `law --corner tt` with C1 and C2 cut to 38 units so that each Z node
stayed near 50 pF, both schematic.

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

With the gate drive in place the gate nets settle through their 40 to 50 MOhm lines, and the
same runs give the times below. Every one stays under the 5 ms budget.

| Event | tt (ms) | ss_cold (ms) | ff_hot (ms) |
|---|---|---|---|
| power-up, VC = 0.7 V, DAC pins ramping with VDD | 1.68 | 1.36 | 1.54 |
| VC from 0.7 V to VDD/2 | 1.24 | 1.78 | 0.88 |
| VC from VDD/2 to 0.7 V | 1.58 | 1.55 | 1.40 |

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

The table above is from the earlier quad with its replica gate line. With the split quad and its
gate drives, the CI run of `signoff run signoff/crossings.toml` (schematic) meets every crossing
row. THD is -41.7 dB at ff_cold, -46.3 dB at ss_cold_hv, -44.9 dB at ff_hot_lv and -45.8 dB at
ss_hot_low, the tone gain -0.73 dB at ss_cold_hv and +0.05 dB at ff_cold, and f0 at VC = VDD/2
at ss_hot 44.0 kHz, 43.4 kHz in the worst of 10 samples. The f0 line misses its stretch row at
every crossing, 12.6% to 39.3%.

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

## First drawing of the core

The first GDS from `layout/core.py` failed DRC on four causes
(`signoff run signoff/core.toml --only drc`, KLayout deck and Magic full rules). The tap-ring
contacts were centred on their rows without rounding, so thousands of licon and mcon vertices
fell off the 5 nm grid, and KLayout read the merged cuts as too long and too close. Every cut and
box is now snapped to the grid. The gate drops on met3 stopped at the via2 of the gate pad and
left it half enclosed, so they now run 0.2 um past it. The top-plate wire of each MIM array ran
1.0 um from the bottom plate, where capm.2b asks for 1.2 um, and now runs 1.6 um from it. Net
spines that meet a single track were shorter than met3's minimum area and now have 0.8 um.

The next run left two Magic errors in the p-well of the quads. Magic treated the deep-n-well
ring as low-voltage n-well, which must stand 0.825 um from the p-taps (hvi.5 with nsd/psd.5),
and found part of the ring without an n-tap (nwell.4). The ring now stands 1.0 um from the tap
ring, and carries an n-tap column on both sides. DRC has been clean since, in both decks.

## Drawing the new gate drive

With the split quads and the two gate drives in the netlist, DRC of the core stayed clean but LVS
reported the ports OUT and VSS shorted on the substrate's net (`signoff run signoff/core.toml
--only drc,lvs`). The gate drives are the first MIM units drawn one by one at 25 um. The capacitor
wiring took every met4 shape that is nearly as tall as the plate for a bottom-plate strip and
joined those strips by a bar below the unit. In a single 25 um unit the top plate's met4 is as tall
as the strip, so the bar tied the two plates of each unit together. Through the units on VSS this
put G1N, G1P and W2 on VSS, and through those of the second drive OUT as well. The arrays of C1 and
C2 and the CFOAs' small units escaped, since their top-plate met4 is shorter than the strip. The
wiring now takes for a strip only met4 that lies off the capm layer, and LVS matches 274 devices
and 12 ports.

The gate drives add 164 mm of 0.35 um poly and fourteen MIM units. Drawn as forty serpentines of
164 segments of 25 um each, four to a row, they made the core 689.5 um by 800.6 um
(552,000 um2). Each 4.1 mm line now has forty segments of 102.5 um, about as tall as the arrays of C1
and C2, and each element goes into the first row with room that it makes at most a quarter
taller, in place of always the last row. C1 and C2 come before the gate drives, whose lines then
fill the rest of their row and two more rows, and the MIM units of the gate drives fill a row
beside a floor of R0. That drawing measured 740.4 um by 567.9 um (420,460 um2), before each CFOA took a
row of its own (section Each CFOA in a row of its own). With the kit model's
head resistance of about 0.7 kOhm a segment, the longer segments also bring each drawn line from
about 3% to under 1% over its schematic value.

In `signoff run signoff/core.toml --only drc,lvs,pex,spec -j 2` on this drawing, DRC took 39 s,
LVS 16 s, extraction 15 s and the tune and noise benches at tt, ss_cold and ff_hot 1548 s on the
extracted core. All rows are met, and their figures stand in piri-tune, section Layout.
The narrowest margin, about 5%, is that of f0 at VC = VDD/2 at ss_cold. The f0 line of the
tune bench, which no row of this configuration judges, reads 32.4% at tt, 27.0% at ss_cold and
35.3% at ff_hot on the extracted core. The planted drawing fault, the met3 drops without their
via2, is still caught by LVS (`signoff run signoff/core.toml --only faults`).

The thd bench on the extracted core (`signoff sim` of the thd bench with `--samples 0` on a
configuration that lists the core's layout, since kept as `benches/extracted.toml`) ran out of its
30 minutes at tt and at ss_cold, so signoff gave no THD figure. Each of its three settings takes
48 AC runs of trim search, which are slow on the extracted netlist. The bench's own distortion
routine, applied to the transients that finished, gives the figures below. The 40 kHz setting did
not finish at either corner, nor 20 kHz at tt. This drawing is the one before the track spacing
and the MIM top-plate change of the next sections were merged in.

| f0 | tt | ss_cold |
|---|---|---|
| 10 kHz | -45.9 dB | -46.2 dB |
| 20 kHz | not finished | -44.9 dB |

The top n pairs of R1 and R2 have their bodies at VSS, and the drawing puts them in a p-well of
their own inside deep n-well, tied to VSS, like the other quad nMOS. It does not set them on the
substrate itself.

## Ring-down of the first extracted core

With the first drawing listed in `bpf.toml`, the stab bench at ff_hot
(`signoff sim signoff/bpf.toml stab --corner ff_hot --samples 0`) gave a ring ratio of 0.93
against 0.070 on the schematic, a steady ring at f0 = 66.5 kHz. Copies of that run with parts of
the extracted coupling removed found the cause. Without the coupling between signal nets the ratio
was 0.028, and without only the couplings that touch a CFOA's inner nets it was 0.022, while
removing the couplings among the core's own nets left it at 1.25. Every net that met two channels
had a met3 spine at the left edge, in name order, so a CFOA's inner nets ran side by side on their
tracks from the spines to their pins, for hundreds of microns (126 fF between the mirror nodes d
and e). Each net now crosses a row on a met3 riser in the gap nearest its pins, and the tracks
stand 0.66 um apart. The ratio at ff_hot is then 0.206 from the extraction. What couples the inner
nets now lies mostly inside the large strips, such as 64 fF between the W stage's cascode gate bw
and its node kp.

## Extracted capacitance of the MIM arrays, and the core in bpf.toml

With the risers, the core listed in `bpf.toml` met the ring-down row but missed two rows that the
schematic meets (`signoff sim signoff/bpf.toml BENCH --corner C --samples 0`). The law bench at
tt gave 7.1% on f0 and 7.3% on the bandwidth, and the tone gain of the func bench at ss_cold was
-1.11 dB. Magic extracted 2.4 pF from each of C1's and C2's top plates to VSS, 55 fF a unit, which
a lone 25 um unit drawn by the generator and extracted by Magic shows as met4-to-met3 overlap
beside the MIM device itself. This lowers f0 by about 4.7% against its law. The large units are
now drawn with met4 over a fifth of the top plate (the generator's `ccov` at 20), which leaves
14 fF a unit. The same runs then give 4.0% on f0 (met), 5.8% on the bandwidth and -1.02 dB of
tone gain at ss_cold. The last two rows had 0.56% and 0.01 dB of margin on the schematic, so
`bpf.toml` did not list the core's layout then, and `signoff/core.toml` alone judged the
extracted core.

## Channel benches on the extraction

This section and the next describe the drawing that came before "Simulation time of the extracted
core". On that drawing the channel rows of `signoff/bpf.toml` stayed on the schematic in CI,
because a bench on the extraction of the core was slow, and the thd bench ran past signoff's 30-minute time-out there.
The gate drives alone add about 1,600 poly segments, each with its own node and coupling
capacitance. The configuration `benches/extracted.toml` lists the core's
layout and runs one bench at one corner (`make extracted BENCH=B CORNER=C`), on the drawing of the
merged track spacing and MIM top-plate change.

| Bench and figure | Limit | Schematic | Extraction | Run time on the extraction |
|---|---|---|---|---|
| tune, f0 at VC = VDD/2, ss_cold | at least 40 kHz | 44.1 kHz | 43.6 kHz | 7 minutes |
| tune, f0 at VC = VDD/2, ss_hot | at least 40 kHz | 43.7 kHz | 43.1 kHz | 4.5 minutes |
| func, tone gain at ss_cold | -1 dB to +1 dB | -0.69 dB | -0.93 dB | 2.5 minutes |
| law, bandwidth against its law at tt | at most 5% | 4.32% | 5.50% | 2 minutes |
| law, f0 against its law at tt | at most 5% | 1.15% | 4.16% | 2 minutes |
| stab, ring ratio at ff_hot | at most 0.3 | 0.043 | 2.25 | 4 minutes |
| stab, largest gain from 1 to 100 MHz at ff_hot | at most -20 dB | -55.6 dB | -56.8 dB | 4 minutes |

The schematic figures are those of the CI run of `signoff run signoff/bpf.toml`. The tone gain at
ss_cold loses 0.24 dB on the extraction and keeps 0.07 dB of margin. On the schematic it is
-0.69 dB with the DAC pins ramping with VDD, against -0.40 dB in the gate-drive attempts above,
whose func deck still held the controls from the operating point, so the gate nets' settling
already costs 0.3 dB there. The func bench powers the channel up with its DAC pins and records
twenty periods from 1.3 ms, while the gate nets settle through their 40 to 50 MOhm lines over
about 1.4 ms on the schematic. Wiring capacitance on the gate nets both slows that settling and
lowers the share of the signal on the gates, and either can take the tone off the peak or
compress it. Which one dominates was not separated.

Two rows fail on the extraction. At ff_hot, with VC = VDD/2 and VC0 = 0.7 V, the output envelope
grows after the kick (ring ratio 2.25), so the loop oscillates near the top of the range, where
f0 is about 82 kHz and the schematic keeps a ratio of 0.043. The earlier drawing of the old quad
gave 0.206 there once its CFOA nets were spaced apart, and the present core adds the gate drives'
coupling capacitors on W2 and OUT and longer tracks. Summed by net, the extraction puts 675 fF on
W2, 503 fF on OUT, 244 fF on X2 and 30 to 100 fF between each W output and the level-shift nodes
of its own follower. The next section separates which of them costs the phase. The bandwidth law
at tt reads 5.50%, because at VC0 = 0.7 V the extracted core's bandwidth is 1043 Hz against the
law's 989 Hz. The first drawing read 5.8% there. These rows, and the channel rows on the
extraction generally, stayed on the pending list, and the sections from "Simulation time of the
extracted core" on describe what followed.

## Where the extracted core loses its phase at ff_hot

The ring-up at ff_hot comes from extracted coupling between each CFOA's own nets, and above all from
the couplings of each CFOA's mirror nets. The wiring loads and the gate drives' nets are not the
cause. On the schematic the ring ratio of 0.043 at 82 kHz is a decay of 3.1 per ms, about Q = 82,
which about 0.7 degree of extra lag at f0 would cancel. The extraction's 2.25 is a growth of 0.81
per ms, which a two-integrator loop reaches with about 0.9 degree more lag at f0.

The evidence comes from copies of the run folder of `signoff sim benches/extracted.toml stab
--corner ff_hot -j 1 --samples 0`, whose extracted netlist had groups of capacitors removed before
ngspice ran the copied deck on its own. The extraction is the present drawing of `bpf_core` and the
bias and mid-rail blocks are schematic. Most copies ran the transient to 1.2 ms only and give the
square of the envelope ratio from 0.6 ms to 1.1 ms, read the way the stab post reads its envelopes.
That estimate matched the full run within 0.01 on the two copies run both ways, and on the unchanged
extraction it reads 2.75 against the bench's 2.25, since the growing ring is not a clean
exponential. "Own" means the amplifier's inner nets with each other and with its own Y, X, Z and W
nets (for the second CFOA Z1 is Y). The mirror nets are d, e, g, h, ex, s1, s2, t1, t2, r1, r2, u1
and u2, the Y follower nets a, b and q, and the W follower nets aw, bw, qw, kp and k.

| Capacitance removed from the extraction | Amount | Ring ratio |
|---|---|---|
| none, the bench run | 0 | 2.25 (full run) |
| every coupling between two nets other than VDD and VSS | 3.61 pF | 0.111 (full run) |
| every capacitor on W2 and OUT, to ground and coupling | 1.17 pF | 2.65 |
| couplings of the gate-drive and resistor-line nets | 0.97 pF | 3.01 |
| every capacitor on X2 | 0.24 pF | 4.76 |
| couplings of Z1 and Z2 | 0.36 pF | 0.74 |
| couplings that touch a CFOA inner net | 2.44 pF | 0.095 |
| half of each of those | 1.22 pF | 0.54 |
| the same for the second CFOA only | 1.41 pF | 0.46 |
| own couplings of both CFOAs | 2.13 pF | 0.235 |
| inner nets to the other CFOA and to outside nets | 0.30 pF | 1.24 |
| own couplings among inner nets only | 1.33 pF | 0.97 |
| own couplings that touch a mirror net | 0.94 pF | 0.415 (full run) |
| own couplings that touch a mirror or a Y follower net | 1.24 pF | 0.30 |
| half of each of those | 0.62 pF | 0.96 |
| own couplings that touch a Y follower net | 0.42 pF | 1.35 |
| own couplings that touch a W follower net | 0.80 pF | 2.14 |
| mirror nets among themselves | 0.68 pF | 1.46 |
| mirror nets to their own ports | 0.26 pF | 0.86 |
| mirror nets to their own Z only | 0.11 pF | 1.13 (full run) |
| upper mirror nets to lower mirror nets (g to h 33 fF, d to e 20 fF in the first CFOA) | 0.08 pF | 2.73 |
| mirror nets to their own Z, moved to VSS at both ends | 0.11 pF | 1.32 |
| own couplings that touch a mirror or a Y follower net, moved to VSS at both ends | 1.24 pF | 1.11, a steady ring of 0.3 V (full run) |

The grounded capacitance that the extraction already holds costs little, since with every coupling
removed it still gives 0.111. W2's 675 fF, OUT's 503 fF and the W outputs' coupling to their own
followers' aw, bw and kp are not what rings, and X2's 244 fF damps the loop rather than ringing it.
Per femtofarad the strongest group is the mirror nets to their own Z net, where 107 fF take the
ratio from 2.25 to 1.13. The largest of these are 28 fF from e to Z1 and 13 fF from d to Z1 in the
first CFOA, and 16 fF from the output node s2 to Z in each CFOA. The likely mechanism, reasoned but
not simulated apart, is that the mirror's input nodes carry the X current as a voltage across the
degenerated mirror input, so a capacitance from them into Z adds to the copied current a part in
quadrature that lags it, and Z integrates that part with the rest. The rest of the lag is spread
thinly over many smaller couplings from the Y follower and the mirror nets into one another and into
X, which is why no single pair restores the ratio. Unlike the first drawing, the coupling between
the two mirror halves (d to e, g to h) does not matter now.

The fix belongs in the drawing, and it must take capacitance off the mirror and Y follower nets
rather than only shield them. Moved to VSS, the mirror nets' coupling to Z kept most of its benefit
(1.32 against 1.13 removed), but the whole own-coupling group of the mirror and Y follower nets,
moved to VSS, made the loop ring up to a steady 0.3 V by 1.1 ms. Many of those pairs move together,
such as a and q, which both follow Y, and cost nothing as couplings, while a grounded shield loads
each net in full. Halving every coupling that touches a CFOA inner net gave 0.54, so on this reading
the drawing must cut them to about a third to meet the specification's 0.3. So each CFOA's mirror and Y follower nets
want the shortest, narrowest wiring the drawing allows, with Z kept a wider gap away from d, e and
s2, and a VDD or VSS track only between Z and these nets. The extraction names the pairs but not
where they lie, and the drawing was not traced here, so the change was not tried on a new
extraction. A circuit fix was not tried either. More phase lead in series with C1 and C2 would
cancel the lag at ff_hot, but the extracted bandwidth at tt is already 5.5% above its law, and the
lead resistor is the value traded between these two rows in "Phase lead against corners". Less poly
degeneration in the mirrors would shrink the swing on d and e but costs the noise it was put there
for.

## Simulation time of the extracted core

The extraction of the earlier drawing held 2,688 devices and 7,184 capacitors, against 131 devices
on the schematic. Each of the forty gate-drive lines was drawn as forty straight segments joined by
met1, which Magic extracts as forty resistors with a node between each pair, and each large CFOA
device was cut into fingers of at most 10 um. Copies of the func deck run to 0.3 ms separate the
two causes. The extraction as it was took 42.8 s, the schematic 2.8 s, the same netlist with each
device's parallel fingers merged 18.1 s, with each series chain of poly segments merged 29.5 s, and
with both 5.1 s.

The drawing now bends every 0.35 um poly line whose segments are at least 20 um long into one
snake (the kit generator's own snake form), which Magic extracts as a single device. A 4.1 mm gate
line then reads 4100.9 um against its 4100 um. The transistors take fingers of up to 40 um. The
extraction now holds 268 transistors and 101 poly resistors. The CFOA's degenerating resistors of
1 um width stay straight segments joined by met1, because their snakes extracted 1.1% short, past
LVS's tolerance. On the extraction, one bench at one corner now takes 37 s (func at tt), 43 s
(stab at ff_hot), 78 s (tune at tt) and under 5 minutes (thd at tt, 30 minutes and more before).
The whole of `signoff run signoff/bpf.toml`, every row at three corners with the mismatch samples
on the extraction, took 17 minutes with `-j 6`. With the tracking leads, the bias-line filters and the model's wider
grid, `bash .ci/run` on a clean clone of commit 9d59b76 took 44.6 minutes, of which the spec check
of `signoff/bpf.toml` took 32 minutes, over the 30 minutes that CI aims at. The run folders of the
CI run of b63bbcb split it by bench. Each of the thd bench's thirteen runs (three corners and ten
samples) took 9 to 19 minutes, and every other run under 7 minutes, so the spec check cannot end
before its last thd sample. The lock loop's configuration then went on two cores beside the others
(`.ci/run`), and `bash .ci/run` on a clean clone of 7f4894f, with it, took 43.5 minutes. Its spec
check took 34 minutes there, beside bpf's 34 minutes.

## Each CFOA in a row of its own

With the faster extraction, the stab bench at ff_hot gave a ring ratio of 0.45 on the extraction
(`signoff sim benches/extracted.toml stab --corner ff_hot -j 1 --samples 0`, lead resistors as
drawn at that time, see the next section). Each CFOA then filled more than one row, and the second
CFOA began in the row where the first ended, so their inner nets shared a channel. Removing only
the 230 fF of coupling between the two CFOAs' inner nets from a copy of that run gave 0.20.
`layout/core.py` now gives each CFOA a row of its own, 760 um wide, and orders its elements to
shorten its nets, moving one element at a time while the sum of the nets' spans falls, with the
mirror and Y-follower nets weighted four times. The same run then gave 0.18.

## Head resistance of the phase-lead resistors

The drawing cut every resistor into an even number of segments, so that both ends lay at the
bottom, and the 2.5 um phase-lead resistors became two segments of 1.25 um. The kit's poly model
adds a head resistance of about 220 Ohm to every device at this width, so the drawn lead resistors
were 1.12 kOhm against 0.84 kOhm on the schematic. LVS adds the lengths of series segments and
found no fault. A resistor shorter than one segment is now drawn as one segment, with its upper
head brought down beside the body on met1. With the lead resistors at their schematic value, the
extraction rang up at ff_hot, 2.34, and the bandwidth law at tt read 5.60%. The extra 0.28 kOhm
had been what kept the loop stable, so the schematic now carries that value, 1.41 um by 3.7 um or
1.12 kOhm, drawn as one segment.

## Bandwidth law against the ring-down on the extraction

On the extraction no value of the lead resistors meets both law_bw_tt and stab_ring. The runs below
are `signoff sim signoff/bpf.toml law --corner tt` and `stab --corner ff_hot` with `-j 1 --samples 0`
on the extraction, and copies of those runs with the lead resistors' length edited in the
extracted netlist.

| Drawing | Lead resistor | Bandwidth against its law, tt | Ring ratio, ff_hot |
|---|---|---|---|
| schematic | 2.5 um, 0.84 kOhm | 4.32% | 0.043 |
| CFOA in own row | 2.5 um, 0.84 kOhm | 5.60% | 2.34 |
| CFOA in own row | 3.7 um, 1.12 kOhm | 8.95% | 0.176 |
| CFOAs side by side, three rows each | 2.5 um | 6.97% | 1.75 |
| CFOAs side by side, three rows each | 2.9 um | 8.08% | 0.76 |
| CFOAs side by side, three rows each | 3.2 um | 8.92% | 0.36 |
| CFOAs side by side, three rows each | 3.5 um | 9.76% | 0.17 |
| CFOA in own row, X nets between free tracks | 3.7 um, 1.12 kOhm | 8.28% | 0.196 |

Every knob tried moves both rows along about the same line, in which each percent taken off the
bandwidth error multiplies the ring ratio by about 2.2. That holds for the lead resistors, for
100 fF added at the mirror output nodes s2 or t2, and for removing the wiring capacitance of the
W-follower nets from a copy of the run. This is to be expected, because the law is read at 14 kHz
and the ring at 82 kHz, and each of these acts as a phase that grows with f. Only a change that costs phase at
ff_hot and not at tt moves off the line.

Copies of the ff_hot stab run with parts of the corner changed show where the difference lies.
With the lead resistors at 1.12 kOhm, the copy as it stands reads 0.21 at 82 kHz (the bench itself
0.196). With the poly and MIM at their typical values it reads 0.022 at 72 kHz, with the
temperature at 27 C 0.009 at 93 kHz, and with typical transistors 0.058 at 74 kHz, so the heat is
what rings the loop. With every wiring capacitor removed the copy reads 0.002, so it is the wiring
that turns the heat into a ring-up. The likely mechanism, reasoned and not simulated apart, is
that the CFOAs' inner nodes are driven by transistors in weak inversion, whose transconductance
falls as the temperature rises, so the lag of each wired node grows at ff_hot, while the lead of
a poly resistor in series with a MIM capacitor falls there, where the poly and MIM are low.

The X nodes sum the quad currents at tens of kilohms, and 33 fF of coupling from W2 onto X1 acted
as a capacitor across R1, which widened the band at tt. X1 and X2 now keep both neighbouring
tracks free (`GUARDED` in `layout/core.py`), which left 18 fF and took the law from 8.95% to 8.28%.

With the poly leads the row law_bw_tt stood on the pending list at 8.28% (on the extraction at tt, with the ring ratio
at ff_hot 0.196). Three drawings of the core (the MIM top plates, the risers and track spacing,
and the CFOA rows with the X guard) and the lead values above are its recorded attempts on the
extraction. What would move off the line is a lead that rises with temperature as the CFOAs' lag
does, or a CFOA whose inner currents rise with temperature. An n+ diffusion resistor for the lead
(1.4e-3/K and 10% low at its low corner, against 0.5e-3/K and 15% low for the poly) would give
about 13% more lead at ff_hot against tt, which is not enough alone. Neither was tried. The next
section tries the tracking lead, which took the row off the pending list.

## Phase leads that track the CFOAs' lag

The poly leads in series with C1 and C2 are replaced by the cell `lead`, the first of the levers in
the architecture, section The CFOAs' lag against heat, and their bias noise. A triode nMOS sits
between each capacitor's bottom plate and VSS, so the top plates now face Z1 and Z2 directly. With
its source on VSS and no DC current, the lead's gate overdrive does not follow the signal, and the
voltage across it stays under a millivolt (0.54 mV at a 100 mV tone at 20 kHz, 0.63 uA through 0.85
kOhm). The gate comes from a replica of the leads' own device, fed 1.15 uA from PB, so the lead's
resistance is a fixed multiple of the replica's 1/gm, which rises with heat as the CFOAs'
weak-inversion nodes do. The first replica was a plain diode, whose drain at 0.74 V lowered its
threshold against the leads' at zero drain voltage, and the lead rose only 14% from tt to ff_hot. A
self-cascoded replica holds its lower device at about 0.1 V, like the leads, and rises 22%. Four 20
um devices in series form that lower device, with sixteen times the gate area of a single 5 um one,
so that threshold mismatch moves the lead about a quarter as much. The leads' mismatch was not run
in a bench of the project.

Each attempt below ran `make layout` and then, on the extraction, `signoff sim signoff/bpf.toml law
--corner tt -j 1 --samples 0 --out build/runs/NAME` and the same for `stab --corner ff_hot` and
`stab --corner ss_cold`, NAME being a1_law_tt, a1_stab_ff and a1_stab_ss for the first attempt and
likewise for the others. The lead values come from the block bench `signoff sim signoff/bpf.toml
lead --corner C -j 1 --samples 0` with that attempt's cell, on the schematic, as the resistance at
80 kHz.

| Attempt | Lead | Lead tt, ff_hot, ss_cold | law_bw_tt | Ring ff_hot | Ring ss_cold |
|---|---|---|---|---|---|
| before | poly 1.41/3.7 between Z and the top plate | 1.12 kOhm drawn | 8.28% | 0.196 | 0.019 |
| 1 | diode replica 20/1, leads 830/1 | 894, 1020, 777 Ohm | 5.11% | 0.221 | 0.152 |
| 2 | self-cascoded replica 5/1 under 80/1, leads 250/1 | 851, 1037, 679 Ohm | 4.56% | 0.179 | 0.234 |
| 3, kept | as 2 with four 20/1 in series for the 5/1, leads 226/1 | 851, 1034, 684 Ohm | 4.63% | 0.185 | 0.228 |
| 4 | as 3 with leads 242/1, and XMFB and XMSB of both CFOAs at 36/16 | 794, 966, 639 Ohm | 4.65% | 0.155 | 0.282 |

With attempt 3, the other rows on the extraction at the corners where the lead moves them are

| Bench and figure | Limit | Before | Attempt 3 |
|---|---|---|---|
| noise, tt | at most 150 uV | 91.06 uV | 91.09 uV |
| noise, ff_hot | at most 150 uV | 114.0 uV | 114.03 uV |
| idd, tt | at most 200 uA | 137.6 uA | 138.74 uA |
| func tone gain, tt | -1 dB to +1 dB | -0.22 dB | -0.14 dB |
| func tone gain, ss_cold | -1 dB to +1 dB | -0.85 dB | -0.74 dB |
| bw, narrowest bandwidth, ff_hot | at most 2 kHz | 1795 Hz | 1794 Hz |
| thd, worst of 10, 20 and 40 kHz, tt | at most -40 dB | -45.36 dB, 40 kHz | -44.80 dB, 40 kHz |
| thd, worst of 10, 20 and 40 kHz, ss_cold | at most -40 dB | -43.52 dB, 40 kHz | -42.42 dB, 40 kHz |

Each figure comes from `signoff sim signoff/bpf.toml BENCH --corner C -j 1 --samples 0` on the
extraction. The noise and THD before come from the same benches on an export of the commit before
this work, and the other figures before are those of the README. THD moved by 0.1 dB or less at 10
kHz and by 0.2 to 0.4 dB at 20 kHz. At 40 kHz it rose 0.56 dB at tt and 1.1 dB at ss_cold. A copy of
the ss_cold run whose extracted netlist had the lead devices replaced by plain 684 Ohm resistors
gave -42.27 dB there, so the rise comes from the lead's smaller value at ss_cold or its place under
the plate, not from its curvature, although its resistance moves about 5% for 5 mV across it (lead
bench). THD in mismatch was not run. The replica's 1.15 uA puts the supply current 0.7 uA over the
plan's budget of 138 uA. Half the current at the same device densities should keep the lead's values
for 0.57 uA less, which was not run. The lead devices' shares of the noise at ff_hot come to 2.4 uV
root-sum-square, which leaves the total as it was.

### Why no lead meets both budgets

Copies of attempt 1's runs, whose extracted netlist had the lead devices replaced by plain SPICE
resistors from each bottom plate to VSS, give the needs. At ff_hot 1012 Ohm rang at 0.242 and
1130 Ohm at 0.059, so 0.15 needs about 1050 Ohm there, and the same reading puts attempt 3's
1034 Ohm at 0.186 against its run's 0.185. At ss_cold 650 Ohm rang at 0.258 and 900 Ohm at 0.088,
so 0.3 needs about 615 Ohm. At tt 907 Ohm gave 1041 Hz at VC0 = 0.7 V, and the attempts move that
bandwidth by about 0.12 Hz an ohm.

The bandwidth law has a floor of its own. The widest bandwidth (VC0 = VDD/2) read 15205 to
15215 Hz against its law's 15821 Hz in every attempt above, 3.9% under whatever the lead, while
the narrowest moved with it. Z1 holds about 1.0 pF of extracted wiring besides the CFOA ports,
which a law from C1 alone does not count. So law_bw_tt cannot go under 3.9%, and the narrowest
bandwidth comes down to that at about 0.79 kOhm at tt.

At 0.79 kOhm at tt, the ring budget at ff_hot needs 1.33 times that there, and the row at ss_cold
allows no less than 0.78 times. The kept lead rises 1.22 times and falls to 0.80. An ideal
weak-inversion lead, following kT/q, would rise 1.26 times and fall to 0.78. The budgets call for
a lead that stands higher, against tt, at both ff_hot and ss_cold than one proportional to absolute
temperature. Temperature, process, supply, poly and MIM all move opposite ways at those two
corners, so a lead that tracks any of them rises at one about as much as it falls at the other.
Attempt 3 was the balance on that drawing. It met law_bw_tt with 0.37 points of margin and
stab_ring with 0.12 at ff_hot and 0.07 at ss_cold, where the poly lead missed the law by 3.3 points.
With the bias-line filter drawn the balance moved to wider leads (next section). The budgets
of 4% and 0.15 are not both met.

The lag itself does not come from heat alone. The block bench
`signoff sim signoff/bpf.toml cfoa_bias --corner C -j 1 --samples 0` (one CFOA on the schematic,
its ports at mid-rail) shows that the level shifts' currents move far more across the corners than
the x stage's, and opposite ways at ff_hot and ss_cold. The up sources (XMSA, XMSAW) copy the
source-copy current, which a voltage replica sets, and the down sinks (XMSB, XMSBW) are nMOS gated
by the pMOS replica's vp.

| Corner | X stage | Y and Z up sources | Y and Z down sinks |
|---|---|---|---|
| tt | 4.22 uA | 2.27 uA | 3.09 uA |
| ff_hot | 4.50 uA | 12.2 uA | 1.09 uA |
| ss_cold | 3.83 uA | 0.18 uA | 7.73 uA |

So at ff_hot the node b, which drives the x-stage pMOS and both cascode gates, is slow, and at
ss_cold the node a is. Copies of attempt 3's ff_hot run with device widths scaled in the extracted
netlist agree. XMSB at 1.5 times its width in both CFOAs took the ring ratio from 0.185 to 0.046,
XMSB with its follower XMFB 0.061, the mirror-gate follower's sink XMPB 0.201, and the h diode's
sources XMNS and XMNO 0.185. That is why both corners need more lead than any lead that follows
temperature gives. Attempt 4 took the second lever of the plan as far as device sizes go, XMFB and
XMSB at 36/16, which holds b where it was with 1.5 times the current. At ff_hot it rang at 0.155
with a lead 7% lower at tt, but the law stayed at 4.65%, because the quicker b node also widened
the band at tt, and ss_cold, where a starves, rose to 0.282. It drew 141.8 uA at tt
(`signoff sim signoff/bpf.toml idd --corner tt`), 3.1 uA more than attempt 3 against a budget of
138 uA, so it was not kept.
Level shifts biased from NB and PB mirrors would hold their speed at every corner. That changes the
CFOA's bias beyond its sizes and was not tried here.

An n+ diffusion lead, the plan's third lever, changes by about 1% from tt to either corner in the
kit's card (10% corners, 1.4e-3/K), so in series with the MOS lead it would only dilute the rise
that ff_hot needs, and it was not run. The largest couplings of the mirror and Y-follower nets on
this extraction lie inside the wide devices' own fingers (31 fF from a to q, 28 fF from e to ex,
19 fF from b to ex in each CFOA), where track spacing does not reach, so the drawing was left as it
is. The model bench now cuts the lead cell and its replica out of the extraction with each
capacitor array (section Behavioural model).

### The leads with the bias-line filter drawn

The bias-line filter of each CFOA (section Bias-line filters in the CFOAs) and the leads were drawn
apart, and the core holding both took the law past its row again. Each line below ran `make layout`
and then `signoff sim signoff/bpf.toml law --corner tt`, `stab --corner ff_hot` and `stab --corner
ss_cold`, each with `-j 1 --samples 0` on the extraction, into `build/runs/mN-law-tt`,
`mN-stab-ff_hot` and `mN-stab-ss_cold`.

| Run | Drawing and lead | Core | law_bw_tt | Ring ff_hot | Ring ss_cold |
|---|---|---|---|---|---|
| m1 | both as drawn apart, the filter ordered with the rest of its CFOA's row, leads 226/1 | 742 x 772 um | 5.60% | 0.164 | 0.203 |
| m2 | the filter in the shared rows beside the gate drive | 750 x 837 um | 7.23% | 0.133 | 0.178 |
| m3 | the filter after the CFOA's own elements, which keep the order they had without it | 742 x 769 um | 5.65% | 0.131 | 0.210 |
| m4 | as m3 with Z1 and Z2 guarded like X1 and X2 | 742 x 782 um | 6.53% | 0.102 | 0.196 |
| m5, kept | as m3 with leads 240/1 | 742 x 769 um | 4.80% | 0.275 | 0.256 |

In m3 each CFOA's own elements lie as they did without the filter, and yet the law moved by a
point. The coupling between the extractions of attempt 3 and m3 differs in many small terms,
among them W2 onto Z1 (24.9 against 17.2 fF), CFOA2's bw onto Z1 (15.0 against 19.2 fF) and Z1 onto
the two filtered lines (20 fF in all, which the filter capacitors hold at AC ground). A coupling
from a node in quadrature with Z1 acts on Z1 as a conductance of about omega C, 2.7 nS for 25 fF at
17 kHz against the 314 nS of R0 at the narrowest bandwidth, so a few such terms move the law by a
point. No single term was removed to confirm it. Guarding Z1 and Z2 (m4) kept about 20 fF off them and
gave both rings margin, but widened the band, so it was not kept.

m5 takes the leads to 240/1, which the lead bench (`signoff sim signoff/bpf.toml lead --corner C -j 1
--samples 0`, schematic) puts at 801 Ohm at tt, 974 Ohm at ff_hot and 644 Ohm at ss_cold. It meets
law_bw_tt with 0.2 points to spare and stab_ring with 0.025 at ff_hot and 0.044 at ss_cold. Neither
plan budget (4% and 0.15) is met. THD on the same drawing (`signoff sim signoff/bpf.toml thd --corner
tt -j 3 --samples 10` and `--corner ss_cold -j 1 --samples 0`) reads -44.8 dB at tt, -42.5 dB in the
worst of 10 mismatch samples, and -42.4 dB at ss_cold at 40 kHz.

## The top of the range when slow and cold

At ss, 3.45 V, -40 C with poly and MIM high, VC = VDD/2 takes f0 to about 62 kHz, and the
extracted loop rang at 0.938 at the stab row's setting. Its mismatch samples read 0.50 to 1.19,
and sample 3 grew. Holding VC0 at the 2 kHz setting of 20 kHz while VC took f0 to 40 kHz read
+1.22 dB at ss_cold, +0.90 dB at that crossing, +0.52 dB at ff_hot and -0.38 dB at tt (gain as the
bw bench reads it, V(OUT) over the source). The bw bench trims at 20 kHz only, and the stab row ran
at tt, ss_cold and ff_hot, so neither saw it. `signoff/span.toml` now holds these cases as rows on
the extraction. Its span bench searches f0 on the sign of OUT's phase at the target, one AC point a
step, and the bandwidth on a sweep from 12 kHz to 34 kHz, and its post checks every setting on a
full sweep. These figures come from `signoff run signoff/span.toml -j 7` on the core of commit
7e851b7.

The cause lies in the CFOAs' up shifts. The Y and Z followers' nodes a and aw take their current
from a replica that sets an nMOS Vgs across a pMOS, so that the x and w stages keep their own
current. The cfoa_bias bench (`signoff sim signoff/bpf.toml cfoa_bias --corner C`, schematic) puts
that current at 2.27 uA at tt, 0.18 uA at ss_cold and 12.2 uA at ff_hot, so a and aw lag most when
slow and cold, where the leads, which follow 1/gm, fall to 644 Ohm. A copy of the crossing's stab
run with XMSA and XMSAW three times wider in both CFOAs rang at 0.30. Copies with the leads'
extracted width scaled show what the leads need there.

| Leads' width | Ring, ss, 3.45 V, -40 C | Gain, 2 kHz setting at 40 kHz, ss_cold |
|---|---|---|
| as drawn | 0.938 | +1.22 dB |
| 0.85 times | 0.343 | |
| 0.80 times | 0.226 | |
| 0.77 times | 0.225 in sample 3 | +0.17 dB |
| 0.70 times | 0.082 | |
| 0.67 times | 0.074 in sample 3 | -0.49 dB |
| 0.59 times | | -1.14 dB |

So the leads must rise by about a third when slow and cold and stay as they are at tt and ff_hot,
where the law at tt and the ring at ff_hot hold them. Four attempts followed, each with the lead
bench on the schematic and then, where it was drawn, `signoff sim signoff/bpf.toml law --corner
tt` and `stab --corner ff_hot` on the extraction.

| Attempt | Change | Leads at tt, ff_hot, ss_cold | law_bw_tt | Ring at ff_hot |
|---|---|---|---|---|
| 1 | a copy of the up-shift current and a steal from the replica, inside the cell `lead` | 801, 974, 904 Ohm | 5.29% | 0.263 |
| 2 | half the replica's current from a bias line that falls when slow and cold | 770, 905, 816 Ohm | not drawn | |
| 3 | one steal device in `lead`, its gate line from a block outside the core | 801, 974, 891 Ohm | 5.02% | 0.265 |
| 4, kept | the copy and the steal in the block `leadbias` outside the core, on the leads' gate LG | 801, 974, 891 Ohm | 4.80% | 0.275 |

In attempt 1 the lead cell's pMOS ring no longer fitted the fifth row and moved into the quads'
row, and every channel below was packed anew. With the leads 4% and 8% wider that drawing read
4.92% with a ring of 0.41 and 4.58% with 0.62, worse than the earlier core on the line that the
section above describes. In attempt 2 two 2 um halves carried 0.67 uA and 0.53 uA against the
1.15 uA of one 4 um device, and the line stood 21 mV to 30 mV from PB. In attempt 3 the added
finger moved risers and tracks about Z1 and Z2 (W2 onto Z1 from 24.9 fF to 17.2 fF, Z1 onto Z2
from 19.2 fF to 26.4 fF).

Attempt 4 is the cell `leadbias`, a schematic beside bias and vcmgen. A copy of the up-shift
replica at its densities (XMUN, XMUB, XMUA) meets a threshold of 0.42 uA from NB, and 1.2 times
what it falls short is taken from the leads' replica at LG. The copy can carry 0.92 uA at tt, 5.2 uA
at ff_hot and 0.07 uA at ss_cold, so nothing is taken at tt and ff_hot, and 0.36 uA of the replica's
1.15 uA at ss_cold. LG becomes a port of `bpf_core`. The drawing is the earlier one on every layer
(the XOR of the two GDS files is empty), with one more label, so the extraction at tt and ff_hot is
unchanged. The lead bench gives 801 Ohm at tt, 974 Ohm at ff_hot, 891 Ohm at ss_cold and 888 Ohm at
ss, 3.45 V, -40 C, and off the corners 841 Ohm at tt, -40 C and 735 Ohm at ff, 3.45 V, -40 C, where
the copy also falls short. The next section moves the copy and the threshold for that reason.

The kept leads give these figures on the extraction, from `signoff run` of each configuration on
the circuits of commit cc96c0d.

| Figure | Limit | Before | After |
|---|---|---|---|
| ring, ss, 3.45 V, -40 C | at most 0.3 | 0.938 | 0.104 |
| ring over 10 samples there | below 1 | 0.50 to 1.19 | 0.036 to 0.239 |
| gain over the span, tt | -1 dB to +1 dB | -0.38 dB | -0.38 dB |
| gain over the span, ss_cold | -1 dB to +1 dB | +1.22 dB | -0.31 dB (-0.10 dB at 40 kHz) |
| gain over the span, ff_hot | -1 dB to +1 dB | +0.52 dB | +0.52 dB |
| gain over the span, ss, 3.45 V, -40 C | -1 dB to +1 dB | +0.90 dB | -0.40 dB |
| law_bw_tt | at most 5% | 4.80% | 4.80% |
| ring, ff_hot | at most 0.3 | 0.275 | 0.275 |
| ring, ss_cold | at most 0.3 | 0.256 | 0.088 |
| gain at f0, 2, 4 and 8 kHz at 20 kHz, ss_cold | -1 dB to +1 dB | -0.03 dB | -0.35 dB |
| narrowest bandwidth, ss_cold | at most 2 kHz | 756 Hz | 827 Hz |
| THD, ss_cold | at most -40 dB | -42.4 dB | -42.9 dB |
| tone after power-up, ss_cold | -1 dB to +1 dB | -0.59 dB | -0.64 dB |
| supply current, tt | at most 200 uA | 138.7 uA | 139.6 uA |

The before column comes from the span run above for the first six rows and from the CI run of
9d59b76 for the rest. On the schematic the crossings
run reads a gain at f0 of -0.45 dB at ss, 3.45 V, -40 C and -0.44 dB at ff, 3.45 V, -40 C (before
-0.13 dB and -0.34 dB), and a tone gain of -0.53 dB and +0.04 dB (before -0.48 dB and +0.07 dB).
Once outside CI, `signoff sim` of the span bench read -0.37 dB as its worst and +0.12 dB at 40 kHz
at ss, 3.15 V, -40 C with poly and MIM low. With 8 mismatch samples at ss_cold (`signoff sim
signoff/span.toml span --corner ss_cold --samples 8`) the 2 kHz setting at 40 kHz reads -0.72 dB to
+0.38 dB, against +0.87 dB to +1.37 dB on the earlier core, where seven of the eight read over +1 dB.
The same samples read as low as -0.93 dB at 10 kHz (sample 2), which was -0.80 dB on the earlier
core. That sample is low at both ends of the span and much less so at the wider settings (-0.25 dB
at 4 kHz), which points to a loss at a Z node that the 20 kHz trim counts as R0's. It was not traced
further, and it is the least margin of the span in mismatch. The leadbias block adds 0.9 uA at tt.
The model bench cuts the lead cell with LG as a port of its own and runs leadbias beside it, and
its fitted lead (rlead) reads 893 Ohm at ss_cold against 646 Ohm before, with 800 Ohm at tt and
970 Ohm at ff_hot as before. At ff_hot its worst bandwidth error reads 3.96% against 3.87% from the
same bench on the earlier core. The transistors' figures of its grid are the same there to 0.01 Hz,
and the model's moved by up to 2 Hz, because the fitted W loads (cw1, cw2) came out 3.6 fF lower
with leadbias in the block deck.

## The lead bias with typical and fast transistors when cold

The lead bias above took current from the replica whenever the CFOAs' up shifts carried less than
about 1.3 uA. With typical and fast transistors at -40 C the copy fell short as well, and the lead
bench put the leads at 841 Ohm at tt, -40 C and 735 Ohm at ff, 3.45 V, -40 C, against 643 Ohm and
642 Ohm with the steal device removed. The CFOAs' lag there does not outgrow 1/gm, so the raised
leads cancelled more than the lag and the peak at the top of the range fell below unity at the
narrowest setting. The span rows read only tt at 27 C, ss_cold, ff_hot and ss, 3.45 V, -40 C, and
no run put typical transistors at -40 C. `signoff/span.toml` now adds the corners tt_cold (tt,
3.3 V, -40 C) and ff_cold (ff, 3.45 V, -40 C, poly and MIM low, as in the crossings) to the row
gain_span, and the row gain_span_cold_mismatch, the span gain in 8 fixed-seed samples at tt_cold
and ss_cold_hv, each trimmed by the span bench on its own.

The cfoa_bias bench (`signoff sim signoff/bpf.toml cfoa_bias --corner C`, with `--at temp=-40` for
the cold cases, schematic) gives the up-shift current the copy follows.

| Corner | Up-shift current |
|---|---|
| tt | 2.27 uA |
| tt, -40 C | 0.43 uA |
| ff, 3.45 V, -40 C | 1.00 uA |
| ss_cold | 0.18 uA |

So the threshold must lie between 0.18 uA and 0.43 uA of up-shift current, where the earlier one
lay near 1 uA. The copy XMUA is now 220 um wide, about 1.2 times the up-shift current, against a
threshold of 0.46 uA from NB, and the shortfall is taken from the replica at twice its value.
The copy's diode and sink, the threshold device and both mirrors have twice their former width and
length, which keeps the block's own spread below what it was. Copy widths of 160 um to 240 um with
gains of 1.5 to 3 were compared on a block deck of one CFOA, the bias, the lead and the lead bias,
which was not kept. At 200 um the leads at ss_cold came to 882 Ohm with a gain of 2 and at 240 um
to 862 Ohm with 2.5, and every width of 200 um or more left the leads at tt, -40 C untouched. 220
um with a gain of 2 puts the leads at ss_cold at about 0.76 times their width as it reads, beside
the 0.77 times at which the earlier section found the ring at 0.225 and the gain at +0.17 dB.

The lead bench (`signoff sim signoff/bpf.toml lead --corner C -j 1`, schematic) gives these leads.

| Case | Before | After |
|---|---|---|
| tt | 801 Ohm | 801 Ohm |
| ff_hot | 974 Ohm | 974 Ohm |
| ss_cold | 891 Ohm | 843 Ohm |
| ss, 3.45 V, -40 C | 888 Ohm | 841 Ohm |
| tt, -40 C | 841 Ohm | 643 Ohm |
| ff, 3.45 V, -40 C | 735 Ohm | 642 Ohm |
| ss_cold, 20 samples | 771 to 1050 Ohm, sigma 63 Ohm | 733 to 981 Ohm, sigma 60 Ohm |
| tt, -40 C, 20 samples | 730 to 993 Ohm, sigma 60 Ohm | 582 to 686 Ohm, sigma 28 Ohm |

Nothing is taken at tt, -40 C in any of the 20 samples (at most 0.07 nA). The figures on the
extraction come from `signoff run signoff/span.toml -j 4` on the circuits of commit 3c06c5c, and
those before from `signoff sim signoff/span.toml span --corner C` of the same deck on commit
5d9b940. The gain is read at 40 kHz with the 2 kHz setting, the end of the span that the leads
move.

| Figure | Limit | Before | After |
|---|---|---|---|
| gain at 40 kHz, tt_cold | -1 dB to +1 dB | -0.88 dB | +0.01 dB |
| gain at 40 kHz, ff_cold | -1 dB to +1 dB | -0.79 dB | -0.43 dB |
| gain at 40 kHz, tt_cold, 8 samples | -1 dB to +1 dB | -1.48 dB to -0.59 dB | -0.41 dB to +0.14 dB |
| gain at 40 kHz, ss_cold_hv, 8 samples | -1 dB to +1 dB | -1.02 dB to +0.07 dB | -0.64 dB to +0.17 dB |
| gain over the span, ss_cold | -1 dB to +1 dB | -0.31 dB | -0.29 dB |
| gain over the span, ss, 3.45 V, -40 C | -1 dB to +1 dB | -0.40 dB | -0.27 dB |
| ring, ss, 3.45 V, -40 C | at most 0.3 | 0.104 | 0.158 |
| ring over 10 samples there | below 1 | 0.036 to 0.239 | 0.091 to 0.287 |

With typical transistors at 3.45 V and -40 C, `signoff sim signoff/span.toml span --corner tt_cold
--at vdd=3.45 -j 1 --samples 0` on commit 8ca8a61, whose circuits are those of 3c06c5c, reads the
gain at 40 kHz at -0.04 dB and the span gain at -0.36 dB, set by 10 kHz on the 2 kHz setting.

The ring figures and the span gains at ss_cold and ss, 3.45 V, -40 C before are those of the
section above. At tt and ff_hot the leads are as they
were, and `signoff run signoff/bpf.toml -j 4` on 3c06c5c reads law_bw_tt at 4.80% and the ring at
ff_hot at 0.275 as before. At ss_cold it reads the ring at 0.108 (0.088 before), THD at -42.8 dB
and the tone after power-up at -0.63 dB. `signoff run signoff/crossings.toml -j 3` on the same
circuits reads the gain at f0 at -0.34 dB at ff_cold and -0.39 dB at ss_cold_hv, against -0.44 dB and
-0.45 dB with the earlier lead bias. The stretch noise at ff_hot (107.7 uV) and the f0 line (34.2%
at ff_hot, 12.6% to 39.3% at the crossings) are where they were, and the phase front end's deck
holds neither the leads nor their bias. The model bench's fitted lead at ss_cold is 845 Ohm, and its
bandwidth error there 0.70%. The lead bias draws 0.93 uA at tt, and the supply current reads
139.7 uA.

### Gain at 10 kHz in mismatch

The row gain_span_cold_mismatch still misses. Sample 2 at tt_cold reads -1.21 dB at 10 kHz with the
2 kHz setting, where it read -1.30 dB with the earlier lead bias, and sample 2 at ss_cold_hv reads
-0.87 dB there. The leads hardly reach 10 kHz, since their conductance term grows with the square of
the frequency. An operating point of each tt_cold sample's deck from that run, at its own 2 kHz and
10 kHz settings, gives the DC voltage across R0, from IN at VCM to Z1.

| Run | Across R0 | X2 against VCM | Gain at 10 kHz |
|---|---|---|---|
| nominal | +2.1 mV | -2.1 mV | -0.36 dB |
| sample 1 | -6.1 mV | +5.6 mV | +0.01 dB |
| sample 2 | +17.8 mV | -13.9 mV | -1.21 dB |
| sample 3 | +7.9 mV | -9.4 mV | -0.61 dB |
| sample 4 | -3.4 mV | +5.2 mV | -0.10 dB |
| sample 5 | +12.1 mV | -12.7 mV | -0.83 dB |
| sample 6 | +6.4 mV | -6.0 mV | -0.61 dB |
| sample 7 | -9.0 mV | +9.9 mV | +0.15 dB |
| sample 8 | +9.2 mV | -7.0 mV | -0.74 dB |

A line through the nine runs falls 0.049 dB for each millivolt from -0.28 dB at none. Shifting
IN's DC in sample 2's deck by -17.8 mV gave -0.21 dB, and by +17.8 mV -2.08 dB. At the narrowest setting, cold, R0 is
its n pair near threshold (the p pair is off, and 1.3 times its width moved nothing), with gates
and body held at VCM + VC0 and VCM. Its conductance then follows the signal that IN and Z1 carry
together, and the DC voltage across it turns that into a current in phase with Z1, a loss or a
gain by its sign. The voltage is mostly X2's, the Z-current error of CFOA2 through R2, which is
largest at 10 kHz, where R2 is largest.

Three attempts followed. Each changed device sizes in a copy of sample 2's extracted netlist, the
third in CFOA2 alone. The first two also ran the crossings bw bench at ss_hot on the schematic, and
the last two were drawn, in both CFOAs for the third, and run with `signoff sim signoff/bpf.toml
law --corner tt` and `stab --corner ff_hot` on their extraction.

| Attempt | Change | Sample 2 at 10 kHz | Other rows |
|---|---|---|---|
| 1 | R0's n pair twice as long | -0.46 dB | widest bandwidth at ss_hot 7.47 kHz against 8 kHz |
| 2 | R0's n pair 1.5 times as long, drawn | -0.79 dB | widest bandwidth at ss_hot 8.14 kHz, law_bw_tt 4.42%, ring at ff_hot 0.499 |
| 3 | the Z mirrors (XMP1, XMP2, XMN1, XMN2) and XMNS, XMNO at twice W and L, drawn | offset 11.9 mV, -0.85 dB at the same settings | law_bw_tt 3.83%, ring at ff_hot 1.00 |

A weaker R0 narrows the stab row's setting (VC0 = 0.7 V) and slows its decay, and the mirror
nodes' gate capacitance lags the loop at ff_hot, as the bias-line filter's section found for noise.
With XMNS and XMNO alone at twice W and L the offset was 17.0 mV. The row stays in
`signoff/pending` with -1.21 dB. A gate drive for R0 that follows the signal, as R1 and R2 have,
would hold its conductance against the signal. It is a new element of the core and was not tried.

## Supply current on the extraction

The idd post found each block's supply terminals by walking the netlist, and stopped at the first
device of the extraction, a `sky130_fd_pr__res_high_po_0p35`, which the kit defines as a wrapper
around the plain poly card. It now reads those wrappers. It also took each MOS drain current
with the sign of the schematic's orientation. ngspice reports the current in the direction in
which the channel conducts, and the extraction names drain and source of a finger at random, so
the core's current summed to 40.2 uA against 79.7 uA. A channel can only draw current from the
supply rail, so the post now takes the magnitude of that current at a supply terminal. On the
extraction at tt the blocks then add up to 137.6 uA, with 79.7 uA in the core, 47.7 uA in the
mid-rail buffer and 10.2 uA in the bias. The tracking leads' replica adds 1.15 uA at every corner. In the CI run of
9d59b76 the blocks add up to 138.7 uA at tt, with 80.8 uA in the core, 0.7 uA over the plan's
budget of 138 uA, and the datasheet's run at ff_hot reads 200.7 uA, over the 200 uA that the
specification binds at tt only. Half the replica current at the same device densities would take
back 0.57 uA, which was not run.

## f0 error budget

`piri/budget.py` predicts f0 at the nominal controls (VC = 1.10 V, VC0 = 1.03 V) from the law f0 =
1/(2 pi sqrt(C1 C2 R1 R2)), and its shift at each corner and its spread in mismatch from the spreads
of its terms. Each R is its quad beside its floor, in series with the X port it feeds and with the
W2 port (R1) or the VCM pin (R2). Each C is its forty-unit MIM array, the extracted wiring on its Z
net, and the CFOA port capacitance on the Z net (Z1 also carries Y2). Each quad's G is k (2
VC - VT), where k is half the slope of G over VC +/- 25 mV and VT is where that local line reaches
zero, so the top pairs and the gate drive are inside both.

The block terms come from `benches/budget.sp`, a plain deck run through `benches/budget.toml`, which
includes `signoff/bpf.toml` and adds this bench without a row. It holds R1 and R2 replicas with
their own gate drives, their floors, both CFOAs on one bias, the mid-rail buffer and both MIM
arrays, all schematic. It also moves each threshold group of the R1 replica by 5 mV (delvto) and its
mobility by 1% (mulu0) for the sensitivities, and prints every quad device's delvto for the mismatch
draws. The wiring is every capacitor of the extracted netlist from z1 (z2) to any other net,
couplings counted as to ground. The bottom plates c1 and c2 sit at AC ground through their leads, so
their other wiring does not load the law, and a Z net's coupling onto its own bottom plate lies
across the array and counts. The budget checks that forty units run from z1 to c1 and forty from z2
to c2. The measured f0 comes from the channel's own ac bench on the same extraction. `make budget`
runs both benches at tt, ss_cold and ff_hot and in 20 mismatch samples at tt, then prints the
tables, in 1.9 minutes at `-j 2`. The tables below come from a run of `make budget` on the core with
the tracking leads of "Phase leads that track the CFOAs' lag", the blocks on the schematic and the
wiring and the measured f0 on that run's extraction.

| Term at tt | R1 and C1 | R2 and C2 |
|---|---|---|
| quad G | 3.363 uS | 3.367 uS |
| quad k, VT | 7.76 uS/V, 1.766 V | 7.76 uS/V, 1.766 V |
| floor G | 1.253 uS | 1.253 uS |
| X port, and W2 port or VCM pin | 6381 Ohm, 2071 Ohm | 6381 Ohm, 1758 Ohm |
| MIM array, wiring, CFOA ports | 50.60 pF, 1.047 pF, 0.126 pF | 50.60 pF, 0.802 pF, 0.116 pF |

At tt, 1% more k in one quad raises f0 by 0.35%, as the ideal law gives. The slope of ln f0 against
one quad's thresholds is -0.76/V for its main n pair and -0.89/V for its main p pair, against
-0.81/V for each in the ideal law, and under 0.02/V for the top pairs, which are still off at 1.10 V
at tt.

| Shift from tt, 100 ln(f0 / f0 at tt) | ss_cold | ff_hot |
|---|---|---|
| quad thresholds | -31.56 | +12.17 |
| MIM arrays | -11.42 | +12.14 |
| quad k | -1.33 | +13.48 |
| R1 terminals off VCM | +2.24 | +0.34 |
| floors | -1.73 | +2.14 |
| CFOA X ports, W2 port and VCM pin | +0.46 | -0.61 |
| wiring and CFOA ports | 0.00 | -0.01 |
| interaction of the terms | -0.93 | -0.22 |
| predicted | -44.27 | +39.43 |
| measured on the extraction | -44.79 | +39.49 |

The law gives 13706 Hz at tt, 8803 Hz at ss_cold and 20331 Hz at ff_hot, against 13669 Hz, 8734 Hz
and 20287 Hz measured on the extraction, so it reads 0.28%, 0.79% and 0.22% high. The budget leaves
the tracking leads out, and counts no wiring of the bottom plates. The paragraphs that follow, up to
the mismatch table, come from the CI run of 594d243 and its extraction, with the poly leads between
Z and the top plates, where the law read 0.31%, 0.82% and 0.25% high. Copies of that ac run at tt,
run on their own in ngspice, tested the budget's simplifications. With every extracted capacitor on
z1, c1, z2 and c2 removed, f0 rises by 1.57% in ln f0, against the 1.76% that the budget's grounded
couplings give, so the wiring term is about 0.18% too large. With the phase-lead resistors cut from
3.7 um to 0.5 um, f0 moves by 0.05%. A copy of the block run at tt with the DC voltage that the
channel holds across each quad (1.6 mV on R1 and -1.1 mV on R2, read from the ac run's operating
point) gives 0.19% and 0.10% more G, which would lift the law by another 0.1%. The rest of the gap,
about 0.6% at tt, was not traced. The budget leaves out the device capacitance of R0's quad and
floor on Z1 and the CFOAs' excess phase and Z-port loss.

The CI run's tune sweeps do not hold VC = 1.10 V at ss_cold, whose span begins at 1.131 V.
Interpolated in ln f0 between their points, they give 13623 Hz at tt and 20323 Hz at ff_hot, and
8812 Hz extrapolated at ss_cold, within 0.9% of the ac bench.

A first version of the law, with R1's terminals at VCM, read 1.1% low at ss_cold. In the channel
R1's terminals sit at X1, which follows VREF, while its gates and its main wells take VCM. The
mid-rail buffer holds VCM 17.5 mV above VREF at ss_cold (9.4 mV at tt and -1.4 mV at ff_hot in the
block bench), and the R1 replica with its terminals moved to the channel's X1 potential gives 6.4%
more G at ss_cold. The ideal law, with the n and p pairs balanced, has no such term. The simulated
pairs are not balanced, and the slope of ln G against the terminals' offset from VCM is +0.16/V at
tt and -3.3/V at ss_cold. R2's terminals, X2 and VCM, stay together, because Z2 integrates until X2
meets VCM.

| Mismatch at tt | sigma of ln x | sigma of f0 / f0 |
|---|---|---|
| R1 quad thresholds | 1.22% | 0.427% |
| R2 quad thresholds | 1.22% | 0.428% |
| CFOA1 and CFOA2 X ports | 4.5% and 3.0% | 0.064% and 0.043% |
| R1 terminals off VCM | 0.25% | 0.086% |
| VCM pin | 11.6% | 0.046% |
| floors, W2 port, MIM arrays, CFOA ports | | at most 0.02% each |
| quad k and wiring | none | none |
| predicted | | 0.618% |
| measured on the extraction | | 0.540% |

The quads' thresholds carry 96% of the variance. The budget takes each device's delvto draw from the
samples (3.0 mV in the main n pair, 6.5 mV in the main p pair, 2.7 and 10.2 mV in the top pairs) and
each group's sensitivity from the bench. This predicts 1.22% in ln G of a quad, of which the main p
pair gives 1.17%, and the replicas' own G spreads by 0.99% and 1.33%. Quad k does not spread in
mismatch, because the kit's g5v0d10v5 cards draw only delvto there, and the extraction's wiring does
not spread at all.

The prediction and the measurement, 14% apart, agree within what 20 samples resolve, about 16% of a
sigma. On the extraction of 594d243 the same run gave 0.614% and 0.654%, and with 60 samples
(`signoff sim benches/budget.toml budget ac --corner tt -j 2 --samples 60`, and the same with
`--schematic` for the ac bench) the budget predicts 0.590%, against 0.552% on the extraction and
0.645% on the schematic. With 20 samples the schematic of that core gave 0.820%, as the last
schematic CI run did. The schematic and the extraction list their devices in another order, so the
same seed is likely to give each device another draw, and 0.82% against 0.65% then differs by the
draws, not by the design. The 3.9% of the first schematic was not rerun here.

## Behavioural model

`model/bpf.va` is the channel as its node equations, compiled by OpenVAF (`make model`). It keeps
the pins of `bpf`. Each quad is a conductance read from a 27-point table over its control, from
0.5 V to 1.8 V in 50 mV steps, with linear interpolation between points. R1 and R2 have a table
each, R0 a third, and the f0 quads carry a quadratic and a cubic term, each from a table on the
same points, for the dynamic range. Beside them sit the floors, the phase leads in series with C1
and C2, the Z-node conductance and capacitance, the X and W port impedances, the
X-to-Z current gain, the followers' gains, the W loads, the wiring on X1 and X2, the wiring from W2
onto Z1 and X1, the VCM pin resistance, and noise from the resistors, the Z mirrors and the X
followers. Each CFOA lag enters as a first-order term 1 - s t. The Z and Y ports' conductance
falls as the square of frequency, and each Z node carries that fall as gz - hz w^2.

The `model` bench of `signoff/bpf.toml` (`benches/model.py`) fits the model at its corner and
compares it with the transistors. It runs three kinds of block. Each drawn CFOA is cut from the
extracted core, with every device on its nets and its wiring (`piri.model.carve`), and runs the
port setups of `benches/model_cfoa.sp` with the W load it has in the channel. The schematic
quads, with their gate drives, run over the table's points in `benches/model_blocks.sp`. R1's
copy sits at X1's DC level, R2's at VCM, and each gets a 100 mV tone for the nonlinear terms. The
floors and the MIM arrays are copied device by device from the extraction into the same deck, and
the lead cell is cut from it as the CFOAs are, its replica fed from the deck's own PB and its gate
LG from a leadbias block on the deck's own NB. Each MIM
array stands on its lead from a source at Z's DC level to ground, with the extracted wiring of its
bottom plate, and the model takes that branch at 20 kHz as a series resistance (rlead, the mean of
the two) and capacitance (cint1 and cint2). The wiring capacitance of the Z, X1, X2, W2 and OUT nets
comes from the extracted netlist, each to ground except the coupling from W2 onto Z1 and onto X1,
which the model keeps between its nets, and each Z's coupling onto its own bottom plate, which sits
in the branch. The bench then runs the model and the extracted channel at VC
of 1.0, 1.2, 1.45 and 1.55 V and VC0 of 0.8, 0.9, 1.05 and 1.25 V, about 10 to 53 kHz and 1.3 to
8 kHz at tt, and prints the worst errors. Its corner, VC = 1.55 V and VC0 = 0.8 V, is 40 kHz at
ss_cold, the top of the range, and the highest Q of the grid at each corner. It takes about
4 minutes a corner.

| Corner | Lead (rlead), C1 (cint1) | f0 error, worst of the grid | Bandwidth error, worst of the grid | Where the bandwidth error is worst | f0 and bandwidth errors at VC = 1.55 V, VC0 = 0.8 V |
|---|---|---|---|---|---|
| tt | 800 Ohm, 51.17 pF | 0.33% | 2.67% | VC = 1.55 V, VC0 = 0.8 V, 53.5 kHz and 1.30 kHz | -0.25%, +2.67% |
| ss_cold | 646 Ohm, 57.42 pF | 0.42% | 1.26% | VC = 1.55 V, VC0 = 0.9 V, 40.1 kHz and 705 Hz | -0.42%, -0.05% |
| ff_hot | 970 Ohm, 45.27 pF | 0.38% | 3.87% | VC = 1.55 V, VC0 = 0.8 V, 65.9 kHz and 1.96 kHz | -0.03%, +3.87% |

These come from `signoff sim signoff/bpf.toml model --corner C -j 1 --samples 0 --out
build/runs/model-C` on the core with the tracking leads of "Phase leads that track the CFOAs' lag",
the model against the extracted core. The model's bandwidth is wider than the transistors' at the
top of the range at tt and ff_hot, most at ff_hot, where at the grid's corner 1 mrad of loop phase
moves the bandwidth by about 3%.

### Model bench on the tracking leads

With the poly leads gone, the bench stopped before any simulation, because it looked for a resistor
from z1 to c1 and for the MIM arrays from c1 and c2 to VSS. It now copies the arrays from Z to
their bottom plates and cuts the lead cell, replica included, out of the extraction, and fits the
whole branch as above. The model's equations keep a series lead and capacitor, because a branch of
two parts in series with nothing else on their joint has the same admittance in either order. The
fitted lead holds within 0.3% from 2 kHz to 66 kHz at tt (800.08 and 802.41 Ohm). The last figures
on the poly leads, at 1.12 kOhm drawn, were 0.30%, 0.39% and 0.36% in f0 and 1.90%, 1.20% and
3.96% in bandwidth at tt, ss_cold and ff_hot, against 0.33%, 0.42% and 0.38%, and 2.67%, 1.26% and
3.87% now. The CFOAs gained their bias-line filters between the two, so the change is not the
lead's alone.
The replica's 1.15 uA now counts in the model's supply current.

### Mid-rail where the first CFOA needs VREF

The first fit held Y1 on VCM. At 40 kHz at tt the model's bandwidth was 5.6% wide and its f0 0.8%
high. VCM carries 2.5% of OUT through the follower's 1.76 kOhm, because R2 and the loads return to
it, while Y1 sits on the quiet divider tap VREF. Node voltages of the extracted channel, read at
40 kHz and set against the model's equations, showed X1 off by that share. The model now takes
Y1, the follower references and the Z-node losses from a quiet VREF and drives VCM from it
through its pin resistance.

### R1's channel level

With Y1 on VREF the model's f0 read 1.4% high at 40 kHz and its Z1 injection 1.2% over what the
extracted Z1 node absorbed. R1's terminals sit at X1, which is VREF plus CFOA1's X offset, 8.4 mV
under the VCM that its gate lines follow at tt, and the top pairs take that offset on one side
only. R1 now has a table of its own, run with its channel at X1's level, which the bench sets from
the mid-rail block's offset and the drawn CFOA1's X offset.

### Schematic CFOAs in a model of the drawn channel

Fitted from the schematic CFOA, with the extracted wiring added on its nets, the model met f0 but
its bandwidth was 5.5% narrow at 40 kHz at tt. The residuals of the node equations at 40 kHz
added up to 3.4 mrad more loop lag in the model than in the drawn channel, most of it in the
Z-current copy and the W2 follower. The schematic gives every device the junction area of a lone
device, while the drawn fingers share their diffusions. The bench now cuts each drawn CFOA out of
the extraction and fits its ports from that, which took the worst bandwidth error at tt to 1.69%
on the three-by-three grid of that time.

### The top of the range at the narrowest bandwidth

The grid first went up to VC = 1.45 V and down to VC0 = 0.9 V. With VC = 1.55 V and VC0 = 0.8 V
added, the model as it stood missed model_bw at ff_hot, 8.62% (2204 Hz against 2029 Hz at
65.9 kHz), and read 4.09% at tt and 1.52% at ss_cold. At each VC0 its excess bandwidth grew as the
square of f0 (at ff_hot and VC0 = 0.8 V, 25, 124 and 175 Hz at 27.6, 55.3 and 65.9 kHz) and grew
with heat, which is the mark of a loop lag that the model lacked, about 6.9 ns at ff_hot, 4 ns at
tt and 1.2 ns at ss_cold. Node voltages of the extracted channel at ff_hot, VC = 1.55 V and
VC0 = 0.8 V, set against the model's equations at 65.9 kHz, left 40 nS more loss at Z1 and 14 nS
more at Z2 in the model than in the transistors. Three parts of the model account for about half
of it, each now in the model.

| Cause | Model before | Excess bandwidth removed at ff_hot, 65.9 kHz, VC0 = 0.8 V |
|---|---|---|
| Z and Y ports' conductance falls as the square of frequency | read at 20 kHz and held flat; at ff_hot CFOA1's Z port holds 2.9 nS at 20 kHz and -1.6 nS at 65.9 kHz, and CFOA2's Y port, on Z1, -3.8 nS | 46 Hz |
| X1's wiring, 223 fF at ff_hot | left out; X1 moves with R1's current through rx1, 7.4 kOhm at ff_hot, and the charge it takes is missing from the current copied into Z1 | 36 Hz |
| coupling from W2 onto Z1 (22 fF) and onto X1 (18 fF) | counted to ground | 13 Hz |

Each share comes from fitting again from the block files of the same run with that part alone,
and running the model's grid against the same transistor grid (a scratch script, not committed).
Together they take 95 Hz off, and the model bench run again with all three gives the table above.
The remaining 80 Hz at ff_hot is not separated by a run. R1's gate nets couple 12 fF onto Z1 and 11 fF onto X1 and
follow W2 at 0.68 and 0.60, and they stay counted to ground, and the quads' junctions at the X ends
are not in the tables.

### Records from the model

`make model-records` fits the model at tt, ss_cold and ff_hot and then runs the model alone
(`benches/model_records.py`) over VC from 0.6 V to VDD/2 in 25 mV steps at VC0 = 1.03 V, and at
10, 20 and 40 kHz for the output noise from 1 kHz to 100 kHz and the input level at which THD
reaches -40 dB. The whole f0 grid is in `build/model-records.txt`. The figures below come from its
steps run on commit 3c06c5c, the core with the tracking leads, the bias-line filters and the lead
bias, the model fitted to its extraction. First f0 against VC at VC0 = 1.03 V in steps of 0.1 V.

| VC | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.7 V | 4.00 kHz | 3.18 kHz | 5.98 kHz |
| 0.8 V | 4.63 kHz | 3.26 kHz | 8.06 kHz |
| 0.9 V | 6.39 kHz | 3.80 kHz | 11.31 kHz |
| 1.0 V | 9.52 kHz | 5.59 kHz | 15.30 kHz |
| 1.1 V | 13.64 kHz | 8.71 kHz | 20.23 kHz |
| 1.2 V | 18.25 kHz | 13.12 kHz | 27.54 kHz |
| 1.3 V | 24.16 kHz | 18.22 kHz | 37.94 kHz |
| 1.4 V | 33.96 kHz | 24.19 kHz | 49.56 kHz |
| 1.5 V | 46.81 kHz | 33.50 kHz | 60.61 kHz |
| VDD/2 | 65.54 kHz | 43.52 kHz | 81.98 kHz |

Outside the grid that the model bench judges, the model's f0 at VC = 0.7 V and VDD/2 is within
0.3% of the tune bench's on the extraction in the sign-off run of the same commit (3.99, 3.18 and
6.00 kHz, and 65.7, 43.6 and 82.0 kHz). The dynamic range below is the output's rms at -40 dB THD
over the output noise.

| Corner | f0 | VC | Bandwidth | Output noise | THD at 100 mV in | Input at -40 dB THD | Dynamic range |
|---|---|---|---|---|---|---|---|
| tt | 10 kHz | 1.012 V | 3.95 kHz | 88.2 uV | -50.5 dB | 214 mV | 63.8 dB |
| tt | 20 kHz | 1.233 V | 3.96 kHz | 86.1 uV | -51.5 dB | 308 mV | 65.8 dB |
| tt | 40 kHz | 1.448 V | 3.95 kHz | 93.8 uV | -51.8 dB | 437 mV | 64.1 dB |
| ss_cold | 10 kHz | 1.131 V | 2.05 kHz | 94.8 uV | -50.0 dB | 254 mV | 63.1 dB |
| ss_cold | 20 kHz | 1.332 V | 2.05 kHz | 94.1 uV | -49.9 dB | 383 mV | 64.6 dB |
| ss_cold | 40 kHz | 1.551 V | 1.96 kHz | 111.0 uV | -50.6 dB | 682 mV | 62.5 dB |
| ff_hot | 10 kHz | 0.863 V | 6.34 kHz | 89.8 uV | -52.5 dB | 212 mV | 64.0 dB |
| ff_hot | 20 kHz | 1.096 V | 6.31 kHz | 87.8 uV | -53.9 dB | 281 mV | 65.8 dB |
| ff_hot | 40 kHz | 1.318 V | 6.12 kHz | 97.3 uV | -52.9 dB | 339 mV | 64.1 dB |

The model's noise at 20 kHz at tt, 86.1 uV, is 2.8% over the noise bench's 83.7 uV on the
extraction at the same f0 and a 4 kHz bandwidth (sign-off run). At ss_cold the bandwidth stays
within 1.96 kHz to 2.05 kHz from 10 kHz to 40 kHz. The tracking leads without the lead bias, 644 Ohm
there, let it narrow to 1.73 kHz at 40 kHz, and the earlier core with the poly leads widened it to
2.41 kHz. The
model's distortion is lower than the transistors'. The thd bench on the extraction at tt gives
-48.1, -48.2 and -44.8 dB at 10, 20 and 40 kHz (sign-off run), where the model gives -50.5, -51.5 and
-51.8 dB. The model's even order comes from the quad tables alone, and the rest comes from the
CFOAs' class-AB followers and mirrors, which the model keeps linear. The dynamic range above is
therefore a few dB high at 40 kHz. The noise and THD columns are not gated by any row.

### The planted quad slip and the model

The fault `tests/faults/quad_top_pmos_long.patch` draws the f0 quad's top pMOS pair at l=15 in
place of 1.5. `signoff sim signoff/bpf.toml tune --corner ss_cold` on a patched copy, its layout
drawn again, gives 37.4 kHz at VC = VDD/2 against the 40 kHz of f0_high, and `[[fault]]` in
`bpf.toml` catches it there. The model bench on the same copy at ss_cold fits R2's table at
13.1 uS where the unfaulted cell gives 15.4 uS at VC = 1.55 V, and at 22.6 uS where it gives 33.6 uS
at 1.8 V. The model's f0 at VC = 1.45 V falls from 28.3 kHz to 27.5 kHz, by 2.8%. It still follows
the faulted transistors within 0.30% in f0 and 1.12% in bandwidth. These figures come from the
model and grid before the top corner was added, and the fault was not run again since.

## Noise shares named on the extraction

On the extraction the noise post printed each share under the extracted device's name, such as
`m.xdut.xcore.x277`, and a resistor's body and heads as two shares. The post now names each share by
the schematic device it stands for (`xa1.xmn2`) and adds the shares by block. signoff's extraction
already names every net whose place in the circuit is unique after the schematic net (`xa1_g`), and
leaves `net_...` names only on the nets that the drawing adds, such as the joints between a
resistor's segments or between series fingers, and on none of the schematic's. The post therefore
joins the devices on each side through the nets that the other side lacks, which merges fingers,
segments and the floor chains that the drawing makes one snake, and matches each group by its device
kinds and its nets. A group that matches none is printed as unplaced with its nets, and devices that
no net tells apart are named together (`xr1.xmn1a+xr1.xmn1b+...`). On the drawn core every device
with noise is placed except the quads' shorted dummies, which the schematic lacks and which hold
under 3 nV. Net labels in the drawing were not needed for this. The blocks are the Z mirrors, the
bias lines (the replicas, their sinks, the na/pa mirror and the line filters), the bias sources
(XMPB, XMNS, XMNO, XMSA, XMSAW, XMSB and XMSBW, whose gates the lines drive and whose own channel
noise enters a signal node), the followers with the X and W stages, the quads, the floors, the phase
leads, the gate drives, the bias cell, the mid-rail buffer and the bench's own resistors.
`tests/test_noise.py` checks the parsing and the placing on the small case
`tests/cases/placing_*.spice`.

## Bias-line filters in the CFOAs

Each CFOA takes the gate line of its two level-shift sources, XMSA and XMSAW, through a low-pass of
8.0 MOhm of res_high_po (w = 0.35 um, l = 8000 um, one snake) into sixteen 25 um MIM units, 20.2 pF
to VDD, with its pole near 1.0 kHz. The line is pa, the diode of the follower mirror (na, pa), and
it carries into those sources the noise of the X-stage replicas and their sinks (XMRN, XMBN), of the
replica copy XMRA and its cascode, of the na/pa mirror, and of the bias cell's NB diode through
XMBN. The shares by block showed that this one line carried most of the bias lines' noise at every
corner, so one filter a CFOA takes it.

The noise row integrates 1 to 100 kHz with the channel trimmed to 20 kHz and a 4 kHz band, so a
line's noise counts mostly between 16 and 24 kHz, where a pole near 1 kHz cuts it about twentyfold.
Above its pole the filter passes its resistor's own noise current into the capacitor, a density of
sqrt(4kT/R)/(2 pi f C), so for a given area the product R C^2 sets how quiet the filter is, and the
area is best split about two to one between MIM and poly. The time constant is 0.16 ms. The core is
742 x 772 um against 744 x 662 um before.

The other lines stay unfiltered. PB gates XMNS and XMNO, which put equal currents into h and t2, so
that its noise largely cancels at Z, and XMBP, which sets vp. XMPB is the only other device on NB,
and its share is under 0.1 uV. Before the filter the PB line's devices in the bias cell held under
0.8 uV at tt, which suggests that their noise reached the output through vp and through pa in
opposite senses (reasoned, not simulated apart). With pa filtered, vp carries XMRP (6.0 to 6.3 uV a
CFOA), XMBP (4.8 to 5.0 uV) and the bias cell's XMN0 and XMN1 (5.0 and 5.2 uV), about 13 uV in all
on the extraction at tt. A filter on vp, which gates the 3.1 uA sinks XMSB and XMSBW, of 10.9 MOhm
into 20 pF left 5.6 to 6.1 uV of its resistor's noise a CFOA at tt, so it would take back only part
of that. With filters of that size on NB and vp beside one on pa, the noise at tt read 84.8 uV
against 85.5 uV for the pa filter alone, 0.7 uV for three times the area. The filter figures in this
paragraph come from the noise deck run on the schematic.

Output noise on the extraction (`signoff sim signoff/bpf.toml noise --corner C -j 1 --samples 0`),
in uV, with each block's share of the noise power. "Before" is the core without the filter.

| Block | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| total | 91.1 | 83.7 | 85.3 | 66.9 | 114.0 | 107.6 |
| Z mirrors | 67.9 (55.6%) | 67.8 (65.7%) | 52.2 (37.5%) | 52.2 (60.9%) | 87.6 (59.0%) | 87.5 (66.1%) |
| bias lines | 38.0 (17.4%) | 12.7 (2.3%) | 54.0 (40.1%) | 10.8 (2.6%) | 40.4 (12.6%) | 15.1 (2.0%) |
| bias sources | 28.4 (9.8%) | 28.4 (11.5%) | 24.5 (8.2%) | 24.5 (13.4%) | 37.5 (10.8%) | 37.4 (12.1%) |
| bias cell | 11.3 (1.6%) | 11.8 (2.0%) | 9.6 (1.3%) | 9.6 (2.0%) | 14.0 (1.5%) | 14.6 (1.8%) |
| mid-rail buffer | 18.0 (3.9%) | 18.0 (4.6%) | 14.7 (3.0%) | 14.7 (4.8%) | 22.2 (3.8%) | 22.2 (4.2%) |
| followers | 16.8 (3.4%) | 16.8 (4.0%) | 15.9 (3.5%) | 15.9 (5.6%) | 24.4 (4.6%) | 24.4 (5.2%) |
| quads | 23.1 (6.4%) | 23.1 (7.6%) | 19.5 (5.2%) | 19.5 (8.5%) | 27.0 (5.6%) | 27.0 (6.3%) |
| floors | 12.3 (1.8%) | 12.3 (2.2%) | 9.3 (1.2%) | 9.3 (1.9%) | 16.3 (2.0%) | 16.2 (2.3%) |
| phase leads | 2.7 (0.1%) | 2.7 (0.1%) | 2.5 (0.1%) | 2.5 (0.1%) | 2.9 (0.1%) | 2.9 (0.1%) |

The gate drives, the bench's resistors and the unplaced dummies hold under 0.4 uV each. With the
filter the bias lines hold 2.0 to 2.6% of the noise power, under the 5% budget of "The CFOAs' lag
against heat, and their bias noise" in "Architecture: piri-tune band-pass channel". The bias sources
hold 11.5 to 13.4%, and no gate filter reaches them. That section's 24 to 48% counted them with the
lines, and so counted the lines still hold 13.8% at tt, 16.0% at ss_cold and 14.1% at ff_hot, which
misses the 5%. Their largest part is XMNS and XMNO, four shares of 12.3 to 12.7 uV at tt, thermal
noise at 0.5 uA that their size cannot change at a given current and gate line. A source resistor on
each PB-gated device with a matching one on the bias cell's PB diode, or less current, would lower
it. With XMNS and XMNO at half their current (l = 16), the ring ratio at ff_hot read 0.208 on the
extraction, and the schematic's noise at ff_hot fell from 110.1 to 107.3 uV. This change to the
mirror's level shift was not kept for so small a gain.

On the same extraction the supply current at tt is 137.6 uA as before, and the func bench at
ss_cold, which powers the channel up and records from 1.3 ms, gives a tone gain of -0.71 dB and a
rejection of 31.2 dB (no run without the filter was made). The ring ratio at ff_hot is 0.190 against
0.196 before, and the bandwidth law at tt reads 8.83% against 8.28% (the f0 law 2.83% against
2.75%). On copies of the law run with the schematic core in place of the extraction, the filter
(then of 35 um units) added 0.13% (7.87% against 7.74% with the present lead resistors), so the rest
comes from the redrawn CFOA rows. The first drawing of the filter used eight 35 um units (19.8 pF).
It gave the same noise within 0.1 uV, but its rows moved more of the CFOA's wiring: the law read
9.73% and the ring ratio 0.142, which lies about 0.5% worse in the law than the present drawing at
an equal ring on the line of "Bandwidth law against the ring-down on the extraction". Removing the
104 fF of extracted coupling onto its two quiet nets from a copy of its law run gave 9.36%. The
units of 25 um were kept.

The first cut had four filters on NB, PB, vp and pa, each 8.2 MOhm into one 70 um plate (9.9 pF), a
pole near 2.0 kHz. On the schematic at tt it gave 86.4 uV, its filter resistors on vp adding more
noise than they took away (10.9 and 12.0 uV), and the drawn core grew to 764 x 1019 um. It was not
kept.

The noise meets the stretch row's 90 uV at tt and ss_cold and misses it at ff_hot by 17.6 uV, where
the Z mirrors hold 87.5 uV. The rest of the channel makes 62.7 uV there, so 90 uV needs the Z
mirrors at 64.6 uV, 46% less noise power, or at 74.6 uV (27% less) if the bias sources were also
made silent. The same section's estimate of a fifth assumed both the lines and their sources gone.
In the mirrors, the lower pair XMN1/XMN2 makes half its noise as flicker (17.6 to 20.6 uV each at
ff_hot on the schematic), and the four degeneration resistors 19.7 to 20.8 uV each. A first attempt
gave the mirror devices four times their gate area at the same W/L (XMN1/XMN2 w = 10, l = 20,
XMP1/XMP2 w = 14, l = 12) with XMNS and XMNO at half current. On the extraction at ff_hot the noise
fell to 97.3 uV with the Z mirrors at 77.8 uV, but the loop rang up (ring ratio 1.005). With the
lower pair at twice its area only (w = 7, l = 14), the upper at four times and XMNS and XMNO as
before, the noise was 102.0 uV and the ring ratio 1.263. Neither was kept. The added gate
capacitance on h, which XMND drives with 0.5 uA, and on g lags the mirror at ff_hot. On the
schematic, 30% more degeneration on top of four times the area took the Z mirrors from 90.1 to 74.5
uV at ff_hot, but it raises e and lowers d by about 0.1 V, where the X stage keeps about 50 mV of
drop at ss_hot, and was not drawn. The Z mirrors thus need less flicker with no more delay on h and
g, for instance a stronger drive of h with its current returned as XMNO does now, together with more
margin on the ring at ff_hot from a lead that tracks the CFOAs' lag, as that section proposes.

The runs, each on the extraction with `-j 1 --samples 0`: `signoff sim signoff/bpf.toml noise
--corner tt` (and ss_cold, ff_hot), `idd --corner tt`, `law --corner tt`, `stab --corner ff_hot` and
`func --corner ss_cold`. `signoff run signoff/core.toml` passes DRC and LVS on the drawing.

## Logic flow

`lockctl` is placed and routed by the kit's stock OpenROAD flow on sky130hd. `bash flow/run.sh
[WORK]` (or `make flow`) reads `rtl/lockctl.sv` through Yosys's built-in slang front end, runs the
flow into WORK (by default `build/flow`, never into the installed flow), then reads the routed
database once for each Liberty corner and prints six figures. Each corner has its own openroad
session with one Liberty view, the flow's SPEF and the committed SDC read after the tree. The DRC
figure is the router's last count, which must agree with the lines of its report. The antenna
figure is `check_antennas` on the final database. A failed step, a missing result or a missing
figure stops the script with a non-zero exit.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow, fast | the flow repairs both corners at once, not the typical one |
| SLOW_LIB_FILES | `sky130_fd_sc_hd__ss_n40C_1v60.lib` | ss at -40 C and 1.60 V, the logic supply at ss_cold |
| FAST_LIB_FILES | `sky130_fd_sc_hd__ff_100C_1v95.lib` | ff at 1.95 V, the kit's hottest view beside ff_hot's 105 C |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | the repair aims past zero, so that a fresh read with one corner loaded stays positive |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the port delays follow the built tree, so the SDC is read again before repair |
| PRE_*_TCL of each legalisation | `flow/padding.tcl` | conb_1 beside some cells breaks npc.2, so it gets one site of padding on each side |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | a small block, which routes with no violation at this density |
| OR_SEED, NUM_CORES | 1, 2 | a fixed detailed route, and two threads beside the other runs |

The SDC clocks CLK at 1 MHz and CI at 25 us, the shortest tone period, in two asynchronous groups,
since each decision crosses into CLK through its own synchroniser. The chip's controls and the
outputs carry 200 ns (max) and 0 ns (min) against the mean arrival of CLK at the registers, with an
inv_2 as driver and 20 fF of load. CO moves with the tone and has no hold. Its path to the
decision flop is bounded to 5 ns, small beside the 0.8 us of 1% of f0. Its path to its own
synchroniser on CLK lies across the two groups and is not timed, like CI's. A 5% derate applies
early and late. Read without it, the 753-cell database of the first SDC (below) gave 4.2497 ns of
setup slack at slow in place of 4.2309 ns.

The last run, `make reset` on the committed RTL, ran `flow/run.sh` into `build/flow` and the reset
test on its routed netlist. It gave these figures on the flow's own extraction (OpenRCX). The worst
setup path at both corners is the 5 ns bound on CO, and the CLK paths keep about 795 ns. The
flow's synthesis maps the logic to 1,439 cells (12,198 um2), and the flow takes about 5 minutes.

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 4.1730 |
| setup_slack_fast_ns | 4.7693 |
| hold_slack_slow_ns | 0.4216 |
| hold_slack_fast_ns | 0.1609 |
| drc_violations | 0 |
| antenna_violations | 0 |
| unknown_outputs (reset test) | 0 |

Earlier revisions of the logic, of 753 and 837 cells, gave setup slack within 0.07 ns and hold
slack within 0.04 ns of these.

The first SDC bounded CO with `set_max_delay` alone. The timer then counted the decision flop's D
and the first CO synchroniser stage as unconstrained endpoints, though it timed the bound. An
input delay of 0 against CI on CO made every endpoint constrained. Before the change the hold
slack was 0.4252 ns (slow) and 0.1680 ns (fast), and the setup slack 4.2309 ns and 4.7959 ns (`bash
flow/run.sh` on the same RTL). The hold figures moved because the repair took other paths.

The platform's OpenRCX rules hold one nominal model, so both corners read the same SPEF, with no
high RC at slow or low RC at fast. The reset release is timed against CLK only. The CI flop's
release is not timed, since the two clocks are asynchronous. The logic's RTL needs no tie cell. A
stand-in of the same ports with a constant SWAP, run under `build/` by `bash flow/run.sh`, got one
conb_1, which kept at least one clear site on each side from detailed placement through routing,
with fill cells in the gaps at the end. Its six figures passed as well.

## Lock logic

`lockctl` (`rtl/lockctl.sv`) takes the phase sign at CI's own rising edge in a flop that samples CO,
carries CI, CO and that decision into CLK through two-flop synchronisers, and reads the decision one
cycle after CI's edge is seen there. A window has two halves. SWAP is 0 in the first and 1 in the
second, and the decisions of the second half are inverted. The first period of each half is
dropped, since the exchange switches the paths in mid-period. Each half must reach its edges within a
limit timed by CLK, its counted periods must not be shorter than the span allows, the two paths'
edge counts over the counted periods must agree within one edge, and every period on either path,
from the second edge of the half on, must lie within the span's limits and within a quarter of the
period before it. Otherwise the window is blind. After reset the logic waits 5 ms, then searches
from code 512, then tracks by one code a window. When LOCKED rises, the code takes the mean of the
codes at the tracker's last six reversals or ties.

| Item | Value | Reason |
|---|---|---|
| Window, search (step of 2 codes or more) | 2 counted periods a half, 4 decisions | far from lock the phase is large, and the redundant search undoes a wrong sign |
| Window, tracker before lock | 4 counted periods a half, 8 decisions | lock time at 10 kHz |
| Window, tracker once locked | 16 counted periods a half, 32 decisions, no move for a net score under 6 | 5 mV at IN leaves a 50 mV tone about 2.3 degrees rms of edge noise through the front end's 50 kHz pole, against about 1.3 degrees a code |
| Tone period limits | 23 us to 110 us (43 kHz to 9.1 kHz), each period within a quarter of the one before, on both paths | 3 kHz, 45 kHz and noise alone give blind windows, about 8% outside the span |
| Half limit | (1 + counted periods) x 110 us | a half that waits longer is blind |
| Settling wait after reset | 5 ms | the plan's power-up and gate-drive allowance |
| Wait after a step of 2^lg codes | 200 + 60 lg us | with the drives' 0.39 ms time constant a fifth of a 128-code step and half of a 1-code step remain as the window opens, and the redundant search undoes the rare wrong sign for less time than full settling costs |
| Wait after a load or a hold | 800 us | the wait of a full-span step |
| First search step | 128 codes | the span's tones lie at codes 240 to 1000 over the corners |
| Blind scan | steps of 128 codes towards mid-scale, back from the first end, resting at the second | no bit is taken from a blind window |
| After the scan sees OUT | search on from a step of 128 | the scan's own step, which a reversal halves |
| Growth from a loaded or held code | the step doubles on each window of one sign after the first, until the first reversal | a far loaded code is left quickly; the search from reset never grows |
| K | 6 reversals or ties at a step of one code, code within 2 to 1021 | a tie counts, since with the paths' offset and little noise the tracker rests in the exchange's dead band and never reverses |
| Code at lock | the mean of the codes at those six reversals or ties | under edge noise the mean lies nearer the tone than any one code |

A tie (net score 0) halves the search's step without a move, and in the tracker it counts towards K. A blind window drops LOCKED and holds
the code once the tracker has seen the tone; before that it scans. LOCK = 0 freezes the code and
SWAP, drops LOCKED and aborts the window, and the tracker resumes from the held code as from a loaded
one. LOAD (taken as synchronous to CLK) sets the code to CODE_IN and starts the tracker there. Reset
sets CODE to 512 and LOCKED and SWAP to 0.

### Channel model

`benches/channel.sv` is behavioural and is not synthesised. Its parameter CORNER selects tt, ss_cold
or ff_hot. The chip's DAC gives VC = 0.6 V + code (VDD/2 - 0.6 V)/1023, and f0 follows the tuning
laws of the datasheet with a floor of 3 kHz. f0 follows its target with a time constant of 0.39 ms.
OUT against IN is the band-pass at 4 kHz bandwidth with unity gain at f0. Each path is a delay
ahead of its comparator output, 300 ns for CI's path and 300 ns plus 130 ns (tt), -130 ns (ss_cold)
or 65 ns (ff_hot) for CO's, which is up to 0.47 degree at 10 kHz, and SWAP exchanges the paths'
inputs. The benches' 5 mV rms at IN is held for 1 us, 7.07 uV per root hertz to about 500 kHz. The IN
path sees it through the front end's pole near 50 kHz (2.0 mV rms) and the OUT path through the
band-pass (0.56 mV rms), and each edge moves by that noise over the slope of its signal, held within
an eighth of a period. The OUT path gives no edge under 1 mV peak. With no tone the IN path toggles on
noise every 3 to 15 us and the OUT path near f0 with 20% rms spread in its half periods.

### Bench and results

`benches/lockctl_tb.sv` runs every case on the three corners at once, with one model and one
`lockctl` each. It checks that LOCKED rises within 40 ms of reset or load, that the code at that
moment is within one code of the code nearest the tone, and that over the following 10 ms (100
samples) LOCKED stays high, the mean code is within one code and every code's zero-phase f0 lies
within 1% of the tone. The out-of-range cases run 100 ms and check that LOCKED never rises, that the
code has not changed for the last 20 ms and that windows still end. Hold checks that the code and
SWAP do not move for 20 ms while LOCK = 0 with the tone moved to 21 kHz, and the relock after it.
Load checks CODE after a load of code 639 at 20 kHz, which lies 20 codes above the lock at tt, 130
below it at ss_cold and 177 above it at ff_hot (the corners share CODE_IN), then the relock, and a
load while held. Reset checks CODE, LOCKED and SWAP during an asynchronous reset with the clocks and
tone running, and the relock. The tones are 50 mV peak unless marked.

The run is `benches/logic.sh` (also `make logic`), on the behavioural model: `failures = 0` of
322 checks, 67 s. The table gives the worst corner of each group of cases. A code's offset is from
the code nearest the tone.

| Case | Lock time | Code at lock, largest offset | Mean code after lock, largest offset | Worst zero-phase f0 error after lock |
|---|---|---|---|---|
| 10, 20, 40 kHz from reset | 34.50 ms | 1 | 0.64 | 0.51% |
| 10 and 40 kHz at 200 mV from reset | 32.70 ms | 1 | 0.36 | 0.42% |
| 10.0137 kHz from reset | 29.46 ms | 1 | 0.64 | 0.40% |
| 10, 20, 40 kHz from loaded codes 0 and 1023 | 36.98 ms | 1 | 0.64 | 0.54% |
| hold, then release at 21 kHz | 14.39 ms | 0 | 0.18 | 0.48% |
| load of 639 at 20 kHz | 23.69 ms | 1 | 0.24 | 0.51% |
| reset while locked at 20 kHz, relock | 27.22 ms | 0 | 0.38 | 0.51% |

With no tone, 3 kHz and 45 kHz at 100 mV, LOCKED never rises, the code rests at 1023 at every
corner and 38 to 70 windows end in the last 20 ms. The same bench with five other noise seeds
(`iverilog -g2012 -P lockctl_tb.SEED=N`, then `vvp`, N = 101, 202, 303, 404 and 505) gave 1, 1, 0,
0 and 0 failures. The two misses are far loaded starts at 10 kHz, a lock 40.39 ms after a load of
1023 at ff_hot (seed 101) and none within the case after a load of 1023 at ss_cold (seed 202). The
bench holds loaded starts to the 40 ms that the plan sets from reset. From reset the slowest lock
over the six seeds was 35.10 ms, at 10 kHz.

The reset test (`benches/reset.sh NETLIST`, `benches/reset_tb.sv`) holds RST_N low for 20 cycles
with CLK and a 10 kHz tone running, OUT a quarter period ahead of IN and exchanged by SWAP. It reads
CODE, LOCKED and SWAP in reset and at every cycle of the 12 ms after it, past the settling wait and
through the first windows, on the kit's cell models with `-DFUNCTIONAL -DUNIT_DELAY=#1`. On the
routed netlist of the stock flow (`make reset`, which runs `flow/run.sh` into `build/flow` first) it
gives `unknown_outputs = 0`, with CODE 512, LOCKED 0 and SWAP 0 in reset. On a copy whose SWAP flop
had no reset it gave `unknown_outputs = 1`.

The planted fault `tests/faults/lockctl_swap_sign.patch` drops the inversion of the exchanged half's
decisions. Applied with `patch -p1` to an exported copy, `benches/logic.sh` gave `failures = 108`:
the two halves cancel, each window ties, and the tracker claims a lock at whatever code the search
halved down to.

### Failures met

| Attempt | Figures (`benches/logic.sh` or the same bench, every case) | Cause | Fix |
|---|---|---|---|
| Waits of 100 + 270 lg us, first step 256, 4 counted periods a half in the search and 8 in the tracker, K = 3 | 86 failures with the model's timeline fault below still in, 10 kHz from reset locked at 44 to 48 ms where it locked at all | waits to one code at every step, long windows, and a step that grew on three same-sign windows anywhere, so the tracker's step grew in noise and LOCKED fell | growth only from a load or a hold before the first reversal, shorter waits and windows |
| Step growth on three unanimous windows of one sign, in the search too | 60 failures, ss_cold at 20 kHz cycling 511, 767, 1023 | a window taken while f0 still settled repeated the sign three times | as above |
| Ties counted as reversals | lock at 238 for 240 (10.0137 kHz ff_hot) | a tie is common two codes off with 8 decisions | ties no longer count |
| The model read the tone's timeline anew after a wait | all corners timed out after a change of tone (load cases at 1023) | a fall time taken from the new origin lay seconds ahead | the period keeps the origin it started with |
| The model's noise half period was 1 + 0.2 g of its mean | ff_hot stuck at 1023 in three later cases | a draw under -5 sigma gave a negative delay, which stopped the OUT path | the spread is held within half the period |
| Edge counts checked for fewer OUT edges only | 18 failures, the no-tone code moving at ss_cold | noise alone passed three windows in 100 ms and restarted the scan | the counts must agree both ways |
| Lock only on K reversals between the same two codes | 19 failures, 14 case corners without lock in 40 ms | noise moves the pair often, and each move restarts the count | not kept |
| K = 3, dead zone 8, 16 counted periods once locked | 10 failures | the dead zone held a code two off for the whole 10 ms | K = 4, dead zone 6 (6 failures) |
| 12 counted periods once locked, with K = 4 and a dead zone of 4, or of 6 | 6 and 10 failures | no better | not kept |
| First half dropping one edge only, tracker 4 or 6 periods a half | 11 and 6 failures, 40.59 ms at 10 kHz from 1023 at ss_cold with 6 | noise, and the longer windows cost lock time | not kept |
| Growth by four times a window from a loaded code, tracker 6 periods a half, dead zone 6 or 4 | 7 failures each, 10 kHz from 1023 unlocked at ss_cold and ff_hot | the larger first steps overshoot and the longer tracker windows cost lock time | not kept |
| A tie in the search repeats the step instead of halving it (seeds 11 and 101) | 11 and 8 failures, locks from reset up to 43.74 and 45.33 ms | near the tone ties are common, and each repeats a window | not kept; halving on a tie can shrink the step early in noise, which the tracker then walks |

The rows below follow the model's noise through the paths' bandwidths, each over the default seed
and, where named, five or six seeds.

| Attempt | Figures (`benches/logic.sh`, seeds 11, 101, 202, 303, 404, 505 where named) | Cause | Fix |
|---|---|---|---|
| The model's noise at IN taken through the front end's 50 kHz pole and OUT's through the band-pass, design as above | 4 failures: 10 kHz ff_hot two codes low at lock, two far loads at 10 kHz unlocked in 40 ms | the tracker claims lock on the code where its last reversal left it | the code at lock takes the mean of the reversal codes (2 failures, far loads only) |
| The same with the paths' offsets and no noise | 20 kHz tt and ss_cold never lock | the tracker ties in the exchange's dead band and never reverses | ties count towards K |
| First step after a scan of 128 codes, K = 3 or 4, ties counted, mean at lock | 1 to 2 failures a seed over five seeds: codes two high at lock at 20 kHz, far loads at 10 kHz over 40 ms | the first reversals, taken while the step was two codes, lie on the side the tracker came from | reversals count at a step of one code only |
| One dropped period a half in place of two | lock from reset at most 32.1 ms against 37.9 ms, 0 or 1 failure a seed over five seeds | | kept |
| K = 6, 8 and 5, and the tracker at 3, 6 and 8 counted periods a half | 0 to 3 failures a seed, K = 8 reaching 40.3 ms | longer tracking costs the far loads their time | K = 6, 4 periods |
| No-tone windows | the code moved at ss_cold in 2 of 6 seeds | noise alone, with OUT near f0, passed a window now and then | every period on both paths judged against the span and the period before |
| The period judged from the first edge of a half | every 40 kHz case blind | the exchange itself gives the first edge after it | periods judged from the second edge on |

The edge noise, not the logic's resolution, sets the accuracy with a 50 mV tone. Decisions at
CI's falling edge as well would double them and cancel a comparator's offset, but the plan takes the
sign at the rising edge only, and it was not tried.

## Phase front end

`phasefront` times IN and OUT for the lock logic, and `cmp` is its comparator. Each input is
coupled through 20 pF of MIM (w = l = 100 um) and 8 MOhm of res_high_po (w = 0.35 um, l = 8000 um)
to VCM, a corner near 1 kHz. This removes OUT's offset from VCM and IN's, and leads the tone by 5.7
degrees at 10 kHz in both networks alike. The resistors return to the VCM pin itself. A filtered
copy of VCM would carry one input's signal current into the other path, since 6 nA from a 50 mV tone
makes a few mV on a node of a few hundred kOhm at 10 kHz, while the 2 kOhm of the mid-rail buffer
turns it into tens of uV. Transmission gates then pass coupled IN to path 1 and coupled OUT to
path 2 while SWAP is low, and the other way while it is high. A cross-coupled level shifter with no
static current lifts SWAP from VDDD to VDD.

Each path is a differential pair in weak inversion (4 uA tail, 400 kOhm poly loads, a gain near 25
and 1.6 V of differential swing) with 4 pF of MIM across its loads, a pole near 50 kHz. A second
coupling of the same size as the first takes the pair's outputs to its `cmp`, so that the pair's own
offset, amplified, does not reach the comparator. Path 1's comparator gives CI, path 2's gives CO.
`cmp` is an nMOS pair in weak inversion on a 1 uA tail with diode and cross-coupled pMOS loads,
whose width ratio sets the hysteresis, two mirror copies of the load currents into a node on VDD, a
restoring inverter on VDD and the last inverter on VDDD. Every device is g5v0d10v5, so Q swings from
VSS to VDDD and no thin-oxide gate sees 3.3 V. The comparator leaves its PB port unconnected.

The OUT path must time 1 mV, so the hysteresis referred to the input must stay well under 1 mV,
while IN carries 5 mV rms of broadband noise. A crossing of a 50 mV tone at 10 kHz moves 3.1 mV a
microsecond, and unfiltered noise of that size turns back across such a hysteresis many times in
each crossing. A behavioural estimate in a short Python script that is not part of the project (a
one-pole path and an ideal comparator with hysteresis, Gaussian noise held for 1 us as in the bench,
100 periods at 10 kHz) gave 5 to 7 extra edges with the pole at 100 kHz, 42 to 52 at 200 kHz and
none at 40 to 60 kHz, for 0.4 to 1 mV of hysteresis. The pole therefore lies near 50 kHz and is set
by poly and MIM, which match far better than device capacitance. It lags the tone 39 degrees at
40 kHz, the same in both paths.

### Block bench

`benches/phasefront.sp` feeds IN from 1 kOhm, as the fixture's front end, and OUT from 300 Ohm with
the channel's load (10 pF to VSS, 1 MOhm to VCM) and 25 mV of offset above VCM. The 300 Ohm is an
assumed source for the second CFOA's W port, not a figure from a run. VCM comes from 2 kOhm, the
mid-rail buffer's output resistance near its worst. The bias cell takes 5 uA as in the fixture, and
the cell's VDD has its own source. Every transient starts from the operating point, so the
couplings start settled, and the post script `benches/phasefront.py` skips the first two periods at
10 kHz and four at 40 kHz.

| Figure | Run | Definition |
|---|---|---|
| `delay_diff_10k_ns`, `phase_diff_10k_deg` | one 50 mV tone at 10 kHz into IN and OUT, eight periods | mean delay of CI's rising edges after IN's fitted rising crossing, less that of CO after OUT's, positive when CI is later |
| `delay_diff_40k_ns`, `phase_diff_40k_deg` | the same at 40 kHz, sixteen periods | as above |
| `smallest_out_mv` | OUT at 1, 0.7, 0.5 and 0.3 mV, 45 degrees ahead of a 50 mV IN, at 10 and 40 kHz, with steps of at most 100 ns and 40 ns | the smallest amplitude down to which every run gave one rising edge of CO a period, each interval within 5% of the period |
| `swapped_ci_timed` | SWAP high, OUT at 1 mV opposite to a 50 mV IN at 10 kHz | 1 when CI gives one edge a period and follows OUT within 90 degrees of CO's phase in the straight run |
| `noise_ci_edge_errors` | a 50 mV tone at 10 kHz at IN with 5 mV rms of Gaussian noise held for 1 us (`trrandom`, seeded by signoff), twenty periods | transitions of CI in the last eighteen periods less 36, as a magnitude |
| `supply_ua` | the 10 kHz run of the first row | mean current from the cell's VDD |

### Attempts

Each run is `signoff sim signoff/lockloop.toml phasefront --corner C -j 1 --samples 0`, and the
mismatch runs `signoff sim signoff/lockloop.toml phasefront --corner tt -j 2 --samples 10`, all on
the schematic. Without mismatch both paths agree within 0.002 degree in every attempt.

The first cut had comparator loads of w = 2, l = 2 with the cross-coupled pair 1.2 times wider, and
the gain pair at w = 40, l = 2. The OUT path timed 0.5 mV at tt (the smallest tried then), 0.3 mV at
ss_cold and only 1 mV at ff_hot, where 0.7 mV failed at 40 kHz. In weak inversion the hysteresis grows with
the absolute temperature while the pair's gain falls with it, so the band referred to the input
grows about as its square (reasoned, not simulated apart). With the ratio at 1.1 (attempt 2) the OUT path timed 0.3 mV at
tt and 0.5 mV at ff_hot. Its ten mismatch samples missed the path rows, with the phase difference
from -0.83 to 0.86 degree at 10 kHz (2 of 10 over 0.5) and from -1.11 to 0.99 degree at 40 kHz (4 of
10 over), the OUT path timing 0.2 to 1 mV, and one to three extra CI edges on noise in three samples (one sample gave one transition too few).
Samples 1 and 2 split into a phase term of -0.22 and 0.32 degree, which a 50 mV tone takes from about
0.25 mV of offset at the input, and a time term of -23 and 40 ns. Loads as small as these let the
hysteresis ratio itself wander from sample to sample, which would explain both the spread of the
OUT path and the extra edges (not simulated apart). The swap
check then compared CI with CO at 45 degrees apart, which offsets of that size blur, so the swapped
run now puts OUT opposite to IN.

Attempt 3 gave the comparator's pair w = 40, l = 4, its loads w = 4, l = 8 with the cross-coupled
pair 1.1 times wider, and the gain pair w = 80, l = 4. Its first two mismatch samples gave -0.15 and
-0.05 degree at 10 kHz and -0.28 and -0.03 degree at 40 kHz, but the OUT path timed only 1 mV in
both, as the long loads slowed the comparator (a delay of 1.36 to 1.43 us at 10 kHz against 0.57 us)
and the loads in stronger inversion widened the hysteresis (reasoned, not simulated apart). The run
was stopped there.

Attempt 4, the one kept, holds attempt 3's pairs with loads of w = 4, l = 4 and the cross-coupled
pair 1.05 times wider. It delays the tone 1.05 us at 10 kHz at tt. In ten mismatch samples at tt the
phase difference lies from -0.48 to 0.41 degree at 10 kHz (the row met, with 0.02 degree to spare)
and from -0.68 to 0.43 degree at 40 kHz, where sample 5 misses the row. The delay difference lies
from -133 to 115 ns at 10 kHz and from -47 to 30 ns at 40 kHz. Sample 5 was also the worst of
attempt 2 (-0.83 and -1.11 degree). It splits into a phase term of -0.41 degree, about 0.36 mV of
offset at the input against a 50 mV tone, and a time term of -18 ns, so the offset that is left
dominates. The OUT path timed 0.2 to 1 mV over the samples, CI gave one extra edge on noise in
sample 5 and none in the others, the swapped run timed in every sample, and the current lay from
9.8 to 11.1 uA.

| Figure | tt | ss_cold | ff_hot | tt, 10 samples |
|---|---|---|---|---|
| phase difference at 10 kHz (degree) | -0.00004 | 0.00008 | -0.0002 | -0.48 to 0.41 |
| phase difference at 40 kHz (degree) | -0.0008 | -0.0007 | -0.0007 | -0.68 to 0.43 |
| delay of CI at 10 kHz (us) | 1.05 | 2.15 | -0.15 | 0.93 to 1.17 |
| delay of CI at 40 kHz (us) | 2.98 | 3.35 | 2.57 | 2.92 to 3.03 |
| smallest OUT timed (mV) | 0.5 | 0.5 | 0.5 | 0.2 to 1 |
| extra CI edges on noise | 0 | 0 | 0 | 0 to 1 |
| current from VDD (uA) | 10.57 | 10.17 | 10.95 | 9.77 to 11.05 |

Attempt 5 gave the gain pairs four times the area (w = 160, l = 8) on attempt 4 and was stopped
after six mismatch samples at tt. The phase difference at 10 kHz went from -0.17, 0.19, 0.25, 0.08,
-0.48 and -0.11 degree to -0.24, 0.34, 0.23, 0.14, -0.52 and -0.13 degree, and sample 5 read -0.73
degree at 40 kHz against -0.68. Halving the gain pair's offset thus did not shrink the spread, so
its offset is not what is left. It was not kept.

A negative delay is a lead. At ff_hot the low poly and MIM raise the couplings' corner, so their lead
at 10 kHz outweighs the lag of the pole and the comparator (reasoned from the corner, not simulated
apart).

### Wire loads and bench length

Both cells then took wire-load estimates, 10 to 20 fF on each inner net, as the channel's schematics
carry. The edge-counting runs (smallest OUT and noise) took maximum steps of 100 ns at 10 kHz and
40 ns at 40 kHz in place of 20 ns and 10 ns, and the smallest-OUT sweep dropped 0.2 mV and 1.4 mV,
which took one run of the bench from 4.3 to 1.8 minutes. `signoff sim signoff/lockloop.toml
phasefront --corner tt -j 4 --samples 10` then gave the same figures as attempt 4 within the
digits shown, 0.478 degree at 10 kHz and 0.684 degree at 40 kHz in sample 5, the smallest OUT
timed 0.3 mV nominal and 0.3 to 1 mV over the samples, no noise edge errors and 9.77 to 11.05 uA.

Attempt 6 gave the comparator's tail sixteen times its area at the same W/L (w = 4, l = 16) and
its output mirror four times (w = 2, l = 4), on the cells above. `signoff sim signoff/lockloop.toml
phasefront --corner tt -j 2 --samples 10` gave 0.456 degree at 10 kHz, and at 40 kHz 0.640 degree in
sample 5 with three samples of ten over 0.5 degree, against one before. The comparators' own
currents thus move the paths' difference, but more area there spread it further. It was not kept.

### Open

The 40 kHz row misses in one sample of ten. The offset term that is left does not follow the gain
pair's area (attempt 5), which points at the comparator, its hysteresis band included, or at the
second coupling's and the gain stage's loads. Which one was not simulated apart. More gain ahead of
the comparator, or a comparator pair and loads of larger area with their speed kept, would divide a
comparator offset further. The bench times a 50 mV tone in
both paths only. Tones of 200 mV drive the gain pair deeper into clipping, where by the same reasoning
less of its offset drops out. They were not benched. Extra edges on noise are counted over eighteen periods of one seed
per run. The 300 Ohm source on OUT and the 2 kOhm on VCM are assumed values. The lock loop's own
benches, with the logic, have not run on this cell.
