Review table
============

Every finding of the design review of the LUMTAS plan (DR1 to DR22) has one row here, with its
failing case, the fix the plan now carries and the test or run that shows it fixed. A row is
closed only by the test or run it names, and a locked row of ``signoff/pending`` keeps it open
until that row passes. Plan steps below are those of the architecture, section 10.

The review rates DR15 to DR22 itself, and the severities of DR1 to DR14 were assigned by the
project from their failing cases (high where the case breaks the gain, the range, an output or
another limit of the specification outright, CI time included, medium where it costs margin,
low where it concerns only records or internal budgets).

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1 Switched sources dump their charge at turn-on
     - At code 16 and tt, a unit whose series switch is open has its internal nodes pulled to
       VDD, and 20 to 34 fC of it lands on X at turn-on (measured). Sixteen units put 0.42 pC on
       0.5 pF, so the node reaches V_Href = 1.0 V within 0.33 ns and nothing is amplified. Code 64
       has no range at all, and the source then settles over 1 to 2 ns inside the gain window.
     - high
     - D3 hold. Each node stays shorted to VSS until t_d after its own input edge, so the dump
       and the settling go to VSS, and both nodes lose the same t_d. The tool sets t_d from the
       measured settling to 0.2 %.
     - Closed for the source (``runs/2026-12-21-source.md``): ``signoff/source.toml`` rows
       ``settling`` (2.88 ns at worst against t_d = 3.5 ns, which the tool now takes from this
       measurement) and ``release_lag`` (the hold leaves -2.5 to +4.2 fC, 52.7 ps at worst
       against 136 ps, with the hold's dummy of 0.365 W). The planted fault
       ``hold_dummy_in_phase`` fails ``release_lag``. The ideal core and the model show that a
       common t_d leaves G alone and adds to t_MSUS (``tests/equations.test``:
       ``opoint-sim-td-gain``, ``opoint-sim-td-tmsus``, ``model-tmsus-td``). With lt_mbb
       balanced for the window (``runs/2026-12-22-window.md``) they read 2.82 ns and 60.4 ps.
   * - DR2 Sources re-arm and each output pulses again
     - At 5 MHz, code 16 and dt = +1.0 ns, reset stage 1 lowers one OUT, and NAND(T2, NOT OUT)
       turns that node's I_B02 back on while T2 is still high. That gives about three more OUT
       edges before the inputs fall, and PH_lag reopens for \|dt\| - t_off at the falling edges.
       rate_mhz reads 5.0 MHz at best, or passes while the TDC behind sees extra edges.
     - high
     - D4 sequencing. Levels that return to idle within a cycle never gate a source, and DONE,
       FIRED01 and FIRED02 clear only in reset stage 2, as the TDA paper's Table 2 keeps SW2 and
       SW5 on from t2 to t3 only.
     - Locked row ``tda:spec:pulses*`` (tran.out_edge_errors = 0, each output rises once a pair).
       Open: the switch sequencing is not built (steps 6 and 8).
   * - DR3 The high-phase window is longer than the delay line
     - The off path has three more 5 V stages than the on path, adding 0.37 ns at tt and 0.41 to
       0.59 ns at ss, 3.0 V, 125 C (measured). The range at code 16 falls to 0.6 to 0.85 ns at
       the slow corner against the 1.0 ns limit, and range(64) is negative at every corner. The
       toff row judged lt_delay alone and passed throughout.
     - high
     - D5. t_off is the lagging node's window in the block, the logic from each delay tap to the
       switches is path-balanced, and the tool sizes V_Href C / I_u from both ends (range(64) of
       at least 0.2 ns at the worst low corner, t_MSUS(16) inside the high half at the worst high
       corner). The window is measured by charge since DR15.
     - Locked rows ``tda:spec:toff_in_place*`` and ``delay:spec:toff*``, and range(64) in the
       codes bench at every corner. Open: the delay element is not built (step 7), and the codes
       bench comes with step 11. The tool's side is built: ``lumtas size`` places V_Href C / I_u
       between the two rules (55.70 to 68.50 ns for tda_g16, range(64) 0.277 ns at the low
       corner, ``runs/2026-12-21-size.md``), and ``tests/size.test`` (``size-rate-inside``,
       ``size-rate-past``, ``size-range-inside``, ``size-range-past``, ``size-code-64``) holds
       specifications on either side of each rule.
   * - DR4 Capacitance between X01 and X02
     - In the ideal core at C = 0.5 pF and code 16, 50 fF between the nodes gives G = 14.55
       (-9.1 %, measured), since G = code C / (C + C_c). One interleaved array would run each node
       2.5 mm through every row.
     - high
     - D6. One array per side, mirrored, with X01 and X02 never side by side, a VSS track where
       they must pass and MiM units of different nodes 2 um apart. The tool's model carries C_c.
       With the D3 hold the loss is far smaller (see the note below the table).
     - C_c read from the extracted lt_tda at or below 1 % of C. Closed for the capacitor pair
       (``doc/cpair.md``, ``runs/2026-12-22-array.md``): ``signoff/array.toml`` row
       ``cpair_coupling`` reads no capacitance between X1 and X2 in Magic's extraction of
       lt_cpair, whose VSS shields stand between every facing edge (3.18 fF, 0.67 % of C, with
       them taken out), against 1 % of C. The arrays carry no X. sizes.tcl holds the budget as
       ``C_c_max``, with the held-node gain error it leaves (``tests/size.test``
       ``size-g16-coupling``). The model with C_c is checked against the ideal core by
       ``tests/equations.test``: ``model-gain-dr4``, ``model-gain-held-dr4``,
       ``opoint-sim-cc-floating``, ``opoint-sim-cc-held``. Open: C_c of the whole block with X
       routed to the sources and comparators (step 10).
   * - DR5 Centroid rule for the one-unit sources
     - A one-unit source's centroid is its own unit, and in an even array every unit sits at
       least 0.71 pitch from the centre, so a half-pitch rule fails on every run. The place of the
       single I_B02 unit also leaves a gradient error on G that differs between the sides.
     - medium
     - D6. The half-pitch rule applies to sources of 4 units or more. The four one-unit sources
       fill the central 2 x 2, I_B02 nearest the centre, mirrored between the sides.
     - Centroid tests of that placement and a bound on the gradient error it leaves on G. The
       placement and its checks are built (``lumtas centroid``, ``doc/centroid.md``,
       ``tests/centroid.test``): quads put every source of 4 units or more exactly at the
       centre, and at 1 %/100 um the gain moves at most 480 ppm over all codes on the drawn
       pitch (232 ppm at code 16 along x, which an ngspice run of the sized fingers reads as
       216 ppm, ``centroid-sim-gradient``). The array is drawn from that placement
       (``doc/array.md``) and signed off by ``signoff/array.toml``: ``ratio_each`` at every
       corner, and ``sigma_ratio_16`` and ``sigma_ratio_64`` over 40 seeds against the tool's
       prediction (1.076 % and 1.051 % against 1.144 % and 1.119 %). ``make rings`` holds the
       array's N+ ring (``tests/rings.test``).
   * - DR6 Sign-off CPU time
     - 512 cascoded units with per-unit switches are 1,536 PMOS (measured: 55 s of parsing before
       the first time point, 27 to 30 ms a time point). The locked tables fix about 140 runs, 400
       to 550 CPU-minutes against 150 budgeted and 240 available on two cores in 120 min. Table
       sweeps with one ngspice start each (120 to 440 starts at 4.5 s) alone pass their 5 min.
     - high
     - D2 (one cascode and one switch a source, merged fingers, shorted dummies), the budget held
       by instance count (architecture, section 8), the project's own merged extraction if the
       measured cost demands it, table sweeps looping inside one ngspice run a device and corner,
       and the accuracy study on one pair.
     - Table sweeps in one run: ``tests/gmid.test`` ``gmid-deck``. The CPU time of each bench is
       written in ``runs/`` with each sign-off (data points below). The cost a device is
       measured on the step-4 test cell (``runs/2026-12-21-source.md``): merging parallel fingers
       (``lumtas merge``, ``tests/merge.test``) takes it from 1,316 to 163 MOS and a kick run from
       106 to 14 CPU-s, with the same figures to four digits. Projected to the whole block, one
       run is about 220 CPU-s against 25 unless the benches' steps adapt and the drivers shrink.
       Open: the first whole-block run (step 10).
   * - DR7 Array area
     - A source, cascode and switch for every unit at W 6 take 38 to 44 um2 a unit in Magic's
       own PCells. 612 cells with dummies need 23,000 to 27,000 um2 before routing, and the total
       passes 40,000 um2. The 256 switch drains of W 6 also add 0.455 pF to each node (measured),
       most of C.
     - medium
     - D2 and the sizing rules (architecture, section 4). The finger area follows the sigma(G)/G
       target, and each source has one cascode and one switch, which leaves about 10,000 um2 of
       arrays.
     - Locked row ``tda:spec:area*``, and the tool's area estimate against the extracted area at
       one point. The arrays are drawn (``doc/array.md``, ``runs/2026-12-22-array.md``): 7,906 um2
       a side, 15,813 um2 for both, against the tool's first estimate of 11,040 um2 and the
       plan's 10,000 um2, because every row carries up to six drain tracks. The tool now takes
       the drawn unit cell and reads 15,809 um2 (``tests/size.test`` ``size-g16-area-hand``).
       The capacitor pair is 887 um2 against 1,017 estimated and 1,000 planned. The block's
       estimate is 35,497 um2 of the 40,000 um2 limit. Open: the amplifier's area (step 10).
   * - DR8 The arbiter's grant flips at the first falling edge
     - On a +1.0 ns pair at 50 % duty, IN01 falls at 100 ns, the NAND mutex releases and grants
       IN02 for the last 1.0 ns before reset. A sign row then either misses the flip or fails the
       clean design, and en_swapped cannot turn a passing row into a failing one.
     - high
     - D7. A set-reset latch a side after the metastability filter, set by its own grant,
       blocked once the other is set and cleared in reset stage 2.
     - Locked row ``tda:spec:sign*``, read at t4 and 50 ps before the later falling edge, and the
       locked fault ``tda:faults:en_swapped``. Open: the input detector is not built (step 9).
   * - DR9 Repeated key in a specification
     - With ``code 16`` on line 3 and a pasted ``code 64`` on line 30, ``dict get`` returned 64
       and the tool sized for code 64 without an error. An odd word count gave Tcl's own message
       with no file or line.
     - high
     - The reader requires an even word count and no repeated key, and finds each key's line by
       scanning the file with ``info complete``.
     - Closed by ``tests/spec.test`` ``spec-4.1`` to ``spec-4.27`` (a repeated key on lines 3 and
       30, odd word counts, a value split across two lines, unknown and missing keys, values
       without their unit or out of order), each failing with file, key and line. They run in
       ``make test`` and ``make test-opoint``.
   * - DR10 Offset without mismatch
     - At dt = 0 each node still needs V_Href C - I_hi t_off from its own one-unit I_B02, for
       about 54 ns. A 2.8 % sigma between the two I_B02 then gives 1.5 ns at the output, 95 ps at
       the input against the 20 ps stretch limit. The tran bench has no mismatch and mirrored
       sides, so offset_ps reads near zero, and the slopes of the mc bench cancel the offset.
     - medium
     - The mc bench adds a dt = 0 pair and reports offset_abs_ps a seed, held to 20 ps by a
       locked stretch row. The tool predicts the offset from the mismatch of I_B02 and C, and
       I_B02 may be drawn larger than a unit to lower it.
     - Locked row ``tda:spec:offset_mismatch*``. Open: the mc bench has no simultaneous-edge pair
       yet (step 10). The tool predicts the offset from I_B02, I_hi and C: 55.5 ps of sigma at the
       input for tda_g16, nearly all from the one-unit I_B02 (``runs/2026-12-21-size.md``), and
       ``tests/size.test`` ``size-offset-ideal`` checks each term, with its sign, against the
       ideal core with one side 1 % off.
   * - DR11 Series switches kick VBP
     - At turn-on an off source's finger drains fall from near VDD and about 2 fC a unit leaves
       VBP, which carries 512 gates on a 10 uA diode. Measured after the reading (tt, 27 C, 3.3 V,
       W/L 4/2 at 8 uA, 10.5 pF on VBP): 2.9 fC a unit pulls VBP down 9 mV at code 16 and 36 mV
       at code 64, recovering over 260 ns. I_hi is 3.5 % and 14 % high in the window and G with
       it.
     - high
     - D2 steering. The code's sources conduct all the time, into a dump node near VSS while
       their node is not charging, and sources outside the code stay off. Measured under
       0.005 % at both codes, for 2 (code + 1) I_u of supply with I_u lowered to about 5 uA.
     - Closed for the source (``runs/2026-12-21-source.md``): ``signoff/source.toml`` rows
       ``kick_vbp`` (0.362 mV at worst against 0.5 mV) and ``kick_current`` (0.020 % against
       0.5 %), both sides steering their code-64 sources on the real bias, the full VBP load and
       the real drivers, extracted. The same bench with the sources starting from off
       (``series_kick_*``) reads 51.5 mV and +12.05 %, within a factor of 2 of the review's 36 mV
       and +14 %. The planted fault ``dump_switch_open`` fails ``kick_vbp``. The flat-deck study
       (``runs/2026-12-21-kick.md``) came first.
   * - DR12 Gain and range rows pass a bent transfer curve
     - Both comparators share VHREF at about 70 kohm, so the first to fire kicks it by about
       12 mV and delays the second crossing. Outputs at 0.1 and 1.0 ns become about 2.1 and
       16.1 ns. One slope of 15.6 passes and the offset is zero by symmetry, but the gain from 0 to
       0.1 ns is 21, 30 % high.
     - high
     - Each order's gain error is the worst over the segments 0 to 0.1, 0.1 to 0.5 and 0.5 to
       1.0 ns, and the range is reported only where every segment holds. Each comparator takes
       V_Href from its own decoupled tap (D9).
     - Locked rows ``tda:spec:gain_error_pos*``, ``tda:spec:gain_error_neg*``,
       ``tda:spec:range_pos*`` and ``tda:spec:range_neg*`` on the segment figures of the tran
       bench. Open: the comparators, the ladder and the amplifier are not built (steps 8 to 10).
   * - DR13 toff_ratio read one gate early
     - The charge switches follow PH through one more loaded gate (0.15 ns). A design balanced
       at the switches reads 0.20 ns for a true 0.35 ns window (ratio 0.57, a fail), and one tuned
       until the row reads 1.0 has a window 1.43 times the target, which takes most of the range
       at code 64.
     - high
     - The window was first read at the code-16 charge-switch gate. DR15 showed that no gate
       crossing marks it, so D5 now measures it by charge on the lagging node.
     - Locked row ``tda:spec:toff_in_place*`` (tran.toff_ratio, by charge). The steered source's
       window is measured by charge and balanced at the switches (see DR15). Open: the amplifier
       is not built (step 10).
   * - DR14 DONE cleared at the first falling edge
     - At code 4 with IN01 leading by 12 ns, IN01 falls and clears DONE and FIRED02 while IN02 is
       still high. PH02 steers X02's sources back on with X02 not held, adding about 0.8 V, and
       OUT02 rises a second time. The pulses row at code 16 and 1 ns adds only 0.27 V and passes.
     - high
     - DONE, FIRED01, FIRED02 and the EN latches clear only when both inputs are low, while each
       hold switch follows its own input (D4).
     - Locked rows ``tda:spec:pulses_codes*`` (the codes bench counts OUT edges at eight codes)
       and ``tda:spec:pulses*``. Open: the latches and the reset are not built (step 8), and the
       codes bench comes with step 11.
   * - DR15 A gate crossing at VDD/2 does not mark the window
     - K sits near 1.92 V, so a PMOS steering switch conducts only with its gate under about
       0.4 V, and the hold NMOS stops only under about 0.8 V. Measured at ss, -40 C, 3.0 V with
       0.13 ns gate edges, the window at VDD/2 reads 0.348 ns while the charge over I gives 0.25 to
       0.26 ns (ratio 0.72 to 0.75). With 1.14 ns edges the charge switch stops before the hold
       releases.
     - high
     - D5 measures the window by charge, from the zero of the lagging node's high-phase line to
       its knee, and t2 of the range figure is the leading node's knee. The switch control is
       balanced at the switches' real thresholds.
     - Locked row ``tda:spec:toff_in_place*``, and a switch-control bench measuring the charge
       delivered. The bench is built (``benches/source/window.sp``, doc/source.md, The window,
       ``runs/2026-12-22-window.md``): rows ``window_16`` and ``window_64`` of
       ``signoff/source.toml`` hold each source's window by charge within 0.92 to 1.08 of t_off at
       every corner, and read 0.930 to 1.069 and 0.931 to 1.043 after lt_mbb's two halves were
       balanced (0.63 to 0.83 before). The planted fault ``window_path_unbalanced`` fails
       ``window_16``. Open: ``toff_in_place`` on the amplifier, whose hold path must match the
       driver's edge delay (step 10).
   * - DR16 The CI budget did not close
     - 140 runs at 40 CPU-s are 93 CPU-minutes, above the 90 allowed for all of sign-off before
       DRC, LVS, extraction and the two fault rebuilds. With those the total passed 120
       CPU-minutes (60 min on 2 cores). Steering adds about 130 MOS, about 430 after merging.
     - high
     - The budget table of the architecture, section 8, lists every item and closes at 95
       CPU-minutes with one whole-block run at 25 CPU-s, and names its levers.
     - The cost a device on the step-4 test cell, and the first whole-block run timed and written
       in ``runs/``. Open: not built yet (steps 4 and 10).
   * - DR17 Both steering switches off at mid-rail
     - With charge on for D AND PH and dump for D AND NOT PH, both PMOS switches are off while
       both gates are above about 0.4 V, and K charges at about 1.3 V/ns. Measured with 1.14 ns
       gate edges, K peaks at 2.55 V and leaves 0.45 V at 3.0 V for source and cascode, so VBP
       takes the DR11 kick at every steering edge. With 0.13 ns edges K reached 2.02 V. With
       lt_mbb balanced for the window (``runs/2026-12-22-window.md``) ``kick_vbp`` reads 0.412 mV
       at worst (fs, 125 C, 3.6 V).
     - medium
     - Make-before-break drive (D2), and the headroom rule of the architecture, section 4,
       written with K rather than V_Href.
     - Closed for the source (``runs/2026-12-21-source.md``): ``signoff/source.toml`` row
       ``k_headroom`` at ss, -40 C, 3.0 V with the real drivers and the code-64 switches: K peaks
       at 1.639 V and leaves the cascode 0.169 V against its vdsat of 0.130 V (0.146 V with lt_mbb
       balanced for the window, ``runs/2026-12-22-window.md``). The rule is built:
       ``lumtas size`` checks VDD_min - K >= vdsat(source) + vdsat(cascode) + 0.2 V at every
       corner and temperature, with K from the sized switches. The tables put the slow PMOS at
       ``sf``, not ``ss``, so K is highest at sf, -40 C (1.48 V for tda_g16); the tool takes the
       worst point from the tables (``tests/size.test`` ``size-margins-order``).
   * - DR18 Supply figures disagreed
     - The budget said 165 uA after the sizing rules had moved to about 320 uA. Above about
       code 35 the supply passes 500 uA (about 640 uA at code 48), which binds no row, since the
       supply limit applies at code 16.
     - low
     - The budget now reads 320 uA, the tool predicts the supply per code and the datasheet
       prints it.
     - Code 16 by the locked row ``tda:spec:supply_current*``. The tool predicts the supply per
       code (300 uA at code 16, within 500 uA up to code 36, ``runs/2026-12-21-size.md``), held
       by ``tests/size.test`` ``size-supply-hand``, ``size-supply-highest`` and
       ``size-g16-supply``. The datasheet's table is open: not built yet (step 11).
   * - DR19 A code change still kicks VBP
     - A source entering the code swings from off into saturation as in DR11. From code 16 to 64
       (96 units over both sides) about 280 fC lands on 10.5 pF, about 27 mV, which takes about
       1 us to settle to 0.2 %. The first pairs after the change read G about 2 % off, and the
       codes bench, which sets the code per run, cannot see it.
     - low
     - One bench case changes the code in mid-stream, and the datasheet gives the settling time.
     - Measured on the extracted test cell at tt, 27 C, 3.3 V and at no other corner
       (``runs/2026-12-22-source.md``, stretch rows of ``signoff/source.toml``): from code 16 to 64
       VBP moves 37.5 mV and I_hi takes 2.39 us to settle to 0.2 %, against the hand estimate of
       about 40 mV and 1.8 us from the flat-deck study's 470 ns time constant. Open: the datasheet
       that prints it (step 11).
   * - DR20 A shared charge-gate line swings every switch of a side at DONE
     - Code 16 at tt, 3.3 V: only D6 is in the code, but all twelve charge switches (184 um a
       side) have their gates on the shared line, which rises at DONE after the hold has let both
       nodes go. Their overlap and channel charge, 183 fC in the review's flat deck, land on X:
       0.5 to 2.3 ns of extra window against t_off = 0.35 ns, and Q/I_hi falls as 1/code.
     - high
     - Each source gates the side's phase lines with its own D_j (xgc and xgd, NAND2 of D and CH
       or DM, doc/source.md), so only the code's switches swing. The dump switches are gated too:
       with the plan's shared dump line, VBP moved 1.6 mV at tt against the 0.5 mV row
       (``runs/2026-12-22-drive.md``). The charge at DONE is carried by the tool as t_done in the
       window in place (rule done_time, 327 ps at tt).
     - Closed for the source by ``signoff/source.toml`` (``runs/2026-12-22-source.md``): row
       ``done_0``, the charge of the sources outside the code, 0.9 to 6.8 ps against ±7 ps, and
       the planted fault ``gate_ignores_code`` (lt_src_16's charge gate on CH alone) fails it by
       170 to 231 ps. Open: t_done itself is 227 to 577 ps over the corners, so the window in
       place holds only if the delay element follows the same gates (step 7), and the row
       ``tda:spec:toff_in_place*`` stays pending.
   * - DR21 The same charge eats range at high codes
     - Code 64 at the sized V_Href C / I_u of 62.95 ns: 40 fC over 320 uA adds 0.11 ns to t_off,
       so range(64) falls from 0.32 to 0.21 ns and the sizing band closes.
     - medium
     - As DR20. With the gates per source the charge grows with the code, so its time is the same
       at every code and the range rules use t_off in place.
     - ``signoff/source.toml`` row ``done_spread_64``, t_done at 64 units less at 16 units: -5.9
       to +6.5 ps against ±7 ps, after K's line was moved beside the pair and MiM pads of 8 and
       75 fF trim K (six attempts in ``runs/2026-12-22-source.md``). The one-unit source reads up
       to 92 ps more (stretch row ``done_spread_1``, missed). Open: the codes bench's pairs at code
       64 (step 10).
   * - DR22 The block's run budget assumed too few points a pair
     - 25 CPU-s a tran run of eight pairs allows about 125 points a pair, but a pair has about 20
       event times at about 30 points each. At 450 MOS a point costs 5 to 25 ms, so the block's
       140 runs would cost 70 to 280 CPU-minutes against 50.
     - high
     - Section 8 planned on the machine CI runs on, from a timed pair on the test cell.
     - ``runs/2026-12-22-cost.md``: about 2 ms a point on the old test cell (the 9 ms of the
       source's report counted 7 s of model loading a run), 0.7 ms on the new one at 127 MOS,
       a pair of the test cell 466 points at signoff's settings (67 an event time), and the block
       planned at 110 CPU-s a tran run and 195 CPU-minutes a sign-off at 700 MOS, over §8's 60 to
       110. Open: §8's row for the block until its first pair is timed (step 10).

The held node and C_c (DR4)
---------------------------

The -9.1 % of DR4 holds for a lagging node that floats while it waits. With the D3 hold switch
shorting that node to VSS, the first-order effect cancels and the gain becomes
G = code C (C + 2 C_c) / (C + C_c)\ :sup:`2`. At C_c = 50 fF that is -0.83 % at C = 0.5 pF and
-0.23 % at C = 1 pF, against -9.1 % and -4.8 % for the floating node. Both forms agree with the
ideal core within 0.002 % at 1 pF (``runs/2026-12-21-opoint.md``). The layout rule of D6 stands,
since even the held form spends 0.83 % of the 6 % limit at 50 fF and 0.5 pF.

Sign-off cost so far (DR6)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Run
     - What ran
     - Time
   * - ``runs/2026-12-21-gmid.md``
     - ``make gmid`` on two cores: 10 gm/ID runs, each looping 3 temperatures and 5 lengths in
       one ngspice start, and 2 mismatch runs of 15 sizes and 400 pairs with ``mc_source``
       looped inside
     - 48.7 s wall and 81 s user CPU, against 5 minutes
   * - ``runs/2026-12-21-source.md``
     - ``signoff run signoff/source.toml`` at 189905d: 8 cells, 12 rows over 5 corners, 2 supplies
       and 2 temperatures on the merged test cell, 20 mismatch samples, 2 planted faults
     - 19.1 min CPU (3 min 30 s wall on 8 cores when alone); one bench run 11.5 to 18.0 CPU-s
   * - ``runs/2026-12-21-cells.md``
     - ``make test`` at 6906c14: ``signoff/cells.toml`` (four gates over 5 corners, 2 supplies,
       2 temperatures and tt, four planted faults), with tda and delay open
     - 7 min 16 s user CPU for the whole ``make test`` (1 min 31 s wall on 8 cores), and 35 to
       103 s of ngspice a bench over its 21 runs
   * - ``runs/2026-12-22-source.md``
     - ``signoff run signoff/source.toml`` at f5d0f08: 10 cells, 19 rows over 5 corners, 2 supplies
       and 2 temperatures on the merged test cell (127 MOS), 20 mismatch samples, 4 planted faults
     - 13.3 min CPU (2 min 36 s wall on 8 cores when alone); one kick run 1.6 to 1.9 CPU-s
   * - ``runs/2026-12-22-cost.md``
     - ``signoff run signoff/tda.toml`` at f620468: the encoder's row over 20 points, its fault,
       the guard-ring fault and the gain-formula fault
     - 276 CPU-s (2 min 24 s wall), against 430 CPU-s at bf30868
