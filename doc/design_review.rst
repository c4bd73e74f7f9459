Design review
=============

The plan was reviewed four times before and during the design: once before any circuit was
drawn (R1-R10), once after the first transistor loop had run (R11-R15), once after the
calibrated loop had locked at every corner (R16-R20), and once after the whole specification's
first build (R21-R25). Four further cases (C1-C4)
were worked through the plan's logic sequences. Each row names the failing case, how bad it
is, the fix or the reason there is none, and the test or run in this project that would fail
if the fault came back. Severity is *high* where the loop cannot lock or a figure is false,
*medium* where a row is lost at some corner, and *low* where margin only is lost.

The state of every row is the last whole ``signoff run`` (doc/results.md names it). Parts not
built yet are on ``signoff/pending`` under the key given here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The PMOS header makes Kvco negative. With up/dn wired straight, a slow ring raises
       vtune, slows further and the loop rails. The canceller's and the LMS's signs rest on
       the same convention.
     - high
     - One polarity table for blocks, model and RTL (doc/interfaces.md): reference leads,
       pump sinks, vtune falls, ring faster; residue r > 0 is cancelled by the CDAC sourcing.
     - Row ``r1_polarity`` (benches/polarity.py, open loop, a 100 ps lead must raise the ring
       frequency) and the planted fault ``cp_polarity_swap`` that must fail it;
       ``test_r1_canceller_lowers_inband_noise`` (tests/test_model.py) requires the canceller
       to lower the in-band quantization noise, and its reversed sign to raise it.
   * - R2
     - The sampler sees fb - ref = r Tvco + phi with r spanning 2 ring periods, so
       sgn(early) = -sgn(r) on nearly every edge and a plain sign-sign LMS runs to a rail
       within about 8 us.
     - high
     - The LMS updates only where abs(r[n]) < 1/64 period. The plan's regressor sgn(r[n-1])
       proved wrong in the model (the ring integrates the uncancelled charge of every earlier
       edge, so the gain ended near word 2 from both rails); the regressor is now the sign of
       the summed residue two edges back, with a step gear and a sampler offset loop on the
       gated cycles only (doc/model.md, LMS). Frozen in integer mode.
     - ``test_r2_lms_converges_from_both_rails`` (tests/test_model.py: tt, ring x0.72 and
       x1.67, RC x0.8 and x1.2, both rails, seed 1); the logic bench's LMS block test and its
       runs from both rails around the plant, where from word 0 the RTL reaches word 12 against
       16.1 (a listed miss; ``lms`` on ``signoff/pending``); the planted fault ``lms_sign``
       (the update's sign reversed), which must fail row ``logic``.
   * - R3
     - Fractional targets were searched and locked as integers: the spread at 3.0 GHz
       searched for 2.875 GHz and 3.3 GHz ended its start-up at 4.6-5.4 us.
     - high
     - The MASH runs at the target mean ratio from the first search comparison, the spread is
       parked at the middle of its profile, MASH and CDAC are on at preset release.
     - Row ``cold_start`` at ratios 20.0, 24.0 and 26.4 (bench ``model``); the logic bench's
       cold starts.
   * - R4
     - Divider cell 2 toggles at f/2, up to 2 GHz on the fastest band at vtune 0 V, above its
       first budget. A cell that drops pulses makes fb slow, and the loop rails.
     - high
     - Cell i divides f_rail x 1.2 / 2^(i-1) at every corner.
     - benches/divchain.py (the chain at 1.2 x the measured rail frequency, p = 0 and 15), run
       at the five corners by ``make blocks`` (doc/blocks_measured.md). It is a design bench,
       not a row.
   * - R5
     - Bandwidth was budgeted as crossover but is judged at -3 dB, about 1.6 x higher at
       60 deg; RC spread moves zero and poles apart (peaking to 2.7 dB).
     - medium
     - Crossover near 3 MHz, zero at most fc/4, poles at least 4 fc, phase margin at least
       52 deg at every corner and RC extreme.
     - Rows ``bandwidth`` and ``peaking`` at 15 corner-frequency points (bench ``model``);
       ``test_r5_r13_rc_sweep_holds_bandwidth_and_peaking`` and ``make model-study`` sweep R1
       and C over x0.64-1.44 (a listed miss: up to 2.6 dB with R1 x0.64).
   * - R6
     - The chain delay spreads about 2:1 over corners while the retimer's window is
       109-208 ps, so some band and corner sample on the edge and fb slips a ring period.
     - medium
     - The retimer samples on the rising or falling ring edge by ``sel``, which the sequencer
       sets from the retimer's capture output ``cap`` (case C3).
     - benches/retime_margin.py at the five corners (``make blocks``, or ``signoff sim`` at a
       corner): margin at both band ends and both edges, ``cap`` and whether the edge it names
       keeps the margin, and a sweep of modout's delay over the whole period.
   * - R7
     - The pump's charge arrives at q Tvco / 2 after the edge and the CDAC's at a fixed time.
       One ring period of charge on C2 is about 80 mV, a kick that no linear gain removes.
     - medium
     - Sample-hold loop filter: node A is shared onto the hold capacitor only after both
       pulses; the CDAC pulse starts with the PFD's first edge.
     - Bench ``frac``: vtune ripple, node-A swing and fb - ref spread with the CDAC cancelling
       and, in a companion run, at its zero code.
   * - R8
     - Jitter lines were understated, and a reference-rate model has its Nyquist frequency at
       62.5 MHz, below the 100 MHz end of the integral.
     - medium
     - Jitter from the continuous loop transfer driven by each source's spectrum, images
       included to 100 MHz.
     - Row ``jitter`` with the model's jitter by source (bench ``model``); the integrator's
       known-answer test in tests/test_model*.py; the datasheet's jitter budget by source
       (benches/datasheet.py), which stops when the sources do not add up to ``jitter_ps`` or
       a rerun from the run's parameters does not give its printed figure
       (tests/test_datasheet.py).
   * - R9
     - A binary search at vmid ends one-sided. At 20 % overlap 3/8 of targets leave vtune
       railed, and a re-search picks the same band.
     - medium
     - A sixth comparison (case C4 fixes its side).
     - ``test_r9_dense_target_sweep_locks_inside_the_window`` (33 targets 2.5-3.3 GHz, each
       locking with vtune inside the window); the logic bench's cold starts.
   * - R10
     - Twelve closed-loop runs of 3.5 us on about 550 devices would take 1-3 h each.
     - high
     - Near-lock starts, lean blocks (353 devices in the loop), a measured speed and each
       bench's ``minutes`` set from it. On the 2.0 GHz cores a 0.7 us transistor loop run is
       projected at 38.5 minutes at tt, over the 30 minutes at which the specification lets
       its two-run form stand in, so ``loop`` and ``frac`` take that form: a settling run with
       the ring and dividers behavioural and fitted to the ring's points at the corner, and ten
       reference cycles of the whole transistor loop (doc/benches.md).
     - ``make speed`` (benches/speed.py); rows ``tr_count`` and ``tr_sign``; the CI time of
       the last whole run (README, Simulation time): 76 minutes for commit 18d63e5, under
       CI's 120.
   * - R11
     - The sample switch hung on a ratioed gate inside the CDAC. At ss_cold it never fired
       and the loop ran open (9086 ppm); with doubled wires at tt fb drifted 37 ps a cycle.
     - high
     - ``samp`` from a static, full-swing one-shot after the later of the pump and CDAC
       pulses, buffered for the switch. Its RC timer was shortened so that samp lasts 1.0 ns
       (ff_cold) to 2.4 ns (ss_hot) and, with nominal devices, ends before the next real
       pulse at every corner.
     - Rows ``r11_samp_ns`` and ``r11_samp_clear`` (benches/samp_timing.py: real PFD on win,
       fb - ref 0, 20 ps, 1 ns and 3 ns, every corner, wire loads x1 and x2, two mismatch
       seeds); the closed-loop benches fail a run in which node A does not reach vtune (the
       sample guard). With the PFD's keepers and C-element reset both rows are met at every
       corner with wire loads x1 and x2 (samp 1.01 ns at ff_cold to 2.30 ns at ss_hot, no
       overlap; ``signoff sim`` runs of samp_timing at commit b4f068e, doc/results.md).
   * - R12
     - Code 32 gave +7 / +0.5 / -7 LSB over node A's window at tt. The pump parks the loop up
       to 200 ps from the sampler's decision point, so ``early`` carries no gain information.
     - medium
     - Cascoded CDAC sources, then the phase offset loop (case C2). The code-sum mirror was
       halved, because the gate charge it loses in every pulse moves the zero over corners.
     - Row ``r12_zero_lsb`` (benches/cdac_charge.py at every corner): open at every corner,
       1.22 (ss_cold) to 1.68 LSB (ss_hot) with the halved mirror, against 0.95 (tt) to
       1.97 LSB (ff_hot) before it (signoff sim runs in doc/blocks.md, attempts in
       doc/failures.md); the model's LMS from both rails with the measured offsets. Row
       ``mismatch_cal`` (model bench, every corner): with threshold mismatch on the pump,
       CDAC and sampler at three fixed seeds the zero code moves 4-7 LSB and the trim rails,
       so calibration fails at every seed (open, doc/failures.md).
   * - R13
     - With C1 = 50 pF the zero sets the peaking: 2.1 dB at ff_cold, and -3 dB falls to
       2.3 MHz at the window end where abs(Kvco) is 0.8 GHz/V.
     - medium
     - C1 80 pF, which damps the lock points where abs(Kvco) is low. No pump-current trim is
       needed. C2 stays at 3.2 pF: a smaller C2 gave back bandwidth but lengthened the cold
       start at ratio 26.4 beyond 5 us.
     - Rows ``bandwidth`` and ``peaking`` with the lock point's Kvco printed (bench
       ``model``). With C1 80 pF, ``signoff sim`` of the model bench gives 0.91-1.69 dB and
       2.59-6.89 MHz at ff_cold, 0.93-1.33 dB and 3.01-7.36 MHz at ff_hot, 0.91-1.30 dB and
       2.99-6.96 MHz at tt. In the whole run of commit b882753 (README) peaking is at most
       1.71 dB and bandwidth 2.57-7.35 MHz at every corner. The cold start at ss_hot and ratio
       26.4 read 7.65 us with this filter until the gain was made to wait for the sampler
       trim (case C2, doc/failures.md); it is 4.26 us in the same whole run.
   * - R14
     - During band-search holds the PFD keeps up asserted, so node A sits 115-210 mV below
       vmid; the first division after release is 16 ring periods, which biases a 32-cycle
       count by 1.04 % at ratio 24.
     - medium
     - The pump is held off while the divider is held; the first N_int - 16 divisions after
       release are lengthened by one ring period each, so fb edge k lands where a full first
       division would put it, and ``race`` decides at the 32nd pair (R16).
     - The logic bench's search cases and the model's search with the measured bias. The
       PFD's ``en`` input (loop pin ``pump_en``) holds both cells in reset, and
       benches/pfd_deadzone.py prints the time an output spends high with it low
       (``hold_high_ps``).
   * - R15
     - The lock figure took the mean frequency from the first and last crossings without
       checking the window: an output stuck for the last 100 ns read 0.10 ppm.
     - high
     - Every measurement refuses a record whose crossings do not cover its window at the
       expected count, any NaN, unequal arrays and a missing carrier; spur figures carry the
       method's floor on the run's own time grid.
     - tests/test_measure.py with the garbled cases in tests/cases/, each of which must raise.
   * - R16
     - The band search took the sampler's level of fb, a pulse one ring period wide, on the
       reference edge. A band fast by more than that pulse over 32 divisions read slow, and on
       the run's own ring curves the search ended on band 0 in 14 of 15 corner and ratio
       cases. The model decided by the ideal sign of fb - ref and could not show it.
     - high
     - ``race`` (rtl/race.sv) decides each comparison by the fb edge count half a period
       after reference edge 32, and a tie by the fb toggle taken on edge 32, so a band is
       fast exactly when fb edge 32 comes first. model/logic.py uses the same rule, and the
       plant's sampler reads fb only inside its pulse (``fb_width`` from the fit's divider
       run) for the LMS and the trim.
     - Row ``r16_race_errors`` (benches/race.py: the transistor chain and retimer at band 0,
       3.0 GHz and band 31, 14 placed reference trains each, decided by rtl/race.sv in
       Icarus); the logic bench's cold starts and band-search sweep against the model; the
       planted fault ``race_by_sampler``, which must fail row ``logic``; the model's cold
       starts (row ``cold_start``).
   * - R17
     - The sequencer left acquisition only on lock, so a band that could not reach the target
       left the pump on a rail for good. The plant hid it, since node A was not bounded by the
       supplies.
     - medium
     - An acquisition time-out of 1024 reference cycles starts a new search, also from the
       override band, three times, and then sets ``acq_fail`` (STATUS bit 23, kept until
       reset). A lock clears the count. The model mirrors it and holds node A between the
       supplies.
     - The logic bench's cases ``retry_override`` and ``acq_fail`` in Icarus and Verilator
       around the model; tests/test_model.py's time-out and ``acq_fail`` cases.
   * - R18
     - The plant took the CDAC as a straight line through code 32, against a measured bow of
       2.3-4.0 LSB, so the jitter left out the bow's share.
     - medium
     - The fit measures the charge at twelve codes at the lock point and the LMS target word,
       and the plant interpolates it. The DAC itself is not linear yet: of three attempts
       (doc/failures.md), the third took the INL under 0.3 LSB but lost most of its code
       current under one mismatch sample at the cold corners, and the row is on
       ``signoff/pending``.
     - Rows ``jitter`` (computed with the table) and ``r18_dac_inl_jitter`` (the bow's share,
       at most 1 ps); the model bench prints ``cdac_inl_lsb``; tests/test_cdac_table.py.
   * - R19
     - The model's Kvco at lock was a chord across three vtune points (tt band 10: -1.05
       against -1.56 GHz/V local), and its pump gain was the DC current times the time.
     - medium
     - The fit measures the ring 15 mV either side of each of the model's lock points and the
       PFD-driven pump's charge per ps from short comparisons (gains, their span and the
       zero-offset charge); the plant and the linear loop use them.
     - The model bench prints ``kvco_local_ghz_v``, ``kvco_chord_ghz_v`` and ``cp_gain_fc_ps``
       at every corner, and rows ``bandwidth`` and ``peaking`` read the local slope;
       tests/test_fit.py and tests/test_model.py. Row ``step_settle``, judged again from the
       loop bench at ss_hot, still misses there (the model's first-cycle correction is too
       strong, ``signoff/pending``).
   * - R20
     - The integer loop starts in lock, so the lock rows show holding, and the step comparison
       runs outside the whole sign-off.
     - medium
     - Both runs of every ``loop`` bench run start from the fitted curve's lock point with
       the reference 100 ps late at the PFD, so the settling run settles a real phase error
       and the ten transistor cycles must correct it with the right sign. The settling run
       is 1.2 us, and its judged 0.5 us must start after fb - ref has settled
       (``settle_margin_ns``). At tt, ss_hot and ff_cold, and at tt with wire loads x2, the
       bench fits the model at the corner beside the settling run and replays the run's own
       step from lock on the same band (benches/lib/stepmodel.py), so the step rows come
       from the whole sign-off and need no bench of their own.
     - Rows ``tr_sign``, ``frac_tr_sign``, ``settle_before_window``, ``step_peak``,
       ``step_settle`` and the step rows' doubled-wire twins; figures ``phase_settle_ns`` and
       ``lock_drift_ps`` (every loop run).
   * - R20, smaller
     - The retimer edge is chosen at band 16 and vmid, below the frequencies that
       ``retime_margin`` covered; ``make`` rewrote the committed results with tt figures.
     - low
     - retime_margin also runs the chain at band 16 and vmid; the main job writes its table
       under build/.
     - benches/retime_margin.py at the five corners (doc/blocks.md, retime); ``make``.
   * - R21
     - The ten transistor cycles judge the correction by its sign alone, and the ring, started
       with vtune frozen, slows by itself for tens of ns, so they pass with the loop gain cut
       a thousand-fold; the first fb - ref is 100 ps only at tt.
     - high
     - The integer transistor run lets the ring and dividers run free for about 160 ns with
       the PFD in reset, releases on fb's own edge with the reference 100 ps late at the PFD
       (a latch in the deck, less the driver's delay measured at the corner), fits the free
       run's fb edges and takes the correction net of that drift; the correction and vtune's
       move are held to the settling run's same ten cycles plus the loop's answer to the
       drift, from the settling run's own step response. A sign is read only above 1 ps
       and 0.05 mV. The fractional cycles keep the old start (pending
       ``frac_tr_agreement``).
     - Rows ``tr_agreement`` (30 %) and ``tr_start`` (100 +- 10 ps) in the loop bench at
       every corner, and ``tr_agreement_wl2`` at tt; planted fault ``vtune_decoupling`` (1 nF
       on vtune in the ring) failed ``tr_agreement`` at tt with 98.4 % in the run of commit
       daf3c81, and the whole sign-off plants it against ``r1_polarity``, the shorter run;
       tests/test_cycles.py (a dead loop on a drifting ring reads no correction and the
       wrong sign).
   * - R22
     - The pump's and the CDAC's mirrors run in weak inversion, so under the stated threshold
       mismatch the pump's up/dn has a sigma of about 32 % and the CDAC's zero about 9 LSB,
       and calibration fails at every seed.
     - high
     - None yet (a CDAC zero trim and a pump up/dn servo; the phase offset loop of case C2
       covers only +-41 ps).
     - Row ``mismatch_cal`` (``signoff/pending``); pending ``cp_match``.
   * - R23
     - The DAC's bow comes from its shared top device, and the linear attempt lost its code
       current under one mismatch sample at the cold corners.
     - medium
     - Every code unit runs all the time and is steered between node A and a dump held at
       node A's level, each branch with its own cascode on a replica bias, and a fixed
       31.5-unit source runs in every pulse (doc/blocks.md, CDAC). The zero at the window's
       low end is still off at the hot corners.
     - Row ``r18_dac_inl_jitter`` (model bench, every corner); ``cdac_charge`` with mismatch
       seeds 11 and 23 at every corner, which fails when a seed's code-63 current falls under
       half the nominal; row ``r12_zero_lsb`` (``signoff/pending``).
   * - R24
     - No run draws mismatch on the bias, whose 4-fin copies set the pump current with a
       sigma of about 34 %, enough to take ff_hot's bandwidth under 2.5 MHz near one sigma.
     - medium
     - The core's diode and 8x device and both copies are four-deep stacks of 32 fins, the
       diode and copies on 50 mV of degeneration, and the PMOS mirror 128 fins on 100 mV, at
       the same currents (doc/blocks.md, bias). The model bench draws mismatch on the bias
       block, feeds each seed's pump and CDAC decks from it, and prints each seed's bandwidth
       and peaking at the three ratios.
     - Rows ``bias_mismatch_bw`` and ``bias_mismatch_peaking`` (model bench, doc/model.md,
       Bias under mismatch), met at tt, ss_hot, ss_cold and ff_hot.
   * - R25
     - The ring points are measured 12-24 ns after the ring starts while it is still drifting,
       so the settling run's ring and the model's lock points sit a few hundred ppm off.
     - medium
     - The off band switches' floating bottom plates charged up for over 100 ns after start.
       A bleed resistor across every bank capacitor (1 M a unit) now starts each plate at its
       node's mean and holds it there.
     - Row ``ring_drift`` (osc bench): 12-24 ns after start against the last 20 ns of a
       100 ns run at the band and vtune nearest 3.0 GHz, at most 20 ppm.
   * - C1
     - A lock detector that counts each 32-cycle window afresh reads 31 or 32 at -2 %, inside
       its +-1, so loss never fires below about 3 %.
     - medium
     - Loss when the accumulated divider-minus-reference count moves by 2 from its value at
       lock; lock after it has held still for 96 reference cycles.
     - The lock detector's block test (tb/test_lock_det.py: lock held through +-1 ns of fb
       wander, lost after fb went 2 % slow) and the logic bench's loss-and-regain case.
   * - C2
     - A static charge offset makes ``early`` constant near the lock point; the update is then
       a constant times sgn(r[n-1]) and the LMS drifts.
     - medium
     - A slow offset loop adds a standing charge to the CDAC code (1/256 ring period a step)
       until ``early`` averages zero on gated cycles, which moves the locked phase onto the
       sampler's own threshold; the gain holds until it has settled.
     - Row ``lms_word_error`` (model bench, every corner); the logic bench's LMS cases; the
       model's trim tests (tests/test_model.py).
   * - C3
     - The sequencer is asked to choose the retimer edge but no block reports the chain delay.
     - low
     - A capture flop in the retimer takes the tap, delayed by an RC of about a quarter of a
       3 GHz period, on modout's rising edge, and ``cap`` names the edge with margin. After the
       bias has started the sequencer runs the divider and sets ``sel`` from eight agreeing
       reads of ``cap``; after four windows without agreement it keeps ``sel`` = 1 and sets
       ``sel_fail``.
     - benches/retime_margin.py (``cap`` against the margins at both band ends and every
       corner, and the sweep); the logic bench's cases ``edge_fall``, ``edge_rise`` and
       ``edge_unsettled``, each against model/logic.py.
   * - C4
     - Raising vtune slows the ring, so a band fast at vmid may need the slower neighbour, and
       a comparison at the three-quarter point of a slow band tells nothing.
     - medium
     - End the search on the band just slow at vmid, compare again at the quarter point and
       take the faster neighbour if it is still slow there. The bias block makes both levels
       from one divider and ``preset_sel`` selects one in front of the pump's preset switch.
       Node A follows through the filter's R1 and C1 and lags the quarter point by 13-18 mV
       over the sixth comparison's count, which the model and RTL do not see
       (``signoff/pending``, ``band_search``).
     - The logic bench's nine-target band-search sweep and cold starts (tb/test_logic.py), the
       model's target sweep; benches/preset_level.py (``make blocks``: both levels, their
       error, the settling to 1 mV and the lag, every corner).
