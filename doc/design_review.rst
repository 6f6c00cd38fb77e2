Design review
=============

The plan was reviewed twice before design work, by reading it against the requirements with concrete cases worked step by step. The first review's findings (R1 to R8, m1 to m4) were folded into the plan before any circuit was drawn. The cases of the second review (S1 to S5) came later and were taken into the first cut of the blocks. Each row below gives the failing case, its severity, the fix, and the test or run that covers it, or the release that will bring it.

Status says what was run. "Run" means the named bench was simulated and gave the figure quoted, "open" that it is on the pending list, and "later" that the part it tests is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Band search counting feedback edges resolves 44.5 MHz against 12 to 17 MHz coarse steps, and ignores F.
     - serious
     - Windowed count of phase 0 (3.1 MHz a count in 64 cycles), F in the target, rounding to the nearest band.
     - Logic bench over 200 channels, settled fine word in the middle 80 % of its range; bring-up lock time on channels midway between bands.
     - run: logic bench band_search_channels, 200 channels, band at most 1.2 MHz from the nearest, searched fine words 172 to 340 (RTL around the model, typical parameters); window counter counts exactly at every corner (window_counter bench, schematic); the bring-up code's lock time with G held, band search included, is at most 53.12 us at tt, ss and ff over three ordinary channels, six midway between band centres and the first feedback edge stepped over the reference period on two of them (bringup bench, model on its block fits, single-corner runs); the same bench found that the lock flag sets with the DCO held 100 MHz above its highest band, listed (false_lock_off_channel)
   * - R2
     - Modulus and pointer written on the reference edge change inside the selector's active window out of lock.
     - serious
     - Accumulator, modulus and pointer on fb; DTC code on fb's falling edge; the counter samples the modulus at least 3 ns into its count.
     - phases bench: mmd_tspc with phase_select, pointer switched at 16 offsets across a divide-by-2 period.
     - run: phases bench at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89 (schematic), 16 of 16 pointer steps, 0 count errors, 0 runts
   * - R3
     - A gain held in codes per half period goes 4.1 % stale across a channel write.
     - serious
     - G in codes per reference period, code G r / (I + F) with the reciprocal computed at each write.
     - In the RTL (frac_accumulator). Model run converging at 2N = 57.6 and writing 59.99.
     - run: gain error -0.20 % at lock and -0.20 % 10 us later, spur -49.1 and -50.9 dBc at tt (model bench, model on schematic fits)
   * - R4
     - Fractional spur budget does not close at the rows' own limits.
     - serious
     - Targets of 1 % gain error in the model and an INL bow under 0.7 ps.
     - Model channel sweep with the gain forced to 3 % and 1 %.
     - run: -36.1 and -44.0 dBc at tt, -36.7 and -46.5 at ss, -36.4 and -43.7 at ff (model_review bench on 3dc3bda, make model-review); after the LMS the gain error is 0.85 % or less at every corner (model bench, clean-clone run of 3dc3bda)
   * - R5
     - Phase spacing neither equal nor trimmed: phase 0 alone carried the counter's load.
     - serious
     - Dummy loads on ph1 to ph3 equal within 1 fF, matched converters, three phase-offset terms in the LMS, DTC range of 200 ps.
     - phases bench spacings at every corner; model sweep with a planted 5 ps offset.
     - run: phases bench with the window counter on ph0 and its copies on ph1 to ph3, spacings 164.8 to 167.5 ps and loads 29.81 to 30.26 fF at typical (schematic); planted 5 ps on one phase leaves 0.39, 0.49 and 0.34 ps after the LMS at tt, ss and ff (model_review bench on 3dc3bda, make model-review); converter mismatch 1.64 ps sigma and the phases bench's mismatch samples are open
   * - R6
     - DCO had about 1 % corner margin.
     - serious
     - 6-bit coarse bank over 2.60 to 3.30 GHz at typical, fine range of about four coarse steps.
     - dco bench at every corner; coil at plus and minus 3 % as a make target.
     - run: dco bench at all three corners (schematic), 2.433 to 2.740 GHz low edge, 3.148 to 3.457 GHz high edge, overlap 69.4 % or more; coil tolerance open
   * - R7
     - The ten-cycle run in the normal gear moves 0.5 ps, far below the simulator's drift.
     - serious
     - Five frozen warm-up cycles give the deck's own DCO period, ten cycles in the high gear, each judged against its own measured error.
     - loop bench frozen, live, and at half the time step.
     - run at tt_27C_1v80 (schematic, with the DTC before its slow-corner fix): frozen 0 of 10 good, error drifting from 30.2 to 19.8 ps; live 10 of 10, 30.2 to -4.3 ps; half time step 10 of 10, 29.1 to -4.2 ps. The prerun's DCO frequency moves 0.1 % with the time step (2.93599 against 2.93888 GHz), which the prerun takes up
   * - R8
     - A behavioural DCO that still draws 3 GHz makes the settling run take hours.
     - serious
     - Event-driven settling run, DCO as a phase integrator in the logic simulator, no 3 GHz node.
     - CPU time a cycle of the settling run over 100 cycles at ss_125C_1v71.
     - run: 767 ms a cycle over 100 cycles at ss_125C_1v71 before the length was fixed; with every pin and both grounds packaged the settling run takes about 2 s a cycle and 27 to 38 CPU minutes a corner in the second release's sign-off run (U4)
   * - m1
     - A channel word above 60.0 asks the counter for 16.
     - minor
     - Register block refuses words outside 57.0 to 60.0.
     - Logic bench case writing 2N = 60 + 2^-20.
     - run: logic bench refused_channel, error flag set and nothing else changed (RTL around the model)
   * - m2
     - Bias current moves 0.53 to 1.97 times at the crossings.
     - minor
     - CML tails track their res_high_po loads, DCO tail sized for the spread.
     - bias bench at the 16 crossings; dco and div2 benches at the crossings.
     - run: bias starts at all 16 crossings with 0.60 to 1.66 times nominal current (hand runs); DCO swing 1.51 V or more over 0.53 to 1.97 times bias (dco bench stand-in); the divider chain counts at the crossings on the bias cell's own vbn leg, 0.8 to 1.28 times nominal (W13)
   * - m3
     - A direct phase-to-phase retiming hop has 167 ps.
     - minor
     - Retiming order 0, 3, 2, 1.
     - phases bench at ss_125C_1v71 with a 3.0 GHz DCO.
     - run: phases bench at ss_125C_1v71 with a 3.0 GHz DCO, least hop slack 162.4 ps
   * - m4
     - A single gated phase is too short a pulse for the DTC at the slow corner.
     - minor
     - fb held high by the selector (now for about half a count).
     - dtc_fb bench at ss_125C_1v71, driven by the selector's own output.
     - run: dtc_fb bench at ss_125C_1v71, 12 of 12 edges through, narrowest output pulse 5.0 ns

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - fb high for only 667 ps makes the detector read the wrong sign once fb leads by more than 0.67 ns, so phase acquisition can walk the wrong way.
     - serious
     - fb is held high until the middle of the next count (about 5 ns), so the sign holds for errors up to about 5 ns either way.
     - phases bench prints fb's high time; the settling run's model holds fb for half a count.
     - run: phases bench fb high 4.78 to 6.00 ns at the three corners; settling model holds fb for half a count
   * - S2
     - A fine range of two coarse steps leaves 3 to 6 MHz for drift, and a die warming from -40 to 125 C moves the tank about 15 MHz.
     - serious
     - Fine range sized at about four coarse steps.
     - A row holding lock through a temperature and supply sweep at a held coarse code.
     - open: row fine_drift built in the model bench; the measured drift is 37.6 MHz from -40 to 125 C at tt (schematic fits), so the word runs out of the 42.8 MHz fine range and the lock is lost; band tracking in the logic is the planned fix (listed)
   * - S3
     - The DTC code computed from a residue that appears at fb's rising edge has only the high time of fb for a multiplication.
     - serious
     - The accumulator runs one cycle ahead, so the product has a whole fb period before it is registered on fb's falling edge.
     - frac_accumulator testbench; the flow's timing with fb's real waveform in the fourth release.
     - run: frac_accumulator testbench checks that the code never moves on a rising fb edge and holds r_n for edge n; the flow times fb at its shortest count (8.2 ns) and with its 5 ns high time in lock, and the code path from fb's rising edge misses by 11.2 ns at the slow corner after routing (-14.38 ns in the synthesised netlist), so the product does not have the whole period that this fix assumed and must be formed over two fb edges (flow bench, routed layout); open, listed (flow_setup)
   * - S4
     - On 2N = 58.6667 the phase offsets can cancel a 10 % gain error exactly, so LMS leaves G wrong.
     - serious
     - Learn the offsets on a channel that pairs every phase with many residues, then hold them and adapt G alone.
     - LMS and spur runs at 2N = 58.6667 followed by a channel change.
     - open: the offsets hold on 58.6667, where every phase meets one residue, and G ends 5.9 % off there at tt (model); the learn-then-hold order is listed (case_lms_offsets)
   * - S5
     - step_error_pct as planned passes a model with no loop response.
     - serious
     - Compare the accumulated change of phase error since the step, divided by the transistors' total change.
     - Extractor tests at zero, double and reversed gain, which must fail.
     - run: tests/test_step_error.py; step_error_pct 12.65 % at tt and 9.00 % at ff (loop bench)

Review of the first release
---------------------------

The first release was read as a whole, netlists, benches, notes and the sign-off run, and the cases below were worked by hand or by short arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The DTC shared vddd with the logic, and every bench had an ideal ground, so residue-dependent droop on the DTC's supply could not show.
     - serious
     - vddq for the reference buffer, DTC and detector; the logic's drivers on their own vddl and vssl; the bank code drivers on vdda inside the dco subcircuit; vss through the package in every loop, spur and DTC bench.
     - dtc bench prints its delay's supply sensitivity; loop, settle, refspur, model fits and dtc decks with every pin packaged.
     - run: dtc bench -0.47, -0.62 and -0.30 ps per mV of vddq at tt, ss and ff (schematic); every pin packaged in those decks
   * - T2
     - With the DTC gain at zero the detector still balances, so a balance-only lock flag is set at 5.13 us as if the DTC cancelled the residue.
     - serious
     - The flag also needs a small correlation of the sign with (r - 1/2); the settling run prints residual_ps.
     - tb_lock_detect; settle runs with the gain forced to 0 and to half (make targets settle-gain0, settle-gainhalf).
     - run: tb_lock_detect; make settle-gainhalf at tt ran to 22.6 us with the flag never set and 24.8 ps rms at the detector; make settle-gain0 reached 18.22 us with the flag never set before a time-out, past the last window end from which a lock could still hold (schematic DTC and detector, packaged deck); its whole run on the current deck is listed; the lock detector was changed later so that a failing correlation no longer clears a flag once set (Lock flag dropping near a half), which leaves the set condition that these runs test as it was, and they were not repeated
   * - T3
     - The fast corner's DTC range would fall to about 196 ps once each unit's bottom plate is drawn.
     - serious
     - An estimated bottom-plate load on every unit and a range at ff 15 % above pedestal + 174 ps + the offsets' 3 sigma.
     - dtc bench range at ff; the model's count of clipped codes.
     - run: the estimated bottom-plate load (0.20 to 0.68 fF a unit) took the ff range from 212.4 to 179.2 ps with the 10.5 um driver nfet; at 8 um the range at ff_n40C_1v89 is 233.7 ps, 19.3 % above 53 codes (12.2 ps) + 174 ps + 9.7 ps of offsets, with INL 1.05, 0.75 and 0.75 ps and 10 bits at tt, ss and ff (dtc bench, schematic); then on the drawn layout (merged extraction, estimates removed) the 8 um driver gave 213.3 ps at ff with INL 1.52 ps, so the driver nfet went to 7 um: 243.0 ps at ff, 7.7 % above the 225.7 ps need that already holds the 15 %, INL 0.61, 0.68 and 1.43 ps at tt, ss and ff, bits 10, 10 and 9 (dtc bench, extracted); the model bench counts codes clipped at 1023 or 0 (dtc_clipped_codes, 0 at every corner on the schematic fits); with the driver pfet at 60 um, its gate stage doubled, the DTC's decap damping at 58 ohm and the package's paddle ground, the extracted range is 442.1, 791.7 and 243.7 ps with INL 0.61, 0.71 and 1.23 ps and 9, 10 and 9 bits at tt, ss and ff (dtc bench in signoff/dtc.toml, extracted, clean-clone run), 243.7 ps being 7.9 % above the 225.7 ps need; the main configuration's dtc bench had counted 8 bits at ff, mostly from its own integration error, and with its charge tolerance at 1e-15 it counts 10, 10 and 9 at tt, ss and ff with INL 0.61, 0.60 and 1.30 ps (single-corner runs, extracted), bit 0 at ff being 25.6 % heavy (listed as dtc_lsb_ks_tracks)
   * - T4
     - The dco bench fed the tail from a stand-in, not the bias cell, which might explain the loop deck running 0.4 % fast at ff.
     - serious
     - The bias cell feeds the dco bench and every DCO fit.
     - dco bench at ff against the loop prerun.
     - run: the stand-in moves the ff frequency by -0.1 MHz (0.004 %), so it was not the cause; the new dco netlist runs within 0.1 % of the loop prerun's 2.947 GHz (schematic)
   * - T5
     - The tail's noise reached the tank through a mirror with a pole at hundreds of MHz.
     - serious
     - A res_high_po low-pass on the tail gate with a bypass switch.
     - jitter_ps with its tail part.
     - run: corner 104, 88 and 134 kHz at tt, ss and ff; tail part of the jitter estimate 0.18, 0.06 and 1.22 ps (model bench, estimate)
   * - T6
     - The fine bank's code lines set its capacitance, so their supply pushes the DCO.
     - serious
     - Code drivers on vdda at the banks; df/dV of vdda and of the drivers measured.
     - refspur and the model fits measure both.
     - run: -7.2 MHz/V from vdda and -14.9 MHz/V from the drivers at tt (model fits); refspur takes its own pushing figures. The jitter estimate has no supply-noise part yet, because no supply noise spectrum is set (listed)
   * - T7
     - Converter mismatch of 3.1 ps sigma outgrew the 10 ps pedestal.
     - serious
     - Converters under 1 ps sigma, or a pedestal covering 3 sigma of the phase difference.
     - phases bench over mismatch samples.
     - run: converters 1.80, 4.98 and 1.19 ps sigma at tt, ss and ff (converter bench, 30 seeds a corner, schematic, with the divider's and buffers' fingers now drawing their own mismatch), and two feedback edges 4.18, 10.68 and 2.88 ps sigma apart with the selector paths (make phases-mismatch, 7 of 8 seeds at typical), so the pedestal route is taken: 53 DTC codes cover 3 sigma at every corner (33.1 ps at ss); PEDESTAL and the active copy in pll_digital now reset to 53 codes (tb_regs, tb_pll_digital, logic bench 0 failures), and the model bench starts the logic there, with its spur sweep at the worst of three phase samples giving frac_spur_dbc -46.9, -46.6 and -44.8 dBc and no DTC code at 1023 or 0 at tt, ss and ff (model on schematic fits) (converter_mismatch, phases_mismatch)
   * - T8
     - DTC INL was taken in code order only.
     - serious
     - A second sweep in a fixed-seed random order, whose curve the model uses.
     - dtc bench prints both.
     - run: the dtc bench sweeps its 38 codes again in a fixed random order on the nominal sample (jumps up to 893 codes): INL 1.25, 0.81 and 1.47 ps and bow 0.31, 0.51 and 0.60 ps at tt, ss and ff, against 1.05, 0.75 and 0.75 ps in order, and the two curves differ by up to 0.62 ps at one code after a large step up, which x's deficit below vddq tracks but a doubled recharge PMOS does not remove, so the cause is open (dtc bench and hand decks, schematic); on the drawn layout the random-order INL is 0.78, 0.66 and 2.31 ps at tt, ss and ff against 0.61, 0.68 and 1.43 ps in order (dtc bench, extracted); short decks traced that history to the package's supply ring, still up to 4 mV off at the next timed edge at ff, and to x recharging late at ss, while a precharge driver of twice the size made it worse, so the DTC's decap damping went to 58 ohm and its driver pfet to 60 um with the gate stage doubled (DTC: code order, five recorded attempts); the random-order INL is now 0.60, 0.57 and 1.24 ps against 0.61, 0.71 and 1.23 ps in order, and no code lands more than 0.18 ps from its place in the ordered sweep (dtc bench in signoff/dtc.toml, extracted, clean-clone run); the model's DTC fit steps its codes in a fixed-seed random order
   * - T9
     - Presets loaded through asynchronous loads (148 $_ALDFF_ flops).
     - serious
     - Every reset loads a constant, presets load synchronously.
     - rtl-synth fails on any asynchronous-load flop or latch; reset test.
     - run: the first release's logic fails the check with 148 such flops; the product top passes with none; logic bench reset_unknowns 0

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - An LMS that runs only in lock and a flag that needs a cancelled residue deadlock when the reset gain is 40 to 70 % off.
     - serious
     - The LMS runs from the end of phase acquisition while the balance holds; the correlation gates only the flag.
     - Model and logic bench started with G at a third and at three times.
     - run: model bench from a third 8386, 5318 and 15688 cycles at tt, ss and ff; from three times (capped by the 18-bit gain word at 2.6 times at tt and 1.37 times at ff) 20113, 15723 and 9279 cycles (model); logic bench gain_from_a_third locks. Three times at ff is listed
   * - U2
     - Words crossed between the fb and reference domains on coinciding edges.
     - serious
     - r and k from registers loaded on fb's rising edge, G and the offsets taken in on fb's rising edge.
     - tb_pll_top with fb sliding over the whole reference period.
     - run: tb_pll_top sliding case passes; it fails 480 of 959 cycles with the residue registered on fb's falling edge; the flow times every word between fb and the reference on an in-lock view of fb related to clk_ref (5 ns less 1 ns), and the residue and phase that feed the LMS and lock detector arithmetic miss by 13.9 ns at the slow corner, the offsets into the fb domain by 6.2 ns (flow bench, routed layout); open, listed (flow_setup)
   * - U3
     - A 10 kHz tail filter would still be settling during band search.
     - serious
     - A corner near 100 kHz with a bypass held until band search.
     - dco_start bench; the model's tail start-up.
     - run: tail gate settles in 140, 212 and 93 ns after the bypass opens at tt, ss and ff (dco_start bench, schematic); the swing with the bypass held at ss is low and listed
   * - U4
     - CI would not land on a 2-core machine.
     - serious
     - Under 200 CPU minutes in all, printed by .ci/run.
     - The totals .ci/run prints.
     - open: the second release's sign-off run took 250 CPU minutes in all and 72 minutes on 8 cores. Since then the ten-cycle run starts at every corner (26 to 40 CPU minutes on a loaded machine), the model's fits are a sixth cheaper, and the settling run keeps only the vectors it reads, but XSPICE holds trtol at 1 and every cheaper tolerance moved the DTC edges by 0.8 ps or more, so the settling run stays near 2 CPU s a cycle; with the model fault the whole run stays over the 200 that a 2-core machine needs, listed (ci_cpu); the third release's run, with the drawn DTC's own configuration, its layout fault and the random-order DTC sweep, took 407.2 CPU minutes and 87 minutes on 8 cores; once the package's ground gained the die's path to the paddle, which damps the ring that held the step down, the run with the extracted DTC in every bench took 265.4 CPU minutes and 58 minutes on 8 cores (settling run 74 CPU minutes over three corners against 113, the DTC's runs 40 against 96), still over the 200; with the fourth release's flow (86.3 CPU minutes) and bring-up bench (24.6) the clean-clone run of b5336f1 took 413.9 CPU minutes and 61.6 minutes on 8 cores, with more runs than cores started at once so that the settling run at ss_125C_1v71 starts early, and doubled time-outs after a landing check on a busier machine timed out (CI: the drawn DTC's run at ss_125C_1v71 timed out); the clean-clone run of 3dc3bda, with never more processes than cores, took 280.8 CPU minutes and 61.5 minutes on 8 cores (W11); listed
   * - U5
     - On integer channels sign-data LMS integrates the loop's drift.
     - serious
     - G adapts on zero-mean data and holds at F = 0; offsets adapt with zero common mode over the phases in use.
     - Model at 2N = 60 and 58 with a drift ramp, then 57.6.
     - run: G moved 0 % on the integer channels at every corner, gain error at lock on 57.6 -0.006 % at tt (model bench)
   * - u1
     - Converters under 1 ps sigma may cost several milliwatts each.
     - minor
     - Size the converters, or take the pedestal route.
     - phases bench over mismatch samples; loop power.
     - run: 0.79 mW a converter at typical for 1.80 ps sigma; 1 ps would take about 3.2 times the area and current, near 7 mW in all, against the 2.7 mW of a 10 % rise (converter bench), so the pedestal route is taken with T7
   * - u2
     - A lossless MOS decap rings with the 1 nH package for about 10 ns.
     - minor
     - About 20 pF of MOS gate behind 10 ohm of poly on every pin.
     - decap bench.
     - run: a 9.4 mA step settles within 2 mV in 2.05 ns, against 9.48 ns for the bare decap (decap bench at tt, schematic)
   * - u3
     - A channel word synchronised bit by bit can read 60.9 for a cycle.
     - minor
     - The whole control image crosses under a request and acknowledge over data that holds still.
     - Logic bench case writing 59.9 then 60.0.
     - run: logic bench channel_59p9_then_60p0 passes under Icarus and Verilator, no count above 60; without the preset-edge flop the case fails with a count of 61

Review of the second and third releases
---------------------------------------

The landed model, logic, benches and drawn DTC were read side by side against the files and runs, and each case below was shown on them.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - The divide-by-2 stops at ff, 125 C and 1.71 V, which no sign-off corner visits.
     - serious
     - A latch gain of 2 or more at fast and hot with the resistors low, the bench on the bias cell.
     - Locked rows div2_divides_low, _band and _high, each at -40 and 125 C and 1.71 and 1.89 V at every corner.
     - open: the rows are in and run; at ff with 125 C the 2.5 GHz check reads 0 at 1.89 V and no figure comes at 1.71 V, every other point reads 1 (div2 bench, schematic, signoff sim at each corner); listed
   * - V2
     - The dco bench reads a ring-down from an `.ic` across the coil.
     - serious
     - Start from a small kick and read once the envelope has settled.
     - The dco rows from a settled oscillator.
     - later
   * - V3
     - The CML benches bias from a stand-in that holds I R constant.
     - serious
     - The bias cell in every bench with a CML block.
     - V1's rows and make crossings rerun.
     - later
   * - V4
     - The spur search started at half the channel's distance from an integer, above the tones that matter.
     - serious
     - A floor of six bins (the flat-top window's main lobe and one), windows that put each channel's slowest pattern above it, and a tone at 50 MHz read without its image.
     - tests/test_model_bench.py and tests/test_spur.py: an in-band tone near a half, 20 MHz on 57.6, square waves at e f_ref / 8 and / 2, a tone at 50 MHz, garbled records.
     - run: the tests pass; on 60 - 2^-7 the model shows a tone at e f_ref / 8 (98 kHz), so windows near 60 are sized for it (2^18 cycles on 60 - 2^-12); at ss the sweep then read -34.5 dBc on 60 - 2^-7, where the phase offsets overshot every handover of the pointer, and with their step cut to a quarter (Phase offsets overshooting the handovers near 60) frac_spur_dbc is -56.0, -50.5 and -41.2 dBc at tt, ss and ff (model bench on each corner's block fits, extracted DTC, one run a corner), and -48.2, -47.9 and -44.1 dBc in the clean-clone run after the DTC fit moved to the codes in use; done
   * - V5
     - The sweep held channels near 58 and 58.5 only.
     - serious
     - 2N within 2^-7 and 2^-12 of every integer and half from 57 to 60 on each side the register block accepts, 57.6 and 58.6667 with a change, as one chain from the converged state; a project row on the least lock share.
     - model bench frac_spur_dbc and sweep_lock_min.
     - run: at ff_n40C_1v89 the flag dropped on 57.5, 58.5 and 59.5 + 2^-12 (least share 0.875), from the DTC's INL between the two residues in turn, and the lock detector was mended (Lock flag dropping near a half): sweep_lock_min 1 at tt, ss and ff (model bench, one run a corner), and again after the offsets' step was cut; done
   * - V6
     - The gain error was read on one channel.
     - serious
     - The worst over the LMS runs and every sweep window, with the run from the reset value repeated on 58 + 2^-7 and 58.5 + 2^-7.
     - model bench dtc_gain_error_pct and lms_cycles.
     - run: the worst gain error is 0.31, 0.39 and 1.37 % and lms_cycles 17931, 21644 and 1074 at tt, ss and ff (model bench on each corner's block fits after the offsets' step was cut, one run a corner), and 0.54, 0.52 and 0.86 % with 20269, 21628 and 798 cycles in the clean-clone run after the DTC fit moved to the codes in use; done
   * - V7
     - Jitter is read at the noisy reference edge, so its parts don't add up.
     - serious
     - Read the output at the ideal instants; each part the total less the run without it.
     - A model test with reference noise alone; jitter_ps with parts that add up.
     - run: tests/test_model_loop.py puts 1 ps tones at 21 kHz and 4.5 MHz on the reference and on the DCO (nominal model): the output carries the reference's at 1.01 and 0.09 ps and the DCO's at 0.03 and 1.01 ps, where the old read point gives the reference's the other way round; jitter_ps is 0.27, 0.84 and 1.36 ps at tt, ss and ff with parts whose root-sum-square is 0.23, 0.87 and 1.57 ps, because the detector's gain depends on the total noise (model bench, clean-clone run of 543b4f8, estimate); seeded transients at ss put the extracted DTC at 0.41 ps an edge and the detector at 0.38 ps, against the fit's 2.34 and 3.49 ps; the fit now reads the DTC stage by stage (0.438 ps at ss, the timing noise fit run alone outside signoff; its method in tests/test_fits_noise.py),  done, with the parts' spread listed (jitter_parts) and the detector's held-point figure at ss still open (jitter_detector_ss)
   * - V8
     - The model's DTC and the agreement run are not what the loop uses.
     - serious
     - The DTC measured every 8 to 16 codes over the codes in use and checked within 0.2 ps; the comparison on the fitted parameters.
     - model_agreement at every corner.
     - run: the fit measures 41 codes at ss and 47 at ff over the codes in use and lies within 0.08 and 0.17 ps of dense runs of every code; the main configuration's dtc bench runs the fit beside its deck and fails beyond 0.2 ps from its random-order sweep at the codes in use, after the constant offset, and reads 0.068, 0.091 and 0.138 ps at tt, ss and ff (dtc bench, single-corner runs and the clean-clone run of 543b4f8 alike; tests/test_dtc_bench.py), at codes that the fit also measures, so the lines between the fit's codes are checked only by the dense runs (dtc_fit_between); on the fitted parameters model_agreement reads 15.06, 61.27 and 15.90 % at tt, ss and ff (loop bench, clean-clone run), and at ss the deck's DTC delay follows the launching pointer by up to 10.2 ps and the phase fit's spacings differ from the deck's, which together make the miss (Ten-cycle run: the model on its block fits); open, listed
   * - V9
     - A channel write during band search is lost.
     - serious
     - A write restarts the search from any state; band and fine searches signal done apart.
     - Logic cases writing during the search and during frequency acquisition.
     - later
   * - V10
     - Nothing tracks the band.
     - serious
     - Band tracking on the loop filter's integral at 1/8 and 7/8 of its range.
     - The model's drift run at every corner (fine_drift).
     - later
   * - V11
     - A lost reference leaves lock high.
     - serious
     - A reference monitor on a clock that keeps running, a ref_lost bit, a restart.
     - A logic case with the reference stopped for 1 us.
     - later
   * - V12
     - G's word can't hold three times the gain at ff.
     - serious
     - G in whole codes a period or a wider word, an out-of-range preset refused.
     - U1 from three times at ff; a logic case with an out-of-range preset.
     - later
   * - V13
     - Some logic checks can't fail.
     - serious
     - The pairing check driven from the residue, the reset test on pll_digital, the lock time at 60 us, the calibration case's route.
     - The logic bench's cases.
     - later

Review of the fourth release
----------------------------

The landed flow, bring-up code and datasheet were read against the files and runs, one reader on the logic's timing, power and lock, one on the feedback path into the DTC, and one ran model cases that the benches don't. The changed plan was then read once more with the requirements alone (X1 to X5).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - Arithmetic fed straight from inputs with half a period (early, late, edge_residue, edge_phase).
     - serious
     - Register them on arrival and feed the modulator the registered fine word.
     - The flow's setup slack at both corners.
     - later: logic timing
   * - W2
     - The DTC code is formed in one fb cycle, 42 cells deep.
     - serious
     - The accumulator runs ahead and the code is pipelined, G and the offsets loaded while the divider is held.
     - The flow's setup slack; the logic bench's code check.
     - later: logic timing
   * - W3
     - Reference-domain chains longer than a cycle (sequencer decode, loop filter, LMS, G / (I + F), band target).
     - serious
     - Registered decodes, kp + ki per gear, precomputed LMS steps, the reciprocal by shift and add, a registered target.
     - The flow's setup slack with no path excepted that carries data in lock.
     - later: logic timing
   * - W4
     - The logic's power is outside the power row and over its budget.
     - serious
     - One control image, fewer flops, pclk and idle blocks gated; the logic judged at 12 mW from activity.
     - logic_power from the flow bench at typical, the activity's run named.
     - later: register block and power; the rows logic_power and analog_power are in, logic_power listed
   * - W5
     - Lock can be set while the loop slips, and the LMS learns from slipping edges.
     - serious
     - A 2-bit Gray count of fb edges checked every reference cycle.
     - Logic cases 2, 20 and 100 MHz off channel beside a control run.
     - later: register block and lock
   * - W6
     - The DTC's precharge ends on top of the timed edge at the slow corner.
     - serious
     - End the precharge 1 ns before the earliest timed edge.
     - dtc_fb prints pre's margin and the delay at each pointer at every corner; model_agreement at ss.
     - later: feedback timing
   * - W7
     - The DTC's benches and fits never see the selector's timing.
     - serious
     - Drive them with the shortest low time the selector makes, or from the selector.
     - The dtc rows and the DTC fit on that drive.
     - later: feedback timing
   * - W8
     - The shared ground leaves about 3 ps of pointer dependence at ss.
     - serious
     - A ground pin vssq for the reference buffer, DTC and detector.
     - W6's pointer figures at every corner.
     - later: feedback timing
   * - W9
     - The first retiming hop has a quarter of its budget.
     - serious
     - Decode tc earlier.
     - The phases bench prints every hop's slack at every corner; the crossings rerun.
     - later: feedback timing
   * - W10
     - The gain error passes 3 % on channels the model bench doesn't run.
     - serious
     - G adapts where some phase meets spread residues, the offsets where the pairs pin them (X4).
     - The model bench's LMS and sweep figures near an integer and on thirds.
     - later: register block and lock
   * - W11
     - CI lands with almost no margin: 99.3 minutes and 494.9 CPU minutes on 8 cores, and a second run of the same commit timed out with 30 to 40 processes on 8 cores.
     - serious
     - No more processes than cores, counting each bench's own; short block fits; the bring-up cases in the model bench; the model's review cases that no row needs in a bench of their own.
     - The CPU and wall time that .ci/run prints, each group against the plan's budget, and the fits' figures before and after (the design note Shorter block fits).
     - open: the clean-clone run of 3dc3bda with every bench in one process and never more processes than cores took 280.8 CPU minutes and 61.5 minutes on 8 cores (413.9 and 61.6 before), with the flow 68.9 against 25, the settling runs 50.4 against 30, the ten-cycle runs 46.3 against 36, the model bench 28.9 and its fault 24.1 against 24 each, and the DTC runs 39.6 against 30 (CI time against its budget); the fits' figures before and after are in Shorter block fits; listed (ci_cpu and the groups over budget)
   * - W12
     - From the reset gain, slow-residue channels relock until FAILED.
     - serious
     - No relock, G free of the balance at twice its step, until a 16-window lock.
     - Model bench bring-up from reset on 58 + 2^-7, 60 - 2^-7, 59 - 2^-9.
     - run: met at three corners
   * - W13
     - On the bias cell the chain stops at ss, -40 C, 1.71 V; the latch at ff, 125 C.
     - serious
     - vbn from a resistor-fed diode; wider hold pairs.
     - dtc_fb on the bias cell; div2 rows.
     - run: met at twelve points
   * - X1
     - The DTC code and the modulus reach the analog side too late at the slow corner.
     - serious
     - The code launched on fb's rise and held in dtc_register on fb's fall at the DTC; the modulus launched on fb's fall.
     - The flow's port timing; dtc_fb with the code at the slow logic's time.
     - later: logic timing
   * - X2
     - A write that waits for a pending transfer hangs the bus without a reference.
     - serious
     - A bounded wait, a stalled bit, status outside the reference domain, handshakes reset together.
     - Writes with the reference stopped; presetn after one and two transfers.
     - later: register block
   * - X3
     - Gating pclk between accesses stops the register block's own work.
     - serious
     - The gate stays open while any of its work is pending; synchronisers on the ungated clock.
     - A channel written, no access for 100 us, relock.
     - later: register block
   * - X4
     - W10's rule holds the wrong channels.
     - serious
     - Observability from the pairs of pointer and residue; G and offsets carried from a spreading channel.
     - Near a half from reset; 58 + 2/3 and near an integer with carried values.
     - later: register block and lock
   * - X5
     - The CI budget doesn't close as written, and 250 CPU minutes take 125 minutes on 2 cores.
     - serious
     - A budget for each bench in the plan summing to 200 CPU minutes; 250 lands on 8 cores only.
     - The groups that .ci/run prints against that budget.
     - see W11
   * - w1
     - The README runs to 4,300 words with its results in one paragraph of about 1,000.
     - minor
     - A brief README with its table of results; the narrative in doc/.
     - Reading it.
     - done: the README holds the design, its table of results with runs, the commands, sign-off and the layout; the narrative is on the page Results in detail
