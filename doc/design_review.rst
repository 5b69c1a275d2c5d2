Design review
=============

The plan was reviewed by reading before any design work, and a second review of the plan added
three cases later. Each finding below names its failing case, its severity, the fix that the
design carries or the reason for none, and the bench that covers it. Figures are from the
schematic at tt (3.3 V, 27 C). Those of the channel benches come from the tt runs of
``signoff run signoff/bpf.toml``, and those of the block benches cfoa and quad from
``signoff sim signoff/bpf.toml BENCH --corner tt``. The same run covers the other corners, and
``signoff/pending`` lists every row it still misses.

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
     - ``stab``: ring_ratio 0.021. ``bw``: gain at the 2 kHz setting -0.22 dB
   * - DR2
     - R0 is off at VC0 = 0.7 V, so the narrowest bandwidth has no element behind it and Q is set by
       leakage
     - high
     - A 3.5 MOhm res_high_po floor across R0 (ten 348 um segments). R0 is its own cell,
       ``quad_narrow``.
     - ``bw``: bw_lo_hz 1034 Hz. ``law``: R0 with its floor at VC0 = 0.7 V is 3.17 MOhm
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
     - ``cfoa``: z_mohm 327 MOhm. ``bw``: gain_f0_db -0.22 dB
   * - DR5
     - Noise budget without 1/f noise and at nominal capacitance
     - high
     - C1 = C2 = 50 pF, degenerated Z mirrors, and the noise bench prints every device's share and
       fails on a negative or NaN share
     - ``noise``: vn_out_uv 92.6 uV
   * - DR6
     - With R1 and R2 off at VC = 0.7 V the response is a low-pass with one edge, and Z2 drifts
     - medium
     - 0.8 MOhm res_high_po floors across R1 and R2. The extraction refuses a peak at a sweep end
       or a response without both -3 dB edges, which a pytest case with a single pole checks.
     - ``tune``: f0 at VC = 0.7 V 4362 Hz with edges 2801 and 6794 Hz
   * - DR7
     - Unequal body factors leave an even-order term in the quad current
     - medium
     - kp np = kn nn by an L ratio of 3.44 at W = 0.7 um
     - ``quad``: hd2_total_db -48.1 dB at 0.1 V. ``thd``: thd_20k_db -42.2 dB
   * - DR8
     - A per-cycle ring ratio over an undefined window passes a barely damped loop
     - low
     - ring_ratio is the envelope 2 ms after a kick over the envelope 1 ms after it, at most 0.3
     - ``stab``: ring_ratio 0.021
   * - SR1
     - Slow, hot and at low supply, the quad conductance falls and f0 may not reach 40 kHz. No corner
       of the specification tests it.
     - high
     - The quad k is sized at ss_hot (ss, 3.15 V, 105 C, res and cap high), which sets it. The
       project's own configuration ``signoff/crossings.toml`` holds tune and bw rows there.
     - ``signoff sim signoff/crossings.toml tune --corner ss_hot``: f0_vcmax_hz 40920 Hz
   * - SR2
     - At f0 = 10 kHz the quad overdrive is too small for a 100 mV swing and the pMOS cuts off,
       so THD misses although 20 kHz passes
     - high
     - The thd bench runs at f0 = 10, 20 and 40 kHz and prints the worst as thd_db. The circuit fix
       is still open and listed.
     - ``thd``: thd_10k_db -38.3 dB, thd_20k_db -42.2 dB, thd_40k_db -52.5 dB
   * - SR3
     - The extracted-core requirements on f0 range and noise are locked only in a configuration that
       simulates schematics, so wiring capacitance could pass unseen
     - medium
     - Not built yet. The drawn core gets its own configuration of kind analog with f0_low, f0_high
       and noise rows at every corner, run on the extracted bpf_core with bias and vcmgen around it.
     - None yet; listed as ``core-limits`` in ``signoff/pending``
