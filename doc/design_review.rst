Design review
=============

The findings R1 to R12 come from a review of the plan against the specification, made before design work by hand calculation with no simulation. R13 to R24 come from a review of the first cut as built, R25 to R31 from a review of the channel as built with its core drawn, at commit 64db9ad, and R32 to R34 from a review of the plan of the working-code search and the bias boost, worked by hand from the project's figures. Each changed the design as stated, and each has the test or run that covers it. A run named here is a bench of ``signoff/simtrode.toml``. Where the run does not exist yet, the entry says so and why.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Idle power left out the logic. About 58 flip-flops clocked at 10 MHz draw 11 to 19 uW against the 10 uW limit, while d_cosim draws no supply current.
     - Serious
     - 1 MHz clock, a kit clock gate (sg13g2_slgcp_1) that stops the output, SAR and timer registers outside phases and searches, a 2 uW logic line in the idle budget, and a power bench on the synthesised gate netlist.
     - Clock gate in ``rtl/simtrode_ctrl.sv``, checked low in idle by the logic bench. The power bench (row idle_power) adds the logic's idle power from the flow's synthesised gate netlist (``make gates``) on the kit's cell netlists, started in its idle state after the hold-off and clocked at 1 MHz with its clock gate shut, and prints the logic's share as ``logic_uw``: 0.33 uW of 8.05 uW at tt (power bench, mirrors extracted, clean-clone run at commit c6f0773).
   * - R2
     - Mirror offsets times the change of gm/ID with code bend the transfer curve. With 6 um2 units a 2-sigma sample reaches 0.26 LSB on top of 0.30 LSB.
     - Serious
     - N1 and N2 at least 22 um2 each, N10 ten times that, PR1 at least 10 um2, and a 0.15 LSB budget line.
     - N1 and N2 bottoms are 22 um2 (10u/2.2u), N10 220 um2, PR1 50 um2, each under a self-cascoding top device. Linearity bench (rows inl, dnl) with 8 mismatch samples at each corner. ``make records`` runs the linearity deck at slow with a 3 mV offset on N2: the source INL rose from 0.137 to 0.293 LSB with its peak at code 11 (design notes).
   * - R3
     - The electrode averages VMID - 0.465 V in the cathodic phase and VMID + 0.155 V in the anodic phase, so finite output resistance unbalances a pulse that was trimmed at VMID.
     - Serious
     - HV cascodes with Vdsat at most 0.17 V, and Rout at least 3 Mohm per side over the pulse swing. As built, the N10 pair's drain sits near 0.4 V and the PR10 pair's about 0.6 V under the rail, and the sink cascode is 600u/1.5u.
     - Compliance bench printing rout_sink_mohm and rout_source_mohm (rows rout_sink, rout_source). Function bench at fast (row function).
   * - R4
     - Binary trim units in the N2 feed are 0.25 uA devices with 6 to 15% sigma, so the 7-to-8 carry misses the 0.08% step budget.
     - Serious
     - Trim units move into the source output array and are built from the same unit device as PR1 and PR10, switched at the gate by HV PMOS switches.
     - ``circuits/mirror_source.spice`` (1.24 uA unit, 0.8% step of two units). Trim bench (rows mismatch_trimmed, mismatch_untrimmed) prints the untrimmed mismatch and the searched code for each sample. The table of every code's ratio for each sample is not yet printed (signoff/pending, trim_step_table).
   * - R5
     - With a bias missing, the keep-alive or N2 pulls the PR gate to ground and PR1 and PR10 see the whole rail across their thin oxide. A rail step during a search does the same.
     - Serious
     - A diode clamp from VSTIM to the PR gate, off in normal operation, and no path that pulls the node unless VCP is valid.
     - Two stacked LV PMOS diodes (XCL1, XCL2). Start-up bench: rail first, core first, IREF missing, and the rail stepped from 3.0 to 3.6 V during a search, printing lv_stress_v and lv_stress_peak_v (rows lv_stress, lv_stress_transient).
   * - R6
     - N2 copies N1's 100 nA keep-alive and PR1 adds its own, so the source carries twice the sink's offset, and the pulse is unbalanced by 8.8% at code 1 after a code-31 trim.
     - Serious
     - PR1's keep-alive sink is off while feed_en is high.
     - ``circuits/bias.spice`` gates the PR1 keep-alive with feed_en. Trim bench measures both sides at codes 1, 2, 5 and 10 after the search (row balance_low_codes). That row is not met under mismatch and stands in signoff/pending with its best figure. ``tests/test_model.py`` (test_zero_mismatch_balance_after_search) gives the same balance after a search at every code with zero mismatch.
   * - R7
     - A code written in the gap unbalances the pulse when the code is latched at every phase.
     - Serious
     - The code is latched at the first phase after shorting or reset and held until the next shorting.
     - Logic bench (row logic_bench) changes the code in the gap in both phase orders. ``make records`` runs the function deck with the code changed from 31 to 10 mid-gap: the anodic phase stays at code 31 and the net charge is as without the change (design notes).
   * - R8
     - The source settles through two mirror gates and the sink through one, so the source loses 22 pC more per pulse, 0.07%, which the static search cannot see.
     - Serious
     - DAC and feed turn on one clock before the switch closes and stay on one clock after it opens, and a 0.02% edge-charge line.
     - Logic bench checks the order and that each phase is as long as its request. Settling bench prints each phase's edge charge (row edge_charge), which is not met and stands in signoff/pending with its best figure.
   * - R9
     - At a 10 MHz clock the linearity and function runs alone took 150 to 170 CPU minutes.
     - Serious
     - 1 MHz clock, and a linearity staircase driven by bench sources with no clock and no cosim.
     - Linearity bench uses bench sources. The CPU time of each bench on this machine is in the README. `make test` pinned to 2 cores at commit 7ae293a took 91.6 minutes of wall time and 178 CPU minutes (datasheet, verification).
   * - R10
     - The level shifter's pull-down sees 1.08 V at slow while its latch PMOS is strongest at a 3.6 V rail.
     - Minor
     - Sized at ss, 1.08 V, 0 C with a 3.6 V rail for a 2x pull-down margin.
     - Level-shifter bench loaded by a tg at every corner with the rail at 3.0 and 3.6 V (row shifter_delay), also printing pd_margin.
   * - R11
     - A staircase through the logic would hold the first code, since the code is latched per pulse.
     - Minor
     - Linearity and model staircases drive the DAC inputs from bench sources, and the decoder is tested in the logic bench.
     - Linearity bench.
   * - R12
     - comp_clk's shifter is slower than test_rst's, and T collapses to VMID in about 1.3 ns once reset, so a strobe could race the reset.
     - Minor
     - test_rst stays low from the strobe until the decision is read two clocks later.
     - Logic bench checks the order. Trim and function benches run the search near balance.
   * - R13
     - VCN and VCP slew at about 43 mV/us, so a search started soon after power-up ends at a wrong code, up to 6% from the right one.
     - Serious
     - The logic accepts no search or drive request for 64 clocks after reset. A probe at slow found VCN and VCP within 5 mV of their final values 42 us after the supplies are up. A trim_start raised in the hold-off is kept and starts the search when it ends.
     - Logic bench holds the hold-off cases. Start-up search bench (row search_after_reset): a search asked for 2 us after reset against a search from the settled bias, at every corner.
   * - R14
     - A search taken in the interphase gap truncates the next phase, and a drive request raised during a search is delivered in part.
     - Serious
     - trim_start is taken only when no drive phase has run since the last shorting phase or reset and no drive request is pending. A drive request seen high during a search is refused until it falls.
     - Logic bench cases with trim_start inside a 10-clock gap and a cathodic request rising three clocks before a search ends, with the width checks kept on.
   * - R15
     - A clean-clone run took 37 minutes against the 30-minute aim, before the core was extracted.
     - Serious
     - The low codes move to the trim_low deck at tt, the trim deck keeps code 31 only with 8 us phases, the long decks use a 200 ns TSTEP and linearity 100 ns, and the extracted mirrors are simulated with parallel fingers merged (435 to 21 and 1,025 to 53 instances).
     - The whole clean-clone run, timed with each bench's CPU minutes in the README.
   * - R16
     - A code-31 trim cannot hold 0.6% at the low codes, even with no mismatch.
     - Serious
     - None that meets the row. A search at code 10 and four and sixteen times the area of N1, N2 and the source units were tried on the model (attempts 2 and 3, doc/attempts). Only a search at each working code reaches it, which is a new mode. The row stays printed as unmet, out of reach after three attempts.
     - trim_low bench at tt, with no mismatch and with 8 samples (row balance_low_codes), and the model studies of ``make montecarlo`` (simtrode/low_codes.py).
   * - R17
     - With no gap between two phases the later phase is one clock short.
     - Minor
     - The datasheet states a minimum gap of one clock, with which every phase is whole. Shifting the later phase instead lets delay pile up without bound over back-to-back phases.
     - Logic bench checks zero-gap pulses, one clock short, and one-clock-gap pulses, whole.
   * - R18
     - The on-resistance bench sampled only three electrode levels.
     - Minor
     - The electrode is swept from 0.6 V to the rail minus 0.7 V.
     - ron bench at every corner (row ron).
   * - R19
     - The test capacitor returned to VSS while the comparator reads T against VMID, so a rail step moves the decision.
     - Minor
     - The test capacitor returns to VMID.
     - Start-up bench case with the rail stepped during a search; start-up search bench.
   * - R20
     - The untrimmed figure carried the reset code's 0.4% offset.
     - Minor
     - The trim bench divides the reset code's ratio of 1.004 out of the untrimmed reading.
     - Trim bench (row mismatch_untrimmed).
   * - R21
     - The start-up load followed VMID, so a switch stuck on carried no current.
     - Minor
     - The load is charged 0.3 V away from VMID by a bench current pulse before the supplies rise, so a stuck switch draws about 200 uA.
     - Start-up bench (row startup).
   * - R22
     - Some benches drove the kit buffers from ideal sources.
     - Minor
     - Every bench drives the buffers through 1 kohm, in the bench rig and in the logic's output wrapper.
     - Every channel bench.
   * - R23
     - VCN is kicked 0.15 to 0.22 V by the sink cascode's channel charge at each phase edge and recovers in 10 to 15 us, which shifted the fast samples 0.3% after the search.
     - Minor
     - The VCN chain runs at 1 uA, four times its old current at the same density, for about 2.5 uW. At fast with no mismatch, the trim readings of 8 us phases agree with those of 30 us phases within 0.02%.
     - Function bench prints each side's phase average against its settled value (row phase_recovery). Trim bench with 8 samples at every corner (row mismatch_trimmed).
   * - R24
     - The inner nodes of the off trim units float and are kicked past the LV limits.
     - Minor
     - Each trim group's inner node and rail node are held at the rail by small HV PMOS keepers while the group is off. LV stress is taken over every terminal pair of every sg13_lv device, found from the run's netlist.
     - Start-up bench with the trim bits stepping through a search and the rail stepped to 3.6 V (rows lv_stress, lv_stress_transient). A run with rshunt a thousand times larger gave the same figures.
   * - R25
     - A drive request refused in the hold-off or a search was refused only until it fell, so the other phase of the same pulse was delivered alone: a code-31 pulse started 60 clocks after reset or 10 clocks into a search left a whole anodic phase, 31 nC, on the electrode.
     - Serious
     - The pulse is the unit of refusal. Once a drive request is refused, every drive request is refused until a shorting request closes sw_short outside a search, or reset.
     - Logic bench (row logic_bench): whole pulses started in the hold-off and in a search, cathodic first and anodic first, with the width checks on, each delivering neither phase, the next pulse after shorting delivered whole, and shorting requests of one and two clocks that leave the refusal in place (18,585 checks, 0 failures, commit 36b3a60).
   * - R26
     - The gated clock ran through a held shorting phase, the state the part rests in: 3.04 uW of logic and 10.76 uW in all against 10 uW.
     - Serious
     - The clock runs only while a register is due to change (hold-off, search, request edges, a switch not yet following its request, an armed or driving phase, the DAC on) and stops in every steady state.
     - Logic bench checks the gated clock silent through held shorting after pulses, searches and refused pulses. Power bench (row idle_power) takes the worse of all switches open and shorting held, each with the gate netlist: 8.056 and 8.060 uW at tt, logic 0.341 and 0.342 uW (mirrors extracted, commit 36abfe9).
   * - R27
     - The drawn sink mirror met its rows only without wire resistance. On Magic's RC netlist the N10 bottom devices, reaching their switches through shared rails, were degenerated about seven times as much per unit of current as N1, and the sink ratio read -15.8% at tt, outside the 6% trim range.
     - Serious
     - Each sink bottom finger has its own switch island and strap, the inner nodes have straps in proportion to their current, the three switches share one ground plate, and the source array's inner nodes get metal 4 straps. signoff/core.toml simulates the RC netlist, with its rows tightened to 0.5% and 0.55%.
     - signoff/core.toml on the RC netlist (rows sink_ratio and source_ratio): sink -0.105% to -0.255%, source -0.267% to -0.493% over tt, slow and fast (commit 78af8a3), where the layout at 64db9ad read -14.6% to -16.6% and -0.57% to -0.79%. Planted fault narrowed_n10_source moves the sink ratio to -4.3% to -4.9% and is caught. ``make rc`` sweeps the mirrors' ratios over every code on both netlists: the wire resistance moves them by at most 0.08% (sink) and 0.21% (source, code 1) at tt (commit c6ad9ae). Its trim and linearity runs at tt on the RC netlist had not finished after 145 CPU minutes each and stand open (rc_channel_runs in signoff/pending).
   * - R28
     - In a fresh clone ``make pulse`` and ``make test`` stopped on the missing venv and extracted netlists.
     - Minor
     - The Makefile makes the venv, the tables, the logic, the drawn core and its netlists as each target needs them, and .ci/run installs missing Debian packages and calls ``make test``.
     - ``make pulse`` and ``make test`` in fresh clones, with their wall times in the README.
   * - R29
     - A refused trim_start left the old trim_done high, so a controller could not tell that its search had not run.
     - Minor
     - Every trim_start edge clears trim_done.
     - Logic bench checks trim_done low and trim_code unchanged after starts refused in the gap, after a pulse with no shorting and inside a phase.
   * - R30
     - No steady LV-stress window saw a drive phase with both supplies up.
     - Minor
     - The start-up bench holds a code-31 phase of each polarity at a 3.6 V rail, each case marking its own steady window.
     - Start-up bench at every corner (rows lv_stress and lv_stress_transient). Held phases read 1.20 V steady and 1.22 V peak at tt, 1.32 V and 1.341 V at fast (commit 54a59c1).
   * - R31
     - Every DAC enable edge kicked VBPC to -0.16 V, putting 1.36 V from gate to body on the DAC cascodes, and set the start-up bench's transient peak of 1.488 V at fast.
     - Minor
     - A 1 pF cap_cmim from VBPC to VDD holds the dip to 59 mV at tt and 75 mV at fast.
     - Start-up bench: transient peak 1.403 V at fast, 1.304 V at tt (commit 54a59c1). Settling bench: edge charge +0.0334% at fast against +0.0347% before.
   * - R32
     - At code 1 the untrimmed balance has about 2.3% sigma at tt (2.6% at slow), and the four-bit trim of plus or minus 6% could reach a residual inside 0.6% only for mismatch between -6.2% and +7.0%, leaving about 0.5% of parts at tt and 1% at slow out of reach.
     - Serious
     - A fifth trim group of 32 units and a fifth decision, with the fixed part of PR10 cut to 218 units, for about 12% either way in the same 0.8% steps. The model bench measures the trim table at the feed of each searched code.
     - ``make montecarlo``: the model's search at codes 31, 10, 5, 2 and 1 at tt, slow and fast over 1,000 draws, printing the share of draws at either end of the trim range and beyond 0.6% at each code; none of the draws at any corner or code ended at a range end or beyond 0.6% (model bench on the schematic, commit 0df9a05, doc/montecarlo.md). ``make records`` searches at codes 10, 5, 2 and 1 with plus and minus 3 mV on N2: at code 1 the searches end at trim codes 6 and 25, 7.6% either side of the reset code and outside the old range of plus or minus 6%, and leave -0.059% and +0.229% (trim_working on the schematic at tt, commit aff0b33; every code within 0.34%). Row balance_working_code: -0.352% to +0.479% over 8 samples at tt (extracted core, clean-clone run at commit 60d4773), -0.394% to +0.403% at slow and -0.548% to +0.331% at fast (``make working_corners``, commit 8d43e1b).
   * - R33
     - At code 1 the anodic switch closed one clock after the DAC and feed armed, before the PR gate had settled, which leaves about 0.06% of the source charge missing that a static search cannot see.
     - Serious
     - At codes 1 and 2 both switch edges follow the request two clocks later, and the DAC and feed arm three clocks ahead of the switch. The feed waits for a cathodic switch to open.
     - Settling bench at codes 1 and 2 (row edge_charge_low_codes, reported): the anodic edge carries +0.203% and +0.075% of a 100 us phase at tt, and the cathodic edge +0.502% and +0.275%, nearly the same charge as at code 31 (design notes). Function bench at codes 5 and 1, each after a search at its own code (row function_low_codes): net charge -0.186% and -0.122% at tt (both from the clean-clone run at commit 60d4773). The logic bench checks how far the DAC and feed arm ahead at every switch edge and the phase widths at code 2.
   * - R34
     - A pulse at a code other than the searched one was flagged only after the logic had taken it, so a controller that dropped its request on the flag still delivered a short phase with no partner.
     - Serious
     - The logic holds the searched code. code_ok compares the code pins with it before any request, and a pulse at another code, or before any search, is refused whole unless any_code is high. off_code flags a pulse at another code that any_code let through. A search at code 0 is refused and keeps the old trim and searched code.
     - Logic bench: a search at code 1 and then code 31 written, with code_ok low before the request and the whole pulse refused, a request dropped one clock after it would have armed, the same pulse delivered and flagged with any_code high, a code written in a pulse's gap, and a search at code 0 refused.
   * - R35
     - The datasheet tied a new search to a code change alone and left out the core-lost row's rail and trim.
     - Minor
     - Both now stated.
     - Start-up bench, commit f0befe9; trim one-offs at fast, commit 0b0c5e5. Held-search drift not run.
