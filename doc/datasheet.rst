Vicsa datasheet
===============

Vicsa is a 256-bit synchronous SRAM macro in SKY130, organised as 64 words of
4 bits in 16 rows by 16 columns of 6T cells. You get one access per 20 ns clock
cycle from 1.3 to 1.95 V and 0 to 85 C. Each of the four sense amplifiers is a
Hsu-Ho current-mode amplifier with a 5-bit sign-and-magnitude current trim,
and a small state machine sets the four trim codes from the amplifiers' own
decisions after reset, so the read margin does not have to cover the
amplifiers' untrimmed offset. The design target is a read access of 10 ns at
1.3 V.

Every block is transistors. One column slice (16 cells, precharge, write
driver, mux leg and one trimmed amplifier) is drawn, and the benches that hold
the slice simulate its extraction. The rest of the macro is schematics with
estimated wire loads.

.. image:: vicsa_slice_layout.png
   :alt: The drawn column slice, 16 cells above their periphery and the amplifier below

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock. One access per cycle. The inputs are latched at the rising edge.
   * - RST_N
     - in
     - Active-low reset of the calibration logic. Its release starts calibration.
   * - REQ
     - in
     - Active-high recalibration request, registered at the falling edge while READY is high.
   * - CEN
     - in
     - Active-low chip enable.
   * - WEN
     - in
     - Active-low write enable.
   * - A5..A2
     - in
     - Row address.
   * - A1..A0
     - in
     - Column position within each group of four columns.
   * - D3..D0
     - in
     - Write data.
   * - Q3..Q0
     - out
     - Read data, held until the next read.
   * - READY
     - out
     - High once all four trim codes are final.
   * - VDD, VSS
     - supply
     - The benches feed the bias, amplifiers, array, decoders and clock from
       separate sources so that each domain's energy can be read. Tie them
       together in use.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Maximum
     - Unit
   * - Supply
     - 1.3
     - 1.95
     - V
   * - Temperature
     - 0
     - 85
     - C
   * - Clock period
     - 20
     -
     - ns
   * - CLK high time
     - 10
     -
     - ns
   * - Supply ramp time with RST_N held low
     - 0.01
     - 100
     - us

The clock period and high time are the ones that every bench uses, and the
timing chain closes its last window (precharge) within CLK high. Shorter ones
have not been simulated. The ramp times are the two that the start-up bench
runs.

Operation
---------

An access is opened by the rising edge of CLK with CEN low. The input latches
(kit ``dlxtn`` cells) are open while CLK is low and close at the rising edge.
The timing chain then precharges and equalises the bitlines, raises the word
line, enables the amplifiers and strobes them, and the decision is latched into
Q. A read leaves Q holding the word until the next read. A write drives the
selected column of each group from D3..D0. An idle cycle (CEN high) changes
nothing.

.. list-table:: Timing at the pins
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Source
   * - Clock to Q, read, 1.3 V, 0 and 85 C
     - 8.07 ns at most
     - ``access`` bench in CI, ss, 0 C, extracted slice
   * - Clock to Q, read, typical, 1.8 V
     - see the access curve
     - ``make sweep``, extracted slice
   * - Input setup before the rising edge
     - 18 ns, as simulated
     - every bench; not characterised below that
   * - Input hold after the rising edge
     - 2 ns, as simulated
     - every bench; not characterised below that

Setup and hold have not been characterised. Every bench changes the inputs
2 ns after a rising edge, while the input latches are closed, so that is the
window you can rely on. The latches are kit cells behind the macro's own clock
buffer, whose delay adds to the hold time that the cells' Liberty tables give.

Calibration
-----------

Hold RST_N low until the supply is valid, then release it. Calibration is
shown from a discharged supply and after 2 us at 0 V with 10 ns supply edges,
with RST_N released 2 ns after the supply. The logic releases
its own reset on the second falling edge after RST_N rises, waits 8 cycles for
the amplifier bias, decides the sign of each amplifier's offset at code 0, and
tries bits 3 to 0 in turn, keeping a bit where the decision does not flip. CAL
then falls, which switches on a half-unit current on the sign side to round the
residual, and READY rises 18 cycles after reset release. Start accesses once
READY is high. During calibration every word line stays low and each cycle is
a dummy read timed exactly as a read. A trial code is set at a falling edge,
the read that follows tests it, and its decision is registered at the next
falling edge and used at the one after, so each bit takes two cycles.

The codes hold the offsets at the supply and temperature at which they were
found. After the supply or the temperature has moved, raise REQ for one cycle
while READY is high. REQ is registered at the falling edge, and at the next one
CAL rises, READY falls and the codes return to 0. The search repeats and READY
rises again 18 cycles after the edge that registered REQ. The stored words are
kept. Hold CEN high from the first rising edge after REQ is registered until
READY is high again: a write in that window is lost, and a read returns the
amplifiers' calibration decisions.

Results
-------

Each figure below was printed by ``signoff run signoff/vicsa.toml`` in CI on a
clean clone, and a range covers the corners (tt at 1.8 V and 27 C; ss at 0 C,
sf at 0 C and fs at 85 C, each at 1.3 V; ff at 85 C and 1.95 V), temperatures
and mismatch samples of that run. The column "From" says whether the figure
comes from the model, from schematics only, or from benches that hold the
extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 30 16 22 16 16

   * - Figure
     - Limit
     - Result
     - Bench
     - From
   * - Bits read wrong, every corner and 1.2 V
     - 0
     - 0
     - macro
     - extracted slice
   * - Calibration cycles from reset release
     - at most 40
     - 18
     - macro
     - extracted slice
   * - Read access, clock to Q, 1.3 V, 0 and 85 C
     - at most 10 ns
     - 4.88 to 8.07 ns
     - access, trim held at code 0
     - extracted slice
   * - Residual offset after trim
     - at most 1 uA
     - 0.0021 to 0.54 uA
     - sense, 16 samples a corner
     - extracted slice
   * - Residual offset in reads after calibration, 1.3 V, tt and ff at 85 C
     - at most 1 uA
     - 0.19 to 0.56 uA
     - offset, 4 core samples (16 amplifiers) a corner
     - extracted slice
   * - Offset before trim
     - reported
     - 0.005 to 5.61 uA, and 9.7 and 23.3 uA in one sample whose comparator decided late
     - sense
     - extracted slice
   * - Trim step (LSB), 1.3 V
     - reported
     - 0.30 to 0.49 uA, each the mean of 12 amplifiers
     - model's amplifier decks
     - schematic
   * - Read margin sigma, tt, 1.3 V (s)
     - reported
     - 0.720 uA
     - sense, 50 samples
     - extracted slice
   * - Read bit-error probability, 1.3 V
     - at most 1e-6
     - below 3e-7 at every corner (no failure in 1e7 draws)
     - model
     - model
   * - Read margin sigma, tt, 1.3 V
     - within 25% of the sense bench
     - 0.507 uA (52% below the CI run's sense bench, 30% below the (s) run, not met)
     - model
     - model
   * - Time left in the strobe window after the comparator decides, 1 uA from a trip (s)
     - at least 0.5 ns
     - -1.57 ns at sf, 0 C, -2.78 ns at tt, 0.04 ns at ff, 85 C (not met), 0.91 ns at ss, 0 C, 1.17 ns at fs, 85 C
     - sense, 16 samples a corner
     - extracted slice
   * - Read energy, tt, 1.8 V
     - at most 11 pJ
     - 13.8 pJ, 14.2 pJ in the (s) runs (not met)
     - macro
     - extracted slice
   * - Cell read current, 1.3 V
     - at least 5 uA
     - 13.6 to 24.0 uA
     - cell, 20 samples
     - schematic
   * - Read static noise margin, 1.3 V
     - at least 60 mV
     - 261 to 370 mV
     - snm, 20 samples
     - schematic
   * - Clamp loop gain
     - at most 0.9
     - 0.054 to 0.088
     - sa_loop
     - schematic
   * - Bias start-up from a discharged supply
     - at most 200 ns
     - 95 to 132 ns
     - startup
     - schematic
   * - Bias start-up after 2 us at 0 V
     - at most 200 ns
     - 82 to 131 ns
     - bias_restart
     - schematic
   * - Residual after 2 us at 0 V and calibration, sf, 0 C, 1.3 V
     - at most 1 uA
     - 0.20 and 0.26 uA
     - restart, 2 core samples
     - extracted slice
   * - Standby current, ff, 85 C, 1.3 V
     - 500 nA aimed at
     - 87 uA (not met)
     - standby
     - extracted slice
   * - Calibration logic slack, slow and fast corners, 5% derate
     - at least 0
     - setup 0.339 and 1.531 ns, hold 1.651 and 0.123 ns
     - flow
     - routed logic
   * - Calibration logic against the model
     - 0 failures
     - 0 in 260 calibrations
     - logic
     - Icarus

The run was ``signoff run`` in ``.ci/run`` on a clean clone of revision
2ca2f7c. The rows marked (s) come from ``signoff sim`` runs of the sense and
model benches on the next revision, whose SEN, strobe and word line stay on
two to four taps longer. Read energy misses its limit, and three recorded
attempts show it out of reach in this architecture (see the Design notes, Read
energy over the limit). The comparator's time in the strobe window misses its
row at sf, 0 C, at tt and at ff, 85 C. In reads at a trip, where both data
lines carry a cell's current, its inputs sit low and it decides up to 2.3 ns
after the strobe at sf, 0 C, and at 1.8 and 1.95 V the window is only 1.2 and
0.96 ns long. In three samples at tt and 1.8 V a read of a stored 1 returned
0 at 1 uA from its trip. Reads with the whole cell current as input are far
from that case (see the Design notes, Comparator deciding after the window
closes).
Standby is a goal only, because the bias stays on while the clock is stopped.

Curves
------

The curves are drawn by ``tools/plot_datasheet.py plot`` from the runs
recorded under ``doc/data``: the values table of the CI run above and the table
of ``make sweep``.

.. image:: access_vs_supply.png
   :alt: Read access against supply at tt (27 C) and ss (0 C)

Read access against supply, at tt and 27 C and at ss and 0 C, from ``make
sweep`` with the extracted slice.

.. image:: energy_vs_supply.png
   :alt: Read energy against supply at tt

Read energy per access against supply at tt and 27 C, from ``make sweep``
with the extracted slice.

.. image:: offset_mismatch.png
   :alt: Raw and residual offset over the mismatch run at each corner

Offset before trim and residual after trim over the 16 mismatch samples of
each corner, from the CI run, with the extracted slice. The red line is the
1 uA limit on the residual.

.. image:: cell_current.png
   :alt: Cell read current over the mismatch run

Cell read current at 1.3 V over 20 mismatch samples at each corner and at 0
and 85 C, from the CI run, on the schematic. The red line is the 5 uA limit.

.. image:: ber_vs_supply.png
   :alt: Modelled read bit-error probability against supply

Modelled read bit-error probability against supply at tt and at ss and 0 C,
from ``make sweep``. The model's decision noise is an estimate from .noise.

Supply sweep
------------

``make sweep`` ran the access, macro and model benches at 1.3, 1.5, 1.8 and
1.95 V, on the circuits and logic of revision bb153ad. This revision adds the
trim cascode to the slice and the bias, squares the strobe and closes SEN and
the column select two taps later, and the sweep was not run again on it.
Every run of that sweep gave its figures, and none failed. Its table is ``doc/data/sweep.csv``.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Supply (V)
     - Access, tt, 27 C (ns)
     - Access, ss, 0 C (ns)
     - Read energy, tt (pJ)
     - Margin / sigma, tt (model)
     - Error bound, tt (model)
     - Error bound, ss, 0 C (model)
   * - 1.3
     - 6.54
     - 8.29
     - 8.36
     - 33
     - 3e-07
     - 3e-07
   * - 1.5
     - 5.41
     - 6.42
     - 10.32
     - 45
     - 3e-07
     - 3e-07
   * - 1.8
     - 5.11
     - 5.29
     - 14.21
     - 62
     - 3e-07
     - 3e-07
   * - 1.95
     - 5.51
     - 5.17
     - 16.95
     - 70
     - 3e-07
     - 3e-07

No draw of the model failed at any supply, so each error figure is the 95%
bound 3/N of its 1e7 draws, and the margin in its own sigmas shows how far
the reads are from failing. Access at tt is 0.4 ns longer at 1.95 V than at 1.8 V.
The cause of that has not been analysed.
