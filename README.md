# uxio-twin

A 2xVDD mixed-voltage output buffer (VDD_int 1.8 V, VDDIO 1.8 or 3.6 V, built only from 1.8 V core
devices) with its PVT detector, and two reusable comparators (StrongARM dynamic, continuous-time with
hysteresis), on the open SKY130 kit. One Python source of truth — frozen, typed dataclasses — emits
every view: the ngspice netlist, GDS, LEF, Verilog-A and Verilog. CI proves the views agree and holds
every measured figure against the specification over corners and Monte Carlo.

## Set-up (fresh machine, two commands)

    export PDK_ROOT=<folder that holds sky130A>
    make install

`make install` installs the Python requirements (`requirements.txt`, the package in editable mode)
and runs `uxio doctor`, which names any missing tool with a one-line error. Tools needed on PATH:
ngspice (45), OpenVAF, Icarus Verilog (iverilog, vvp), Magic, Netgen, KLayout; and the sky130A kit
under `$PDK_ROOT`. Every package named by the brief is served here (gdstk from PyPI).

## Main job

    make datasheet

Regenerates the committed views (`views/default/`), runs the short characterization of every block
(`uxio char all --short`: typical plus the slow and fast PVT extremes, and a fixed-seed Monte Carlo),
writes `build/default/<block>/results.json` and `datasheet.md`, then `uxio check` holds every result
against the specification. `make datasheet-full` runs the full forms (5 corners x VDD +-10% x
-40/27/125 C, MC >= 200 runs) and publishes the datasheets to `datasheets/`.

## Tests

    make test

## The tool

    uxio spec [--json]                   the specification table, brief's figure beside the limit
    uxio netlist BLOCK [--config C]      a block's SPICE netlist
    uxio views [--config C] [--check]    write (or check) the committed views (.spice, .lef, .v)
    uxio char BLOCK|all [--short|--full] [--config C] [--publish]
    uxio check [--config C] [--strict]   results against the table (NOT MEASURED is never a pass)
    uxio agree [--short|--full] [--write-views]
                                         Verilog-A / Verilog views against the transistor netlists,
                                         and the committed views against a fresh fit
    uxio signoff BLOCK [--short|--full]  layout -> Magic and KLayout DRC, netgen LVS, Magic RC
                                         extraction, then the block's benches on the extracted netlist
    uxio doctor                          are the tools and the kit there?

Set `UXIO_JOBS=N` to bound the number of parallel ngspice processes (default: one per core).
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
- The `area` row is judged on the sum of all laid-out blocks.

Generated outputs (GDS, waveforms, extraction, compiled models) go to `build/`, which is ignored.
