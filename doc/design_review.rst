Design review
=============

The plan was reviewed by reading before any design work, and a second review of the plan added
three cases later. Each finding below names its failing case, its severity, the fix that the
design carries or the reason for none, and the bench that covers it. Figures are at tt (3.3 V,
27 C) of the present design. Those of the channel benches come from the tt runs of
``signoff run signoff/bpf.toml``, on the Magic extraction of the drawn core with bias and mid-rail
as schematics around it. Those of the block benches cfoa and quad come from
``signoff sim signoff/bpf.toml BENCH --corner tt`` on the schematics of those cells. The same run
covers the other corners, and ``signoff/pending`` lists every row it still misses.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure at tt
   * - DR1
     - Y1 on VCM turns the VCM ripple from R2 and the output load into negative conductance at Z1,
       so the loop oscillates at the narrowest bandwidth
     - high
     - Y1 takes the divider tap VREF, which carries no signal current. R2 and the output load return
       to VCM.
     - ``stab``: ring_ratio 0.050. ``bw``: gain at the 2 kHz setting -0.39 dB
   * - DR2
     - R0 is off at VC0 = 0.7 V, so the narrowest bandwidth has no element behind it and Q is set by
       leakage
     - high
     - A 3.5 MOhm res_high_po floor across R0 (ten 348 um segments). R0 is its own cell,
       ``quad_narrow``.
     - ``bw``: bw_lo_hz 1053 Hz. ``law``: R0 with its floor at VC0 = 0.7 V is 3.18 MOhm
   * - DR3
     - Follower devices with bodies at the rails run out of headroom at ss_cold
     - high
     - Every follower device whose source moves sits in a well tied to its source. The Z mirrors are
       cascoded with level-shifted gate drives.
     - ``cfoa``: headroom_mv 76 mV at tt (the bench sweeps Y over VCM +/- 0.1 V)
   * - DR4
     - Z-node losses take their share out of the gain at f0 when the bandwidth is trimmed
     - high
     - Cascoded Z outputs, at least 100 MOhm at ff_hot
     - ``cfoa``: z_mohm 326 MOhm. ``bw``: gain_f0_db -0.39 dB
   * - DR5
     - Noise budget without 1/f noise and at nominal capacitance
     - high
     - C1 = C2 = 50 pF, degenerated Z mirrors, and the noise bench prints every device's share and
       fails on a negative or NaN share
     - ``noise``: vn_out_uv 83.7 uV
   * - DR6
     - With R1 and R2 off at VC = 0.7 V the response is a low-pass with one edge, and Z2 drifts
     - medium
     - 0.8 MOhm res_high_po floors across R1 and R2. The extraction refuses a peak at a sweep end
       or a response without both -3 dB edges, which a pytest case with a single pole checks.
     - ``tune``: f0 at VC = 0.7 V 3994 Hz with edges 2485 and 6419 Hz
   * - DR7
     - Unequal body factors leave an even-order term in the quad current
     - medium
     - kp np = kn nn by an L ratio of 3.44 at W = 0.7 um
     - ``quad``: HD2 of the quad and floor current -49.7 dB at 0.1 V and the 10 kHz conductance.
       ``thd``: thd_20k_db -48.2 dB
   * - DR8
     - A per-cycle ring ratio over an undefined window passes a barely damped loop
     - low
     - ring_ratio is the envelope 2 ms after a kick over the envelope 1 ms after it, at most 0.3
     - ``stab``: ring_ratio 0.050, and 0.275 at ff_hot
   * - SR1
     - Slow, hot and at low supply, the quad conductance falls and f0 may not reach 40 kHz. No corner
       of the specification tests it.
     - high
     - The quad k is sized at ss_hot (ss, 3.15 V, 105 C, res and cap high), which sets it. The
       project's own configuration ``signoff/crossings.toml`` holds tune and bw rows there.
     - ``signoff run signoff/crossings.toml`` (schematic): f0_vcmax_hz 43944 Hz at ss_hot
   * - SR2
     - At f0 = 10 kHz the quad overdrive is too small for a 100 mV swing and the pMOS cuts off,
       so THD misses although 20 kHz passes
     - high
     - The thd bench runs at f0 = 10, 20 and 40 kHz and prints the worst as thd_db. The circuit fix
       is the split quad with gates that follow the moving terminal (RV1).
     - ``thd``: thd_10k_db -48.1 dB, thd_20k_db -48.2 dB, thd_40k_db -44.8 dB
   * - SR3
     - The extracted-core requirements on f0 range and noise are locked only in a configuration that
       simulates schematics, so wiring capacitance could pass unseen
     - medium
     - The drawn core has its own configuration of kind analog, ``signoff/core.toml``, with the
       locked f0_low, f0_high and noise rows at every corner, run on the extracted bpf_core with
       bias and vcmgen around it as schematics.
     - ``signoff run signoff/core.toml``: f0 at VC = 0.7 V at most 6.00 kHz (ff_hot), f0 at
       VC = VDD/2 at least 43.6 kHz (ss_cold), noise at most 107.7 uV (ff_hot), on the extraction

Review of the first circuit
---------------------------

The first circuit was reviewed as netlists and raw files, with its benches run at five crossings
of the specification's ranges. The second table holds its findings and those of the review of the
quad gate drive that followed. Figures name their run and view. A channel figure at tt, ss_cold
or ff_hot comes from ``signoff run signoff/bpf.toml`` on the extraction of the drawn core unless
it says otherwise. A crossing figure comes from ``signoff run signoff/crossings.toml`` on the
schematic, or from one bench at one corner on the extraction with ``make extracted``, which says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - RV1
     - THD at 100 mV peak misses at 10 kHz at every corner, worst -30.1 dB at ff_cold and -28.1 dB
       in mismatch, because the quad overdrive at 10 kHz is only 0.07 to 0.1 V a device when cold
     - high
     - Each f0 quad has half its earlier k in its main pairs and a top pair with bodies at the rails
       that only conducts towards the top of the range. Its gates follow 0.68 (n) and 0.60 (p) of the
       moving terminal through the ``gatedrive`` cell.
     - ``thd`` at tt, ss_cold, ff_hot and 10 samples at tt, and ``thd`` at the five crossings:
       worst of 10, 20 and 40 kHz -44.8 dB at tt, -42.8 dB at ss_cold, -44.3 dB at ff_hot,
       -42.5 dB in the worst of 10 samples at tt. At the crossings (schematic) -41.7 dB at ff_cold,
       -46.3 dB at ss_cold_hv, -44.9 dB at ff_hot_lv and -46.1 dB at ss_hot_low
   * - RV2
     - The tone gain at ss_cold passes by 0.008 dB
     - high
     - Same fix as RV1
     - ``func`` tone_gain_db: -0.14 dB at tt, -0.63 dB at ss_cold, +0.01 dB at ff_hot. At the
       crossing ss_cold_hv -0.52 dB on the schematic. On the extraction, before the tracking leads,
       -0.88 dB (``make extracted BENCH=func CORNER=ss_cold_hv``)
   * - RV3
     - At ff_cold only 2 of 13 tune points fall between 10 and 40 kHz and the post exits
     - medium
     - The tune bench searches VC for 10 and 40 kHz and places eight points between them
     - ``tune`` at ff_cold: both ends of the span are searched and all eight points lie between 9.99 and 39.96 kHz at
       every crossing
   * - RV4
     - f0 at VC = VDD/2 is 40.9 kHz at ss_hot and 40.6 kHz in the worst mismatch sample
     - medium
     - The top pairs add k at the top of the range. The crossing row keeps 10 samples, and the
       channel rows run on the extracted core.
     - ``tune`` at ss_hot with 10 samples (schematic): 43.5 to 44.3 kHz over 10 samples, 44.0 kHz
       without mismatch. On the extraction, before the tracking leads, 43.3 kHz
       (``make extracted BENCH=tune CORNER=ss_hot``)
   * - RV5
     - The pMOS gates sat on a replica line, not at VCM - VC, and a clamp bent the top of the law
     - medium
     - The replica line ``gateshift`` is gone. The pMOS gates take their DC from VFN (VCM - VC)
       through the gate drive's poly line.
     - ``law`` at tt: f0 2.77% from its law, and the bandwidth 4.80% (RX2)
   * - RV6
     - A trim search that goes astray reports its figure at the wrong setting
     - medium
     - Every post after a search fails when the trimmed f0 is more than 1% or the bandwidth more
       than 2% from its target, checked on an AC response at the final setting
     - ``tests/test_trim.py``, including a post run on an off-target raw file, which must fail
   * - RV7
     - idd averaged before VCM had settled, and gave no block currents
     - low
     - The idd bench averages from 2.5 to 3 ms after power-up, fails unless the 2 to 2.5 ms window
       agrees within 1%, and prints each block's current
     - ``idd``: 139.7 uA at tt, of which 80.8 uA in the core, 47.7 uA in vcmgen, 10.2 uA in bias and
       0.9 uA in leadbias. The datasheet's idd runs on the extraction give 136.6 uA at ss_cold and
       201.7 uA at ff_hot, with the same split (``make datasheet``)
   * - RV8
     - A patch leftover was committed, and ``quad_narrow`` shared a file with ``quad``
     - low
     - One block a file, and the decks share ``benches/fixture.sp`` and ``benches/trim.sp``
     - ``signoff run signoff/core.toml`` lists every child cell from its own file: LVS of ``bpf_core`` against ``cfoa``, ``quad``, ``quad_narrow`` and ``gatedrive``, each
       from its own file, matches 160 device instances as netgen combines them, and 13 ports
   * - GD1
     - Gate dividers coupled from X2 and returned to X1 put capacitive current on both X ports
     - high
     - R2's gate drive follows OUT and R1's follows W2. Every other plate is on VSS.
     - ``bw`` gain at the 2 kHz setting and bw_lo_hz: gain at f0 at the 2 kHz setting -0.39 dB at
       tt, -0.35 dB at ss_cold and -0.22 dB at ff_hot, bw_lo_hz 1053 Hz at tt. The X nets' tracks
       keep their neighbours free. The bandwidth law at tt reads 4.80% with the tracking leads
       (RX2)
   * - GD2
     - Following gates alone cut third order by only 7 to 10 dB in moderate inversion
     - high
     - Both levers, the k split and the following gates (RV1)
     - ``quad`` at the 10 kHz conductance, HD2 and HD3 of the quad and floor current (schematic,
       ``signoff sim signoff/bpf.toml quad``): -49.7 and -42.4 dB at tt, -51.3 and -42.6 dB at
       ss_cold, -46.1 and -40.2 dB at ff_cold. THD over seven settings at ff_cold and ss_cold
       (``make thd-sweep``, schematic, a run before the tracking leads): worst -41.7 dB at 10 kHz at ff_cold and -43.0 dB at 25 kHz at
       ss_cold
   * - GD3
     - A gate that has not settled when the func bench measures hides a 25 to 35% f0 error
     - medium
     - The func bench ramps the DAC pins with VDD. The gate lines are poly, 42 to 50 MOhm.
     - ``settle`` (extraction, ``signoff sim signoff/bpf.toml settle``), time to 1% of the final f0
       after power-up and after full-range VC steps: at most 1.65 ms at tt, 1.85 ms at ss_cold and
       1.58 ms at ff_hot (datasheet runs)
   * - GD4
     - The 5 pF MIM unit was too large for the gate drive, and the cells kept wire estimates
     - medium
     - C1 and C2 are forty 25 um units each, and the gate drive uses the same unit. The cells inside
       the core carry no wire estimates.
     - ``signoff run signoff/core.toml`` (lvs, pex, spec): LVS matches with no ideal element in the core's cells, and the extraction adds 13.1 pF of
       wiring
   * - GD5
     - A ratio of n/2 of the midpoint cancels only half of the even-order term
     - low
     - The ratio is taken of the moving terminal, on separate n and p nets
     - ``quad`` (schematic): n share 0.677 and p share 0.602 at tt, 0.678 and 0.604 at ff_cold

Checks of the model and the f0 budget
-------------------------------------

The Verilog-A model and the f0 error budget were each set against the extracted channel, node by
node for the model and term by term for the budget, before their figures were taken. The third
table holds what those comparisons found. Each figure names its run, and the design notes give
the runs in full under Behavioural model and f0 error budget.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - MB1
     - A model with Y1 on VCM reads the bandwidth 5.6% wide at 40 kHz at tt, because VCM carries
       2.5% of OUT through the mid-rail follower while Y1 sits on the quiet tap VREF
     - high
     - The model takes Y1, the follower references and the Z losses from a quiet VREF and drives
       VCM from it through the pin resistance
     - ``signoff sim signoff/bpf.toml model --corner C --samples 0``: bandwidth within 1.69% at tt,
       1.20% at ss_cold and 3.60% at ff_hot of the extracted core
   * - MB2
     - R1's terminals sit at VREF plus CFOA1's X offset, 8.4 mV under VCM at tt and 17.5 mV at
       ss_cold, while its gates and main wells follow VCM. A quad table taken at VCM puts the
       model's f0 1.4% high at 40 kHz and the budget's f0 1.1% low at ss_cold
     - medium
     - R1 has a table of its own in the model and a term of its own in the budget, each from a copy
       of the quad with its channel at X1's level
     - ``model``: f0 within 0.31% at tt, 0.30% at ss_cold and 0.36% at ff_hot. ``make budget``:
       the shift to ss_cold predicted within 0.51% of ln f0, of which +2.24% from R1's level
   * - MB3
     - Port terms fitted on the schematic CFOA give the model 3.4 mrad more loop lag at 40 kHz than
       the drawn core has, and a bandwidth 5.5% narrow at tt, because the schematic gives each
       finger the junction area of a lone device
     - high
     - The model bench cuts each drawn CFOA out of the extraction, devices and wiring, and fits its
       ports on that
     - ``model``: as MB1
   * - MB4
     - The model's THD at 100 mV is 2.4 to 7.1 dB lower than the extracted core's at tt, since the
       CFOAs' own even order is not in it, so its dynamic range reads high by up to that much
     - low
     - None. The dynamic range is a record, not a row, and the datasheet and design notes state the
       difference beside it
     - ``make model-records``: 63.4 dB to 65.5 dB at tt. ``thd`` at tt on the extraction:
       -48.1, -48.4 and -45.4 dB at 10, 20 and 40 kHz

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The third review took the drawn core's sign-off on a clean clone, its noise shares by net, the
model off its grid and the README's commands. Each fix below names its covering run. The channel
figures come from ``signoff run signoff/bpf.toml`` on commit 3c06c5c on the extraction, and the
other figures from the design notes sections that each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - RX1
     - ``make response``, the README's main job, wrote no raw file on a fresh clone, because its
       deck kept only the lines of ``benches/tune.sp`` that are not includes, and the fixture had
       moved into ``benches/fixture.sp``
     - high
     - ``tools/response.py`` includes the shared fixture, and ``.ci/run`` runs ``make response``
       after the build as the README's main command
     - ``bash .ci/run`` on a clean clone: ``make response`` writes ``doc/response_tt.png``
       (schematic, tt), 4.1 kHz, 17.4 kHz and 66.8 kHz at VC = 0.70, 1.18 and 1.65 V
   * - RX2
     - The fixed poly lead that kept the drawn loop from ringing at ff_hot widened the narrowest
       band at tt 8.28% past its law
     - high
     - The cell ``lead``, a triode nMOS under each capacitor's bottom plate whose gate a
       self-cascoded replica sets, so that the lead follows 1/gm of a weak-inversion device and
       rises with heat (design notes, Phase leads that track the CFOAs' lag). The plan's budgets of
       4% and 0.15 are not met, and the design notes give why no lead that follows temperature
       meets both
     - ``law`` at tt: 4.80% (1036 Hz against 989 Hz), against 8.28% before. ``stab``: ring ratio 0.275 at ff_hot and 0.108 at ss_cold
   * - RX3
     - Unfiltered bias lines carried 24% to 48% of the output noise power, and the noise was
       114 uV at ff_hot
     - medium
     - Each CFOA's follower-mirror line pa reaches its level-shift sources through 8.0 MOhm and
       20.2 pF, a pole near 1 kHz (design notes, Bias-line filters in the CFOAs). The sources' own
       channel noise, 11.5% to 13.4% of the power, and the Z mirrors are not filtered, and the
       stretch row's 90 uV is missed at ff_hot
     - ``noise``: 83.7 uV at tt, 66.9 uV at ss_cold and 107.7 uV at ff_hot, the bias lines 2.0% to
       2.6% of the power at each corner
   * - RX4
     - The noise bench named its shares on the extraction ``m.xdut.xcore.x277``
     - medium
     - The post matches each extracted device group to the schematic device with the same kinds
       and nets, prints it under the schematic name, and adds the shares by block. An unmatched
       group prints as such with its nets
     - ``noise`` post at tt: the largest share reads ``xa2.xmn2 (Z mirrors) = 21.44 uV``, and the
       blocks add up as in the README's noise table. ``tests/test_noise.py`` on
       ``tests/cases/placing_*.spice``
   * - RX5
     - THD in the worst of 10 mismatch samples read -40.6 dB at 10 kHz
     - medium
     - One attempt at twice the gate area in the quads' main pairs was not kept, because it widened
       the narrowest band at tt by 3.9 points (design notes, Gate area of the main pairs in
       mismatch). With the tracking leads the worst sample reads -42.5 dB without it
     - ``thd`` with 10 samples at tt: -42.5 dB in sample 1, the plan's budget -42 dB
   * - RX6
     - The README's schematic column came from a run before the lead change, and the model's
       bandwidth error reached 4.1% at VC = 1.55 V, VC0 = 0.8 V, off its grid
     - low
     - The README's and the datasheet's figures come from the CI run of the commit they describe,
       and the schematic column is gone. The model bench's grid reaches VC = 1.55 V and
       VC0 = 0.8 V, and the model gained the Z and Y ports' falling conductance, X1's wiring and
       W2's coupling (design notes, The top of the range at the narrowest bandwidth)
     - ``model`` at every corner: f0 within 0.33%, 0.42% and 0.38%, bandwidth within 2.65%, 0.70% and
       3.96% at tt, ss_cold and ff_hot
   * - SC1
     - Slow and cold at 3.45 V the extracted loop rang at 0.94, and 40 kHz read +1.22 dB at ss_cold
     - high
     - ``leadbias`` raises the leads when the CFOAs' up shifts starve
     - ``span``: ring 0.158, samples at most 0.287, gain within 0.52 dB at the corners
   * - SC2
     - Typical or fast and cold, ``leadbias`` raised the leads and 40 kHz fell to -1.48 dB
     - medium
     - Threshold between the cold up-shift currents of tt and ss
     - ``span``: 40 kHz -0.64 to +0.17 dB in mismatch, 10 kHz pending

Review of the f0 lock loop plan
-------------------------------

The plan's review of its lock-loop section worked each case by hand from the channel's measured
figures. The parts built so far are the phase front end, the lock logic with its bench and reset
test, and the logic's flow. The loop closed in ngspice is not built yet, so each row that needs it
names the pending item that holds it. Every figure comes from ``signoff run signoff/lockloop.toml``
in the CI run of commit 7f4894f: the front end's on the schematic (ten mismatch samples at tt), the
logic's from ``benches/logic.sh`` on the behavioural model of the channel, and the reset test's on
the flow's routed netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - LL1
     - Comparators that time OUT against VCM see OUT's own offset of up to 25 mV, which moves its
       edge 33 degrees at 10 kHz and locks the loop 12% to 14% off
     - high
     - ``phasefront`` couples IN and OUT to VCM through matched networks of 20 pF of MIM and 8 MOhm
       of poly ahead of the exchange, and couples each gain stage again into its comparator
       (design notes, Phase front end)
     - ``phasefront`` with OUT 25 mV above VCM: the paths differ by at most 0.478 degree at 10 kHz
       in 10 samples. At 40 kHz sample 5 reads 0.684 degree against 0.5, on the pending list.
       Lock accuracy in the samples with the largest offset needs the lock bench (pending,
       lock-accuracy)
   * - LL2
     - Far from lock OUT is 0.5 to 3.5 mV, comparators with hysteresis never toggle, and the search
       takes its top bit from a static level
     - high
     - A gain of about 25 ahead of each comparator. A window is valid only when both paths give
       their edges with regular periods, a blind window scans the span and never decides, and the
       search halves its step only on a reversal or a tie
     - ``phasefront``: the OUT path times 0.3 mV at tt and 0.5 mV at ss_cold and ff_hot, 0.3 to 1 mV
       over the samples. ``logic`` from loaded codes 0 and 1023 at 10, 20 and 40 kHz: locked within
       36.98 ms at every corner. Lock from reset on transistors is pending (lock-bench)
   * - LL3
     - Sign decisions on the 1 MHz clock leave a dead band one clock wide when the tone divides CLK
     - high
     - The decision flop is clocked by CI's own rising edge and samples CO. The code takes the mean
       of the tracker's last six reversal codes as LOCKED rises
     - ``logic`` at 10.000 kHz and 10.0137 kHz: zero-phase f0 within 0.51% and 0.40% of the tone
       after lock at the worst corner. On transistors pending (lock-accuracy)
   * - LL4
     - Ten 1.8 ms waits leave nothing for power-up within 30 ms, a window taken while f0 settles
       picks a wrong bit, and a transistor lock from reset at every corner costs 11 to 19 minutes
       a corner in CI
     - medium
     - A 5 ms wait after reset, waits of 200 us plus 60 us a step bit, a redundant search that undoes
       a wrong sign, and a 40 ms budget. Transistor lock benches from reset at tt and from a loaded
       code elsewhere
     - ``logic``: lock from reset within 34.50 ms, and within 35.10 ms over six noise seeds. The
       ngspice lock benches and the model's lock record are pending (lock-bench, lock-record)
   * - LL5
     - LOCKED rises on a code parked at an end, stays high with no tone because a window never
       ends, and rises on noise alone
     - medium
     - A CLK-timed limit on each half, edge counts that must agree, every period on both paths
       judged against the span and the one before, LOCKED only after six reversals or ties with
       the code within 2 to 1021, and a blind window drops LOCKED and holds the code
     - ``logic`` with no tone, 3 kHz and 45 kHz at each corner: LOCKED never rises, the code rests at
       1023, and 38 to 70 windows end in the last 20 ms. The planted slip
       ``tests/faults/lockctl_swap_sign.patch`` gives 108 failures
