# piri-tune

piri-tune is an electronically tunable, low-noise band-pass channel for a resonant-sensor chip on
SKY130. It picks a MEMS resonator's tone out of broadband noise and drift. The circuit is a
two-CFOA band-pass biquad with grounded MIM capacitors, whose three resistors are
voltage-controlled MOS quads. One differential control (VFP, VFN) tunes the centre frequency f0
linearly from 10 kHz to 40 kHz, and a second (VBP, VBN) sets the bandwidth from 2 kHz to 8 kHz.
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

## Results

RESULTS_TABLE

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
specification's corners and judges each figure. The Python packages (numpy, scipy, matplotlib and
pytest, pinned in `requirements.txt`) are installed by make into `build/venv`.

| Command | Does |
|---|---|
| `make response` | sets up and runs the main job, the typical-corner response of the channel at three VC settings, written to `doc/response_tt.png` |
| `make test` | sets up and runs the tests of the measurement package |
| `make signoff` | `signoff run signoff/bpf.toml`, every bench at every corner with mismatch |
| `make crossings` | `signoff run signoff/crossings.toml`, the slow, hot, low-supply crossing |
| `bash .ci/run` | everything above, as CI runs it, and prints `signoff/pending` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failure is on the pending list `signoff/pending`, which holds every row not yet met, with its
reason and best figure, and every part not built yet.

![typical-corner response](doc/response_tt.png)

## Files

| Path | Holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `quad`, `quad_narrow`, `cfoa`, `vcmgen`, `bias`, `bpf_core`, `bpf` |
| `benches/` | ngspice decks of the channel (tune, bw, ac, noise, thd, idd, law, func, stab) and of the blocks (cfoa, quad, vcmgen), with the scripts that read their raw files |
| `piri/` | the measurement package: raw-file reader, f0, bandwidth, gain, integrated noise, THD, line fit |
| `signoff/` | `bpf.toml` (the specification's rows), `bpf.limits.toml` (locked copy of the limits), `crossings.toml` (the project's own crossing corner), `pending` |
| `tests/` | pytest cases; `cases/` holds the decks and raw files written for them, `faults/` the planted faults |
| `tools/` | the main job's script |
| `doc/` | design review table, design notes, plots |
