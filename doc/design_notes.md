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

At ss_cold the lag is larger than at tt, and the same resistor leaves the bandwidth at the nominal
VC0 falling from 1.97 kHz to 1.27 kHz at 51 kHz. With VC0 = 0.7 V the ring-down ratio is then 0.73
against 0.3. This is still open and listed in `signoff/pending`.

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

The vcmgen follower's output noise, 155 to 203 nV/rtHz at 20 kHz, enters in series with R2 and
was the largest share of the channel's output noise (121 uV at tt, 150.5 uV at ff_hot). Most of it
is the bias line NB's noise, copied into the follower's gate drives.

## Distortion at the bottom of the tuning range

The quads are sized for 40 kHz at the slowest corner, so at 10 kHz the overdrive 2VC - VT is only
0.13 to 0.2 V, and the pMOS, whose threshold is 0.04 to 0.17 V above the nMOS's, barely conducts.
The nMOS alone then sees a 100 mV swing of the order of its overdrive. THD at f0 = 10 kHz is
-29.5 dB at tt and -21.8 dB at ss_cold, while 20 kHz and 40 kHz meet -40 dB at tt. This is open
and listed in `signoff/pending`.
