Design notes
============

Each design failure met while building the first cut is listed here with its
cause and its fix, or with the reason that it is still open. A figure names
the run that gave it. Every figure below comes from the schematic, with
estimated wire loads, and none from a layout. A run written as ``signoff sim
BENCH --corner C`` used ``signoff/vicsa.toml``.

Bit cell and column
-------------------

Write fails at fs_hot
   The ``write`` bench at fs, 85 C and 1.3 V did not flip the cell within the
   word-line pulse while the pull-up had L = 0.15 um, because the fast pfet
   holds its node against the slow access nfet. The pull-up was lengthened to
   L = 0.5 um. With that cell, ``signoff sim write --corner fs_hot`` flips the
   cell with a word-line pulse of 0.72 ns at 85 C and 0.59 ns at 0 C
   (``--at temp=0``).

Mux leg drops 0.9 V at the clamp level
   With a 1 um / 0.35 um pfet the ``cell`` bench at ss and 1.3 V saw 0.9 V
   between the data line and the bitline. Near the clamp level the mux nfet
   is off and the pfet alone carries the cell current. The pfet was widened
   to 5 um / 0.35 um with two fingers. ``signoff sim cell --corner tt
   --samples 2`` now reads a drop of 73 to 94 mV at 1.3 V, 0 and 85 C.

Sense amplifier and bias
------------------------

Bias start-up too slow
   The first ``startup`` run settled in well over 200 ns, because the
   start-up branch charged about 8 pF of load gates on VBP through a small
   device. A MIM capacitor from the supply now lifts the start-up node ST on
   a fast ramp, the start-up device pulls VBP down while ST is high, and the
   diode mirror of VBN uses a short channel. ``signoff sim startup --corner
   tt`` settles in 116 ns on the 10 ns ramp (112 to 133 ns over two
   mismatch samples).

Data line leaves the clamp while a cell reads (open)
   The ``cell`` bench at tt and 1.3 V, with the real amplifier on the data
   lines, reads 13.7 to 16.3 uA, but DLB falls to 0.75 V against an idle
   clamp level of about 1.0 V (``signoff sim cell --corner tt --samples 2``).
   The data-line loads carry 8 uA (``sa_loop`` prints ``i_load_ua`` = 7.9),
   less than the cell current, so the read side's diode starves and its
   clamp turns off. The amplifier then decides as a voltage-mode latch,
   which still reads correctly but loses the small bitline swing. The fix is
   a load current of about twice the largest cell current, with the trim
   units scaled to keep the LSB. It changes the headroom stack of the review
   case R1 and is not made in this first cut.

Read after read fails at tt and 1.8 V
   ``signoff sim macro --corner tt`` read 16 bits wrong at 1.8 V and none at
   1.2 V. Every wrong bit was Q3 or Q1 reading 1 in place of 0, and every
   one fell in the runs of four reads that follow each half of the pattern;
   the reads that follow a write were right. Between reads the data lines
   floated where the last read had left them, so a read after a read began
   with the last read's imbalance, and at 1.8 V the strobe comes before the
   data lines settle (next note). Three pfets gated by SEN now precharge DL
   and DLB to the supply and equalize them between reads, so every read
   starts as the bitlines do.

Reads come out inverted at the hot corners (open)
   With the data-line precharge in place, ``signoff sim macro --corner
   ss_cold,ff_hot,sf_cold,fs_hot`` read every bit right at ss_cold and
   sf_cold, but 140 bits wrong at ff_hot and 86 at fs_hot. At ff_hot almost
   every read returns the complement of the word written, and a row reads
   differently after its complement is written, so the writes take effect
   and the reads are inverted. A single read of a stored 1 in the sense
   bench at ff_hot decides correctly, with the word line on for 0.84 ns
   before the strobe. The cause in the core is not found yet, and the row
   function stands in signoff/pending.

Read energy over the limit after the data-line precharge (open)
   The precharge of DL and DLB raised the read energy at tt and 1.8 V from
   10.3 pJ to 11.3 pJ (``signoff sim macro --corner tt``), against the
   specification's 11 pJ. The data lines now swing from the supply to the
   clamp level in every read. The bias alone draws about 64 uA at all
   times, about 2.3 pJ a cycle at 1.8 V, and is the first place to save.

Data lines still falling at the strobe at 1.8 V (open)
   At tt and 1.8 V the timing chain raises SAE 1.2 ns after SEN. The
   bitlines and data lines start at the supply and must fall to the clamp
   level, about 1.2 V at 1.8 V, so they are still slewing when the latch
   fires, and the decision follows the transient rather than the branch
   currents. A single read traced at tt shows DL falling at about
   0.2 V/ns at the strobe. At ss, 0 C and 1.3 V the clamp level is 1.17 V,
   the data lines settle 2.5 ns before SAE, and the decision follows the
   current. The sense bench's figures at 1.8 V and above are therefore not
   yet offsets of a settled amplifier. The fix is a strobe delay that does
   not shrink with the supply, for example a stage biased from VBP.

Trim step smaller than planned (open)
   ``sense`` measures an LSB of 0.10 to 0.16 uA at ss_cold and 0.12 to
   0.14 uA at sf_cold (``signoff sim sense --corner ss_cold,sf_cold
   --samples 2``), against a target of 0.5 uA. The unit sources sit on VBP
   with only the 0.13 V between the supply and the clamp level across them
   and their switch, so they work in triode and give less than their
   saturated share of the load current. The same run shows a residual of
   1.04 to 1.08 uA at sf_cold, over the specification's 1 uA, with a code of
   3 or 4 found for a raw offset of 0.2 uA. The residual is listed in
   signoff/pending.

Review cases at ss_cold and sf_cold
-----------------------------------

These runs were made with ``signoff sim cell snm sa_loop startup --corner
ss_cold,sf_cold --samples 2`` and ``signoff sim sense --corner
ss_cold,sf_cold --samples 2``. Each range spans the nominal run and two
mismatch samples.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - ss_cold
     - sf_cold
   * - R1
     - ``loop_gain``
     - 0.376 to 0.381
     - 0.376 to 0.383
   * - R1
     - ``v_dl`` (V)
     - 1.12 to 1.14
     - 1.11 to 1.14
   * - R1
     - ``vdsat_margin_mv``, the data-line load in both
     - 73 to 99
     - 85 to 116
   * - R2
     - ``lsb_ua``
     - 0.10 to 0.16
     - 0.12 to 0.14
   * - R2
     - ``settle_ns`` of ``startup``
     - 137 to 183
     - 142 to 185
   * - R4
     - ``iread_ua`` at 0 and 85 C
     - 12.2 to 14.3
     - 14.8 to 16.8
   * - R4
     - ``mux_drop_mv`` at 0 and 85 C
     - 52 to 63
     - 112 to 223

Every device of the clamp stack keeps more than 50 mV above saturation at
both corners, and the loop gain stays near 0.38, so the cross-coupled clamp
of the plan stands without the replica bias. The mux leg at sf, 0 C drops
157 to 223 mV with one cell's current, more than the 0.15 V that the review
case R4 allows for twice that current, because the slow pfet carries the
current alone at the clamp level (open). Start-up at ss_cold comes within
17 ns of the specification's 200 ns in one mismatch sample.

Benches
-------

Averages of expressions
   ``meas tran ... avg`` of an expression of two currents fails in ngspice.
   The bench measures each current and forms the difference with ``let``.

Vectors lost between plots
   A ``let`` vector made in one transient's plot is gone after the next
   ``tran``. A bench that runs several transients prints its figures from
   each plot before it starts the next one.

Core benches over their time limit
   With a 50 ps step ceiling the core's transient ran at 50 ps steps
   throughout. ``macro`` at tt had used 23 CPU minutes without finishing its
   2.1 us, and a 60 ns piece of it took 94 s. The core benches now give
   ``tran`` a 1 ns step and let the truncation error set the step. ngspice
   also lowers the truncation tolerance to 1 wherever XSPICE devices are
   present, and its default sparse solver spent 38% of the time in
   factoring, so every run now uses KLU with ``xtrtol=7``. A 220 ns piece
   of ``macro`` at tt took 370 s before these options and 55 s after; the
   options were not compared on a whole run. The first four reads of the
   pattern, which only read back the word just written, were dropped, and
   the bench sequences allow 21 cycles for calibration, which the logic
   finishes in 19 at every corner. With the 1 ns step ``access`` reads
   up to 0.26 ns more than with 0.5 ns (4.71 against 4.45 ns at tt, 0 C),
   because the output's crossing is interpolated over coarser points; the
   access rows keep more than 3.8 ns of margin where they are measured.

Sense bench too slow for its samples
   The first sense bench simulated four slices with the timing chain,
   decoders and the logic through d_cosim, one process a transient. Its
   calibration transient alone took over 100 s, and a sample needed about
   ten of them, against 130 samples in a run. The timing chain costs about
   four times the slice's own devices per cycle. The bench now simulates
   one slice, characterises the corner's control edges once in a short run
   with the real timing chain, replays them from sources, keeps one ngspice
   process open through its pipe, and does one read a transient with a
   binary search. It follows the calibration logic's search itself, so the
   logic does not run in this bench; ``macro`` and ``access`` run the logic
   on transistors. In the CI run a sample took 58 s of CPU on average.
