# Vicsa

Vicsa is a 256-bit synchronous SRAM macro in SKY130, organised as 64 words of 4 bits in
16 rows by 16 columns of 6T cells. It performs one access per 20 ns clock cycle from 1.3 to
1.95 V and 0 to 85 C. Each of its four sense amplifiers is a Hsu-Ho current-mode amplifier
with a 5-bit sign-and-magnitude current trim, and a small state machine sets the four trim
codes from the amplifiers' own decisions after reset. The design target is a read access of
10 ns at 1.3 V.

This is the first cut: every block is transistors on schematics with estimated wire loads,
and nothing is drawn yet.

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
  |      |         | Q3..Q0                 | T[k][4:0], CAL   | VBP
  |      v         v                        |           +------+------+
  +----> vicsa_cal (SystemVerilog) ---------+           | vicsa_bias  |
         four searches in parallel  --> READY           +-------------+
```

Bit k of the word lives in columns 4k to 4k+3. CEN and WEN are active low. While CAL is
high the core keeps every word line low, selects column 0 of each group and performs a
dummy read in every cycle.

## Results

Every figure below comes from the schematic with estimated wire loads; none comes from an
extracted layout, and the model is not built yet. Each was printed by the `signoff run
signoff/vicsa.toml` that CI made on a clean clone of this revision (bench, corners and samples
as named), and a range covers the corners and mismatch samples of that run.

| Figure | Limit | Result | Bench and conditions |
|---|---|---|---|
| Bits read wrong in the pattern, tt | 0 | 0 | macro, tt, 1.8 V |
| Bits read wrong, every corner | 0 | 0 at tt, ss_cold and sf_cold; 92 at ff_hot, 50 at fs_hot | macro |
| Bits read wrong at 1.2 V (stretch) | 0 | 0 | macro, tt, 1.2 V |
| Bits written and read back | at least 128 | 144 | macro |
| Calibration cycles | at most 40 | 19 at every corner | macro |
| Read energy | at most 11 pJ | 11.53 pJ | macro, tt, 1.8 V |
| Read access at 1.3 V | at most 10 ns | 3.70 to 6.20 ns; no output edge at ff_hot and fs_hot, 85 C | access, 0 and 85 C |
| Residual offset after trim | at most 1 uA | 0.04 to 12.6 uA; no value in 1 of 130 runs | sense, 16 samples a corner, 50 at tt and 1.3 V |
| Offset before trim (reported) | | 0.13 to 18.0 uA | sense |
| Trim step (LSB) | 0.5 uA planned | -0.21 to 1.21 uA | sense |
| Cell read current at 1.3 V | at least 5 uA | 11.6 to 18.8 uA | cell, 20 samples, 0 and 85 C |
| Read SNM at 1.3 V | at least 60 mV | 261 to 370 mV | snm, 20 samples, 0 and 85 C |
| Clamp loop gain | at most 0.9 | 0.383 to 0.447 | sa_loop |
| Bias start-up | at most 200 ns | 110 to 163 ns | startup |
| Standby current, ff, 85 C, 1.3 V | at most 500 nA (stretch) | 24.4 uA | standby |

The macro writes and reads its pattern at tt, ss_cold and sf_cold with the logic's trims
acting. The hot corners read inverted words, the trims do not yet cancel the offsets, and
the bias runs in standby. These and the other open items are described in the Design notes
under `doc/`, and every missed row stands in `signoff/pending` with its figure and reason.
The faults found in the plan, with their fixes, are in the Design review.

![The macro bench at tt: READY after calibration, then the pattern on Q3 to Q0](doc/macro_tt.png)

The plot is drawn by `tools/plot_macro.py` (it needs matplotlib) from the macro table at tt
of that run.

## Getting started

You need ngspice with d_cosim, Verilator, Icarus Verilog, xschem, the SKY130 PDK under
`PDK_ROOT` (default `/opt/pdk`), Python 3 with numpy, and the sign-off command `signoff`.
`.ci/run` installs what is missing and runs everything that CI runs.

```
make sim      # build, then run the macro bench at typical with the logic acting
make check    # build, then run the logic's search test and the Python tests
```

`make sim` leaves its logs in `build/sim`. The whole sign-off is `signoff run
signoff/vicsa.toml`, which took 54 minutes on 8 cores in CI. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

## Operation

Hold RST_N low until the supply is valid. Calibration starts on the clock edge after RST_N
rises. The logic first waits 12 cycles for the amplifier bias, then decides the sign of each
amplifier's offset at code 0 and tries bits 3 to 0 in turn, keeping a bit where the decision
does not flip. CAL then falls, which switches on a half-unit current on the sign side to
round the residual, and READY rises. Accesses may start once READY is high. The codes are
kept until the next reset, so a change of temperature or supply after calibration is not
yet covered (see `signoff/pending`).

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | clock, one access per cycle, inputs latched at the rising edge |
| RST_N | in | active-low reset of the calibration logic |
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
| `bench/` | the d_cosim adaptor of the logic |
| `benches/` | ngspice testbenches, one for each bench that a row names |
| `vicsa/` | the bench sequences and the measurements that the command benches and post scripts make |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | the search test of the logic and the Python tests of the measurements |

## Benches

| Bench | Circuit and method | Prints |
|---|---|---|
| macro | core and logic from a 100 ns supply ramp with reset held, calibration, then a write of every row and column position, each followed by a read of the opposite value in the same column, then the complements | cal_cycles, bits_read, bits_wrong, read_energy_pj |
| access | core and logic, calibration, then both values through the slowest cell | t_access_ns |
| sense | one slice with its group's idle legs and the bias; see below | offset_raw_ua, residual_ua, lsb_ua, margin_ua |
| cell | one cell through its mux leg, the real amplifier holding the data lines | iread_ua |
| snm | one cell's read butterfly with the bitlines at the supply | read_snm_mv |
| sa_loop | one amplifier while sensing, clamp loop broken at a gate, AC | loop_gain, v_dl, vdsat_margin_mv |
| startup | vicsa_bias with the four amplifiers' load gates, 10 ns and 100 us ramps | settle_ns |
| standby | core with the clock stopped after calibration | idd_na |
| timing, write | timing chain stages; shortest word-line pulse that writes a cell (no row reads them) | |

The sense bench first characterises the corner's control edges in a short run with the
core's own clock buffer, input latches, timing chain and column decoder. It then keeps one
ngspice process open through its pipe, so every transient keeps the sample's mismatch, and
replays those edges from sources, which keeps each read cheap. Each transient is one read
that starts from the operating point. The bench follows the calibration logic's own search
over the amplifier's decisions, then holds a code and finds by binary search the current,
drawn from one data line through an nfet mirror, at which the decision flips. The logic
itself does not run in this bench; the macro and access benches run it on transistors.
