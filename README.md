# uxio-twin

A 2xVDD mixed-voltage output buffer (VDD_int 1.8 V, VDDIO 1.8 or 3.6 V, built only from 1.8 V core
devices) with its PVT detector, and two reusable comparators (StrongARM dynamic, continuous-time with
hysteresis), on the open SKY130 kit. One Python source of truth — frozen, typed dataclasses — emits
every view: the ngspice netlist, GDS, LEF, Verilog-A and Verilog. CI proves the views agree and holds
every measured figure against the specification over corners and Monte Carlo.

## Set-up (fresh machine, two commands)

    export PDK_ROOT=<folder that holds sky130A>
    make install

`make install` builds this checkout's own virtual environment `.venv/` once (the pinned
`requirements.txt`, then the package in editable mode; make re-runs pip only when
`requirements.txt` or `pyproject.toml` change) and runs `uxio doctor`. Every command runs from
`.venv/bin/uxio` (or `.venv/bin/python -m uxio`), so a second checkout never writes into the
first; uxio refuses to run from inside another checkout's folder. `uxio doctor` checks, with a
one-line error each: the tools on PATH (ngspice, OpenVAF, Icarus Verilog iverilog/vvp, Magic,
Netgen, KLayout), ngspice's version (45), that ngspice loads a Verilog-A model compiled by
OpenVAF (OSDI), that Magic loads the sky130A tech file, and the kit files under `$PDK_ROOT`
(models, Magic tech and rc, netgen setup, KLayout DRC deck). Commands that simulate check the
kit and their tools before they start any work. Every package named by the brief is served here
(gdstk from PyPI).

## Main job

    make datasheet

Regenerates the committed views (`views/default/`), runs the short characterization of every block
(`uxio char all --short`: typical plus the slow and fast PVT extremes, and a fixed-seed Monte Carlo),
writes `build/default/<block>/results.json`, `datasheet.md`, its plots and CSV files, then
`uxio check` holds every result against the specification and ends with the open-figures list.
`make datasheet-full` runs the full forms (5 corners x VDD +-10% x -40/27/125 C, MC >= 200 runs),
signs off every laid-out block on its extracted netlist in the full form (`uxio signoff all
--full`), and publishes the datasheets to `datasheets/` (`make publish` re-publishes from the
results already in `build/`). A datasheet shows per spec row the schematic and the extracted
figure ("not extracted" until the sign-off ran), the margin at the worst point, the brief's
sentence once per table, the plots, and links the raw points, Monte Carlo draws and hand
estimates as CSV files beside it. Measured under `taskset -c 0,1`: the StrongARM's full form takes
19 min on the schematic and 44 min more on its whole RC netlist.

Long runs print a line when each point starts and ends (n of N) and, every minute, which points
are still running and for how long. ngspice runs one process per CPU of the affinity mask
(`taskset`; `UXIO_JOBS=N` bounds it), each with one OpenMP thread (`.spiceinit`:
`set num_threads=1`; see `../shared/TOOLCHAIN.md`).

## The open-figures list and the release

`uxio check` ends with ONE list of everything not done: spec rows that FAIL or are NOT MEASURED,
rows below the 20% margin target (LOW MARGIN), blocks not run, laid-out blocks without extracted
figures or with sign-off problems, results of an older netlist (STALE). Margin is the distance
from the worst value to the limit over the limit (over half the window for a min..max row such
as duty cycle; the detector's count of correct points has no margin: all 45 or fail).
`uxio check` exits 0 with rows open (CI prints the list and goes on); `uxio check --strict` exits 1
while the list holds a row, and `make release` refuses.

    make release [VERSION=vX.Y]

cuts the annotated git tag `vX.Y` (default: the next minor after the highest tag) only when the
checkout is committed and the list is empty for every configuration with full-form results
(`make datasheet-full CONFIG=<each>`: a short-form result is itself an open item); otherwise it
prints the list and tags nothing.

## Tests

    make test

Every test runs; none is skipped. A missing input (`../shared` beside the checkout, the kit) is a
failure with its reason. `make test` prints the 15 slowest tests.

## CI

    bash .ci/run

install, views check, `make datasheet`, `uxio agree --short`, `make test`; it ends with the budget
report (each stage's time, the slowest tests) and the open-figures list. Measured on a clean
clone under `taskset -c 0,1`: 36 min 27 s (install 35 s, views 28 s, datasheet 861 s, agree
107 s, tests 1156 s, 254 passed); the limit is 60 minutes.

## The tool

    uxio spec [--json]                   the specification table, brief's figure beside the limit
    uxio netlist BLOCK [--config C]      a block's SPICE netlist
    uxio views [--config C] [--check]    write (or check) the committed views (.spice, .lef, .v,
                                         and the buffer's slew dataset and models: see below)
    uxio char BLOCK|all [--short|--full] [--config C] [--publish]
    uxio check [--config C] [--strict] [--release]
                                         results against the table, then the open-figures list
    uxio publish [BLOCK|all] [--config C]
                                         datasheets from build/ results into datasheets/
    uxio release [--version vX.Y]        tag a release when nothing is open
    uxio agree [--short|--full] [--write-views]
                                         Verilog-A / Verilog views against the transistor netlists,
                                         and the committed views against a fresh fit
    uxio signoff BLOCK|all [--short|--full]
                                         layout -> Magic and KLayout DRC, netgen LVS, Magic RC
                                         extraction, then the block's benches on the extracted netlist
    uxio doctor                          are the tools, their versions and the kit there?

Set `UXIO_JOBS=N` to bound the number of parallel ngspice processes (default: one per CPU of
the affinity mask).
Configurations: `default`, `mcu-gpio` (3.6/1.8 V, 20 pF), `light-load` (5 pF) — see
`src/uxio/configs.py`.

## Layout of the source

    src/uxio/kit/       SKY130 device primitives (typed, validated against the kit's limits)
    src/uxio/circuit/   blocks: one frozen dataclass each, holding parameters and children
    src/uxio/views/     emitters that walk blocks: spice (and gds, lef, veriloga, verilog)
    src/uxio/sim/       the ngspice engine and PVT/MC sweeps
    src/uxio/char/      one characterizer per block: its benches and measurements
    src/uxio/spec/      the specification table, results.json, the checker
    src/uxio/hand/      hand analysis as code (every spec row; docs/hand_analysis.md is generated)
    src/uxio/layout/    own gdstk device primitives, placement, routing (rules in kit/rules.py)
    src/uxio/signoff/   DRC, LVS and PEX runners and the sign-off flow
    src/uxio/agree/     agreement proofs of the behavioural views
    src/uxio/faults/    planted faults, each derived from the same dataclasses
    benches/            ngspice decks (templates with {{placeholders}})
    views/<config>/     committed small views of our own cells, generated (never hand-edited)
    datasheets/         published full-form datasheets
    tests/cases/        test inputs the project writes; tests/fixtures/ files from elsewhere

Results (`results.json`) hold per spec row: `id`, `value`, `unit`, `worst` (corner/temp/supply/seed),
`netlist` (`schematic` or `extracted`), `pass`.

## Decisions worth knowing

- "100 MHz" is a bit rate: 10 ns unit interval (see `docs/hand_analysis.md`, data_rate).
- Multiplicity is emitted as ngspice's `m=`: the kit subcircuits' own `mult` was measured to do
  nothing in the combined model library.
- The spec table is frozen after the milestone-1 hand analysis; no row was revised.
  `tests/cases/frozen_limits.json` guards it.
- The `area` row is the whole buffer's generated layout (every block of the `Buffer` dataclass,
  the PVT detector's comparators included, no pad): its bounding box. Before the whole buffer
  was laid out it was the sum of the laid-out blocks. MiM plates are drawn over each unit's
  devices (met3/capm/met4 above routing on met1/met2, layout/mim.py), and the top packs the
  units in two columns round one routing channel, each unit in the shape (tier count) that
  packs best.
- The buffer's benches start from power-up (every source rises from 0 V, the data start at
  500 ns): with the supplies up, the DC operating point is not unique with the kit's
  `res_xhigh_po` (its body resistance turns negative at a few hundred volts across it; Newton,
  gmin and source stepping each landed there at some corner, VD at 6 V). `uxio char buffer`
  refuses a run whose VD is not where the mode puts it.
- Overstress is the brief's "any transient": the worst oxide pair (G-S, G-D, G-B, D-S) of every
  MOSFET of the output buffer (VDDIO detector, core driver, output stage; its own drivers, every
  leg switching) over PRBS7, OE and receive with an outside driver, AND both power-ups (VDDIO
  0 -> 3.6 V with VDD_int on; VDD_int off and back with VDDIO at 3.6 V); each window is
  reported on its own too. A live VDDIO ramp 1.8 <-> 3.6 V is reported apart, not in the row:
  VDDIO is the board's fixed IO rail, its mode read at power-up (char/buffer_pad.py Stimulus).
  Leakage is measured on the pad side with every leg gate at its off rail (what OE low leaves).
- The buffer's slew rate in closed form (issue 13): `views/<config>/buffer_sr.csv` is a measured
  table (OutputBuffer with the transistor PVT detector's code at each point, 5 corners coded
  P_N/P_P by what their devices measurably do x VDD_int 1.62..1.98 V (5) x -40..125 C (5) x both
  VDDIO modes, rise and fall; its header carries a fingerprint of the netlists, load and bench).
  `buffer_sr.va` (OpenVAF) and `buffer_sr.v` (Icarus) are least-squares fits of ln SR and
  ln delay over a physics basis, re-emitted from the CSV by `uxio views`. When a dataclass
  changes the fingerprint, `uxio views --check` reports the CSV drifted and `uxio views`
  measures it again (about 15 min per distinct design on 2 free cores; configurations with the
  same design share it). `uxio agree` holds both models against fresh transistor runs at
  held-out points (short: 3 points x 2 modes; `--full`: all 25). See agree/buffer_sr.py.
- Planted faults measured inside a characterization (the MP18-opened leakage) are listed by
  `uxio check` as FAULT MISSED while the row's check does not catch them.
- The PVT detector is judged in continuous operation: from power-up, 20 cycles of the 10 ns data
  clock, every cycle's code read; a point is right when its steady code is right and held from
  cycle 10 at the latest. The `detector_code` row counts the full form's 45 points; the short
  form's three points (tt and the hand analysis's two drive extremes) are a figure, so the row
  reads NOT MEASURED there. A fixed-seed Monte Carlo (mismatch on every device) at the tightest
  point gives the fraction right and the margin in sigma. The buffer measures the detector only
  at its own points when the detector's results are of another netlist or lack them.
- A sign-off figure that misses the spec on the extracted netlist stays visible: `uxio check`
  lists it as FAIL [extracted] and the sign-off is not clean.

Generated outputs (GDS, waveforms, extraction, compiled models) go to `build/`, which is ignored.
