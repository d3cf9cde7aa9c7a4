# Vicsa

Vicsa is a 256-bit synchronous SRAM macro in SKY130, organised as 64 words of 4 bits in
16 rows by 16 columns of 6T cells. It performs one access per 20 ns clock cycle from 1.3 to
1.95 V and 0 to 85 C. Each of its four sense amplifiers is a Hsu-Ho current-mode amplifier
with a 5-bit sign-and-magnitude current trim, and a small state machine sets the four trim
codes from the amplifiers' own decisions after reset. The design target is a read access of
10 ns at 1.3 V.

Every block is transistors. One column slice (16 cells, precharge, write driver, mux leg
and one trimmed amplifier) is drawn in Magic Tcl, and every bench that holds the slice
simulates its extraction; the rest of the macro is schematics with estimated wire loads.

## Block diagram

```
 CLK   RST_N     A5..A2         A1..A0        D3..D0   WEN  CEN
  |      |         |              |              |      |    |
  |      |   +-----v--------------v--------------v------v----v---+
  +----------> input latches, kit dlxtn, open while CLK is low   |
  |      |   +-----+--------------+--------------+---------------+
  |      |   +-----v------+  +----v-------+      |    +--------------------+
  |      |   | row decode |  | column     |      |    | timing chain       |
  |      |   | 2 x 2:4,   |  | decode 2:4 |      |    | PRE_N WLEN SEN SAE |
  |      |   | 16 drivers |  +----+-------+      |    +---------+----------+
  |      |   +-----+------+       |              |              |
  |      |     WL0..WL15     SEL0..3, WE0..3     |              |
  |      |   +-----v--------------v--------------v--------------v-------+
  |      |   | 4 groups, each 4 columns of 16 cells with precharge,      |
  |      |   | write driver and mux leg on one pair of data lines,       |
  |      |   | Hsu-Ho amplifier with 5-bit trim, output latch -> Q[k]    |
  |      |   +-----+------------------------^------------------^--------+
  |      |         | Q3..Q0                 | T[k][4:0], CAL   | VBP, VCG, VCT
  |      v         v                        |           +------+------+
  +----> vicsa_cal (SystemVerilog) ---------+           | vicsa_bias  |
   REQ ---> four searches in parallel --> READY         +-------------+
```

Bit k of the word lives in columns 4k to 4k+3. CEN and WEN are active low. While CAL is
high the core keeps every word line low, selects column 0 of each group and performs a
dummy read in every cycle.

## Results

Each figure below was printed by the `signoff run` of `.ci/run` on a clean clone of revision
2ca2f7c, and a range covers the corners, temperatures and mismatch samples of that run. The
rows marked (s) come instead from `signoff sim` runs of the sense and model benches on this
revision, whose windows stay open two taps longer; the Design notes name those runs. The
column "from" says whether the figure comes from the model, from a bench that simulated the
extracted slice, or from schematics only. The run and its time are described under Getting
started.

| Figure | Limit | Result | Bench and conditions | From |
|---|---|---|---|---|
| Bits read wrong, every corner | 0 | 0 | macro, 5 corners | extracted slice |
| Bits read wrong at 1.2 V (stretch) | 0 | 0 | macro, tt, 1.2 V | extracted slice |
| Bits written and read back | at least 128 | 128 | macro | extracted slice |
| Calibration cycles | at most 40 | 18 at every corner | macro | extracted slice |
| Read access at 1.3 V | at most 10 ns | 4.88 to 8.07 ns | access, 0 and 85 C, trim held at code 0 | extracted slice |
| Residual offset after trim | at most 1 uA | 0.0021 to 0.54 uA | sense, 16 samples a corner | extracted slice |
| Residual in reads after calibration (project row) | at most 1 uA | 0.19 to 0.56 uA | offset, tt and ff at 85 C, 1.3 V, 4 core samples (16 amplifiers) a corner | extracted slice |
| Offset before trim (reported) | | 0.005 to 5.61 uA, and 9.7 and 23.3 uA in sample 12 at ff_hot and sf_cold, whose comparator decided late (0.005 to 5.61 uA over every sample of the runs marked (s)) | sense | extracted slice |
| Trim step (LSB) at 1.3 V, aimed at 0.3 to 0.8 uA | | 0.30 to 0.49 uA, each the mean of 12 amplifiers | model's amplifier decks | schematic |
| Margin sigma at 1.3 V (stretch) (s) | | 0.720 uA, none missing | sense, tt, 50 samples | extracted slice |
| Read energy | at most 11 pJ | 13.8 pJ, and 14.2 pJ in a `signoff sim macro` run of this revision (s) | macro, tt, 1.8 V | extracted slice |
| Read bit-error probability at 1.3 V | at most 1e-6 | 3e-7 at every corner, the bound of 1e7 draws with none failing | model | model |
| Model samples | at least 1e7 | 1e7 | model | model |
| Model margin sigma at 1.3 V (stretch) | | 0.507 uA | model, tt | model |
| Model against transistors, margin sigma | within 25% | 52%, and 30% against the sense bench's (s) run (not met) | goal model_agreement | model and extracted slice |
| Time left in the strobe window after the comparator decides, reads 1 uA from a trip (project row) (s) | at least 0.5 ns | -1.57 ns at sf, 0 C, -2.78 ns at tt, 0.04 ns at ff, 85 C (not met), 0.91 ns at ss, 0 C and 1.17 ns at fs, 85 C | sense, 16 samples a corner | extracted slice |
| Cell read current at 1.3 V | at least 5 uA | 13.6 to 24.0 uA | cell, 20 samples, 0 and 85 C | schematic |
| Read SNM at 1.3 V | at least 60 mV | 261 to 370 mV | snm, 20 samples, 0 and 85 C | schematic |
| Clamp loop gain | at most 0.9 | 0.054 to 0.088 | sa_loop | schematic |
| Bias start-up from a discharged supply | at most 200 ns | 95 to 132 ns | startup | schematic |
| Bias start-up after 2 us at 0 V (project row) | at most 200 ns | 82 to 131 ns | bias_restart | schematic |
| Residual after 2 us at 0 V and calibration (project row) | at most 1 uA | 0.20 and 0.26 uA | restart, sf, 0 C, 1.3 V, 2 core samples | extracted slice |
| Load current settled after 2 us at 0 V, read once a cycle (project row) | at most 200 ns | 129 ns | restart, as above | extracted slice |
| Windows in order and within CLK high (project row) | 1 | 1 at 1.3 and 1.95 V | timing | schematic |
| Standby current, ff, 85 C, 1.3 V | at most 500 nA (stretch) | 87 uA | standby | extracted slice |
| Logic against the model | 0 failures, at least 100 cases | 0 failures in 260 calibrations | logic | Icarus |
| Logic outputs unknown after reset | 0 | 0 | logic | Icarus |
| Setup slack, slow and fast | at least 0 | 0.339 and 1.531 ns | flow, 5% derate | routed logic |
| Hold slack, slow and fast | at least 0 | 1.651 and 0.123 ns | flow, 5% derate | routed logic |
| Routing violations | 0 | 0 | flow | routed logic |
| Planted faults | caught | 3 of 3 | signoff's fault runs | |
| Slice DRC, LVS, extraction and read and write | clean, match, 0 bits wrong | passed | signoff/vicsa_slice.toml | extracted slice |

The read energy is over the limit and stands in `signoff/pending` with its three recorded
attempts, and so does the comparator's time in the strobe window. In reads at a trip, where
both data lines carry a cell's current, the comparator's inputs sit low at sf and 0 C and it
decides up to 2.3 ns after the strobe, and at 1.8 and 1.95 V the window is only 1.2 and 0.96 ns
long. In three samples at tt and 1.8 V a read of a stored 1 returned 0 at 1 uA from its trip.
The macro bench, whose reads have the whole cell current as input, read every bit right at
every corner in the CI run of 2ca2f7c. The model leaves out the shift of each amplifier's
offset when both data lines carry a cell's current, as they do at the margin's trip, and
stands in `signoff/pending` with three recorded attempts.
The Design notes under `doc/` describe these and the other open items, the
Design review lists the faults found in the plan with their fixes, and the user guide is
`doc/datasheet.rst`.

![The drawn slice: 16 cells above their periphery, the amplifier below](doc/vicsa_slice_layout.png)

The layout plots are drawn by `tools/plot_layout.py` from the GDS that `make layout` writes,
and the macro plot by `tools/plot_macro.py` (it needs matplotlib) from the macro table at tt
of the same CI run.

![The macro bench at tt: READY after calibration, then the pattern on Q3 to Q0](doc/macro_tt.png)

## Getting started

You need ngspice with d_cosim, Verilator, Icarus Verilog, xschem, Magic, OpenROAD with
Yosys and the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the SKY130
PDK under `PDK_ROOT` (default `/opt/pdk`), Python 3 with numpy, and the sign-off command
`signoff`. The plots need matplotlib.
`.ci/run` installs what is missing and runs everything that CI runs.

```
make sim      # build, then run the macro bench at typical with the logic acting
make check    # build, then run the logic's search test and the Python tests
```

`make sim` leaves its logs in `build/sim`. It prints the macro's figures and the rows that
they miss, and it fails only when a simulation fails or gives no figures. The sign-off
command `signoff` is a tool that the project needs: `signoff run signoff/vicsa.toml` signs
off the macro and `signoff run signoff/vicsa_slice.toml` the drawn slice. The last line of
each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

`.ci/run` on a clean clone of revision 3aba0ff took 70 minutes (4199 s) on an 8-thread
machine at 2 GHz: 60 minutes for the rows' runs and 9 for the planted faults,
with the slice's sign-off beside them. It ended SIGNOFF OPEN for the macro, with the read
energy, the comparator's time in the strobe window and the model's agreement in
`signoff/pending`, and SIGNOFF PASS for the slice. Its model printed a margin sigma of
0.507 uA at tt and 1.3 V, and its sense bench 0.720 uA. CI's limit is 120 minutes. The
Design notes (CI over its 120-minute limit) say what each bench costs and why CI's run of an
earlier revision was stopped at that limit. The results table above still quotes the run of
2ca2f7c where it says so.

Runs outside CI are make targets: `make layout` draws the slice, `make sense-diagnostics`
adds the trim step and the late-strobe move to every sense sample, `make convergence` repeats
`access` and `sense` with the tolerance and step ceiling halved, `make crossings` runs each
block's shortest bench at the crossed corners of `benches/crossings.toml`, and `make
residual-cross` reads the residual with codes found at the far ends of the temperature and
supply ranges, `make recalibrate` steps the supply between the ends of its range, requests
a new search and reads the words back, `make reset-in-write` asserts RST_N inside a write and
inside a read and reads every word back, and `make staircase` searches the trip at every trim
code. Their results are recorded in the Design notes. `make sweep` runs the access, macro and
model benches over the supply for the datasheet's curves, which `tools/plot_datasheet.py`
draws from the tables under `doc/data`, and `make flow` takes the logic through the OpenROAD
flow into `build/flow`. The user guide is `doc/datasheet.rst`.

## Operation

Hold RST_N low until the supply is valid. Calibration is shown from a discharged supply and
after 2 us at 0 V with 10 ns supply edges, with RST_N released 2 ns after the supply. The logic
releases its reset on the second falling clock edge after RST_N rises and starts calibration
there. It first waits 8 cycles for the
amplifier bias, then decides the sign of each amplifier's offset at code 0 and tries bits 3
to 0 in turn, keeping a bit where the decision does not flip. CAL then falls, which switches
on a half-unit current on the sign side to round the residual, and READY rises, 18 cycles
after reset release. Accesses may start once READY is high. The logic updates the codes on
the falling edge, half a cycle before the read that tests them, registers that read's
decisions at the next falling edge and uses them at the one after, so each bit takes two
cycles.

The codes hold the offsets at the supply and temperature at which they were found. Read at
the other end of the supply range, they left up to 1.76 uA of residual in `make
residual-cross` on revision 13da1df, so recalibrate after the supply or the temperature has moved. Raise REQ
for one cycle while READY is high, once the new supply and temperature have settled. REQ is
registered at the falling edge, and at the next one CAL rises, READY falls and the codes
return to 0. The logic repeats the bias wait, the sign and the four bits, and READY rises
again 18 cycles after the edge that registered REQ. The stored words are kept, because every word line stays low while
CAL is high. Hold CEN high from the first rising edge after REQ is registered until READY is
high again: a write in that window is lost, and a read returns the amplifiers' calibration
decisions. REQ is ignored during the search, but a REQ still high when READY returns starts
the search again.

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | clock, one access per cycle, inputs latched at the rising edge |
| RST_N | in | active-low reset of the calibration logic |
| REQ | in | active-high recalibration request, registered at the falling edge while READY is high |
| CEN | in | active-low chip enable |
| WEN | in | active-low write enable |
| A5..A2 | in | row address |
| A1..A0 | in | column position within each group |
| D3..D0 | in | write data |
| Q3..Q0 | out | read data, held until the next read |
| READY | out | all four trim codes are final |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by make into `build/` |
| `spice/` | the levels above the leaf cells, as hand-written SPICE |
| `rtl/` | the calibration logic |
| `model/` | the read-error model and the simulations that feed it |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `layout/` | the Magic Tcl script that draws the column slice |
| `benches/` | ngspice testbenches, one for each bench that a row names, and the d_cosim adaptor of the logic under `benches/cosim/` |
| `vicsa/` | the bench sequences and the measurements that the command benches and post scripts make |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | the search test of the logic, the Python tests of the measurements, and the planted faults under `tests/faults/` |
| `tools/` | the clamp-loop cut, the CPU table, the convergence, status and sweep readers, and the plots |
| `doc/` | the datasheet, the design notes, the design review, the plots and the recorded runs under `doc/data` |

## Benches

| Bench | Circuit and method | Prints |
|---|---|---|
| macro | core and logic from a 20 ns supply ramp with reset held, calibration, then a write of every row and column position, each followed by a read of the opposite value in the same column, then the complements | cal_cycles, bits_read, bits_wrong, read_energy_pj |
| access | core with CAL low and every trim bit at 0 from the bench's buffers, accesses from the ninth edge once the bias has settled, both values through the slowest cell | t_access_ns |
| sense | one slice with its group's idle legs and the bias; see below | offset_raw_ua, residual_ua, vbp_move_mv, trim_code, margin_ua, resolve_ns, resolve_window_ns, resolve_margin_ns, and with `make sense-diagnostics` lsb_ua, full_scale_ua, settle_ua |
| offset | core and logic with every word line held low, calibration, then each amplifier's trip searched in reads of column 0, one decision a cycle; see below | residual_ua, trim codes |
| cell | one cell through its mux leg, the real amplifier holding the data lines | iread_ua, idle_ratio, read_fraction, mux_drop_mv |
| snm | one cell's read butterfly with the bitlines at the supply | read_snm_mv |
| sa_loop | one amplifier while sensing, clamp loop broken at a gate, AC | loop_gain, v_dl and each device's margin above saturation |
| startup | vicsa_bias with the four amplifiers' load gates, 10 ns and 100 us ramps | settle_ns |
| bias_restart | the same circuit on from its operating point, 2 us at 0 V, back in 10 ns | settle_ns, vcg_settle_ns, vbn_held_v |
| restart | as offset, but the core starts on, its supplies are at 0 V for 2 us with 10 ns edges while the clock runs, and RST_N rises 2 ns after they return | residual_ua, trim codes, VBP and VCG at the sign decision, settle_ns |
| standby | core with the clock stopped after calibration | idd_na |
| timing | timing chain, decoders and their loads | each window's edges, window_order |
| model | the read-error model; see below | ber, samples, margin_sigma_ua and its parameters |
| logic | the calibration logic's self-checking bench and reset test, in Icarus | failures, cases, unknown_outputs |
| flow | the calibration logic through the stock OpenROAD flow on sky130hd, timed at ss, -40 C, 1.28 V and ff, -40 C, 1.95 V with a 5% derate | four slacks, route_violations |
| slice | the drawn slice alone: write and read a 1 and a 0 | bits_wrong, t_decide_ns |
| write | shortest word-line pulse that writes a cell (no row reads it) | wl_min_ns |

The sense bench first characterises the corner's control edges in a short run with the
core's own clock buffer, input latches, timing chain and column decoder. It then keeps one
ngspice process open through its pipe, so every transient keeps the sample's mismatch, and
replays those edges from sources, which keeps each read cheap. Each transient is one read
that starts from the operating point. The bench follows the calibration logic's own search
over the amplifier's decisions, switching each trial code at the falling edge as the logic
does, then holds a code and brackets the current, drawn from one data line through an nfet
mirror, at which the decision flips. Once the residual's and the margin's trips are found, it
reads 1 uA either side of each and times the comparator from the strobe's rise until its two
outputs stand half the supply apart, against the time until the strobe or SEN falls
(resolve_ns, resolve_window_ns and their least difference, resolve_margin_ns). Outputs that
never part count as deciding at the end of the read. The logic itself does not run in this bench; the macro,
offset and standby benches run its SystemVerilog in co-simulation. The trim step at
full scale (lsb_ua, full_scale_ua) and the move of the decision under a strobe 0.5 ns late
(settle_ua) take about as many reads again as the rows' figures, so `make sense-diagnostics`
searches them outside CI. The model prints each corner's LSB in CI.

The offset bench reads the residual as the core does, one read after another, with the
four amplifiers on the shared bias and the core's own timing. It runs a copy of the core
that `tools/core_wl_off.py` writes with every word line held low, so that no cell conducts,
and a search instrument (`benches/cosim/vicsa_trip_search.sv`) shares the logic's
co-simulation. After READY, at each falling edge the instrument takes each amplifier's
decision and moves a current drawn through an nfet mirror from DL or DLB by successive
approximation, 31.25 nA a step over 9 decisions. `vicsa/offset.py` takes the trip from the
currents that the meters read at each strobe. The restart bench runs the same search 101
cycles later, after the power-down, and `vicsa/restart.py` also reads VBP and VCG at the strobe
of the sign decision against their values in the last read, and the current of a 1 um slice
of one load, biased from VBP, just before each rising edge.

The model (`model/vicsa_ber.py`) takes its parameters from its own simulations at the
corner that signoff gives, on the sense bench's characterised edges. Each of 12 mismatched
amplifiers, with its own bias, trim buffers, idle mux legs and injectors, is searched in a
deck of its own for its raw offset, full-scale trip and half-unit trip, and draws its
mismatch from the corner's seed plus its number. Another deck holds
200 mismatched cells, each on a column cut to its read cell, with the data lines and word line
replayed from a read of the first amplifier. A third finds the amplifier's input-referred
noise from .noise (without KLU), with the word line off and on. Every deck simulates
schematics, and the 15 idle cells of each column are left out. The model then draws 1e7
seeded sets of cell current, raw offset, LSB and half unit from Gaussians fitted to those
tables, runs the logic's own search with decision noise in every decision, reads a stored 0
or 1 with read noise, and counts the reads whose margin falls below zero. Where none fails it
prints the 95% bound 3/N as `ber` and says so. Its noise is an estimate from .noise, because
ngspice's devices are silent in a transient and it has no periodic noise analysis. The trim
weights are taken as 1, 2, 4 and 8 times the LSB, so each bit's own mismatch is not modelled.

