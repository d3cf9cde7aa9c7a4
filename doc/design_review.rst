Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working cases by hand from the kit's model cards and Liberty tables. A second
set of cases, S1 and S2, came from a later reading of the plan. Each row below
gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A run named here is one that CI makes unless the
row says otherwise.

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
     - ``sense`` prints ``lsb_ua`` at every corner; ``startup`` runs at every
       corner (row bias_startup).
   * - R3
     - Keeping a bit when the decision does not flip truncates. An offset of
       0.95 LSB ends at code 0 and 5.9 LSB at code 5, so the residual
       reaches a whole LSB.
     - serious
     - A half-unit device on the sign side is switched on once the search
       ends (while CAL is low), which rounds the residual to half an LSB.
     - The search test in ``make check`` (0.95, 5.9, 6.1 and m + 0.9 LSB in
       both signs); row residual_offset.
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
       edges replayed from sources and one read a transient, the longest
       benches are listed first, and CPU time is logged for each bench.
     - The CI log's time table for each bench.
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
     - The RTL's reset synchroniser. The make target that asserts RST_N
       inside a write and a read is not built yet and stands in the pending
       list.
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
       opposite ends of the temperature and supply ranges, held to 1 uA by
       a project row.
     - Not built yet. The sense bench does not yet read with codes found
       at the other end of the ranges, and the case stands in the pending
       list as residual_cross.
   * - S2
     - Released one cycle after the supply settles, the search could decide
       the sign before the bias has started.
     - serious
     - The logic waits 12 cycles (240 ns) after reset release before its
       first decision, against a bias start-up limit of 200 ns, and RST_N
       must stay low until the supply is valid.
     - ``macro`` releases reset two cycles after its supply ramp ends (row
       calibration_cycles); the search test checks READY within 40 cycles.
