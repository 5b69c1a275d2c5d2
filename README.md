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
   VREF -> Y1 [ CFOA1 ] X1 <-----[ R1 quad || R1F ]<---- W2                  Z1 -- C1 -- Rl
                        Z1 ------------------------------------------------- +--> Y2
                        W1 --> OUT
   Z1 ---> Y2 [ CFOA2 ] X2 ----->[ R2 quad || R2F ]----> VCM
                        Z2 -- C2 -- Rl,  W2 --> R1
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
the top part turns on. At tt, ss_cold and ff_hot the gate nets settle within 2 ms after power-up
or a full-range step of VC. R0, the bandwidth quad `quad_narrow`, keeps plain gates on VBP and VBN.

Each capacitor's bottom plate returns to VSS through Rl, a triode nMOS of about 0.8 kOhm at tt in
the cell `lead`, whose gate a replica sets so that its resistance follows 1/gm of a weak-inversion
device. This phase lead cancels the CFOAs' excess phase, which grows with heat as their inner
nodes' transconductance falls, and the lead rises with heat to match. When slow and cold the CFOAs'
up shifts, whose current a cross-type replica sets, starve and lag more than 1/gm tells. The block
`leadbias`, beside the bias block outside the core, copies that current and takes part of the
leads' replica current through their gate LG when the copy falls short, which raises the leads by
a third when slow and cold. At tt, at ff_hot and with typical or fast transistors when cold it
leaves them as they are. In each CFOA the line that gates the level-shift sources passes a
low-pass of 8 MOhm and 20 pF, so that the bias lines' noise stays out of the band.

Past the specification's rows, the parts of an f0 lock loop are built beside the channel. The
phase front end `phasefront` couples IN and OUT to VCM through matched poly-MIM networks, exchanges
its two paths on SWAP, amplifies each and times it with a comparator `cmp` whose last inverter runs
on the logic's 1.8 V supply VDDD. The lock logic `lockctl` (`rtl/lockctl.sv`, sky130hd) takes the
sign of OUT's phase against IN at CI's own edge, searches the 10-bit code of the chip's f0 DAC and
then tracks it by one code a window, and raises LOCKED once the code has settled about the tone.
The loop itself, closed in ngspice, is not built yet.

## Results

Every row of `signoff/bpf.toml` runs on the Magic extraction of the drawn core (capacitance only),
with bias, mid-rail and the lead bias around it as schematics. The figures come from the spec check
of `signoff run signoff/bpf.toml -j 4` on commit 3c06c5c: corners tt, ss_cold and ff_hot, 20
mismatch samples at tt for tune and ac, 10 for thd. The tt column is the typical corner at 3.3 V
and 27 C, and the worst column the worst of the three corners. The two model rows compare the
Verilog-A model with the extracted core (section Model).

| Figure | Limit | tt, extracted | Worst, extracted |
|---|---|---|---|
| f0 at VC = 0.7 V | at most 10 kHz | 3.99 kHz | 6.00 kHz, ff_hot |
| f0 at VC = VDD/2 | at least 40 kHz | 65.7 kHz | 43.6 kHz, ss_cold |
| f0 at VC = VDD/2, worst of 20 mismatch samples | at least 40 kHz | 65.1 kHz | tt only |
| narrowest bandwidth, f0 = 20 kHz | at most 2 kHz | 1053 Hz | 1792 Hz, ff_hot |
| widest bandwidth, f0 = 20 kHz | at least 8 kHz | 15.2 kHz | 12.8 kHz, ss_cold |
| gain at f0, bandwidth at 2, 4 and 8 kHz | -1 dB to +1 dB | -0.39 dB | -0.39 dB, tt |
| output noise, 1 kHz to 100 kHz | at most 150 uV | 83.7 uV | 107.7 uV, ff_hot |
| THD, 100 mV peak, worst of f0 = 10, 20 and 40 kHz | at most -40 dB | -44.8 dB | -42.8 dB, ss_cold |
| THD in the worst of 10 mismatch samples | at most -40 dB | -42.5 dB | tt only |
| supply current at idle | at most 200 uA | 139.7 uA | tt only |
| ring ratio after a kick | at most 0.3 | 0.050 | 0.275, ff_hot |
| largest gain from 1 MHz to 100 MHz | at most -20 dB | -60.5 dB | -56.7 dB, ff_hot |
| f0 against its law | at most 5% | 2.77% | tt only |
| bandwidth against its law | at most 5% | 4.80% | tt only |
| tone at f0 after power-up | -1 dB to +1 dB | -0.14 dB | -0.63 dB, ss_cold |
| f0 from a best-fit line in VC (stretch) | at most 5% | 30.7% | 34.2%, ff_hot |
| output noise (stretch) | at most 90 uV | 83.7 uV | 107.7 uV, ff_hot, missed |
| model f0 against the transistors, worst of a grid of VC and VC0 | at most 3% | 0.33% | 0.42%, ss_cold |
| model bandwidth against the transistors, same grid | at most 5% | 2.65% | 3.96%, ff_hot |

Every binding row is met on the extraction at the three corners and in mismatch, and `signoff run
signoff/bpf.toml` ends SIGNOFF PASS. The ring-down at ff_hot (0.025 to spare) and the bandwidth law
(0.2 points to spare) have the least margin, since the phase lead trades the one against the other.
The plan's tighter budgets for these, 4% and 0.15, are not met, and the design notes give why no
lead that follows temperature meets both (Phase leads that track the CFOAs' lag). Two stretch rows
are missed. The f0 line bends where the top pairs of the f0 quads turn on, and the noise at ff_hot
is held by the Z mirrors. The project's own configuration `signoff/crossings.toml` adds five
crossings of the specification's ranges (ss_hot, ff_cold, ff_hot_lv, ss_cold_hv and ss_hot_low) on
the schematic, each with the rows that it threatens. The design notes give every channel figure at
each crossing, under Crossings.

`signoff/span.toml`, also on the extraction, holds the top of the range and the span's ends when
cold. At ss, 3.45 V, -40 C with poly and MIM high, where VC = VDD/2 takes f0 to about 62 kHz, the
ring ratio is 0.158, and 0.091 to 0.287 over 10 mismatch samples. With VC0 held at the 2, 4 and 8
kHz settings found at 20 kHz, the gain at f0 at 10 kHz and 40 kHz is within -0.51 dB to +0.52 dB
at tt, ss_cold, ff_hot, that crossing, tt at -40 C and ff at 3.45 V and -40 C, worst at ff_hot. In
8 mismatch samples at tt, -40 C and at ss, 3.45 V, -40 C it reaches -1.21 dB at 10 kHz with the
2 kHz setting, so that configuration's run of commit 3c06c5c ends SIGNOFF OPEN on this row, which
`signoff/pending` lists. There a DC offset from CFOA2 lies across R0, whose n pair is near
threshold, and turns the signal into a loss (design notes, Gain at 10 kHz in mismatch).

### Noise

The noise post names each extracted device by the schematic device it matched and adds the shares
by block. The table gives each block's noise and its share of the output noise power at each
corner (noise bench of the same run, extracted).

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| total | 83.7 uV | 66.9 uV | 107.7 uV |
| Z mirrors | 67.9 uV, 65.7% | 52.2 uV, 61.0% | 87.5 uV, 66.1% |
| bias sources | 28.4 uV, 11.5% | 24.5 uV, 13.4% | 37.5 uV, 12.1% |
| quads | 23.1 uV, 7.6% | 19.5 uV, 8.5% | 27.0 uV, 6.3% |
| followers | 16.8 uV, 4.0% | 15.9 uV, 5.7% | 24.4 uV, 5.2% |
| mid-rail buffer | 18.0 uV, 4.6% | 14.7 uV, 4.8% | 22.2 uV, 4.2% |
| bias lines | 12.6 uV, 2.3% | 10.8 uV, 2.6% | 15.1 uV, 2.0% |
| floors | 12.3 uV, 2.2% | 9.3 uV, 1.9% | 16.3 uV, 2.3% |
| bias cell | 11.8 uV, 2.0% | 9.6 uV, 2.0% | 14.5 uV, 1.8% |
| phase leads, gate drives, bench | 1.8 uV | 1.6 uV | 2.3 uV |

The four devices of the lower Z mirrors hold the largest shares, 19.7 to 21.4 uV each at tt. The
bias lines, filtered, hold 2.0% to 2.6% of the power. The bias sources, the PB-gated devices that
put their own channel noise into the mirror nodes, hold 11.5% to 13.4%, which no gate filter
reaches. The stretch row's 90 uV at ff_hot would need the Z mirrors at 46% less noise power
(design notes, Bias-line filters in the CFOAs).

## Model

`model/bpf.va` is a Verilog-A model of `bpf`, the node equations with each quad's conductance
from a table over its control, the CFOA port terms, the output noise and the quads' quadratic and
cubic current terms. `make model` compiles it with OpenVAF. The sign-off bench `model`
(`benches/model.py`) fits it at each corner from block runs: the two drawn CFOAs cut out of the
extraction, the schematic quads with their gate drives, the floors copied from the extraction, and
each MIM array with its lead cell and replica cut from the extraction, the lead bias on their gate,
read as a series lead and capacitor. It then runs the model and the extracted channel on a grid of VC from 1.0 to 1.55 V and
VC0 from 0.8 to 1.25 V, whose corner at VC = 1.55 V and VC0 = 0.8 V holds the highest Q, and prints
the worst f0 and bandwidth errors.
`make model-records` runs the long records on the model alone, the whole f0 grid in VC and the
dynamic range at 10, 20 and 40 kHz (62.5 dB to 65.8 dB over the corners). The planted slip
`tests/faults/quad_top_pmos_long.patch`, the top pMOS pair of the f0 quad at ten times its length,
moves the model's quad tables and its f0 at the top of the range by 2.8% (a run on the model and
grid before the tracking leads), and `f0_high` catches it.

`piri/budget.py` is the f0 error budget (`make budget`). It adds the spreads of the quads' k and
thresholds, the CFOA X ports and the wiring into a predicted f0 spread, 0.62% at tt against the
0.54% that 20 mismatch samples give on the extraction, and into the corner shifts, within 0.52% of
ln f0 at ss_cold and ff_hot (a run of `make budget` on the extraction of this core). `doc/datasheet.md` is the datasheet, with its curves made by
`make datasheet` from the sign-off runs. The design notes give the model's fit, its failures and
its records, and the budget's terms.

## Layout

`layout/core.py` draws `bpf_core` from its netlist in `cells/` with klayout.db. Each transistor,
poly resistor and MIM capacitor is drawn by the kit's own Magic generator, and the script places
them in rows and wires them with straight drops onto one channel of met2 tracks under each row.
A net that meets several channels crosses the rows between them on met3 risers, each in the gap
nearest its pins. Each CFOA has a row of its own, its elements ordered to keep its mirror and
follower nets short, and the X nets keep the tracks beside them free. Devices that share a body
share a tap ring, each source-tied follower sits in its own well, and the quads' main pairs share
one p-well in deep n-well and one n-well at VCM, with R1 and R2 finger by finger in turn and
dummies at both ends. The top pairs of R1 and R2 sit in a p-well in deep n-well tied to VSS and in
an n-well at VDD. Mirror pairs of the CFOA that share a gate and a body are interdigitated. The
degenerated Z-mirror pairs and their cascodes (MP1 and MP2, MN1 and MN2, MPC1 and MPC2, MNC1 and
MNC2) have their bodies on their own sources, so each device sits in its own well beside its
partner, not interdigitated with it. Transistors take fingers of up to 40 um. C1 and C2 are arrays
of forty 25 um units each. The gate drives' 164 mm of poly stand beside them as forty 4.1 mm
lines, each bent into one snake of forty 102.5 um segments, and each element takes the first row
with room. Each CFOA's bias-line filter, 8 mm of poly and sixteen MIM units, follows the CFOA's own
elements in its rows and takes no part in their ordering. The cell `lead`, the two triode leads
and their replica, follows the gate drives in the shared rows, and its gate LG is a port of the
core, because the lead bias outside the core acts on it. The core measures 742.0 um by 769.0 um (570,600 um2).

The figures below come from `signoff run signoff/core.toml -j 4` on the same commit, on the same extraction. DRC finds no
error in the KLayout deck or in Magic's full rules, LVS matches the layout to the schematic, and
the extraction adds 13.1 pF of wiring capacitance.
The planted drawing fault, met3 drops without their via2, is caught by LVS.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 at VC = 0.7 V | at most 10 kHz | 3.99 kHz | 3.18 kHz | 6.00 kHz |
| f0 at VC = VDD/2 | at least 40 kHz | 65.7 kHz | 43.6 kHz | 82.0 kHz |
| output noise, 1 kHz to 100 kHz | at most 150 uV | 83.7 uV | 66.9 uV | 107.7 uV |

![drawn core](doc/core_layout.png)

## Lock loop parts

`signoff run signoff/lockloop.toml` judges the lock loop's parts built so far. It includes the
locked `signoff/lockloop.limits.toml`, whose rows hold the logic's bench, its reset test and its
flow. `benches/logic.sh` runs the self-checking bench of `lockctl` in Icarus around a behavioural
model of the channel's phase against code (the f0 laws of the datasheet at tt, ss_cold and ff_hot,
the two paths' offsets, the benches' noise through each path's bandwidth and the gate drives'
settling). The reset bench routes the logic with the stock flow and runs its gate-level netlist in
Icarus with the kit's cell models. `flow/run.sh` runs the stock OpenROAD flow on sky130hd with the
slow and fast Liberty corners and a 5% derate. The phase front end's deck runs on the schematic at
the three corners, with VDDD from each corner's own logic supply, and its path difference in ten
mismatch samples at tt. The figures below come from that configuration in the CI run of 7f4894f, which exited 0 in 43.5
minutes with `lockloop` ending SIGNOFF OPEN on the 40 kHz path difference alone.

| Figure | Limit | Result |
|---|---|---|
| logic bench, failed checks of 322 | 0 | 0 |
| outputs unknown after reset, routed netlist | 0 | 0 |
| setup slack, slow and fast Liberty | at least 0 ns | 4.17 ns, 4.77 ns |
| hold slack, slow and fast Liberty | at least 0 ns | 0.42 ns, 0.16 ns |
| DRC and antenna violations of the routed logic | 0 | 0, 0 |
| phasefront path difference at 10 kHz, 10 mismatch samples | at most 0.5 degree | 0.478 degree |
| phasefront path difference at 40 kHz, 10 mismatch samples | at most 0.5 degree | 0.684 degree, missed in one sample |
| smallest OUT tone that the OUT path times | at most 1 mV | 0.3 mV at tt, 0.5 mV at ss_cold and ff_hot |
| CI edge errors on a 50 mV tone with 5 mV rms of noise | 0 | 0 at every corner |
| phasefront current from VDD at tt | at most 20 uA | 10.6 uA |

The first five rows are the locked ones, and the front end's are the project's own, from the plan's
budgets. The planted slip `tests/faults/lockctl_swap_sign.patch`, which stops inverting the
decisions of the exchanged half of each window, is caught by the logic bench. The 40 kHz path
difference stays on the pending list with its six attempts (design notes, Phase front end). On the
logic bench the code locks within 34.5 ms of reset at every corner and tone, and the zero-phase f0
stays within 0.54% of the tone after lock (design notes, Lock logic). The lock bench that closes
the loop in ngspice is not built yet.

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

The project needs ngspice (45), OpenVAF, which compiles the Verilog-A model for ngspice, the
sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), GNU make, Python 3.11 with `venv`, and
`signoff`, the sign-off tool that runs every bench at the specification's corners and judges each
figure. The Python packages (numpy, scipy, matplotlib,
pytest and klayout, pinned in `requirements.txt`) are installed by make into `build/venv`. The
drawing needs Magic, whose kit generators draw the devices, and the drawn core's checks need
Magic and netgen, which signoff runs. The lock logic needs Icarus Verilog (13), Yosys with its
built-in slang front end, and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), whose sky130hd platform uses the kit's sky130_fd_sc_hd cells.

| Command | Does |
|---|---|
| `make response` | sets up and runs the main job, the typical-corner response of the channel at three VC settings, written to `doc/response_tt.png` |
| `make layout` | draws the core, `build/gds/bpf_core.gds`, from the kit's device generators (part of `make all`) |
| `make layout-png` | renders that GDS into `doc/core_layout.png` |
| `make test` | sets up and runs the tests of the measurement package |
| `make signoff` | `signoff run signoff/bpf.toml`, every bench at every corner with mismatch, on the extraction of the drawn core |
| `make core` | `signoff run signoff/core.toml`, DRC, LVS and extraction of the drawn core, with its rows on the extraction |
| `make extracted BENCH=tune CORNER=ss_hot` | one channel bench at one corner on the extraction, including the crossings ss_hot and ss_cold_hv (`benches/extracted.toml`) |
| `make crossings` | `signoff run signoff/crossings.toml`, the crossings of the specification's ranges |
| `make span` | `signoff run signoff/span.toml`, the ring when slow, cold and at high supply and the gain at f0 at both ends of the span, on the extraction |
| `make model` | compiles the Verilog-A model, `build/model/bpf.osdi` (part of `make all`) |
| `make model-records` | fits the model at tt, ss_cold and ff_hot and writes its f0 grid and dynamic range to `build/model-records.txt`, a record kept out of CI for its length |
| `make budget` | the f0 error budget from block runs and the ac bench at the corners and in 20 mismatch samples |
| `make datasheet` | the datasheet's own sweeps on the extraction, then its plots and figures from the sign-off runs under `build/signoff` (about 45 minutes) |
| `make thd-sweep` | THD at seven f0 settings from 10 to 40 kHz at ff_cold and ss_cold (`benches/thd_sweep.toml`), a record kept out of CI for its length |
| `make logic` | the lock logic's self-checking bench in Icarus around a behavioural model of the channel (`benches/logic.sh`), printing `failures = N` |
| `make flow` | `flow/run.sh`, the stock OpenROAD flow on `lockctl` into `build/flow`, printing slack at the slow and fast Liberty corners and the route's DRC and antenna violations |
| `make reset` | the flow, then the reset test on its routed netlist with the kit's cell models in Icarus, printing `unknown_outputs = N` |
| `bash .ci/run` | the build, the tests and `signoff run` on every configuration in `signoff/`, as CI runs them (`lockloop` on two cores beside the others), then prints `signoff/pending` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failure is on the pending list `signoff/pending`, which holds every row not yet met, with its
reason and best figure, and every part not built yet.

![typical-corner response](doc/response_tt.png)

## Files

| Path | Holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `quad`, `gatedrive`, `quad_narrow`, `cfoa`, `lead`, `leadbias`, `vcmgen`, `bias`, `bpf_core`, `bpf`, and the lock loop's `cmp` and `phasefront` |
| `rtl/` | the lock logic `lockctl.sv`, synthesisable SystemVerilog |
| `flow/` | the logic's OpenROAD configuration, constraints and its one script `run.sh` |
| `benches/` | ngspice decks of the channel (tune, bw, ac, noise, thd, idd, law, func, stab, settle, span) and of the blocks (cfoa, its level-shift currents cfoa_bias, quad, lead, vcmgen), with the scripts that read their raw files, the shared fixture, the trim search and the tone setting that thd and thd_sweep share; the model bench and its block decks; the budget's and the datasheet's own decks and configurations; the phase front end's deck `phasefront.sp`, and the lock logic's bench `lockctl_tb.sv` with its channel model `channel.sv` and the reset test `reset_tb.sv`, with their scripts |
| `model/` | the Verilog-A model `bpf.va` |
| `piri/` | the measurement package: raw-file reader, f0, bandwidth, gain, integrated noise, THD, line fit; the model fit and netlist reader (`model.py`) and the f0 error budget (`budget.py`) |
| `layout/` | the core's drawing script `core.py`, its parts in `parts.py`, and `render.py`, which draws the PNG |
| `signoff/` | `bpf.toml` (the specification's rows), `core.toml` (DRC, LVS and extraction of the drawn core, with its rows on the extraction), `lockloop.toml` (the lock logic's bench, reset test and flow, and the phase front end's rows), the locked limits `bpf.limits.toml`, `core.limits.toml` and `lockloop.limits.toml`, `crossings.toml` (the project's own crossings), `span.toml` (the top of the range and the span's ends when cold, on the extraction), `pending` |
| `tests/` | pytest cases; `cases/` holds the decks that ngspice runs at test time to write their raw files, `faults/` the planted faults |
| `tools/` | the main job's script and the datasheet's figure script |
| `doc/` | datasheet, design review table, design notes, plots |
