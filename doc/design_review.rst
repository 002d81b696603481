Design review
=============

The plan was reviewed before design from the requirements and the plan alone, by reading and hand calculation, with no simulation. A second reading of the plan later added one more case (SR1). The table keeps each finding with the run or test that covers it. Status is taken from ``signoff run signoff/ldo.toml`` in the clean-clone CI run of commit 0351e4e, on the extracted core (ldo_core as drawn, with the divider and output capacitor as schematic) at tt, ss_cold and ff_hot, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Status
   * - DR1
     - ss, -20 C, VIN 2.5 V, 5 mA: a follower with its well on VIN leaves N1 near 0.2 V, below the folded cascode's output floor.
     - serious
     - Follower in its own n-well tied to the gate node, pass sized for VSG of at most 1.07 V there, wide-swing output branch.
     - accuracy prints v_n1_v (own row n1_headroom) and operating the sink and cascode margins (sink_saturation, cascode_saturation); load_step prints n1_min_v (n1_headroom_step).
     - met: N1 at least 0.573 V, sink margin at least 54 mV
   * - DR2
     - The Cc loop through VOUT, Cc, cascode, N1, follower, gate and pass has negative phase margin with the planned poles.
     - serious
     - Re-planned with SR1: the poles inside the Cc loop are set against the real crossover at each load.
     - loop bench, Tian's probe at the VOUT force pin, 0.5 and 5 mA, every corner (phase_margin); load_step waveforms.
     - met: 51.2 deg worst
   * - DR3
     - With the old light-load gate pole the UGF is capped near 5 MHz and the undershoot is 240 to 400 mV.
     - serious
     - Gate node fed with 90 uA plus the sense current; loop re-planned (SR1).
     - load_step every corner (undershoot, overshoot, settling); quiescent at tt.
     - met: 58.2 mV, 167.1 uA
   * - DR4
     - A shunt mirror biased by the sense current sinks more than the static pull-up supplies, the follower cuts off and the gate runs away.
     - serious
     - The sense finger feeds the gate node from VIN, so the sense current adds to the pull-up; the shunt mirror only sinks (K = 3).
     - operating prints follower_ua (own row follower_current) and accuracy v_gate_v; load_step overshoot at ff_hot.
     - met: follower at least 16.2 uA
   * - DR5
     - An ideal current sink on VOUT before enable drags VOUT to the drain breakdown.
     - serious
     - The column-bank load is an sg13_hv NMOS mirror fed by the stepped current.
     - startup and regulate print vout_off_v and vout_min_v (own rows vout_before_enable, vout_lowest, regulate_before_enable, regulate_lowest).
     - met: within 3.2 uV of 0 V before EN, lowest -3.3 mV
   * - DR6
     - At ss, -20 C a balanced EN inverter trips above vlogic and the regulator never enables.
     - serious
     - EN receiver on VIN with its pull-down about 200 times stronger than a long stacked pull-up; window 0.45 to 0.95 V.
     - en_trip, a DC sweep of EN at VIN 2.5 and 3.0 V, every corner (own row en_trip); regulate at ss_cold.
     - met: 0.577 to 0.779 V
   * - DR7
     - Start-up transients on the extracted core would take 34 to 175 minutes of CI.
     - serious
     - accuracy from an operating point; load_step, loop and psrr start from the operating point; only needed nodes saved.
     - wall time of CI in the README; bench run times in the datasheet.
     - met: the whole .ci/run on a clean clone took 11.5 minutes on 8 cores, the spec check of ldo.toml on the extracted core 594 s
   * - DR8
     - A start-up error or a model error of the wrong sign fails a lone maximum.
     - moderate
     - Figures with a lone maximum are magnitudes.
     - pytest: start_response with errors of both signs, edge_response with the step's sign swapped.
     - met
   * - DR9
     - ldo_core.toml of kind analog that includes the models limits file fails to load.
     - moderate
     - ldo_core.toml includes its own locked file, signoff/ldo_core.limits.toml (kind analog: the three corners and the undershoot row), and adds the bench and the layout key.
     - signoff run of ldo_core.toml in CI.
     - met: SIGNOFF PASS
   * - DR10
     - The budget and model commands cannot read device gm through an extracted netlist.
     - moderate
     - Device gm from sub-block schematic runs at the same corner; only ports and labelled nets through the extracted netlist.
     - both commands with the layout key present.
     - met: benches/model.py and benches/budget.py take device figures from schematic block runs and read only ports, the labelled nets n1 and gate, and wire capacitors through the extracted netlist
   * - DR11
     - At 1 MHz the gate does not follow VIN, giving about 6 dB against the 20 dB stretch row.
     - moderate
     - The extra N1 capacitance is tied to VIN instead of VSS, so N1 and the gate follow VIN at high frequency.
     - psrr prints gate_track_1m_db (own row gate_tracking_1m, reported).
     - met: 39.8 dB at 1 MHz, gate within 0.11 dB of VIN
   * - DR12
     - A 0.5 um rppd divider unit has a ratio sigma of 0.078 %.
     - moderate
     - Divider units 1 um wide.
     - budget prints the divider term.
     - met: ratio sigma 0.034 % over 40 schematic copies, 1.8 mV at the output (3 sigma), budget bench in the same CI run, at each corner
   * - SR1
     - Broken at VOUT the loop gain is p2 (s + w_u) / s^2 times the gate and cascode poles and crosses near p2, so poles budgeted at 6 w_u give about 27 deg at 0.5 mA and about 6 deg at 5 mA. The small-signal estimate in doc/loop_estimate.py gives 20 deg and below 0 for the planned values.
     - serious
     - gm1 cut to about 24 uS so Cc is 0.4 pF, C_N1 near 0.3 pF (0.14 pF of it a cap_cmim to VIN) for p2 near 2 w_u at 0.5 mA, cascodes in weak inversion at 18.75 uA so gm_c / Cc is about 160 MHz, 90 uA plus the sense current in the gate node. See the design note "Loop re-plan for phase margin at both loads".
     - locked row phase_margin at 0.5 and 5 mA on the loop bench, every corner.
     - met: 51.2 deg worst (ss_cold, 5 mA) after the re-balance of RV1

Checked and found sound in the first review: the VREF source impedance, start-up limited by Cc (since replaced by a soft start, see the design note "Start-up overshoot of 24 %"), the offset allocation and the capacitor area.

Review of the first whole circuit
---------------------------------

The landed schematic was read again block by block and re-run at the corners and the crossings of the ranges. These cases went into the work that drew the core.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Status
   * - RV1
     - Phase margin at 5 mA of 47.6 deg at a crossing and 48.4 deg at ss_cold, with the layout still to add capacitance on the gate bus, N1, the Cc node and the follower's n-well.
     - serious
     - Two sense fingers (1:50) widen the window; C_N1 re-balanced on the extracted core (0.16 pF). See the design note "Layout loads on the loop and the C_N1 balance".
     - phase_margin on the extracted core in CI; loop at the crossings (doc/crossings.md).
     - met: 51.2 deg worst on the extracted core
   * - RV2
     - A single sense finger cannot be common-centroid, so a gradient across the array moves the sense ratio and the buffer's current.
     - serious
     - Two sense fingers of the array's unit, point-symmetric about its centre, dummies at both ends of both rows.
     - LVS of the core; operating prints the sense current over the load (own rows sense_share and sense_share_mismatch).
     - met: 1.99 to 2.13 % over corners and loads, 1.96 to 2.14 % over 20 samples at tt
   * - RV3
     - ff devices with wcs passives at 85 C and VIN 3.0 V gave an undershoot of 80.9 mV, so the stretch row missed at a crossing.
     - moderate
     - Recorded; the extracted core is judged at the three corners.
     - make crossings (doc/crossings.md).
     - met at every crossing on the extracted core, in the crossings record made before the second output: undershoot 79.0 mV at ff_wcs against the 80 mV stretch row, phase margin at least 54.3 deg
   * - RV4
     - The output spread over mismatch has a sigma near 8.6 mV, dominated by the folding sinks' current mismatch over gm1.
     - moderate
     - Kept; the error budget must show the term.
     - vout_mismatch at every corner; the budget bench.
     - met: 1.784 to 1.818 V, sigma 7.7 to 7.9 mV over 80 samples a corner; the budget bench prints the offset term, 18.3 to 18.8 mV at the output (3 sigma, 40 schematic copies of the amplifier, ``signoff sim`` at each corner), above the plan's 20 mV allocation, with a total of 25.9 to 26.0 mV against 45 mV
   * - RV5
     - Output noise of 196 to 222 uVrms, with the folding sinks and the PMOS mirror first.
     - moderate
     - Reported, not binding; the noise bench names its three largest contributors at 100 kHz.
     - noise bench.
     - 218 to 250 uVrms on the extracted core; at 100 kHz the soft-start resistor, now 2.0 MOhm so that the soft start draws under 1 uA from VREF, gives 40 to 49 % of the density squared and the folding sinks 12 to 14 % each

Review of the later modes
-------------------------

The plan's section on the later modes (the four-bit trim and the second output) was reviewed by reading and hand calculation, with small numerical checks of the plan's own loop and RC equations and no circuit simulation. Both are built. The second output's status below is taken from the clean-clone CI run of commit 0351e4e (``signoff run signoff/ldo.toml`` with ldo_core and ldo_channel2 extracted, at tt, ss_cold and ff_hot), unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Status
   * - LM1
     - Select receivers that rise fast and fall slowly, fed with binary select lines, pass through a wrong code for 25 to 40 ns on a step such as 11 to 12, and the output goes 14 to 20 mV past the plateau.
     - serious
     - The logic drives SEL = gray(code) xor 1100 straight from its registers, so each step moves one line. Each receiver has two inverters, so both sides of a selector switch on fast edges; with the receiver's weak node on the switch gates, a falling line left FB floating for about 50 ns (design note on the trim switches).
     - trim, the whole circuit with its logic at transistor level, every corner (rows trim_transient_step, trim_transient_steps_up, trim_transient_steps_down, trim_transient_excursion); logic checks that each step moves one line (row logic_failures).
     - met: every step 8.67 to 9.35 mV, one a period (4 and 8 periods), at most 0.87 mV beyond the plateaus (the time step at ss_cold repaired, design note on the trim transient); 0 failures in the logic bench
   * - LM2
     - With a shared bias a disabled channel draws about 48 uA, so the quiescent row reads near 208 uA.
     - serious
     - Each channel, the first too, takes its bias through a leg of its own: a PMOS diode fed from the shared VBN by an NMOS that the channel's own enable switches, pulled to VIN while that enable is low (ldo_error_amp). The bias runs while EN or EN2 is high.
     - quiescent (row quiescent: channel 1 at 0.5 mA, channel 2 present with EN2 low) and quiescent2 (row vout2_quiescent: channel 2 at 0.2 mA with EN low, channel 1 present), both at tt, on the whole circuit with the trim logic.
     - met: 167.1 uA against 180 uA, and 98.7 uA against 100 uA
   * - LM3
     - A soft start that connects 4 pF through 400 kOhm to the shared VREF dips the other output by 11 to 16 mV.
     - serious
     - Each soft start, the first too, is 2.0 MOhm of rhigh (1.33 MOhm at ff_hot) with 0.78 pF, still 1.6 us. The switch sits between the resistor and the capacitor, so the resistor's stray capacitance stays at VREF and every charge from VREF passes through the resistor; with the switch at VREF's end the first runs read a 13.8 uA spike (design note "Second output: failures and fixes").
     - rows soft_start_vref_current (cross_enable, after EN) and vout2_soft_start_vref_current (out2_startup, after EN2), the peak current through the reference's 10 kOhm; cross-regulation rows cross_vout_on_en2 and cross_vout2_on_en; the start-up rows of both channels re-run.
     - met: at most 0.870 uA (ff_hot); VOUT moved by at most 5.0 mV by EN2, VOUT2 by at most 6.9 mV by EN
   * - LM4
     - The new rows at today's run times take CI near 34 minutes against 30, before the extra MOS of a 16-switch decoder slows every run.
     - serious
     - A tree of 30 NMOS switches and four receivers of six MOS (54 MOS); the trim search steps the codes from one operating point in a short transient; the logic at transistor level only where it acts or the whole circuit is asked for (trim, regulate, quiescent); each row costed from measured run times.
     - whole CI time recorded in the README; bench run times in the datasheet.
     - open (signoff/pending, ci_time): the clean-clone CI run of commit f86ed71 took 28.0 minutes on 8 cores (spec check of ldo.toml 1,531 s), but on the machine of the second output's runs the clean-clone CI run of commit 0351e4e took 61.4 minutes (spec check of ldo.toml 3,412 s). The start-up bench of commit 878fb65 runs 124 to 155 s a transient there against 55 s in its own CI run, and eight ngspice runs at once do half the work of four; the locked rows' benches sum to 13,162 run-seconds and the second output's, 6,269, stay in CI. A coarser print step on the long transients was tried and not taken (design note "CI time"). Run times per bench are in the datasheet
   * - LM5
     - A TRIM change inside the setup window can load a word with mixed bits, a jump of up to 7 codes.
     - moderate
     - Two-flop synchroniser, and the target is taken only when two successive samples agree.
     - logic bench with TRIM bits changing 2 ns either side of a clock edge (row logic_failures); the planted fault request_without_agreement drops the agreement and fails that row.
     - met: 0 failures in 780 checks; the planted fault gives 75
   * - LM6
     - A register bank that resets to zero asks for code 0, and the output walks to 1.731 V.
     - moderate
     - TRIM is two's complement, target = TRIM xor 1000, so all zeros ask for code 8.
     - logic bench with TRIM at zero after reset (row logic_failures); Icarus reset test (row logic_unknown_outputs); trim, which holds code 8 with TRIM at zero until the first write.
     - met: code 8 held with TRIM at zero in the logic bench and the trim transient, 0 unknown outputs after reset

Review of the built trim
------------------------

The landed trim was read as netlists and rows, CI was run on a clean clone, and further cases were simulated on the extracted core at the three corners and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Status
   * - TR1
     - With only the system's directories on PATH, the system's Python 3.13 refuses pip installs (externally-managed-environment) and CI stops before any test.
     - serious
     - .ci/run installs python3-venv with apt, makes a virtual environment under build/venv from /usr/bin/python3, installs the Python packages into it, puts it first on PATH and runs the Makefile with its interpreter. The system's Python is left unchanged.
     - a clean-clone CI run with PATH set to the system's directories and an empty HOME.
     - met: the clean-clone CI run of commit 0351e4e with PATH holding only the system's directories and an empty HOME passed, and the run of the same commit in the usual environment passed too (README, section Use)
   * - TR2
     - The divider's source resistance and the tap selector, with the capacitance at FB, deepen the phase dip below the crossover to -180.1 deg at ff_hot, 0.5 mA, while the loop gain is still far above 1, so the loop is only conditionally stable.
     - serious
     - A 0.25 pF cap_cmim from VOUT to FB in the divider puts a zero near the divider's pole (design note "Phase dip below the crossover", with the cause found by driving FB ideally and the capacitor swept from 0.10 to 0.30 pF).
     - loop rows loop_low_phase (code 8) and loop_low_phase_end_codes (codes 0 and 15), at least -175 deg at 0.5 and 5 mA, every corner; loop at the crossings, including ff devices with bcs passives at -20 C and VIN 2.5 V (ff_cold_lv).
     - met: lowest -169.5 deg at ff_hot, code 0, 0.5 mA; channel 2 -168.4 deg at ff_hot, 0.2 mA (row vout2_loop_low_phase). The zero-load margin at ff_hot rose from -0.9 to 8.9 deg (channel 2: 13.2 deg) and stays a printed stretch row

Review of the second output
---------------------------

The landed second output was read as netlists, rows and waveforms, CI was run on a clean clone with only the system directories on PATH, and further cases were simulated on the extracted cells at the three corners and four crossings. SO2 (the soft start's bypass) belongs with the soft start's other changes and is not built yet (signoff/pending). Status is taken from the spec check of commit 832f76c (``signoff run signoff/ldo.toml --only spec``, 2026-12-25, 15:35, extracted cells, tt, ss_cold and ff_hot) and the clean-clone CI run of commit 239ef56 (2026-12-25, 16:42, only the system directories on PATH, an empty HOME), which passed, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Status
   * - SO1
     - Without rshunt, ``op`` of the whole analog on the extracted cells fell back to a transient operating point with EN high and EN2 low at tt and ss_cold, and with both low at ss_cold, and every bench hid it with rshunt=1e12 in the sign-off's options.
     - serious
     - Holds on every node of a disabled channel, receiver or bias (XMHL, XMZE, XMZC, XMHC, XMHPA and XMHPB in the error amplifier, XMZF and its inverter in the buffer, XMGK in the bias, XMOFF on VOUT2, and the N1 hold XMHN1 on ENA), drawn, DRC and LVS clean (design notes "Operating point with a channel, a receiver or the bias disabled" and "Output kick when a channel is disabled"). rshunt left the [spice] options and every deck but the three that hold the logic's standard cells (quiescent, quiescent2, trim), each with its reason. Over mismatch the benches that take an operating point start it from the outputs' regulated values with nodesets, and out2_startup lets its supply's 1 Ohm in after the operating point; a sink on each receiver, NMOS on VBN and PMOS on VBP, was drawn and not taken.
     - rows op_en_low_en2_low, op_en_high_en2_low, op_en_low_en2_high and op_en_high_en2_high (bench op_states: the operating point converged without the transient fall-back, read from ngspice's log, every corner); row op_resistive_supply (EN high, EN2 low, VIN through 1 Ohm).
     - met for the four enable states: the op_states rows converged without the fall-back at tt, ss_cold and ff_hot in the spec check of commit 832f76c. Open (signoff/pending): op_resistive_supply falls back at tt and ss_cold; over mismatch, accuracy, out2_accuracy and out2_startup start their operating points from nodesets at the outputs' regulated values, without which 1 to 4 runs in a hundred fell back (design note "Operating point with a channel, a receiver or the bias disabled")
   * - SO3
     - Every locked VOUT bench ran ldo_regulator alone, so the shared VBN lacked channel 2's 4 pF and bias leg and the EN2 receiver was absent.
     - moderate
     - Every VOUT bench runs ldo_dual with EN2 low (armfast_ldo where the logic acts), VOUT2 at its minimum load placed after the instance so that the core's mismatch draws are unchanged; the loop bench places ldo_dual's instances around Tian's probe (design note "VOUT benches on the whole analog").
     - every locked row, on the whole analog, every corner.
     - met: every locked row passed at every corner on ldo_dual in the spec check of commit 832f76c; channel 2's 4 pF on VBN moved the bias start-up from 0.17 to 0.86 us at tt, and the shared VBN PSRR at 1 MHz from 47.4 to 42.0 dB (design note "VOUT benches on the whole analog")
   * - SO4
     - CI took 26.9 minutes through ``.ci/run`` on one machine and 61.4 minutes on another for the same commit, and rows still to come add run time.
     - serious
     - Transients capped at their own maximum step where their figures hold, shorter start-up windows, KLU on the budget's 40-copy deck (design note "CI time", attempt 2).
     - the two run-time tables in the datasheet, measured one after the other on one machine; the clean-clone CI time in the README.
     - open (signoff/pending, ci_time): on this machine, one after the other, the spec check's runs summed to 14,666 s against 538a3cf's 13,526 s (1.08 times, not half); the clean-clone CI run of commit 239ef56 took 3,541 s with four runs side by side, which were slower than eight (design note "CI time", attempts 2 and 3)
   * - SO5
     - The crossings of the ranges were not run with the second output, the switched bias legs or the soft start.
     - moderate
     - make crossings runs channel 2's shortest benches, the cross-regulation and the enable states at the four crossings, outside CI.
     - doc/crossings.md
     - open: ``make crossings`` (2026-12-25, 17:30, sharing the machine with a clean-clone ``make``) ran all twelve benches at ss_cold_hv and ff_hot_lv and was stopped at ss_bcs for lack of time, so ss_bcs, ff_wcs and ff_cold_lv are not run. Every gated row met at both, except: bias_startup stopped with 'timestep too small' at node vref at 3.7 us on the VIN ramp in 2 of 10 mismatch runs at ss_cold_hv, the failure that keeps the start-up at its 5 ns step (design note "CI time"); and the operating bench's operating point fell back in 2 of 20 mismatch runs at ss_cold_hv, 0.5 mA (it has no nodeset). The zero-load stretch rows missed as at the sign-off corners (9.3 to 14.4 deg). crossings/record.py refused ff_hot_lv's op_states table ('line 2 is incomplete'), so doc/crossings.md was not regenerated and still holds the runs from before the second output; the figures here are read from the command's output
   * - SO6
     - A clean clone with only the system directories on PATH and an empty HOME stopped at ``make``, the README's first command: no gdstk, then a missing gate netlist, and its bench list held no second-output bench.
     - serious
     - The Makefile makes build/venv from the system's interpreter before any target that runs Python, with a plain message naming a missing system package; each target builds what its decks include; BENCHES is read from signoff/ldo.toml.
     - ``make`` from a clean clone with only the system directories on PATH and an empty HOME, its time in the README.
     - partly met: a clean-clone ``make`` with only the system directories on PATH and an empty HOME first stopped after 28 s, because the benches rule named GDS and LOGIC before the Makefile defined them; with the definitions moved up, a second clean clone (commit e7c1489, 2026-12-25, 17:32, with ``make crossings`` alongside for its first 22 minutes) built build/venv, the gate netlist and the GDS and ran all 27 benches at tt in 1,995 s, but stopped at the last, op_supply, whose row is open, before its table. The benches rule now runs every bench, prints the table and then fails naming the benches that failed or missed (checked with ``make benches BENCHES="psrr op_supply"``); a whole clean-clone ``make`` with it was not run
