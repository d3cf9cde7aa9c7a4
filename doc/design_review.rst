Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working cases by hand from the kit's model cards and Liberty tables. A second
set of cases, S1 and S2, came from a later reading of the plan, and S3 from a
restart after a short power-down. The first cut was then reviewed on its
netlists and CI run (V1 to V9), and the revised sense path on its rules (W1 to
W5). Each row below gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A run named here is one
that CI makes unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A conveyor of four standard pfets stacks two thresholds under the
       data-line load. At sf, 0 C and 1.3 V the lvt thresholds alone need
       about 1.35 V, so the clamp starves and the loads leave saturation.
     - serious
     - lvt clamp pair (L of 1 um or more, source-tied wells) over
       nfet_01v8_lvt diode loads and a foot switch, lvt loads in moderate
       inversion, and a replica-biased clamp gate wherever a device keeps
       less than 50 mV above saturation.
     - ``sa_loop`` prints ``v_dl`` and ``vdsat_margin_mv`` beside
       ``loop_gain`` at every corner; ``sense`` at every corner.
   * - R2
     - A trim LSB taken from pfets switched between the rails grows three
       to four times from 1.3 V to 1.95 V, and the residual passes 1 uA.
     - serious
     - A self-biased, supply-independent reference (``vicsa_bias``) sets the
       load and trim currents. The LSB is held at 0.7 uA or less at every
       corner.
     - Row residual_offset at every corner's own supply. ``model`` prints
       ``lsb_ua`` at every corner at 1.3 V, and ``make sense-diagnostics``
       at each corner's own supply; ``startup`` runs at every corner (row
       bias_startup).
   * - R3
     - Keeping a bit when the decision does not flip truncates. An offset of
       0.95 LSB ends at code 0 and 5.9 LSB at code 5, so the residual
       reaches a whole LSB.
     - serious
     - A half-unit device on the sign side is switched on once the search
       ends (while CAL is low), which rounds the residual to half an LSB.
     - The search test in ``make check`` (0.95, 5.9, 6.1 and m + 0.9 LSB in
       both signs); the ``logic`` bench's truncation cases against the
       model's search (row logic_bench); row residual_offset. The model
       finds the half unit's step at 0.62 to 1.32 LSB (case M1).
   * - R4
     - Near the clamp voltage the mux nfet is off, and a 0.84/0.15 um pfet
       at ss and 0 C passes less than the cell current.
     - serious
     - The mux pfet passes twice the largest cell current with less than
       0.15 V of drop at the clamp voltage.
     - ``cell`` reaches the cell through its mux leg, with the data line at
       the clamp voltage (row cell_current).
   * - R5
     - In this kit sf has the fast nfet and the slow pfet. The write was
       checked at sf, the easiest case, while fs is about three times harder.
     - serious
     - The write is sized at fs, 0 and 85 C. Read SNM and pfet headroom are
       checked at sf.
     - ``macro`` at fs_hot; ``write`` (shortest word-line pulse that flips a
       cell at fs, 0 and 85 C, 1.3 V), run outside CI.
   * - R6
     - Flip-flops at the inputs and a rising NOR3 take 4.5 ns at ss, 0 C and
       1.3 V before the word line, leaving about 1 ns of access margin.
     - minor
     - Input latches are open while CLK is low, so predecoding settles before
       the edge, and the final decode is gated by WLEN.
     - ``access`` at every corner, 1.3 V, 0 and 85 C (row read_access);
       ``timing`` prints each stage's time.
   * - R7
     - The rows ask for about 300 CPU minutes, at least 37 minutes on 8
       cores.
     - minor
     - The core benches let the truncation error set the time step, the
       sense bench simulates one slice a sample with the timing chain's
       edges replayed from sources and one read a transient, and CPU time
       is logged for each bench. The sense bench's diagnostics run on
       request, the model searches each amplifier in a deck of its own, the
       access bench starts once the bias has settled, and ngspice's heap
       uses huge pages.
     - The CI log's time table for each bench and its wall time.
   * - R8
     - A sigma from 40 samples has an 11% standard error, so a correct model
       fails a 25% agreement 4% of the time.
     - minor
     - 50 samples, and the model's inputs from 200 or more instances at the
       sense bench's conditions.
     - Row margin_sigma (50 samples). The model is not built yet and its
       rows stand in the pending list.
   * - R9
     - The pattern never reads a column in the cycle after writing the
       opposite value into it.
     - minor
     - Each write is followed by a read of the opposite value in the same
       column, wherever the column already holds one.
     - ``macro`` (rows function_typical, function, pattern_size).
   * - R10
     - RST_N falling during a write raises CAL asynchronously, and the write
       enable of column 0 can glitch while the old word line is high.
     - minor
     - CAL is latched like the other inputs, and the logic's reset is
       released on the clock.
     - ``make reset-in-write`` (outside CI) asserts RST_N 3 ns into a write
       and into a read at tt, lets the logic search again and reads back
       all 17 words; a word in the same row as the interrupted write holds
       its opposite. Both runs read 0 of 68 bits wrong, with column 0's
       write enable peaking at 9.3 mV. The reset test of the ``logic``
       bench (row logic_reset) covers the outputs after reset.
   * - R11
     - With a pull-down to access ratio near 2 the worst read SNM of 30
       samples at the weak-pfet skew and 85 C is 48 to 63 mV.
     - minor
     - Cell sized for a mean SNM of 150 mV at sf, 1.3 V and 85 C, and a mean
       read current of 15 uA at fs.
     - Rows read_snm and cell_current.
   * - R12
     - An untrimmed offset sigma of 1.3 uA needs about 27 um2 for each
       matched nfet and 85 um2 for each lvt pfet.
     - minor
     - Device areas are budgeted and the LSB is chosen against them.
     - Row raw_offset at every corner.
   * - S1
     - Codes are set once after reset, but every bench calibrates and reads
       at one condition. Calibrated at 0 C and read at 85 C without a reset,
       the offset follows gm while the trim follows the load current, so the
       residual can move by 0.5 to 0.8 uA.
     - serious
     - The sense bench also reads the residual with codes found at the
       opposite ends of the temperature and supply ranges. Where it exceeds
       1 uA, a recalibration request searches the codes again without a
       reset.
     - ``make residual-cross``, outside CI, runs the sense bench with
       those reads. On the drawn slice codes found at the far supply end
       read up to 1.76 uA and at the far temperature end up to 0.92 uA, so
       the logic takes a recalibration request (REQ) that keeps the stored
       words. ``make recalibrate`` steps the supply between 1.3 and 1.95 V
       after writes, requests a new search and reads every word back; the
       logic's search test covers the request.
   * - S2
     - Released one cycle after the supply settles, the search could decide
       the sign before the bias has started.
     - serious
     - The logic waits 8 cycles (160 ns) after reset release before its
       first decision, and RST_N must stay low until the supply is valid.
       The bias settles within 107 to 150 ns of the supply at every corner
       (``startup``).
     - ``macro`` releases reset two cycles after its supply ramp ends (row
       calibration_cycles); the search test checks READY within 40 cycles.
       Rows restart_residual and restart_settle (``restart``) and
       bias_restart cover a restart after 2 us at 0 V.
   * - S3
     - After 2 us at 0 V, VBN kept 0.3 V, MS3 released the start-up early,
       and at sf, 0 C calibration left residuals of 1.74 and 2.72 uA.
     - serious
     - C1 enlarged to 10 by 10 um.
     - Rows restart_residual, restart_settle, bias_restart.
   * - V1
     - With ``xtrtol=7`` and a 1 ns step ceiling the latch is integrated too
       coarsely. The access bench at fs, 85 C and 1.3 V read Q0 stuck at 0
       with the latch 21 mV the right way at the strobe, and calibration set
       a mismatch-free amplifier to 01011.
     - serious
     - Every bench runs with ``trtol=1`` and no loosened tolerance. A
       convergence run outside CI halves the tolerance and the step ceiling
       again at tt and fs_hot and records each figure's move.
     - Rows function and read_access at the hot corners;
       ``make convergence``, recorded in the design notes.
   * - V2
     - The clamp level is set from ground, so at 1.8 and 1.95 V each read
       drags the data lines and bitlines 0.8 to 1.1 V down from the supply
       while the inverter chain brings the strobe sooner. The raw offset then
       read 11 to 17 uA.
     - serious
     - The clamp gates sit on VCG, a replica in ``vicsa_bias`` that holds
       the data lines about 0.25 V under the supply at every supply, so a
       read moves them by that much. The strobe follows SEN through four
       stages starved from VBP, so its delay does not shrink with the
       supply.
     - ``make sense-diagnostics`` (outside CI) prints ``settle_ua``, the move
       of the decision point for a strobe 0.5 ns later, at every corner. It read 0.02 to 0.63 uA, over
       the 0.1 uA aimed at in several samples, which the design notes list
       as open; row residual_offset.
   * - V3
     - Trim units squeezed into the 0.13 to 0.17 V between the supply and the
       data line gave an LSB of 0.05 to 0.31 uA at the cold corners, too
       small for raw offsets of 3 to 4 uA.
     - serious
     - The units inject into the diode nodes X, which sit near 0.7 V at
       every supply, through small switches, and an idle unit's current is
       dumped to ground so that its switch leaks nothing. Every weight is
       built of equal 1 um by 2.2 um units.
     - ``model`` prints ``lsb_ua`` at every corner at 1.3 V in CI, and
       ``make sense-diagnostics`` ``lsb_ua`` and ``full_scale_ua``;
       row residual_offset.
   * - V4
     - The load (8 uA) is below the cell current (11.6 to 18.8 uA at 1.3 V),
       so a read turns the read side's clamp off and the amplifier works as
       a voltage latch.
     - serious
     - The loads carry 29 to 72 uA at 1.3 V over mismatch, 1.34 to 5.1
       times the cell current, and the units are scaled to keep the LSB.
       Eight of 20 samples at sf and 0 C fall under 1.5 times, and the read
       side keeps at least 36% of its idle current. The Design notes list
       the case as open.
     - ``cell`` prints ``idle_ratio`` and ``read_fraction`` at every corner.
   * - V5
     - Read energy had no margin (10.97 pJ against 11 pJ), and the bias drew
       64 uA at all times.
     - serious
     - Not fixed. The bias now carries the VBP diode that start-up needs
       (W3), and the loads carry 1.5 times the cell current (V4), so the
       amplifiers take most of the energy. Three attempts (narrower enables
       and keep-alives, decoders sized to their loads, a quarter of the
       replica current, which broke start-up) brought 15.5 pJ to
       14.21 pJ, and the row stands in the pending list with them.
     - Row read_energy; ``macro`` prints the energy of each supply domain.
   * - V6
     - The sense bench's margin search saturated, so ``margin_ua`` was
       missing in 5 of 50 samples.
     - minor
     - The margin search steps out from a guess, doubling its step until
       the decision flips, up to 130 uA, and its meter reads the current at
       the strobe.
     - Row margin_sigma, 50 samples, none missing.
   * - V7
     - The mux leg dropped 157 to 223 mV at sf and 0 C with one cell's
       current, against 150 mV for twice that current.
     - minor
     - The mux pfet is 8 um by 0.35 um in two fingers, and the data lines
       sit higher, so it drops 46 to 81 mV at twice the cell current.
     - ``cell`` prints ``mux_drop_mv`` at every corner.
   * - V8
     - Standby draws 24.4 uA at ff, 85 C and 1.3 V, against the 500 nA
       stretch row, because the bias never turns off.
     - minor
     - Not fixed. A sleep mode that stops the bias and keeps the codes
       comes after the specification is built.
     - Stretch row standby_current, printed unmet.
   * - V9
     - The decks took the standard cells by an absolute kit path, the
       d_cosim adaptor sat apart from the benches, four decks printed no CPU
       time, and ``make sim`` ended in a make error whenever a row missed.
     - minor
     - Kit paths come from ``PDK_ROOT``, the adaptor is under ``benches/``,
       every deck prints its CPU time, and ``make sim`` fails only when a
       simulation fails.
     - The CI log's CPU table; ``make check`` tests of the decks and of
       ``make sim``'s exit.
   * - W1
     - A strobe held later at high supply falls outside the chain's other
       windows. At ff_hot the word line and SEN would close before it, and
       a doubled chain would end past CLK high at ss and 0 C.
     - serious
     - Four current-starved stages, biased from a mirror of VBP, set the
       strobe's delay after SEN, and every window closes from taps behind
       the strobe on the same chain.
     - ``timing`` prints each window's opening, closing and spacing at every
       corner (row window_order, at 1.3 and 1.95 V).
   * - W2
     - Each read couples the data lines' swing into VBP, calibration strobes
       every cycle while writes never enable the amplifiers, so the first
       read after writes sees VBP 4 to 6 mV off.
     - serious
     - Load and trim gates stay on VBP, the branches are enabled by series
       switches, and the amplifiers are enabled in every active cycle
       (writes too, with the columns deselected). VBP carries an estimated
       5 pF of load gates and no added capacitor, because start-up (W3) allows no
       more.
     - ``macro`` prints V(VBP) at each strobe in calibration and after
       writes: in CI it spread by 0.29 to 0.54 mV over calibration and sat
       0.20 to 1.02 mV lower after writes. A read itself moves VBP by 4.1 to
       17.7 mV (``sense`` prints ``vbp_move_mv``), the same in calibration and
       in use.
   * - W3
     - A reference of a few uA cannot settle the 8 pF of load gates on VBP
       within the 200 ns start-up row.
     - serious
     - The VBP diode keeps about 0.2 mS, the loads use L = 1 um so that
       their gates load VBP less, and VBP has no added capacitor.
     - Row bias_startup at every corner; the planted fault that lengthens
       the loads shows the row catching a slower VBP.
   * - W4
     - Each trial code was tested in the read in which it was set, about
       4 ns after the edge against a 4.6 ns strobe at ss_cold, so a new bit
       counted at a fraction of its weight.
     - serious
     - The logic updates T on the falling edge, half a cycle before the
       read that tests the code, and registers that read's Q at the next
       falling edge (L1). The sense bench switches codes at that time.
     - ``sense`` at every corner; ``macro`` with the logic acting; the
       search test in ``make check``.
   * - W5
     - The CI budgets did not survive ``trtol=1``: macro runs of over 20
       CPU minutes and access runs of about 10.
     - serious
     - Simulated time was cut (ramp 20 ns, first edge 30 ns, 64 accesses in
       the macro pattern, 6 in the access pattern), never the tolerance.
       Budgets were set from one trtol=1 run of each core bench, and the
       total is stated in the design notes.
     - The CI log's CPU table and wall time.
   * - L1
     - Q settles 8.3 ns after the rising edge at ss, 0 C and 1.3 V, and the
       logic sampled it through its search logic at the falling edge. At the
       flow's slow Liberty corner with a 5% derate that path missed setup by
       3.41 ns.
     - serious
     - The decisions and the request are registered at the falling edge
       with no logic ahead of them and used at the next one, so each bit
       takes two cycles (READY 18 cycles after reset release, against 40).
     - Rows setup_slack_slow to route_violations (``flow``); row
       calibration_cycles (``macro``); the search test in ``make check``.
   * - M1
     - The read-error model measured the half unit's trip shift at 0.62 to
       1.32 LSB, while its current is 0.47 of a unit. On the drawn slice
       bit 0 moves the trip by -0.07 to +0.22 uA where bit 1 is clear and by
       about an LSB where it is set, so at fs_hot the staircase is not
       monotonic and the search cannot resolve its last bit.
     - serious
     - Partly fixed. A switched-on unit's node drew charge from X through
       the trim node at SEN. The unit trunks keep an empty slot on each side,
       and a cascode now holds the unit nodes still (T1), so every step of
       magnitude 2 and up moves the trip by 0.33 to 0.61 uA. The first step
       of each sign is up to twice as large, and at fs_hot the two signs'
       ladders lie about 1.4 uA apart (open).
     - ``make staircase`` (recorded in the design notes); the model's
       ``half_unit_ua``; row residual_offset.
   * - T1
     - At ff, 85 C, 1.3 V reads after READY tripped at -1.42 uA, because
       switched-on trim nodes, the half unit's too, drew charge from X at SEN.
     - serious
     - Units summed through a cascode, idle ones to a cascoded dump.
     - Row residual_in_reads.
   * - T2
     - At sf, 0 C the comparator decided up to 2.3 ns after the strobe at
       a read's trip, in a 2.0 ns window.
     - serious
     - Window two taps longer, word line kept on. Open at sf_cold, tt and
       ff_hot.
     - Row resolve_margin, pending.
