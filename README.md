# piri-tune

piri-tune is an electronically tunable, low-noise band-pass channel for a resonant-sensor chip on
SKY130. It picks a MEMS resonator's tone out of broadband noise and drift. The circuit is a
two-CFOA band-pass biquad with grounded MIM capacitors, whose three resistors are
voltage-controlled MOS quads. One differential control (VFP, VFN) tunes the centre frequency f0
from 10 kHz to 40 kHz, and a second (VBP, VBN) sets the bandwidth from 2 kHz to 8 kHz.
All devices are g5v0d10v5, on a 3.15 V to 3.45 V supply, from -40 C to 105 C.

```
                          VFP VFN (f0)                      VBP VBN (bandwidth)
                             |                                     |
   IN -------------------------------------------[ R0 quad_narrow || R0F ]--+
                                                                             |
   VREF -> Y1 [ CFOA1 ] X1 <-----[ R1 quad || R1F ]<---- W2                  Z1 -- Rc -- C1
                        Z1 ------------------------------------------------- +--> Y2
                        W1 --> OUT
   Z1 ---> Y2 [ CFOA2 ] X2 ----->[ R2 quad || R2F ]----> VCM
                        Z2 -- Rc -- C2,  W2 --> R1
```

H(s) = (s/(R0 C1)) / (s^2 + s/(R0 C1) + 1/(C1 C2 R1 R2)), so f0 = 1/(2 pi sqrt(C1 C2 R1 R2)), the
bandwidth is 1/(2 pi R0 C1) and the gain at f0 is unity. Each quad's conductance is
k (2 VC - Vthn - |Vthp|).

The f0 quads R1 and R2 are built for distortion at the bottom of the tuning range. Each has a
main part of two nMOS and two pMOS with their wells at VCM and half the k that 40 kHz needs, so
at 10 kHz it works at twice the overdrive of a single quad. A top part, two nMOS on VSS and two
pMOS in an n-well at VDD, is held off by the body effect until the upper part of the range, where
it adds the rest of the k. The nMOS gates take VFP (VCM + VC) and the pMOS gates VFN (VCM - VC),
each through a poly line of about 40 MOhm in the cell `gatedrive`, and MIM dividers put 0.68 of
the moving terminal's signal on the n gates and 0.60 on the p gates. R1's gates follow W2 and
R2's follow OUT, so no coupling current flows into an X port. The tuning law then bends where
the top part turns on, and the gate nets settle within 2 ms after power-up or a full-range step
of VC. R0, the bandwidth quad `quad_narrow`, keeps plain gates on VBP and VBN.

## Results

The schematic columns come from the spec check of `signoff run signoff/bpf.toml` as CI runs it
(corners tt, ss_cold and ff_hot, 20 mismatch samples at tt for tune and ac, 10 for thd). The tt
column is the typical corner at 3.3 V and 27 C, and the worst column the worst of the three
corners. The extracted column is the worst of the same three corners on the Magic extraction of
the drawn core, with bias and mid-rail around it as schematics. Its f0 and noise figures come
from `signoff run signoff/core.toml` in CI. The others come from one bench at one corner on the
extraction (`make extracted`, outside CI), and name their corner. No figure comes from the model
yet.

| Figure | Limit | tt, schematic | Worst, schematic | Extracted core |
|---|---|---|---|---|
| f0 at VC = 0.7 V | at most 10 kHz | 4.05 kHz | 6.09 kHz, ff_hot | 5.88 kHz, ff_hot |
| f0 at VC = VDD/2 | at least 40 kHz | 66.8 kHz | 44.3 kHz, ss_cold | 43.6 kHz, ss_cold |
| narrowest bandwidth, f0 = 20 kHz | at most 2 kHz | 1066 Hz | 1781 Hz, ff_hot | not run |
| widest bandwidth, f0 = 20 kHz | at least 8 kHz | 15.5 kHz | 13.0 kHz, ss_cold | not run |
| gain at f0, bandwidth at 2, 4 and 8 kHz | -1 dB to +1 dB | -0.37 dB | -0.45 dB, ss_cold | not run |
| output noise, 1 kHz to 100 kHz | at most 150 uV | 92.6 uV | 116.2 uV, ff_hot | 114.2 uV, ff_hot |
| THD, 100 mV peak, worst of f0 = 10, 20 and 40 kHz | at most -40 dB | -45.9 dB | -44.0 dB, ss_cold | -46.2 dB at 10 kHz and -44.9 dB at 20 kHz, ss_cold, partial run on an earlier drawing |
| THD in the worst of 10 mismatch samples, tt | at most -40 dB | -42.9 dB | tt only | not run |
| supply current at idle | at most 200 uA | 137 uA | tt only | not run |
| ring ratio after a kick | at most 0.3 | 0.005 | 0.043, ff_hot | 2.25, ff_hot, missed |
| largest gain from 1 MHz to 100 MHz | at most -20 dB | -61.6 dB | -55.6 dB, ff_hot | -56.8 dB, ff_hot |
| f0 against its law | at most 5% | 1.15% | tt only | 4.16%, tt |
| bandwidth against its law | at most 5% | 4.32% | tt only | 5.50%, tt, missed |
| tone at f0 after power-up | -1 dB to +1 dB | -0.10 dB | -0.69 dB, ss_cold | -0.93 dB, ss_cold |
| f0 from a best-fit line in VC (stretch) | at most 5% | 30.0% | 33.7%, ff_hot | not run |

Every binding row is met on the schematic at the three corners and in mismatch, but for the two
model rows, which wait for the Verilog-A model and stand on the pending list. On the extraction
of the drawn core the loop oscillates at the top of the range at ff_hot and the bandwidth law
misses at tt, so the channel rows stay on the schematic in CI and on the pending list for the
extraction. The tone gain at ss_cold has the least margin, and on the extraction only 0.07 dB.
The stretch row on the f0 line is missed, because the law bends where the top pairs of the f0
quads turn on. The project's own configuration `signoff/crossings.toml` adds five crossings of the
specification's ranges (ss_hot, ff_cold, ff_hot_lv, ss_cold_hv and ss_hot_low), each with the rows
that it threatens. The design notes give every channel figure at each crossing, under Crossings,
and the figures on the extraction, under Channel benches on the extraction.

## Layout

`layout/core.py` draws `bpf_core` from its netlist in `cells/` with klayout.db. Each transistor,
poly resistor and MIM capacitor is drawn by the kit's own Magic generator, and the script places
them in rows and wires them with straight drops onto one channel of met2 tracks under each row.
A net that meets several channels crosses the rows between them on met3 risers, each in the gap
nearest its pins. Devices that share a body share a tap ring, each source-tied follower sits in
its own well, and the quads' main pairs share one p-well in deep n-well and one n-well at VCM,
with R1 and R2 finger by finger in turn and dummies at both ends. The top pairs of R1 and R2 sit
in a p-well in deep n-well tied to VSS and in an n-well at VDD. Mirror pairs of the CFOA that
share a gate and a body are interdigitated. The degenerated Z-mirror pairs and their cascodes
(MP1 and MP2, MN1 and MN2, MPC1 and MPC2, MNC1 and MNC2) have their bodies on their own sources,
so each device sits in its own well beside its partner, not interdigitated with it.
C1 and C2 are arrays of forty 25 um units each. The gate drives' 164 mm of poly stand beside them
as 4.1 mm lines of forty 102.5 um segments, and each element takes the first row with room.
The core measures 706.6 um by 677.5 um (478,700 um2).

The figures below come from `signoff run signoff/core.toml` in CI, on the Magic extraction of the
layout (capacitance only) with bias and mid-rail around it as schematics. DRC finds no error in
the KLayout deck or in Magic's full rules, LVS matches 274 devices and 12 ports, and the
extraction adds 13.1 pF of wiring capacitance. The planted drawing fault, met3 drops without
their via2, is caught by LVS.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 at VC = 0.7 V | at most 10 kHz | 3.90 kHz | 3.11 kHz | 5.88 kHz |
| f0 at VC = VDD/2 | at least 40 kHz | 65.5 kHz | 43.6 kHz | 81.7 kHz |
| output noise, 1 kHz to 100 kHz | at most 150 uV | 90.9 uV | 82.9 uV | 114.2 uV |

![drawn core](doc/core_layout.png)

## Ports

| Pin | Direction | Meaning |
|---|---|---|
| IN | input | signal, DC at VCM |
| OUT | output | band-pass output, drives 10 pF and 1 MOhm to VCM |
| VCM | output | buffered mid-rail, reference of the control DACs and of the front end |
| VFP, VFN | input | f0 control, VCM + VC and VCM - VC, for R1 and R2 |
| VBP, VBN | input | bandwidth control, VCM + VC0 and VCM - VC0, for R0 |
| IBIAS | input | 5 uA sunk into the chip |
| VDD, VSS | supply | 3.15 V to 3.45 V |

## Set-up and use

The project needs ngspice (45), the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), GNU make,
Python 3.11 with `venv`, and `signoff`, the sign-off tool that runs every bench at the
specification's corners and judges each figure. The Python packages (numpy, scipy, matplotlib,
pytest and klayout, pinned in `requirements.txt`) are installed by make into `build/venv`. The
drawing needs Magic, whose kit generators draw the devices, and the drawn core's checks need
Magic and netgen, which signoff runs.

| Command | Does |
|---|---|
| `make response` | sets up and runs the main job, the typical-corner response of the channel at three VC settings, written to `doc/response_tt.png` |
| `make layout` | draws the core, `build/gds/bpf_core.gds`, from the kit's device generators (part of `make all`) |
| `make layout-png` | renders that GDS into `doc/core_layout.png` |
| `make test` | sets up and runs the tests of the measurement package |
| `make signoff` | `signoff run signoff/bpf.toml`, every bench at every corner with mismatch |
| `make core` | `signoff run signoff/core.toml`, DRC, LVS and extraction of the drawn core, with its rows on the extraction |
| `make extracted BENCH=thd CORNER=tt` | one channel bench at one corner on the extraction of the drawn core (`benches/extracted.toml`), a record kept out of CI for its length |
| `make crossings` | `signoff run signoff/crossings.toml`, the crossings of the specification's ranges |
| `make thd-sweep` | THD at seven f0 settings from 10 to 40 kHz at ff_cold and ss_cold (`benches/thd_sweep.toml`), a record kept out of CI for its length |
| `bash .ci/run` | the build, the tests and `signoff run` on every configuration in `signoff/`, as CI runs them, then prints `signoff/pending` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failure is on the pending list `signoff/pending`, which holds every row not yet met, with its
reason and best figure, and every part not built yet.

![typical-corner response](doc/response_tt.png)

## Files

| Path | Holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `quad`, `gatedrive`, `quad_narrow`, `cfoa`, `vcmgen`, `bias`, `bpf_core`, `bpf` |
| `benches/` | ngspice decks of the channel (tune, bw, ac, noise, thd, idd, law, func, stab, settle) and of the blocks (cfoa, quad, vcmgen), with the scripts that read their raw files, the shared fixture, the trim search and the tone setting that thd and thd_sweep share |
| `piri/` | the measurement package: raw-file reader, f0, bandwidth, gain, integrated noise, THD, line fit |
| `layout/` | the core's drawing script `core.py`, its parts in `parts.py`, and `render.py`, which draws the PNG |
| `signoff/` | `bpf.toml` (the specification's rows), `core.toml` (DRC, LVS and extraction of the drawn core, with its rows on the extraction), the locked limits `bpf.limits.toml` and `core.limits.toml`, `crossings.toml` (the project's own crossings), `pending` |
| `tests/` | pytest cases; `cases/` holds the decks that ngspice runs at test time to write their raw files, `faults/` the planted faults |
| `tools/` | the main job's script |
| `doc/` | design review table, design notes, plots |
