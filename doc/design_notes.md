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
`bpf.toml` does not list the core's layout yet, and `signoff/core.toml` alone judges the
extracted core.
