Design notes
============

Each design failure met while building Vicsa is listed here with its cause and
its fix, or with the reason that it is still open. A figure names the run that
gave it and says whether it comes from the schematic or from the extracted
slice. A run written as ``signoff sim BENCH --corner C`` used
``signoff/vicsa.toml`` with ``--samples 0`` unless it names a sample count.
Until the slice was drawn, every run simulated schematics with estimated wire
loads.

Numerics
--------

Latches integrated too coarsely
   The first cut ran with ``xtrtol=7`` and a 1 ns step ceiling, and at fs, 85 C
   and 1.3 V its latch resolved every read the wrong way. Every bench now runs
   with ``trtol=1`` from ``[spice] options``, each deck multiplies its own step
   ceiling by ``step_scale``, and no deck or script loosens either.

Convergence
   ``make convergence`` runs ``access`` and ``sense`` at tt and fs_hot, two
   mismatch samples, as configured and again with ``-D trtol=0.5 -D
   step_scale=0.5``, and lists how far each figure moves. On the drawn slice
   and the amplifier of revision 13da1df (``make convergence JOBS=7``), before
   its enables were narrowed, the access times
   moved by -0.32% to +0.16% (at most 0.02 ns), the residuals by at most
   0.017 uA, the LSB by at most 2%, the settling figure by at most 0.013 uA
   and the margin by at most 0.012 uA; the raw offset of one sample moved by
   0.09 uA, under its search's 0.15 uA resolution. Every move is far under
   its row's margin. Two access runs of the halved pass, the tt mismatch
   samples, were stopped at the bench's 20-minute limit while CI ran beside
   them, so they were not compared, and ``tools/convergence.py`` reported
   the pass as failed for that reason. Repeated with this revision's narrower
   enables and resized decoders (``make convergence JOBS=7``, with nothing
   else running), every run of both passes was compared. The access times
   moved by -0.30% to +0.13% (at most 0.017 ns), the residuals by at most
   0.018 uA, the settling figure by at most 0.027 uA, the margin by at most
   0.018 uA, and the LSB, full scale and raw offset by under 0.01%.
   ``make convergence CONVERGENCE_BENCHES=offset CONVERGENCE_CORNERS=ff_hot``
   on revision f2af21b read two core samples at ff, 85 C and 1.3 V. The
   worst residual in reads moved by at most 0.0006 uA (0.31%), and every
   amplifier's code stayed the same.
   ``make convergence CONVERGENCE_BENCHES="access model" JOBS=8`` on
   revision bba83bb, with the access bench's trim held at code 0 and each
   model amplifier in a deck of its own, ran both passes. The four access
   times at tt and fs_hot moved by -0.001 to +0.009 ns. The model's margin
   sigma moved from 0.5069 to 0.5072 uA at tt and from 0.4412 to 0.4414 uA
   at fs_hot, the LSB by under 0.1%, the half unit by 0.002 and 0.006 uA
   (under its search's 0.02 uA), and the error bound stayed 3e-7.
   ``tools/convergence.py`` stopped at the model's logs, which state no
   step_scale, so those figures were compared by reading the two passes'
   logs; the halved pass's header and init set trtol=0.5 and step_scale
   0.5.

CPU budget
   One trtol=1 run of each core bench set the first budget: ``macro`` 16 to
   18 CPU minutes, ``access`` 5 to 6, ``standby`` about 4, a ``sense`` sample
   30 to 40 s, ``sa_loop`` and ``startup`` under a minute, ``cell`` and
   ``snm`` a few seconds. Simulated time was cut instead of accuracy: a 20 ns
   supply ramp, the first clock edge at 30 ns, 64 accesses in the macro
   pattern and 6 in the access pattern. CI's CPU table gives the figures of
   each run.

CI over its 120-minute limit
   ``.ci/run`` on a clean clone of revision f2af21b took 136 minutes on an
   8-thread machine at 2 GHz, and CI's own run of revision fccf44a was
   stopped at its 120-minute limit after ``signoff run`` had spent 6497 s
   on the rows alone. Of that run's 790 CPU minutes, ``macro`` took 253,
   ``sense`` 224, ``access`` 114, ``offset`` 99 and ``model`` 52, and the
   planted faults 32 minutes more. Each core bench's ngspice holds about
   2.3 GB, because the kit's models give every transistor its own copy of
   each size bin, so runs that go at once share the memory bandwidth. The
   model's run at tt took 16 minutes beside four macro runs.

   Five changes, each with the accuracy of every figure kept:

   * ``sense`` searches the trim step at full scale and the move under a
     late strobe only in ``make sense-diagnostics``. They took 14 of a
     sample's 37 reads and gate no row, and ``model`` prints each corner's
     LSB in CI.
   * ``model`` searches each of its 12 amplifiers in a deck of its own, with
     the corner's seed plus the amplifier's number. Twelve in one deck took
     17 s a read against 0.6 s for one alone, with about as many time
     points, and the run at tt took 6.7 minutes instead of 16.
   * ``access`` holds CAL low and every trim bit at 0 from kit buffers and
     starts at the ninth edge, after the 200 ns bias start-up limit, instead
     of after calibration, which took 390 of its 531 ns. The macro bench
     reads after calibration at every corner. In the CI run of revision
     d3652b8 the ten access times moved by -0.014 to +0.040 ns from those of
     the f2af21b run, which calibrated first (8.05 to 8.09 ns at ss, 0 C).
   * ``.ci/run`` backs ngspice's heap with huge pages
     (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``). Over the first 200 ns of a
     macro run, with four runs at once, the analysis took 261 s against 283
     s, at the same 2339 time points.
   * The slice's sign-off runs beside the macro's.

   ``.ci/run`` on a clean clone of revision d3652b8 then took 98 minutes
   (5906 s) here: the rows 5147 s (82.8 CPU minutes per core at best, with
   ``macro`` 257, ``sense`` 155, ``offset`` 127, ``access`` 44 and
   ``model`` 23) and the planted faults 674 s. The offset runs come last,
   because signoff runs the benches in the order of the rows that read
   them, and the locked rows come first, so the eight of them shared the
   memory at the end and took 16 minutes each against 12 before. CI's own
   machine spent 6497 s on the rows of fccf44a where this one's estimate
   was about 6000 s, so the margin to the limit is about 13 minutes there.

   The restart benches of revision 2ca2f7c added 2723 CPU seconds
   (``restart``, two runs) and 561 (``bias_restart``, five runs), and
   ``.ci/run`` on a clean clone took 7101 s here, with two other simulations
   on the machine for its first 12 minutes: 6134 s for the rows and 851 s
   for the planted faults. The two restart runs start with the eight offset
   runs, after every locked row's runs, so three offset runs waited for a
   free core. That is 2 minutes under the limit on this machine. CI's own
   machine ran the d3652b8 code in 5266 s against 5906 s here, which would
   put this revision near 105 minutes there, an estimate, not a
   measurement.

Sense amplifier and bias
------------------------

The amplifier of the first cut had cross-coupled clamps whose level was set
from ground, loads below the cell current, and trim units squeezed under the
data lines (review cases V2 to V4). It was rebuilt as below, and the failures
met on the way are listed in the order they were found. Unless a note says
otherwise, its runs are ``signoff sim sense`` at the corners named, 2 or 4
samples, on the schematic.

Clamp level set from ground
   The clamp gates now sit on VCG, which ``vicsa_bias`` makes from a replica:
   a resistor of the reference's own type carries a copy of the reference
   current, and a diode-connected clamp at the clamp's current density hangs
   from it. The data lines then sit about 0.25 V under the supply at every
   supply (``sa_loop`` prints ``v_dl`` of 1.02 to 1.65 V), and a read moves
   them by that much instead of 0.8 to 1.1 V.

Loads below the cell current
   With 8 uA loads the read side's clamp turned off. At 32 uA the ``cell``
   bench still read an idle ratio of 1.07 at sf, 0 C and 1.3 V, because the
   reference falls at the fast-nfet corner while the cell current rises.
   The loads were widened and the reference raised, so that they carry 39 to
   55 uA at 1.3 V (``signoff sim cell --corner
   tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.3 --at temp=0``): an idle
   ratio of 1.73 to 3.24 and a read side that keeps 47% to 70% of its idle
   current.

pfet comparator stuck at 1.3 V
   The X nodes of the new clamp sit near 0.7 V, which left the pfet input
   pair of the old comparator 0.6 V of gate drive at 1.3 V, and a transient
   at tt and 1.3 V showed both outputs at 0.12 V after the strobe. The
   comparator is now an nfet-input latch, whose inputs see those 0.7 V as
   gate drive at every supply.

Trim switches leaking into the X nodes
   At ff and fs, 85 C, an idle unit pushed its node up to the supply, and its
   off switch leaked into the trim side: a DC sweep at fs, 85 C and 1.3 V read
   0.36 uA with every unit off, and in ``sense`` at ff_hot the sign bit and
   the half unit together moved the trip point by 3.9 uA. A
   dump switch takes an idle unit's current away, and a DC sweep at fs_hot
   then read 0.000 uA for code 0 of either sign. The dump now ends on SD,
   which a cascode holds near the units' summing node (see Residual over
   the limit in reads after calibration), so the off switch has almost no
   voltage across it.

Sign bit moving the trip through capacitance
   The trim node rides on one X node, and that side settled later at SEN: a
   transient at fs_hot and 1.3 V read -0.48 mV at code 00000 and +0.49 mV at
   10000 with no unit on. A dummy path with the same switches hangs on the
   other X node, which brought both to 0.000 mV. The dummy path also copies
   the drain of the trim cascode.

LSB larger than planned
   Narrow pfets carry more current per width, so units of 1.2 and 1.45 um by
   1.5 um gave an LSB of 0.7 to 1.2 uA. Every weight is built of equal units
   of 1 um by 2.2 um, and in CI the LSB read 0.33 to 0.71 uA.

X nodes idling apart
   The X equalizer was a pfet gated by SEN. The X nodes idle near 0.4 V, where
   it hardly conducts, so they idled 94 mV apart and took more than the 10 ns
   between a code change and the next read to settle. A read just after a
   code change then tripped 1.4 uA away from a read that held the code. The
   equalizer is now an nfet gated by SEN_N, a pfet equalizes the clamp
   sources, which also float between reads, and a keep-alive of 2 uA a side
   holds the X nodes near their reading level. The same experiment then gave
   4.00 against 3.95 uA.

Comparator reading back its last decision
   The output latch loaded the comparator's outputs directly, and how much
   it loaded each side depended on the bit that it held. In the sense bench
   the half unit appeared to move the trip point by 1.77 uA, while a DC run
   measured its current at 0.19 uA, and residuals reached 1.85 uA at tt. Two
   inverters now buffer the comparator, and the latch is a NOR latch on their
   outputs. The residual then read 0.01 to 0.66 uA over four samples at each
   corner on the schematic. Leaving the comparator's inner nodes PL and PR
   without a reset, tried later for speed, brought the same fault back: a
   code and its half unit then moved the trip the wrong way. The resets stay.

Calibration after a short power-down
   The core was taken from its operating point to 0 V for 2 us, with 10 ns
   supply edges and RST_N released 2 ns after the supply returned. At sf,
   0 C and 1.3 V the calibration that followed left residuals of 1.74 and
   2.72 uA in reads (``signoff sim restart --corner sf_cold --samples 2`` on
   the circuit of revision d27cbc8, extracted slice). At the sign decision VCG stood 76 and
   172 mV above its level in the last read. The bias with four amplifiers
   and the same dip (``signoff sim bias_restart``, schematic) took 273 ns at
   sf_cold for the load current to come within 5%, against 105 to 129 ns at
   the other corners.

   VBN keeps about 0.3 V through the dip (``vbn_held_v`` of
   ``bias_restart``), because nothing discharges it below the diode's
   threshold. The waveforms of the same circuit, from a bias-only run
   outside the project's benches, show the rest. The ramp lifts VBN to
   about 0.48 V, so MS3 discharged ST within about 60 ns, before MS1 had
   pulled VBP down, and the loop climbed slowly from a few uA. VCG, lifted to
   about 1 V by its capacitor to the supply, came down only through MNC at
   that reduced current. From a discharged circuit VBN starts at 0 and MS3
   stays off while ST does its work.

   C1, which raises ST on a fast ramp, is now 10 by 10 um instead of 5 by
   5 um. ST then holds MS1 on against MS3 until the loop carries its full
   current, about 20 ns after the supply returns, and MNC brings VCG down
   at that current. ``bias_restart`` now reads 82 to 131 ns at the five
   corners and ``startup`` 95 to 132 ns. An nfet that pulled VCG to ground
   while ST was high was tried first, in a bias-only run outside the
   project's benches, and took 397 ns at sf_cold, because it held VCG low
   only while ST decayed. It was not kept.

   After the change, ``signoff sim restart --corner sf_cold --samples 2``
   read residuals of 0.20 and 0.26 uA and VCG within 1.0 mV of its level in
   the last read at the sign decision, and the loads' current settled 129
   ns after the supply in both samples (extracted slice). With trtol and the
   step ceiling halved (``-D trtol=0.5 -D step_scale=0.5``, compared by
   ``tools/convergence.py``) the residuals moved by at most 0.0003 uA, the
   codes and the settling not at all, and VCG's distance from its last level
   by 0.23 mV. Halved the same way, ``bias_restart`` moved by at most
   0.03 ns. Its ``vcg_settle_ns``, the time for VCG to come within 1 mV of
   its final level with SEN held on, reads 169 to 309 ns (250 to 400 ns
   before), so at tt, ff_hot and fs_hot VCG is still more than 1 mV from its
   final level at the first calibration strobe, about 213 ns after the supply.
   Only sf_cold is run in the core after a restart. With the planted
   load_length_slip fault applied to a copy, ``signoff sim startup`` still
   read 382 to 572 ns at the five corners.

Bias start-up too slow with wide loads
   Loads of 128 um by 1.5 um and a MIM capacitor on VBP took the bias to 248
   to 297 ns (``signoff sim startup``), over the specification's 200 ns. The
   loads are now 85 um by 1 um, the same current in half the gate area, and
   VBP has no added capacitor: 107 to 150 ns, and 93 to 157 ns in the CI run
   of this revision.

Timing chain three times faster
   The starved stages take their current from a mirror of VBP. The new VBP
   diode runs at three times the old current density, so SAE came 0.84 ns
   after SEN at tt, 1.8 V instead of 2.36 ns. The mirror was narrowed from
   15 um to 3 um.

Comparator too slow on the drawn slice
   Extracted, the comparator's outputs carried 13 to 20 fF of wiring, and at
   tt and 1.8 V it had not resolved when SEN and the strobe closed, so Q kept
   its old value and the search ran away. The input pair is now 16 um by
   0.5 um, the word line closes five taps after the strobe, SEN, the column
   select and the strobe nine, and precharge eleven (see Strobe window cut
   short by a slow strobe edge). The timing bench reads the last window
   closing 8.78 ns after the edge at ss, 0 C and 1.3 V, within CLK high.

Residual offset over the limit at fs_hot
   In the CI run of revision 13da1df, with the drawn slice, one of 80
   runs read a residual of 1.16 uA (fs_hot, sample 6), and in the CI run of
   revision 19eb173, with the narrower enables, fs_hot sample 9 read
   1.09 uA. Three attempts did not close it: the first cut (0.04 to
   12.6 uA), the replica-clamp amplifier before its comparator was buffered
   (up to 1.85 uA on the schematic) and the buffered comparator (0.004 to
   1.16 uA, and 0.003 to 1.09 uA with the narrower enables). The cause was
   then found in the trim (see Least bit lost where bit 1 is clear), and the
   fourth attempt spaced the trim units' trunks in the slice. ``signoff sim
   sense --samples 16`` on the extracted slice then read 0.016 to 0.57 uA
   at tt, 0.032 to 0.30 uA at ss_cold, 0.026 to 0.82 uA at ff_hot, 0.025 to
   0.47 uA at sf_cold and 0.14 to 0.80 uA at fs_hot (sample 9 at 0.70 uA).
   The CI run of revision 80f53b0 read the same figures, and the row is
   met. The same ``signoff sim`` command also read ff at 85 C and 1.3 V at
   up to 1.35 uA. That point lies inside the specification's supply and
   temperature ranges, so the row binds there, and its cause is the one
   found in Residual over the limit in reads after calibration.

Least bit lost where bit 1 is clear
   The read-error model's amplifier deck measured the half unit's trip shift
   at 0.99 LSB at tt, 1.32 at fs_hot and 0.62 at ss_cold on the schematic,
   although a DC run of the bias and the units reads its current at 0.46 to
   0.47 of a unit at all three corners. ``make staircase`` then searched the
   trip at every magnitude of both signs on the drawn slice at tt and
   fs_hot, 1.3 V, without mismatch. Setting bit 0 where bit 1 is clear moved
   the trip by -0.03 to +0.22 uA at tt and by -0.07 to +0.04 uA at fs_hot,
   against 0.47 to 0.52 uA where bit 1 is set. The staircase was therefore
   not monotonic at fs_hot, the search could not resolve its last bit
   there, and the residual could reach an LSB and more. In the 50-sample run
   at tt the residual averaged 0.76 LSB against the quarter LSB that
   rounding gives.

   A switched-on unit's node rides on the trim node, which moves with the X
   node at SEN, and the charge drawn through its capacitance to nodes that
   stay still opposes the unit's current, about 0.1 uA for each fF at
   fs_hot. The slice routed the five unit nodes on neighbouring metal 3
   trunks, which coupled U0 to U1 by 3.8 fF and to T3_N by 1.4 fF. Deleting
   those two capacitors from the extracted netlist made bit 0's step
   independent of bit 1, and deleting every wiring capacitance of the unit
   nodes brought every bit-0 step to 0.47 uA or more. Each unit's trunk now
   keeps an empty slot on either side (U0 to U1 2.1 fF, U0 to T3_N 0.7 fF),
   with the devices, outline and ports unchanged, and the slice's DRC and LVS
   still pass. ``make staircase`` is then monotonic at both corners: bit 0
   moves the trip by 0.23 to 0.29 uA at tt and 0.08 to 0.58 uA at fs_hot
   where bit 1 is clear, and by 0.34 to 0.46 uA where it is set. The steps
   are still short of an LSB, because the rest of each unit node's
   capacitance, about 4.5 fF of wiring and the junctions, still rode on the
   trim node. The trim cascode of the next entry holds the unit nodes still
   at SEN.

   With the cascode, ``make staircase`` on revision f2af21b moved the trip
   by 0.33 to 0.46 uA for every step of magnitude 2 and up at tt, and by
   0.46 to 0.61 uA at fs_hot, so bit 0 now counts as much as the others. The
   first step of each sign is larger: code 00001 moved the trip from code 0
   by 0.86 uA at tt and 0.88 uA at fs_hot, and code 10001 by 0.75 uA at tt.
   At fs_hot code 10001 tripped 1.23 uA on the wrong side of code 0, so the
   ladders of the two signs lie about 1.4 uA apart there and the staircase
   is not monotonic across the sign (open). At code 0 no unit feeds the trim
   node. In the probe of Comparator deciding after the window closes, at sf and
   0 C, the trim node was still 0.13 V below its X node at the strobe at
   code 0, which points at the trim node's own charge. That was not tested
   at fs_hot. The sense bench's residuals at fs_hot stayed at 0.39 uA or
   less over its 16 samples.

Residual over the limit in reads after calibration
   The sense bench starts each read from the operating point, with one
   amplifier on the bias. The offset bench was written to read the residual
   as the core does: the core with its own timing, its four amplifiers on the
   shared bias and every word line held low, the logic calibrating after
   reset, and then a search of each amplifier's trip in reads of column 0,
   one decision a cycle, with a current drawn from DL or DLB. In its first
   run, on the nominal core at ff, 85 C and 1.3 V, the trip lay at
   -0.72 uA at code 0 and the search kept code 00001, which with the half
   unit should have put the residual near zero, but the reads after READY
   tripped at -1.42 uA.

   A run of the same deck that saved group 0's nodes showed the cause. Each
   switched-on unit's node sat on the trim node through its switch, and at
   SEN the X node and the trim node rise from about 0.43 to 0.69 V in the
   2.6 ns before the strobe. A unit's own current cannot charge its node
   that fast, so the switch drew the charge back from the X node on the
   trim's side. At the strobe, with no current drawn, code 01000 moved the
   X nodes 8.8 mV apart, 00100 3.2 mV, 00010 0.2 mV and 00001 -1.1 mV, so
   every switched-on node took about as much whatever its weight, and the
   least bits acted against their sign. The half unit joins the trim node
   only once CAL falls, so it was absent from every calibration read and
   moved the X nodes by a further -2.3 mV in every read after READY, where
   about +0.5 mV was meant. That is the difference between a calibration
   read and a read after READY.

   The switched-on units now meet at a node S that feeds the trim node
   through a cascode (MCT, 16 um by 0.5 um), and the idle units are steered
   to a node SD that a second cascode (MCD) takes to ground. Both gates sit
   on VCT, which the bias makes as the clamp gate is made: a current of the
   reference through a resistor of the same type, then a copy of MCT. S
   then moves by about 30 mV at SEN while the trim node rides 0.26 V on the
   X node, and a unit that switches on moves by 0.1 to 0.14 V, from SD to
   S. The dummy path on the other X node now copies the cascode's drain in
   place of the five unit switches. A DC operating point of the bias with
   one cascode put S 0.09 to 0.51 V under the supply for 0.2 to 11 uA at
   the five corners, at tt and 1.3 V, and at fs and 0 C and sf and 85 C at
   1.3 V. In the offset bench's reads at fs, 85 C and 1.3 V, where the X
   nodes sit highest, S stayed 0.11 V above the trim node at the strobe.
   The slice's DRC and LVS pass with the new devices.

   Two other versions of VCT were simulated and dropped. Two stacked pfet
   diodes follow the pfet's corner: at sf and 0 C they left VCT at 0.07 V
   and S 0.02 V above the trim node, so the cascode did nothing there. A
   0.8 pF capacitor on VCT, charged through the resistor, left VCT 0.31 V
   under its settled level 60 ns after the supply at ff, 85 C. Without it
   the cascodes' own gates hold VCT's kick at SEN to 3 to 15 mV.

   On the nominal core at 1.3 V, a diagnostic copy of the offset deck that
   also searches the trip at code 0 with reset held read -0.99 uA at code
   0, code 00001 and a residual of +0.18 uA at ff, 85 C, and -1.54 uA,
   code 00010 and -0.18 uA at fs_hot, -0.62 uA, code 00000 and -0.35 uA at
   tt, and -0.59 uA, code 00000 and -0.26 uA at sf_cold.

   The CI run of revision f2af21b read the row residual_in_reads at 0.19
   to 0.56 uA over four core samples (16 amplifiers) each at tt and at ff,
   85 C, both at 1.3 V, and the row residual_offset at 0.0002 to 0.54 uA
   over the 80 samples of the sense bench, against 0.016 to 0.82 uA before.
   The CI run of revision d3652b8 read 0.19 to 0.56 uA and 0.0021 to 0.54
   uA. A first CI attempt, with 16 core samples a corner, was stopped after
   74 minutes, before the offset bench had started, because the macro runs
   had passed their 40-minute time-out and the model run at tt its
   15-minute one. The row now takes four core samples, as many amplifiers
   as the sense bench's rows, and the macro and model runs have 60 and 30
   minutes (see CI over its 120-minute limit).

Decision still moving after the strobe (open)
   ``make sense-diagnostics`` prints ``settle_ua``, the move of the decision
   point for a strobe 0.5 ns later; CI no longer searches it. In the CI run
   of revision f2af21b, on the extracted slice, it
   reads 0.001 to 0.98 uA over 16 samples a corner (0.22 to 0.98 uA at
   fs_hot), above the 0.1 uA aimed at in 44 of the 80 runs: every fs_hot
   sample, 14 at tt, six at ss_cold and at sf_cold, and two at ff_hot. In
   the CI run of revision 80f53b0, with the trim trunks spaced, it was above
   0.1 uA in 42 of the 80 runs (every fs_hot sample, 15 at tt, seven at
   sf_cold, three at ss_cold and one at ff_hot), up to 0.88 uA. The X
   nodes still rise about 0.25 V at SEN, and the trim units' nodes follow
   them slowly. The residual, which calibration and use both see at the same
   strobe, stays within its row everywhere but at fs_hot.

Strobe windows late in one mismatch sample
   In CI, sample 12 of ``sense`` at ss_cold had its strobe 2.4 ns later than
   the nominal run and its windows closing 11.6 ns after the edge, past the
   12 ns span in which the bench looked for every control's edges, so that
   run gave no figure. The starved stages and their mirrors are small
   devices, and their mismatch spreads the strobe delay. The bench now looks
   over 18 ns, and ``signoff sim sense --corner ss_cold --samples 16`` reads
   every sample (residual 0.004 to 0.38 uA). Larger mirror devices were tried
   and changed the delays too much to keep without retuning the chain.

Clamp below saturation at fs_hot (open)
   At fs, 85 C and 1.3 V the diodes hold the X nodes near 0.77 V, and the
   clamp keeps only 0.13 to 0.16 V from source to drain against a saturation
   voltage of about 0.2 V, while the loads keep 0.12 to 0.15 V to spare.
   ``sa_loop`` on the schematic reads the clamp margin as -51 mV at fs_hot
   with the previous amplifier and -87 mV with this one, and -210 to +10 mV
   over four mismatch samples. The replica gives the loads the headroom that
   sf and 0 C needs, and fs at 85 C needs it on the clamp instead. A
   headroom replica built from a load device, which follows the pfet's
   corner, would share the supply between the two.

Load under 1.5 times the cell current at sf and 0 C (open)
   ``cell`` in the CI run of revision 13da1df read ``idle_ratio`` of 1.36
   to 1.50 in six of 20 mismatch samples at sf, 0 C and 1.3 V, where the fast
   nfet cell draws up to 23.3 uA and the slow pfet load least, and the CI run
   of this revision 1.34 to 1.50 in eight of them. Every other corner and
   sample read 1.5 or more. The read side still kept at least 36% of its
   idle current (``read_fraction``), above the quarter asked for.

Trim range against the raw offset (open)
   The raw offset over the CI run's 16 samples a corner has an rms of 1.7 to
   2.0 uA, and the full scale is 4.9 to 10.1 uA, 2.6 to 5.2 times that. In
   the CI run of this revision the rms is 1.66 to 1.81 uA and the full scale
   5.0 to 10.6 uA, 2.9 to 6.3 times it,
   against the 4.5 times aimed at. Every sample's raw offset (at most
   4.3 uA) still lay within the full scale of its own amplifier.

Read energy over the limit (open)
   The CI run of revision 13da1df, with the drawn slice, read 15.5 pJ
   at tt against 11 pJ: the four amplifiers 9.25 pJ, the decoders and timing
   3.37 pJ, the bias 1.28 pJ, the array 1.04 pJ and the clock 0.53 pJ. With
   the amplifier of the first CI run of this design, before the slice was
   drawn and the windows lengthened, the same bench had read 13.1 pJ, and the
   first cut 10.97 pJ with loads of 8 uA. Three attempts at the row followed,
   each measured with ``signoff sim macro --corner tt`` on the drawn slice.

   1. Enables and keep-alives. SEN_N charged the 24 um gates of the series
      enables in every cycle. At 8 um they drop 40 to 80 mV, and the
      replica's resistor grew from 25 to 29 um to give that back to the
      loads. The keep-alives went from 5 to 2 um. The amplifiers fell from
      9.25 to 8.15 pJ and the macro read 14.38 pJ. Kept.
   2. Decoders and timing sized to their loads. The column select, read and
      write enables are driven by plain inverters, WLEN gates the predecoded
      row lines so that the unselected rows' gates stay still, and the two
      gates that delay the write enable switch only in writes. The select and
      write-enable wires, estimated twice, are now estimated once. The decode
      domain fell from 3.37 to 3.23 pJ on the previous amplifier (15.37 pJ in
      all), and the macro read 14.21 pJ with the first attempt. Kept.
   3. A quarter of the replica current. The clamp-gate replica took 11 uA at
      1.8 V. With its devices at 1.25 um and a 175 um resistor the bias fell
      from 1.28 to 0.96 pJ in a one-amplifier deck, but VCG then settled so
      slowly that ``signoff sim startup`` on the schematic read 429 to
      806 ns against 200 ns and did not converge at ff_hot. Undone.

   What remains is set mostly by other rows. The loads must carry 1.5 times
   the cell current at 1.3 V where the nfet is fast and the pfet slow, which
   with the reference's spread is 56 uA a side at tt and 1.8 V, and SEN must
   stay open about 4.7 ns there, for the strobe delay that ss and 0 C needs
   and the comparator's decision. That alone is 4 x 2 x 56 uA x 4.7 ns x
   1.8 V, or 3.8 pJ. The trim units keep VBP's load constant (W2) at 1.1 pJ,
   the comparators take about 1 pJ, the VBP diode that start-up needs (W3)
   1.3 pJ, the half-selected bitlines 1.0 pJ, and the decoders, timing and
   clock 3.8 pJ, so this architecture cannot reach 11 pJ by sizing. A
   reference that follows the cell current, with a load headroom that does
   not grow with the supply, is the next step.

VBP moved by each read
   The data lines fall about 0.25 V at SEN and couple into VBP through the
   loads, so ``sense`` reads VBP 4.1 to 17.7 mV lower at the strobe than
   before SEN. Holding that under 1 mV would take over 100 pF on VBP, which the
   start-up row does not allow. The amplifiers run in every active cycle, so
   the kick is the same in calibration and in use, and in CI the macro bench
   read V(VBP) at the strobes within 0.54 mV over calibration and within
   1.02 mV of that after writes.

Residual with codes found elsewhere
   ``make residual-cross`` reads the residual with codes found at the far end
   of the temperature range and of the supply range. On the drawn slice of
   revision 13da1df, over four samples a corner, codes found at the far supply end read up to
   1.76 uA at ff_hot (found at 1.3 V) and 1.46 uA at fs_hot (found at
   1.95 V), and codes found at the far temperature end up to 0.92 uA. On the
   schematic amplifier before its last two changes the same run read up to
   2.2 uA. The codes therefore hold only near the conditions at which they
   were found, and the logic now takes a recalibration request (REQ) that
   repeats the search without a reset. With the circuits and logic of
   revision 19eb173, before the logic registered its decisions and the
   request, ``make recalibrate`` calibrates at tt and 1.3 V, writes 16 words, ramps every supply to 1.95 V, requests a
   new search and reads the words back. Both that run and the opposite step
   (1.95 V to 1.3 V) read 64 of 64 bits right, and READY returned 13 cycles
   after REQ was sampled. With the registered request it returns 18 cycles
   after the edge that registers REQ, which the logic bench and the search
   test check in Icarus; ``make recalibrate`` was not run again. The codes
   moved by one step (from sign 0,
   magnitude 2 to magnitude 1, and back). Without mismatch the four
   amplifiers find the same code, so this run shows that the request works
   and that the words survive the ramp, not the residual of a mismatched
   amplifier after it.

Crossed corners
---------------

With the amplifier and decoders of revision 13da1df, ``make crossings`` ran
``snm write cell sa_loop startup timing access`` once
at ss and 0 C with low resistors and capacitors, ff and 85 C at 1.3 V with
high ones, fs at 0 C and sf at 85 C, all at 1.3 V, with the slice extracted
in ``access``. Every block kept working and every row that these benches
feed was met. The run was not repeated with the narrower enables and the
resized decoders of this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, RC low
     - ff, 85 C, RC high
     - fs, 0 C
     - sf, 85 C
   * - ``t_access_ns`` (extracted slice)
     - 7.38
     - 5.81
     - 6.86
     - 6.39
   * - ``iread_ua``
     - 16.8
     - 19.3
     - 16.8
     - 18.9
   * - ``idle_ratio``
     - 3.44
     - 2.43
     - 3.24
     - 2.50
   * - ``mux_drop_mv``
     - 58
     - 55
     - 46
     - 66
   * - ``read_snm_mv``
     - 333
     - 351
     - 337
     - 322
   * - ``wl_min_ns`` of ``write``
     - 0.59
     - 0.52
     - 0.61
     - 0.51
   * - ``loop_gain``
     - 0.086
     - 0.077
     - 0.084
     - 0.081
   * - ``settle_ns`` of ``startup``
     - 131
     - 144
     - 132
     - 126

At fs and 0 C the clamp keeps 46 mV above saturation (``sa_loop``), the
least of the crossed corners, where the review case R1 asks for a replica
bias below 50 mV; the clamp is replica-biased, and the amplifier works there.
At fs_hot itself the clamp sits below saturation (see Clamp below saturation
at fs_hot).

Bit cell and column
-------------------

Write fails at fs_hot
   The ``write`` bench at fs, 85 C and 1.3 V did not flip the cell within the
   word-line pulse while the pull-up had L = 0.15 um, because the fast pfet
   holds its node against the slow access nfet. The pull-up was lengthened to
   L = 0.5 um, and the cell then flips with a word-line pulse of 0.72 ns at
   85 C and 0.59 ns at 0 C.

Mux leg drops too much at the clamp level
   Near the clamp level the mux nfet is off and the pfet alone carries the
   cell current. A 1 um pfet dropped 0.9 V, a 5 um one 157 to 223 mV at sf and
   0 C. It is now 8 um by 0.35 um in two fingers, and the ``cell`` bench reads
   46 to 81 mV at twice the cell current at 1.3 V and 0 C.

Timing
------

Windows from one timebase
   Every window (word line, SEN, column select, strobe and precharge) closes
   from a tap behind the strobe on one chain, so a later strobe cannot fall
   outside the others. ``timing`` prints their order and spacing and the row
   window_order holds at every corner at 1.3 and 1.95 V.

Strobe window cut short by a slow strobe edge
   With the trim cascode, ``signoff sim sense`` over 16 samples read a
   residual of 106 uA in sample 5 at ff, 85 C and 1.95 V, and 16 uA in the
   same sample at sf and 0 C, where the amplifier decided 0 at every
   current short of -87 uA. The characterised edges put that sample's strobe window
   at 0.62 ns and SEN's close 0.45 ns after the strobe, against 0.8 to
   1.3 ns in the other samples, and a read of -20 uA with the strobe held
   two taps longer decided 1, as it should. The last starved stage rises
   over 2.4 ns (20 to 80%) at that corner, and the strobe gate, whose threshold sits above the first
   tap's, switched 0.29 ns after the tap chain had started, so the window
   depended on the ramp and on the gates' mismatch. Two inverters now square
   the strobe before it reaches both. Over 16 samples the window then spread
   only from 0.83 to 0.87 ns at ff, 85 C and 1.95 V and from 2.06 to
   2.20 ns at sf, 0 C and 1.3 V, and the last window at ss, 0 C and 1.3 V
   closes 0.7 ns sooner. SEN and the column select now close with the strobe
   at the ninth tap, two later than before, so that the comparator sees its
   inputs until it is reset.

   Sample 12 of the same runs still read an offset before trim of 23 uA
   and an LSB of 1.6 uA at sf, 0 C, for the reason given in Comparator
   deciding after the window closes.

Comparator deciding after the window closes (open)
   ``signoff sim sense --corner sf_cold --samples 16`` on the extracted
   slice read sample 12 at an offset before trim of 23.3 uA, an LSB of
   1.59 uA and a margin of 5.1 uA, where sample 11 read 1.4, 0.46 and
   17.9 uA. At tt and 1.3 V the CI runs of f2af21b and d3652b8 read the
   same sample's margin at 24.6 uA against 17.1 to 20.1 uA in the other 49
   samples, which took the margin sigma to 1.066 uA. A copy of the bench's
   session that saved the amplifier's nodes showed the comparator's outputs
   parting about 2.0 ns after the strobe rose, as the strobe and SEN fell,
   so the output latch was not set and Q kept its old value.

   The sense bench now times the comparator in reads 1 uA either side of
   the residual's trip and of the margin's trip. It prints the time from
   the strobe's rise until the comparator's outputs stand half the supply
   apart (``resolve_ns``), the time until the strobe or SEN falls
   (``resolve_window_ns``) and the least difference of the two
   (``resolve_margin_ns``), and the row resolve_margin asks for 0.5 ns at
   the five corners. On the circuit of c0148dc it read -2.00 to 0.71 ns
   at sf, 0 C, 14 of 16 samples under 0.5 ns. In sample 10 a read of a
   stored 1, 1 uA below its trip, returned 0, and the outputs of the read
   1 uA above never stood apart within 4 ns.

   Single reads of samples 11 and 12 with the comparator's nodes saved
   (outside the benches) show the cause. In a calibration read no current
   is drawn, the X nodes sit at 0.60 to 0.65 V and the comparator decides
   in 0.9 to 1.5 ns (1.9 ns in sample 12). At the trip of a read of a
   stored 1 both data lines carry a cell's current, the cell's on DLB and
   the injector's on DL. At sf and 0 C that leaves each diode about a
   third of its idle current (see Load under 1.5 times the cell current),
   so the X nodes sit at 0.51 to 0.57 V, and the strobe's edge takes them
   60 mV lower as TAIL falls from 0.43 V under the input pair. The input
   pair is then in weak inversion, PL falls at about 0.6 V/ns, and the
   outputs parted 1.5 to 2.3 ns after the strobe. The word line closed
   about 1.6 ns after the strobe, while the comparator was still deciding,
   and from then on the injector alone pulled on DL, which turned slow
   decisions towards 0. At 1.8 and 1.95 V the taps are faster, so the
   window shrinks to 1.0 and 0.8 ns, while the comparator, whose inputs sit
   at the same X level, needs 0.7 to 0.9 ns even in calibration reads.

   SEN, the column select and the strobe now close at the eleventh tap
   (the ninth before), the word line at the ninth (the fifth) and precharge
   at the thirteenth (the eleventh). With the word line at the eleventh tap
   it fell after precharge returned, and window_order read 0 at every
   corner. ``signoff sim timing`` then read window_order 1 at every corner
   at 1.3 and 1.95 V, with precharge back 9.30 ns after the clock edge at
   ss, 0 C and 1.3 V (8.78 ns before), and ``signoff sim macro`` at tt
   read every bit right and the read energy at 14.2 pJ (13.8 pJ in the CI
   run of 2ca2f7c). ``signoff sim sense`` with 16
   samples read the window at 2.36 to 2.50 ns at sf, 0 C and
   ``resolve_margin_ns`` at -1.57 to 1.14 ns there (9 samples under
   0.5 ns), 0.91 to 2.05 ns at ss, 0 C, 1.17 to 1.57 ns at fs, 85 C,
   -2.78 to 0.59 ns at tt and 1.8 V and 0.04 to 0.27 ns at ff, 85 C and
   1.95 V. With the old windows, 8 samples at tt and ff_hot read 0.14 to
   0.38 and 0.04 to 0.14 ns. At tt and 1.3 V the 50 samples of the margin
   sigma row read sample 12's margin at 20.10 uA and the sigma at 0.720 uA.
   With trtol and the step ceiling halved the same 50 samples read the
   sigma at 0.705 uA and moved the residuals by at most 0.018 uA, but
   ``resolve_margin_ns`` by up to 0.46 ns (sample 17, from 0.51 to
   0.05 ns), so that figure is not settled within its margin.
   With the word line on through the decision, three of 16 samples at tt
   and 1.8 V read a stored 1 near its trip with outputs that fell together
   and never stood apart within 4 ns, and Q took the wrong value. The
   margin search at 1.8 and 1.95 V, which no row reads, then returns 24 to
   109 uA, where it returned 20.5 to 40.5 uA in 8 samples before.

   Three attempts at the comparator itself did not go in. Each edited the
   extracted slice's device lines for samples 11 and 12 at sf, 0 C (all 16
   for the diodes) and ran the sense bench's measurement on them, with the
   windows above. Input
   pairs of 16 by 0.25 um and 8 by 0.25 um, a tail of 8 um, cross-coupled
   nfets of 6 um, no precharge of PL and PR, and a pfet input pair left the
   slower sample at 1.6 to 2.5 ns. The pfet pair decided reads at the trip
   in 1.0 to 1.4 ns but calibration reads in 1.9 to 2.5 ns, since X sits
   higher there, and the 8 um pair put sample 12's raw offset beyond the
   trim range. Capacitors of 4 to 8 fF from SAE onto each X node, to cancel
   the kick, and nfets of 3 and 4 um by 1 um used as such capacitors left
   the two samples at 0.03 to 0.41 ns. Diodes of half the width, and of half the
   width and twice the length, raise X by about 25 and 45 mV. With 6 fF
   capacitors they brought 14 and 15 of 16 samples over 0.5 ns, but
   sample 12 stayed at 0.09 and 0.02 ns and the residual rose to 0.88 and
   1.12 uA (sample 2, where the sign bit alone moved the trip by 1.5 uA,
   which was not traced).

   The comparator's speed follows the X level, which falls with the read
   current at sf and 0 C, and the window shortens with the supply. The
   row stays open in ``signoff/pending``. Closing the windows on the
   comparators' own decision, with a tap as the time-out, or an input
   stage whose speed does not depend on the X level, is what the runs
   point to.

Column select closing late with the real mux load (open)
   ``timing`` loads SEL_N with eight small pfets, a tenth of the gate area of
   the mux legs' pfets in the core. A deck with the real loads read SEL_N
   rising 1.06 ns at ss, 0 C and 1.3 V and crossing half the supply about
   50 ps before PRE_N returns, so the column stays selected to the end of the
   cycle there. The amplifiers are off by then, so it costs no read, and
   window_order does not see SEL_N. A second SEL_N driver would clear it.
   The select now closes two taps later, with SEN, and that deck was not
   run again.

Timing bias slow after a fast supply ramp
   The starved stages' bias takes over 150 ns to settle after a 20 ns supply
   ramp at ss and 0 C. Calibration's bias wait covers it, but a bench that
   reads soon after its ramp sees a late strobe.

Timing bench measured a signal it did not save
   ``timing`` measured ``v(sel1)`` without saving it and every run was void.
   SEL1 is now in its save list.

Benches
-------

Averages of expressions
   ``meas tran ... avg`` of an expression of two currents fails in ngspice.
   The bench measures each current and forms the difference with ``let``.

Vectors lost between plots
   A ``let`` vector made in one transient's plot is gone after the next
   ``tran``. A bench that runs several transients prints its figures from
   each plot before it starts the next one.

Inner nodes of the drawn slice
   The extracted slice is flat, so a probe such as
   ``xslice0.xcolumn.xcell15.q`` becomes ``xslice0.xcolumn_xcell15_q``. The
   sense bench writes such probes in the flat form wherever the netlist from
   signoff holds the drawn slice.

Slice bench timed an edge that was not there
   ``slice`` timed the output's first rise after the strobe, but the output
   could already be high, so the measure failed and voided the run. It now
   times the fall in the read of 0, which always follows a read of 1.

Logic test that could not fail
   The search test ended with ``$finish(1)`` when a case failed, but
   ``vvp`` exits 0 after ``$finish`` whatever its argument, so ``make
   check-logic`` passed with failing cases. It now ends with ``$fatal``, and
   a copy of the logic with a broken search makes ``make check`` fail.

Comparator left undecided at its trip
   With the narrower enables, sample 12 of ``sense`` at sf_cold drew
   -0.256 uA in the residual search, within 0.03 uA of the trip, and the
   output still sat between logic levels 4 ns after the strobe, so the run
   gave no figure. Such a read lies inside the bracket whose ends decided 1
   and 0, so the search now takes the trip at that level. An undecided read
   outside a bracket still fails the run. ``signoff sim sense --corner
   sf_cold --samples 12`` then read that sample's residual as 0.30 uA.

Calibration logic
-----------------

Search logic too slow for the falling edge
   The first run of ``flow``, the stock OpenROAD flow at the slow Liberty
   corner (ss, -40 C, 1.28 V) with a 5% derate, read a setup slack of
   -3.41 ns from Q to the code registers, while the other three slacks and
   the routing were clean. Q arrives 8.3 ns after the rising edge, the worst
   clock to Q of the access bench, and the search logic, the registers'
   setup and the clock tree need about 5 ns more before the falling edge at
   10 ns. The simulations did not show it because the logic has no gate
   delays in them. The decisions are now registered at the falling edge with
   no logic ahead of them, and the search uses them at the next falling edge,
   so each bit takes two cycles and READY rises 18 cycles after reset release
   instead of 14. The extra read of each trial code sees the code that the
   next read tests. The request had 0.05 ns to spare on the same kind of path
   and is registered the same way. ``flow`` then read 0.34 ns of setup slack
   at the slow corner and 1.53 ns at the fast one, 1.65 and 0.12 ns of hold
   slack, and no routing violation.

Reset inside a write or a read
   ``make reset-in-write`` runs two benches at tt with the drawn slice and
   the logic acting. Each writes the 16 words of the macro pattern and a
   17th word holding the opposite of row 4, column 0, in the same row, so
   that a glitch of column 0's write enable would show on read-back. RST_N
   then falls 3 ns after the rising edge of a write (first bench) or of a
   read (second bench), is held for three cycles and released, and every
   word is read back once READY returns. CAL rises about 1.1 ns after
   RST_N falls, but the core latches it at the clock's edge, as review case
   R10 asks. Both benches read 0 of 68 bits wrong, the interrupted read
   returned its word, column 0's write enable peaked at 9.3 mV, and READY
   returned 18 cycles after release. Mismatch and the other corners were not
   run.

Logic bench and reset test
   The ``logic`` bench runs two Icarus benches. The first drives the logic
   with four behavioural amplifiers whose offsets and trim steps, in
   integer picoamperes, come from ``tests/cases/logic_cases.txt``, which
   ``tests/cases/make_logic_cases.py`` writes from the model's own search:
   260 calibrations from fixed seeds, offsets beyond full scale of both
   signs, exactly on a trim level and 1 pA either side, and zero. Each read
   decides on the code present at its rising edge and Q settles 8.3 ns
   later. Calibrations start alternately from reset and from a request. The
   second bench asserts reset with Q unknown, at power-up, in the middle of
   the search and after READY, with the clock running and stopped, and
   counts unknown output bits. It read 0 failures over 260 cases and 0
   unknown bits. The planted search slip, which leaves for DONE one state
   early, gave 135 failures.

Read-error model
----------------

Cells and amplifiers cut to what the budget allows
   The sense bench reads through the drawn slice with its 16 cells, and a
   deck of 16 such slices cost about 3 s of CPU time for each instance in
   every read. The model's amplifier deck therefore holds 12 schematic
   amplifiers, each with its own bias, trim buffers, idle mux legs,
   injectors and row 15's driver, on a column cut to row 15's cell, its
   periphery and its bitline wire loads, and its cell deck holds 200 of those
   columns. The 15 idle cells' leakage and the slice's extracted parasitics
   are left out, and the trim weights are taken as 1, 2, 4 and 8 LSB. With
   ``signoff sim model --at vdd=1.3`` on this revision's circuits the margin
   sigma read 0.565 uA at tt against the sense bench's 0.620 uA over 50
   samples in CI, 9% low, with a mean 0.22 uA lower. At fs_hot it read
   0.677 uA and at ss_cold 0.472 uA. No draw failed at any of the three
   corners, so each printed the bound 3e-7, and each took 3.7 to 4.4 CPU
   minutes of simulation. In the CI run of revision 80f53b0 the model read
   the bound 3e-7 at all five corners, 3.8 CPU minutes a run on average,
   and its margin sigma of 0.565 uA lay 2.9% under the sense bench's
   0.582 uA over 50 samples. ``signoff sim model --corner tt,fs_hot --at
   vdd=1.3 -D trtol=0.5 -D step_scale=0.5`` moved the margin sigma from
   0.565 to 0.564 uA at tt and from 0.677 to 0.678 uA at fs_hot, the LSB
   and the half unit by under 1%, and left the error bound at 3e-7. The
   sense bench's convergence run was not repeated after the trim trunks
   were spaced; on the slice before it the residuals moved by at most
   0.018 uA, against the 0.18 uA left under the limit now.

Read offset moving with the cell current
   The CI run of d3652b8 read the model's margin sigma at 0.507 uA against
   the sense bench's 1.066 uA, and 0.681 uA without sample 12, whose
   comparator decided late (see Comparator deciding after the window
   closes). The model took the cell current and the residual found in
   calibration reads as independent, and those two parts alone agreed with
   the transistors. What it left out shows in the margin's own read: at the
   trip of a read of a stored 1 both data lines carry a cell's current,
   while a calibration read draws none. In 16 samples at tt and 1.3 V, a
   copy of the sense bench's session (outside the benches) searched the
   residual's trip with the code found, and again with 18 uA drawn from
   both data lines. The trip moved by a mean of +0.15 uA with a sigma of
   0.55 uA, three times the residual's 0.16 uA, and the move correlated
   with the sample's margin at 0.63.

   Three attempts added that shift to the model. In each, every amplifier
   deck searched its offset a second time with the nominal cell current
   (18 uA below 1.5 V, 30 uA above) drawn from both data lines, and every
   draw of the model added a shift with the mean and sigma of the
   difference to its residual in reads. Searched at code 0 with CAL high,
   the loaded offsets came out about 0.7 times the raw ones, the shift's
   sigma 0.741 uA and the margin sigma 0.898 uA with ``signoff sim model
   --corner tt --at vdd=1.3``, 24.6% over the sense bench's 0.720 uA, and
   27.7% over its 0.705 uA with trtol and the step ceiling halved. With 24
   amplifiers in place of 12 it read 0.899 uA. Searched with the code that
   the logic's search finds and CAL low, as in a read, the shift's sigma
   was 0.488 uA and the margin sigma 0.704 uA, 2.3% from the sense bench,
   and 0.706 against 0.705 uA with both halved. In the CI run of that
   revision, though, the planted access fault's run drew another amplifier
   at sf, 0 C whose decision stayed 1 up to 153 uA with the cell current on
   both data lines, the same late decision as in Comparator deciding after
   the window closes, so the model gave no figure there and the fault went
   uncaught. The shift was taken out of the model again, and the goal
   stays open until the comparator decides at a read's trip.

Noise is an estimate
   ngspice's devices are silent in a transient and it has no periodic noise
   analysis, so the model takes the amplifier's noise from .noise in its
   sensing state: the output noise of V(XL) - V(XR) from 1 kHz to 10 GHz,
   referred to data-line current by the low-frequency transimpedance. That
   gave 0.19 to 0.21 uA rms at tt, fs_hot and ss_cold, with the word line
   off and on. KLU breaks .noise, so the noise deck's copy of the corner's
   header leaves it out.

