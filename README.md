# DENRO

DENRO is a trimmed 4 MHz RC relaxation oscillator hard macro on SKY130. It is the housekeeping clock of a 2.4 GHz low-power radio SoC while the crystal is off or starting. A PTAT current from the bandgap and a CTAT current from a VEB-over-R bias are weighted and summed, and the sum charges two MIM capacitors in turn to a threshold taken from the bandgap, so the frequency f = I_SUM/(2·VTH·C) stays flat over temperature and supply. A 6-bit DAC in the summer trims the process spread of R and C, and a successive-approximation search in synthesisable SystemVerilog finds the code against a 128 MHz tester reference.

## 1. Block diagram

The signal flow is shown below.

    bandgap ─┬─ VBP ─┬──────────────────────► current_summer ── ISUM1, ISUM2 ──► relax_core ──► CLK_OUT (0.2 pF)
             │       └─► ctat_bias ── VBPC ─► current_summer
             ├─ VBP (comparator bias) ───────────────────────────────────────► relax_core
             └─ VTH (0.8 V) ─────────────────────────────────────────────────► relax_core
    denro_trim (SAR) ── TRIM0..5 ──► current_summer ◄── PH1, PH2 ── relax_core

Each block is one SPICE subcircuit in circuits/. The top level, circuits/denro.spice, connects them and carries the estimated wire loads between blocks. relax_core is drawn by a klayout.db script and is simulated from its extracted layout in every whole-circuit bench.

| Block | Function |
|---|---|
| bandgap | pnp_05v5 core with a two-stage Miller op-amp, start-up, PTAT gate line VBP and VTH from a divider |
| ctat_bias | OTA and PMOS pass device forcing VEB4 across R3, CTAT gate line VBPC |
| current_summer | 66 fixed units and a binary DAC of 63 units, each unit a PTAT and a CTAT PMOS, steered into two switched output cascodes |
| relax_core | two MIM capacitors of four units each (1.22 pF), two comparators, NAND latch, switch sequencer, lock-up guard and output buffer; drawn (layout/relax_core.py) |
| denro_trim | two-flip-flop synchroniser, 32-cycle reference count, 6-bit search and rounding, stored-code path (rtl/) |

The pins of the macro are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 V to 1.98 V |
| VSSA | ground | substrate and pnp collectors |
| EN | input | enable, active high |
| TRIM0 to TRIM5 | input | trim code, TRIM5 is the MSB |
| CLK_OUT | output | 4 MHz clock into 0.2 pF |

## 2. Results

Every figure below comes from the transistor schematic (no layout is drawn yet) and from one run of `signoff run signoff/denro.toml` in .ci/run on a clean clone, on 2026-12-24. The corners are tt (25 C, 1.8 V), ss_cold (-40 C, 1.62 V, resistors and capacitors high) and ff_hot (125 C, 1.98 V, resistors and capacitors low). Mismatch rows take the seeded samples that signoff draws at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| trim_frequency (MHz, chosen code), each corner's process at 25 C and 1.8 V | 3.96 to 4.04 | 3.9958 (29) | 3.9921 (57) | 4.0044 (4) | met |
| drift (%) | at most 2.0 | 1.11 | 1.79 | 1.21 | met |
| drift_mismatch (%), 5 samples | at most 2.0 | 1.15 to 1.29 | | | met |
| drift_stretch (%) | at most 1.0 | 1.11 | 1.79 | 1.21 | missed, a stretch goal |
| dac_step_min / dac_step_max (%) | at least 0.2 / at most 2.0 | 0.722 / 1.313 | 0.715 / 1.309 | 0.724 / 1.315 | met |
| dac steps with mismatch (%), 20 samples | at least 0.2 / at most 2.0 | 0.559 / 1.514 (worst) | | | met |
| osc_typical (MHz, code 32) | 3.8 to 4.4 | 4.105 | | | met |
| osc_corners (MHz, code 32) | 3.1 to 5.7 | 4.105 | 3.219 | 5.298 | met |
| duty (%) | 45 to 55 | 49.97 | 49.95 | 49.98 | met |
| duty_mismatch (%) | 45 to 55 | 49.59 to 50.61 | | | met |
| startup_enable (%) | at most 1.0 | 0.0293 | 0.0131 | 0.0122 | met |
| startup_ramp (%) | at most 1.0 | 0.0262 | 0.0125 | 0.0255 | met |
| supply_current (µA) | at most 160 | 66.2 | | | met |
| bandgap_phase_margin (deg) | at least 45 | 60.7 | 64.6 | 56.3 | met |
| ctat_phase_margin (deg) | at least 45 | 71.4 | 67.9 | 62.2 | met |
| bandgap_startup (µs) | at most 15 | 10.67 | 12.61 | 11.21 | met |
| lockup_start (cycles, project row) | at least 6 | 9 | 7 | 12 | met |
| model_agreement, trim_yield (stretch) | | | | | pending: the model is not built yet, so neither is measured |
| logic_bench, logic_reset | | | | | pending: not built yet |
| flow_* | | | | | pending: the flow is not built yet |

The signoff verdict is SIGNOFF OPEN: every item that fails stands in signoff/pending, which also lists each part not built yet (the model, the logic benches, the flow, the layout, the planted faults and the datasheet).

The trim reference of the trim bench is a 128 MHz clock made inside the d_cosim logic wrapper, not a source through a real impedance; the reason is in signoff/pending. VTH is 0.804 V at tt and 25 C and moves by 0.42% from -40 C to 125 C (`make sweep-isum`, schematic, 2026-12-24); the divider ratio puts the bandgap's output near 0.99 V.

### CPU time

The CPU time of each bench at tt is listed in the following table. Each was measured as the user CPU time of `signoff sim signoff/denro.toml BENCH --corner tt --samples 0`, one ngspice thread a run, five benches at a time on this 8-core machine, on 2026-12-24, on the schematic.

| Bench | Simulated time | CPU time (s) | CPU s per simulated µs |
|---|---|---|---|
| osc | 7 µs (3 runs) | 28.6 | 4.1 |
| supply | 2.2 µs | 10.2 | 4.6 |
| startup | 53.5 µs (3 runs) | 150.4 | 2.8 |
| drift | 31.4 µs (11 runs) | 105.9 | 3.4 |
| trim | 66 µs (search and 3.5 µs after it) | 238.3 | 3.6 |
| lockup | 3 µs | 12.8 | 4.3 |
| dac | DC sweep over 64 codes | 58.8 | |
| bg_loop | AC | 1.3 | |
| ctat_loop | AC | 1.3 | |
| bg_start | 2 runs of the bandgap alone | 2.2 | |

The whole circuit takes about 4.1 CPU seconds per simulated µs at tt in the osc bench, and 4.6 in the supply bench, against the plan's budget of 6. The whole .ci/run of that results run, on a clean clone with an empty HOME, took 9.7 minutes of wall time and 62 CPU minutes on 8 cores.

## 3. Use

The project needs the sign-off tool `signoff`, with ngspice, Verilator, Magic, Netgen, KLayout (its Python module under $PYTHON_EXE) and the sky130A PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in signoff/pending, which .ci/run prints after the verdicts.

The make targets are listed in the following table.

| Command | What it does |
|---|---|
| `make` | builds the trim logic for d_cosim and the core's layout, and runs the oscillator bench at tt |
| `make layout` | draws relax_core into build/layout/relax_core.gds |
| `make layout-png` | redraws doc/relax_core_layout.png from that GDS |
| `make test` | runs the tests of the clock measurement |
| `make signoff` | runs `signoff run` on signoff/denro.toml and signoff/relax_core.toml |
| `make sweep-isum` | records I_SUM/VTH from -40 C to 125 C at each corner |
| `make sweep-headroom` | records I_SUM against the ramp voltage at code 63 at each corner |
| `make drift-mismatch` | runs the drift bench with 10 seeded mismatch samples at ss_cold and at ff_hot |
| `make crossings` | runs each block's shortest bench at the four crossings of sweeps/crossings.toml, and drift with its trim code where the passives cross the transistors |

CI (.ci/run) installs what it uses, builds the logic and the layout, runs `make test` and then `signoff run` on each configuration in signoff/, and prints signoff/pending and its own CPU time.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the blocks as hand-written SPICE subcircuits |
| layout/ | relax_core.py, the klayout.db script that draws the core, and plot_layout.py |
| rtl/ | denro_trim and its d_cosim wrappers |
| benches/ | ngspice benches and the scripts that read their records |
| scripts/ | clock_measure.py, the frequency and duty measurement |
| tests/ | tests of the measurement, the generated records they read in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole macro and drawn core), the locked limits and the open items |
| sweeps/ | recorded design sweeps outside sign-off |
| doc/ | design review record, design notes and the picture of the core's layout |
