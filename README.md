# DENRO

DENRO is a trimmed 4 MHz RC relaxation oscillator hard macro on SKY130. It is the housekeeping clock of a 2.4 GHz low-power radio SoC while the crystal is off or starting. A PTAT current from the bandgap and a CTAT current from a VEB-over-R bias are weighted and summed, and the sum charges two MIM capacitors in turn to a threshold taken from the bandgap, so the frequency f = I_SUM/(2·VTH·C) stays flat over temperature and supply. Two hinge currents, one above about 67 C and one below about 16 C, pull VTH down at both ends of the range and take out the curvature that the sum leaves. A 6-bit DAC in the summer trims the process spread of R and C, and a successive-approximation search in synthesisable SystemVerilog finds the code against a 128 MHz tester reference. A 4-bit slope trim moves current between PTAT-only and CTAT-only units of the summer, and the same logic sets it at a second, hot test insertion for parts that are tested at two temperatures.

## 1. Block diagram

The signal flow is shown below.

    bandgap ─┬─ VBP ─┬──────────────────────► current_summer ── ISUM1, ISUM2 ──► relax_core ──► CLK_OUT (0.2 pF)
             │       └─► ctat_bias ── VBPC ─► current_summer
             ├─ VBP (comparator bias) ───────────────────────────────────────► relax_core
             └─ VTH (0.8 V) ─────────────────────────────────────────────────► relax_core
                   ▲
    curvature ─────┘ IHOT, ICOLD (VBP and VBPC in)
    denro_trim (SAR) ── TRIM0..5, SLOPE0..3 ──► current_summer ◄── PH1, PH2 ── relax_core

Each leaf block is one SPICE subcircuit in its own file in circuits/. bandgap joins bandgap_amp and bandgap_core, and ctat_bias joins ctat_ota and ctat_core, so that each loop bench breaks its loop between two drawn halves. The top level, circuits/denro.spice, connects the blocks and carries the estimated wire loads and the VDDA straps between them. Every leaf but current_summer is drawn by a klayout.db script in layout/ and is simulated from its merged extracted netlist in every bench.

| Block | Function |
|---|---|
| bandgap_amp | two-stage Miller amplifier of the bandgap, nlvt input pair, output VBP; drawn |
| bandgap_core | pnp_05v5 core (Q1 and eight Q2 units in a common-centroid array), PTAT mirrors, output branch, VTH divider and start-up; drawn |
| ctat_ota | degenerated single-stage OTA driving VBPC; drawn |
| ctat_core | pnp Q4, pass device of 66 units and R3, forcing VEB4 across R3; drawn |
| curvature | two rectified differences of PTAT and CTAT units, each about 20 nA at its end of the range, sunk from VTH; drawn |
| current_summer | 64 fixed units and a binary DAC of 63 units, each unit a PTAT and a CTAT PMOS, and a binary slope trim of 15 quarter units of each kind that sends either the PTAT or the CTAT half of each segment to the output, steered into two switched output cascodes |
| relax_core | two MIM capacitors of four units each (1.22 pF), two comparators, NAND latch, switch sequencer, lock-up guard and output buffer; drawn |
| denro_trim | two-flip-flop synchroniser, 32-cycle and 256-cycle reference counts, 6-bit frequency search and 4-bit slope search with rounding, stored-code paths (rtl/) |

The views of each block are given in the following table. The merged extracted netlist is Magic's extraction of the drawn GDS (capacitance only), with identical parallel units merged back into one instance with m = mult = N, made by `make layout` in the same step that draws the GDS.

| Block | Schematic | Layout | Simulated as | Model |
|---|---|---|---|---|
| bandgap_amp, bandgap_core | circuits/bandgap_amp.spice, circuits/bandgap_core.spice | layout/bandgap_amp.py, layout/bandgap_core.py | merged extraction | VTH, I_PTAT terms |
| ctat_ota, ctat_core | circuits/ctat_ota.spice, circuits/ctat_core.spice | layout/ctat_ota.py, layout/ctat_core.py | merged extraction | I_CTAT terms |
| curvature | circuits/curvature.spice | layout/curvature.py | merged extraction | VTH hinges |
| current_summer | circuits/current_summer.spice | not drawn | schematic | I_SUM(code, T, V), slope term |
| relax_core | circuits/relax_core.spice | layout/relax_core.py | merged extraction | K, t_d |
| denro (top level) | circuits/denro.spice | not drawn | leaves as above | model/denro_osc.sv |

The pins of the macro are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 V to 1.98 V |
| VSSA | ground | substrate and pnp collectors |
| EN | input | enable, active high |
| TRIM0 to TRIM5 | input | trim code, TRIM5 is the MSB |
| SLOPE0 to SLOPE3 | input | slope code, SLOPE3 is the MSB, code 8 nominal |
| CLK_OUT | output | 4 MHz clock into 0.2 pF |

## 2. Results

The whole-circuit figures below come from the merged extracted layouts of the six drawn leaves (Magic capacitance) with the schematic of current_summer, from one run of `signoff run signoff/denro.toml` in .ci/run on a clean clone of commit 63c3133 (the bias drawn as five leaves), on 2026-12-25; the clean-clone run of commit 708fd6a, whose osc bench skips codes 0 and 63 in mismatch samples and is otherwise the same, is listed in section 2.3, as is that of commit f53d3bb, the same benches, whose figures are the same. The datasheet, doc/datasheet.rst, gives the main figures with the pins, the production trim procedure and the curves. The corners are tt (25 C, 1.8 V), ss_cold (-40 C, 1.62 V, resistors and capacitors high) and ff_hot (125 C, 1.98 V, resistors and capacitors low). Mismatch rows take the seeded samples that signoff draws at tt. Every drift row is signed off at the nominal slope code 8, which a part tested at one temperature keeps. The sign-off tool reports the rows as met on the schematic because current_summer is still a schematic.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| trim_frequency (MHz, chosen code), each corner's process at 25 C and 1.8 V | 3.96 to 4.04 | 4.0099 (28) | 3.9991 (54) | 4.0140 (5) | met |
| drift (%) | at most 2.0 | 0.174 | 0.216 | 0.283 | met |
| drift_mismatch (%), 5 samples | at most 2.0 | 0.117 to 0.434 | | | met |
| drift_stretch (%) | at most 1.0 | 0.174 | 0.216 | 0.283 | met, a stretch goal |
| dac_step_min / dac_step_max (%) | at least 0.2 / at most 2.0 | 0.780 / 1.515 | 0.777 / 1.513 | 0.781 / 1.516 | met |
| dac steps with mismatch (%), 20 samples | at least 0.2 / at most 2.0 | 0.441 / 1.652 (worst) | | | met |
| osc_typical (MHz, code 32) | 3.8 to 4.4 | 4.172 | | | met |
| osc_corners (MHz, code 32) | 3.1 to 5.7 | 4.172 | 3.295 | 5.465 | met |
| duty (%) | 45 to 55 | 49.99 | 49.95 | 50.00 | met |
| duty_mismatch (%) | 45 to 55 | 49.57 to 50.49 | | | met |
| startup_enable (%) | at most 1.0 | 0.0129 | 0.0206 | 0.0058 | met |
| startup_ramp (%) | at most 1.0 | 0.0130 | 0.0229 | 0.0058 | met |
| supply_current (µA) | at most 160 | 86.7 | | | met |
| bandgap_phase_margin (deg), extracted halves | at least 45 | 58.4 | 62.7 | 54.1 | met |
| ctat_phase_margin (deg), extracted halves | at least 45 | 69.9 | 65.9 | 61.0 | met |
| bandgap_startup (µs), extracted halves | at most 15 | 11.01 | 13.96 | 11.11 | met |
| lockup_start (cycles, project row) | at least 6 | 10 | 7 | 12 | met |
| curvature_settle (µs, project row), hinge currents within 0.5 nA after enable | at most 10 | 6.54 | 8.33 | 6.92 | met |
| curvature_leak (nA, project row), the hinge that is off at the far end of the range | at most 1.0 | 0.044 | 0.039 | 0.054 | met |
| slope_step_min / slope_step_max (%, project rows), change of f(125 C)/f(-40 C) for one slope step at trim code 32 | at least 0.08 / at most 0.18 | 0.121 / 0.123 | 0.122 / 0.123 | 0.120 / 0.123 | met |
| slope_range (%, project row), slope code 0 to 15 | at least 1.5 | 1.845 | 1.849 | 1.839 | met |
| slope_isum25 (%, project row), largest change of I_SUM at 25 C over the slope codes | at most 0.15 | 0.067 | 0.066 | 0.069 | met |
| model_agreement (%), model against the whole circuit at codes 0, 32 and 63 | at most 0.5 | 0.009 | 0.077 | 0.017 | met |
| model_defaults (%, project row), the model with the defaults of its file against the whole circuit at codes 0, 32 and 63, at tt | at most 0.5 | 0.009 | | | met |
| trim_yield (%), 200 model mismatch samples trimmed within 1% | at least 99 (stretch) | 100 | 100 | 100 | met |
| slope_trim_share (%, project row), 200 model samples within 0.5% over temperature and supply after both insertions | at least 99 (stretch) | 100 | 100 | 100 | met |
| logic_bench (failures), 20 cases around the model, no analog corner | 0 | 0 | | | met |
| logic_reset (unknown output bits at 25 checkpoints, Icarus) | 0 | 0 | | | met |
| flow_setup_slow / flow_hold_slow (ns), routed, 5% derate | at least 0 | 0.634 / 0.295 | | | met |
| flow_setup_fast / flow_hold_fast (ns), routed, 5% derate | at least 0 | 2.325 / 0.104 | | | met |
| flow_violations (routing and antenna) | 0 | 0 | | | met |

The model rows come from the real-number model fitted at each corner (model/denro_osc.sv and the model bench), except model_defaults, which runs the model with the defaults of its file and no overrides, and comes from `signoff sim` of the model bench at tt on commit 638d95f, where the defaults were fitted again (design notes, section 1.8); the clean-clone CI run of commit 5b84696 gave the same 0.009%, and its faults check gave the failure counts of the logic faults below. The logic rows come from Icarus around the model with its defaults, and the flow rows from denro_trim routed by OpenROAD-flow-scripts on sky130_fd_sc_hd at 128 MHz (123.4 µm by 123.4 µm, 933 cells, 121 flip-flops). The signoff verdict of signoff/denro.toml is SIGNOFF PASS. With the bias still schematic, before it was written in drawn form, the drift was 0.082%, 0.334% and 0.182% at the three corners (the clean-clone run of commit c8c53fe); the drawn form's R2 of 19 segments and the pass device of 66 units move it to 0.174%, 0.216% and 0.283% (design notes, section 1.11), and the knees of the hinges to about 67 C and 16 C. After both insertions the model's 200 samples lie within 0.40%, 0.35% and 0.46% at the three corners, against 0.55%, 0.47% and 0.59% after the 25 C insertion alone (model bench, slope_trim_worst_pct and single_trim_worst_pct, the clean-clone CI run of commit 52cc603). The model's samples carry no spread of the hinge knees. signoff/pending still lists, under the project's own keys, the figures short of the design's aims (the supply spread at ss_cold, the drawn core's delay, the bandgap's settling after a supply ramp at ss_cold, CI's CPU time), the trim bench's internal reference, the whole-circuit slope search, which runs outside CI, and the drawing of current_summer and the top cell. The planted faults were each caught in the faults check of the same run, as listed in the following table.

| Fault | Caught by |
|---|---|
| the DAC's MSB segment one unit short (tests/faults/dac_msb_short.patch) | dac_step_min, -0.05% at ss_cold |
| the logic's measurement window one edge short (tests/faults/window_one_edge_short.patch) | logic_bench, 646 failures on the defaults of commit 638d95f (645 before) |
| the hot slope search aimed at a fixed 8192 counts instead of the stored count (tests/faults/slope_aims_1024.patch) | logic_bench, 18 failures |
| the second output cascode 0.8 µm wide instead of 8 µm (tests/faults/summer_cascode_narrow.patch) | model_agreement, 1.6% to 18.5% over the corners |
| the second comparator's inputs swapped in the layout (signoff/relax_core.toml) | LVS |
| every R3 segment of ctat_core drawn 58.5 µm for 59 µm (signoff/ctat_core.toml) | r3_units, 15.84 to 15.88 over the corners |

### 2.1 The drawn cells

Six leaf cells are drawn, each by a short klayout.db script in layout/ that shares layer numbers and a few primitives with the others through layout/primitives.py. Their sizes and pictures are given in the following table.

| Cell | Size (µm) | Area (µm²) | Picture |
|---|---|---|---|
| relax_core | 146.3 by 61.5 | 9003 | doc/relax_core_layout.png |
| bandgap_amp | 240.7 by 83.8 | 20179 | doc/bandgap_amp_layout.png |
| bandgap_core | 122.3 by 134.7 | 16482 | doc/bandgap_core_layout.png |
| ctat_ota | 230.3 by 77.7 | 17904 | doc/ctat_ota_layout.png |
| ctat_core | 90.9 by 71.7 | 6513 | doc/ctat_core_layout.png |
| curvature | 85.3 by 53.5 | 4557 | doc/curvature_layout.png |

The matching that the netlists assume is drawn as follows. In bandgap_core, Q1 sits in the centre of a 3 by 3 array of the kit's pnp cell with the eight Q2 units around it, inside a ring of Q3 and 15 dummies; the 117 mirror units of XMA, XMB and XMC are three rows that each run A B C in turn, offset by one from row to row, with dummies at the row ends; R1's two strips sit symmetrically in the middle of R2's nineteen, and RA's four strips are spread through RB's seventeen, each array with a dummy strip at both ends. In bandgap_amp the input pair is ABBA ABBA and XM3 and XM4 lie mirrored in the middle of XM5's twenty fingers. In ctat_ota the load pair is ABBA ABBA and the tails are interleaved about the bias device, with RS point-symmetric between them. ctat_core's R3 is drawn from R1's segment in R1's orientation, with dummy strips, and Q4 sits in the middle of eight dummy pnp cells. In curvature the PTAT and CTAT units of each hinge are interleaved in one row, the NMOS mirrors are ABAB, and each output copy sits in the middle of its diode. Every dummy has all its terminals on one rail, so LVS drops it, and VDDA and VSSA each enter a cell on one strap, for the star of circuits/denro.spice.

Each drawn cell has its own configuration of kind analog (signoff/NAME.toml with the locked corners of signoff/NAME.limits.toml): zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and project rows on the cell alone at the three corners, simulated from its merged extracted netlist. The two amplifiers' offset rows also hold 30 seeded mismatch samples at tt, and `make leaf-mismatch` runs every leaf's bench with 30 samples at ss_cold and ff_hot (section 2.2). The other rows judge the leaf without mismatch, as checks of its drawn ratios, and under mismatch they spread beyond their windows (signoff/pending, leaf_rows_mismatch). The rows are given in the following table, from the runs of those configurations in the clean-clone CI run of commit 63c3133; the two rows of systematic offset were added after it and come from `signoff run` of their configurations on the same layouts.

| Cell | Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| relax_core | core_delay (ns), ramp crossing VTH to the CLK_OUT edge at 10 µA | at most 12 | 6.35 | 7.61 | 5.38 | met |
| bandgap_amp | amp_offset (mV, 1 sigma of 30 seeded samples), input offset with its output at the core's VBP | at most 1.0 | 0.76 | | | met |
| bandgap_amp | amp_offset_nominal (mV), the same offset without mismatch | at most 0.2 | 0.022 | 0.018 | 0.031 | met |
| bandgap_core | core_vth (V), its loop closed by a bench amplifier | 0.78 to 0.82 | 0.7994 | 0.7982 | 0.7933 | met |
| ctat_ota | ota_offset (mV, 1 sigma of 30 seeded samples), input offset with VBPC at the pass device's level | at most 4.0 | 3.14 | | | met |
| ctat_ota | ota_offset_nominal (mV), the same offset without mismatch | at most 2.0 | 1.37 | 1.15 | 1.59 | met |
| ctat_core | r3_units, R3 in units of its own segment from VEB and I_CTAT | 15.9 to 16.1 | 15.998 | 16.017 | 15.973 | met |
| curvature | knee_hot / knee_cold, CTAT to PTAT unit current at each knee (10/14 and 8/8 by design) | 0.70 to 0.74 / 0.97 to 1.03 | 0.7206 / 0.9899 | 0.7210 / 0.9899 | 0.7209 / 0.9887 | met |

The planted layout faults are each caught by their configuration's faults check. The second comparator's inputs swapped in relax_core fail LVS. Every R3 segment of ctat_core drawn 58.5 µm for 59 µm (tests/faults/r3_segments_short.patch) is 0.85% short, which LVS passes inside its 1%, and fails r3_units at 15.84 to 15.88. A string one whole segment short, the slip first planned, fails LVS itself, because the sign-off's LVS compares the length of a merged series string (design notes, section 1.11).

Magic finds 49 fF and 52 fF of wiring on the two ramps of relax_core. The drawn delay is still well above the schematic's, mostly from wiring on the comparators' inner nodes. The comparator outputs set the phase latch directly, with no inverter or gating gate between, because each gate on that edge is slower at 1.62 V and moved the frequency with the supply (design notes, section 1.7).

### 2.2 Recorded runs outside sign-off

The recorded targets run on the drawn bias leaves, commit 63c3133 (2026-12-25), are given in the following table. Extracted means the merged extractions of every drawn leaf with the schematic of current_summer. `make ptat-mismatch` now reads I_PTAT from a bench copy of the core's 39-unit mirror, because the drawn R1 is a string whose extracted devices carry no schematic names, and its seeded samples are not the same parts on the extraction and on the schematic, because the merged netlist orders its devices otherwise.

| Run | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `make ptat-mismatch`, 30 samples, extracted | amplifier offset VA less VB (mV, 1 sigma) | 0.77 | 0.76 | 0.77 |
| `make ptat-mismatch`, 30 samples, extracted | hot-to-cold ratio of I_PTAT / of I_SUM at code 32 (%, 1 sigma) | 0.91 / 0.30 | 0.91 / 0.31 | 0.90 / 0.29 |
| `make ptat-mismatch`, 30 samples, schematic | amplifier offset VA less VB (mV, 1 sigma) | 0.90 | 0.90 | 0.90 |
| `make ptat-mismatch`, 30 samples, schematic | hot-to-cold ratio of I_PTAT / of I_SUM at code 32 (%, 1 sigma) | 0.96 / 0.25 | 0.96 / 0.25 | 0.95 / 0.24 |
| `make leaf-mismatch`, 30 samples, extracted (tt from the rows of section 2.1) | bandgap_amp offset (mV, 1 sigma), limit 1.0 | 0.76 | 0.79 | 0.76 |
| `make leaf-mismatch`, 30 samples, extracted | ctat_ota offset (mV, 1 sigma), limit 4.0 | 3.14 | 3.42 | 2.80 |
| `make leaf-mismatch`, 30 samples, extracted | core_vth (V), row 0.78 to 0.82 | | 0.790 to 0.805 | 0.786 to 0.799 |
| `make leaf-mismatch`, 30 samples, extracted | r3_units, row 15.9 to 16.1 without mismatch | | 15.85 to 16.13 | 15.81 to 16.08 |
| `make leaf-mismatch`, 30 samples, extracted | knee_hot / knee_cold, rows 0.70 to 0.74 / 0.97 to 1.03 without mismatch | | 0.702 to 0.753 / 0.946 to 1.023 | 0.708 to 0.743 / 0.959 to 1.011 |
| `make drift-mismatch`, 10 samples, extracted | drift (%), every sample within 1 | | 0.16 to 0.45 | 0.13 to 0.58 |
| `make drift-mismatch`, extracted | trim codes, supply spread (%), largest cycle-to-cycle change of the period (%) | | 53 to 56, 0.21 to 0.27, at most 0.052 | 4 to 6, 0.13 to 0.16, at most 0.016 |
| `make corner-mismatch`, 10 samples, extracted | duty (%), row duty_corner_mismatch, limit 45 to 55 | | 49.50 to 50.46 | 49.59 to 50.52 |
| `make corner-mismatch`, extracted | smallest / largest DAC step (%), limits at least 0.2 / at most 2.0 | | 0.302 to 0.772 / 1.499 to 1.618 | 0.549 to 0.775 / 1.505 to 1.592 |
| `make corner-mismatch`, extracted | f at code 32 (MHz), largest cycle-to-cycle change of the period (%), DAC settling within a hold (ppm) | | 3.26 to 3.34, at most 0.101, at most 94 | 5.42 to 5.54, at most 0.029, at most 4 |

All 330 records of `make drift-mismatch` were read cycle by cycle: every cycle that the bench reads, from 0.8 µs, lies within 0.039% of its record's mean, while the first cycle after the `.ic` release lies up to 0.85% away, and no point started from a transient operating point. The worst sample, 0.58% at ff_hot (sample 10), is worst at -40 C; the locked drift limit is 2% and the stretch aim 1%, and the slope trim of a two-temperature part takes such a tilt out.

The same targets before the bias was drawn are given below. `make drift-mismatch` and `make corner-mismatch` ran on the circuits and benches of commit 67198eb, with the redrawn slope units at the nominal slope code 8 (extracted core, 2026-12-25), and their figures are given in the following table.

| Run | Figure | Result |
|---|---|---|
| `make drift-mismatch`, 10 samples at ss_cold | drift (%) | 0.14 to 0.48, every sample within 1 |
| `make drift-mismatch`, 10 samples at ff_hot | drift (%) | 0.10 to 0.37, every sample within 1 |
| `make drift-mismatch`, both corners | trim codes, supply spread (%) | 54 to 56 and 5 to 7, 0.12 to 0.28 |
| `make drift-mismatch`, both corners | largest cycle-to-cycle change of the period (%), points started from a transient operating point | at most 0.142, none |
| `make corner-mismatch`, 10 samples at ss_cold and at ff_hot | duty (%), row duty_corner_mismatch | 49.60 to 50.65 (limit 45 to 55), met |
| `make corner-mismatch`, both corners | smallest / largest DAC step (%), rows dac_step_min_corner_mismatch and dac_step_max_corner_mismatch | 0.299 to 0.779 / 1.497 to 1.782 (limits at least 0.2 / at most 2.0), met |
| `make corner-mismatch`, both corners | f at code 32 (MHz), largest cycle-to-cycle change of the period (%), DAC settling within a hold (ppm) | 3.24 to 3.31 and 5.34 to 5.44, at most 0.102, at most 67 |

The smallest DAC step under mismatch, 0.299% in ss_cold sample 10, lies well below the 0.564% of the 20 tt samples of the sign-off run; the deck prints the smallest step and not its code, so the code was not read. The figures of `make drift-mismatch` before the slope trim, `make curvature-mismatch` and `make crossings`, run on the circuits and benches of commit cbf3b9c (extracted core, 2026-12-25), are given in the following table.

| Run | Figure | Result |
|---|---|---|
| `make drift-mismatch` before the slope trim, 10 samples at ss_cold | drift (%) | 0.18 to 0.57, every sample within 1 |
| `make drift-mismatch` before the slope trim, 10 samples at ff_hot | drift (%) | 0.17 to 0.46, every sample within 1 |
| `make drift-mismatch`, both corners | trim codes, supply spread (%) | 55 to 56 and 6 to 7, 0.12 to 0.31 |
| `make drift-mismatch`, both corners | largest cycle-to-cycle change of the period (%) | at most 0.139 |
| `make curvature-mismatch`, 10 samples at ss_cold and at ff_hot | knees, hot and cold (C, 1 sigma) | 55.3 to 67.3 (3.0 K) and 4.3 to 16.6 (3.9 K) |
| `make curvature-mismatch`, both corners | hinge currents at 125 C and -40 C (nA) | 16.4 to 27.3 and 17.5 to 29.5 |
| `make curvature-mismatch`, both corners | hinges settled after enable (µs), off hinge (nA) | 3.9 to 5.7, at most 0.054 |
| `make crossings`, ss_cold_low_rc (ss, low R and C) | trim code at 25 C and 1.8 V, drift (%), supply spread (%) | code 5, 0.21, 0.10 |
| `make crossings`, ff_hot_high_rc (ff, high R and C) | trim code at 25 C and 1.8 V, drift (%), supply spread (%) | code 58, 0.12, 0.15 |
| `make crossings`, all four crossings | bandgap and CTAT phase margin (deg) | 52.7 to 70.6 |
| `make crossings`, all four crossings | bandgap start-up (µs) | 11.4 to 12.8 |
| `make crossings`, all four crossings | DAC steps (%) | 0.777 to 1.515 |
| `make crossings`, all four crossings | duty (%), largest period change (%) | 49.89 to 50.02, at most 0.10 |
| `make crossings`, all four crossings | start-up node of the bandgap, of ctat_bias (mV, highest after 1 µs) | at most 24.3, at most 13.3 |
| `make crossings`, all four crossings | hinge currents at 125 C and -40 C (nA), knees (C) | 18.0 to 24.5 and 19.0 to 25.9, 62.1 to 62.7 and 10.6 to 10.9 |
| `make crossings`, all four crossings | VTH lowered at -40 C and 125 C (%), hinges settled after enable (µs), off hinge (nA) | 0.91 to 0.92 and 0.93 to 0.95, 4.6 to 5.3, at most 0.05 |

Without the curvature cell the same targets gave 1.00% to 1.44% at ss_cold and 0.92% to 1.19% at ff_hot (commit b28f0f0). All 330 records of the twenty samples were read cycle by cycle. The first cycle lies up to 0.20% below its record's mean and the last four cycles of every record stay within 0.037% of each other, which is the settling listed in signoff/pending (drift_record_settling).

The slope trim's recorded targets ran on the circuits and logic of commit 689163d (extracted core, 2026-12-25), with the tester storing the 25 C count plus 12 counts, and are given in the following table. `make slope-drift` carries out the logic's slope search in the deck's control script with 2.4 µs records at 125 C, each count taken from the record's frequency, and then runs the drift bench's points at each sample's own codes.

| Run | Figure | Result |
|---|---|---|
| `make slope-drift`, 10 samples at ss_cold | drift after both insertions (%), slope codes | 0.15 to 0.32, codes 0 to 7, every sample within 0.5 |
| `make slope-drift`, 10 samples at ff_hot | drift after both insertions (%), slope codes | 0.19 to 0.37, codes 5 to 8, every sample within 0.5 |
| `make slope-drift`, both corners | supply spread (%) | 0.12 to 0.28 |
| `make slope-drift`, both corners | largest cycle-to-cycle change of the period (%), points started from a transient operating point | at most 0.141, none |
| `make slope-search`, tt | codes and count found by denro_trim in d_cosim | trim code 29, count 8217 stored as 8229, slope code 6, no flag; 127.8 µs for the 25 C insertion and 325.1 µs for the 125 C one |
| `make slope-search`, tt | f at -40 C and 125 C against 25 C, 1.8 V, after both insertions, read with both codes from the store at power-up (%) | +0.176 and -0.139 (row slope_search_drift, at most 0.5, met) |

The same targets on the first slope units, stacks of four 1 µm by 8 µm devices (commits 45ee861 to c8078e8, `make slope-drift` with the shunt of commit 72803b0), gave 0.13% to 0.50% at ss_cold, where sample 5 read 0.501% at -40 C and 1.62 V, and 0.16% to 0.43% at ff_hot, and `make slope-search` found trim code 29, count 8213 and slope code 6, with +0.154% and -0.129%. The seeded samples of the two circuits are not the same parts: a sample's period at code 63 moved by up to 1% between the runs, against 0.05% for the circuit without mismatch, so the kit's draws fell differently, and the worst sample of ten moves with them. A first run of `make slope-drift` with the hot search aimed at the stored count itself gave 0.17% to 0.53% at ss_cold and 0.11% to 0.32% at ff_hot, and in that run and the next, ff_hot samples 1 and 3 lost their operating point and ran past the 30-minute limit; the deck has since put a 1 TOhm shunt on every node, as the model bench does (design notes, section 1.10).

The drift bench also prints the supply spread, the largest change of f between 1.62 V and 1.98 V at one temperature. On the extracted leaves it is 0.09% at tt, 0.24% at ss_cold and 0.14% at ff_hot (the CI run above), against an aim of 0.2%. The ss_cold figure stays in signoff/pending after three recorded attempts, because the bias chain runs 0.19% to 0.28% fast at 1.62 V at every corner while the core's delay pulls 0.53% the other way at ss and -40 C but only 0.05% at ff and 125 C (design notes, section 1.7).

The supply current of each block, and the supply current with EN low, come from `make supply-blocks` and `make supply-off` (extracted core, the circuits of commit a9451bb, before the curvature cell's units were raised), given in the datasheet, sections 4.1 and 4.2. At tt the blocks draw 13.40 µA (bandgap), 7.63 µA (ctat_bias), 1.05 µA (curvature), 15.95 µA (current_summer) and 47.60 µA (relax_core, with its output buffer), 85.64 µA in all. The larger hinge units of commit cbf3b9c raise the total to 86.49 µA (supply bench). With EN low the macro draws 7.1 nA at tt, 0.54 nA at ss_cold and 5.45 µA at ff_hot, almost all of it in off short-channel PMOS of relax_core and the summer.

The osc bench also prints the highest voltage of the start-up nodes of the bandgap and ctat_bias after the first microsecond. They stay at or below 24.5 mV and 13.5 mV at the three corners and in the ten tt samples of the CI run, so neither start-up device pulls on its gate line once the bias has settled.

Three more recorded targets were run on the circuits of commit 104c6ea, before the curvature cell. `make ptat-mismatch` (schematic) ran 30 seeded samples of the bandgap's I_PTAT from -40 C to 125 C at each corner: the amplifier's offset (VA less VB) spreads by 0.84 mV (1 sigma), the hot-to-cold ratio of I_PTAT by 0.85% and that of I_SUM at code 32 by 0.23%, at every corner. `make model-mismatch` ran the model bench on three seeded samples at ss_cold and at ff_hot (extracted core), where the model is fitted to each sample's own blocks, and with the bench's copies of the summer's output stage held at their nominal devices (commit 836a362) gave 0.059% to 0.219% at ss_cold and 0.067% to 0.114% at ff_hot, within the 0.5% of model_agreement, whose locked row runs no samples (design notes, section 1.8). Run again on the model with hinge terms (commit cbf3b9c, extracted core), the same target gave 0.049% to 0.111% at ss_cold and 0.022% to 0.026% at ff_hot, trim_yield 100% in every sample, and model drift of 0.16% to 0.31%. In one ss_cold sample a grid point at 65 C lay 7.2% off the fitted curve and was solved again alone, after which the fit left 0.005%. `make jitter` (schematic) estimates the period jitter from .noise at 263 ps rms at tt, 240 ps at ss_cold and 301 ps at ff_hot (datasheet, section 8), after checking that the kit's poly resistors give 4kTR of noise in ngspice.

The trim reference of the trim bench is a 128 MHz clock made inside the d_cosim logic wrapper, not a source through a real impedance; the reason is in signoff/pending. Two later clean-clone CI runs (commits 754d6f1 and 37dc91a) found code 31 at tt with the same deck and library, because ngspice's Verilator shim runs a `--timing` library on a freed simulation context. That library is now built from a copy of the shim whose context stays alive, and the clean-clone CI run of commit 95aff95, the first with that build, found code 29 at tt again (design notes, section 1.4).

### 2.3 CPU time

The clean-clone runs of .ci/run, each with an empty HOME, are listed in the following table. CPU minutes are user and system time of the run and its children. The hosts, all 8-core machines of the same kind, differ by about 1.9 times for the same work: the unchanged osc deck at tt took 30.3 CPU s on the first, 57 to 63 on the second and 34 on this host.

| Commit | Date | Host | Wall (min) | CPU (min) | denro | relax_core |
|---|---|---|---|---|---|---|
| 03781a0 | 2026-12-24 | first | 8.8 | 48.4 | OPEN | PASS |
| 104c6ea | 2026-12-24 | first | 14.5 | 72.0 | PASS | PASS |
| 1c03be9 | 2026-12-25 | second | 27.0 | 152.1 | PASS | PASS |
| 9a8aa53 | 2026-12-25 | second | 30.7 | 180.1 | PASS | PASS |
| 228015c | 2026-12-25 | second | 31.4 | 181.4 | PASS | PASS |
| 9d2b43f | 2026-12-25 | second | 29.2 | 170.8 | PASS | PASS |
| 9d2b43f | 2026-12-25 | third | 21.4 | 80.0 | PASS | PASS |
| 5c61bcc | 2026-12-25 | this host | 17.9 | 91.3 | PASS | PASS |
| 724462a | 2026-12-25 | this host | 14.5 | 78.7 | PASS | PASS |
| 48787e1 | 2026-12-25 | this host | 26.3 | 124.4 | PASS | PASS |
| 73bebf9 | 2026-12-25 | this host | 25.1 | 127.5 | PASS | PASS |
| b7337a2 | 2026-12-25 | this host | 14.6 | 77.4 | PASS | PASS |
| c8c53fe | 2026-12-25 | this host | 23.3 | 111.0 | PASS | PASS |
| e576d44 | 2026-12-25 | this host | 22.5 | 110.2 | PASS | PASS |
| bff9ea3 | 2026-12-25 | this host | 22.3 | 112.2 | PASS | PASS |
| c27eb1b | 2026-12-25 | this host, cores 2 and 3 | 64.7 | 114.5 | PASS | PASS |
| 63c3133 | 2026-12-25 | this host, cores 0 and 1 | 69.2 | 121.1 | PASS | PASS |
| 63c3133 | 2026-12-25 | this host, cores 4 to 7 | 46.9 | 132.7 | PASS | PASS |
| c27eb1b | 2026-12-25 | this host, cores 2 and 3 | 70.5 | 124.2 | PASS | PASS |
| 708fd6a | 2026-12-25 | this host, cores 0 and 1 | 72.0 | 125.9 | PASS | PASS |
| 03ee22d | 2026-12-25 | this host | 24.0 | 119.4 | PASS | PASS |
| c27eb1b | 2026-12-25 | this host, cores 2 and 3 | 57.4 | 101.7 | PASS | PASS |
| f53d3bb | 2026-12-25 | this host, cores 0 and 1 | 58.2 | 102.4 | PASS | PASS |
| 639b392 | 2026-12-26 | this host, cores 2 and 3 | 66.7 | 116.4 | PASS | PASS |
| 5b84696 | 2026-12-26 | this host, cores 0 and 1 | 66.3 | 116.1 | PASS | PASS |
| 34d3418 | 2026-12-26 | this host, cores 2 and 3 | 68.0 | 120.2 | PASS | PASS |
| 52cc603 | 2026-12-26 | this host, cores 0 and 1 | 68.6 | 121.2 | PASS | PASS |

The runs of commits c27eb1b, 63c3133, 708fd6a and f53d3bb were each pinned with `taskset`, and the five new configurations of the drawn leaves gave SIGNOFF PASS in every run of commits 63c3133, 708fd6a, 03ee22d and f53d3bb. They ran in three pairs, the commit before the drawn leaves (c27eb1b, with a copy of the locked files of its own day beside it) on cores 2 and 3 side by side with the new commit on cores 0 and 1, while in the first two pairs recorded make targets, or a run of commit 63c3133 on four cores, took cores 4 to 7. The first pair, commit 63c3133, took 121.1 CPU minutes against 114.5, 5.8% more (user 7176.8 s and system 90.7 s, against 6794.6 s and 73.1 s), and 69.2 minutes of wall time on two cores. Read from the run folders, the drift bench took 6% less with its shorter records, and the osc, startup, trim, dac and model benches 5% to 18% more on the extracted leaves, whose kit-width resistor strings add heads and nodes to every whole-circuit transient. The osc bench's mismatch samples then dropped codes 0 and 63, which no row reads in a sample, and the second pair, commit 708fd6a, took 125.9 CPU minutes against 124.2 for commit c27eb1b (user 7460.1 s and system 91.5 s, against 7377.6 s and 77.1 s), 1.4% more, with 72.0 minutes of wall time on two cores, and figures identical to those of commit 63c3133. The same commit c27eb1b took 8.5% more CPU time in the second pair than in the first, so the 1.4% lies inside the run-to-run spread of this host, but the run is not shown to be at or below the run before it, and ci_cpu_time stays in signoff/pending. The run of commit 63c3133 on four cores while the first pair ran took 132.7 CPU minutes and 46.9 minutes of wall time. A last run of commit 03ee22d (708fd6a with two more leaf rows and docs), unpinned with nothing else running, took 119.4 CPU minutes (user 7074.0 s and system 89.3 s) and 24.0 minutes of wall time, against 107.1 to 112.2 CPU minutes for the unpinned runs of the commits before it on earlier days, which were not run side by side with it. Each pair shared this host with other work, so its runs were slower than a run alone (the unpinned runs above took 107 to 112 CPU minutes), but on a 2-core host 2.14 times slower than this one both commits alike would need more than CI's 120 minutes, which is why ci_cpu_time is open. The third pair ran with only short one-core runs on the other cores: commit f53d3bb, which adds to commit 708fd6a the two leaf rows of systematic offset, docs, comments and the recorded target `make leaf-mismatch`, took 102.4 CPU minutes (user 6071.7 s and system 72.5 s) and 58.2 minutes of wall time on cores 0 and 1, against 101.7 CPU minutes (user 6041.8 s and system 60.1 s) and 57.4 minutes for commit c27eb1b on cores 2 and 3, 0.7% more, with every figure equal to those of commit 63c3133. A host 2.14 times slower would need about 125 minutes of wall time for commit f53d3bb and 123 for commit c27eb1b. One drift point at tt (2.1 us of record, a one-off copy of the drift deck with ngspice's rusage, not kept) took 3747 accepted and 745 rejected time points over 1811 equations, with 70% of the transient analysis time in device evaluation and 16% in matrix factoring, so the remaining cost lies in the simulated time that the rows fix and in the devices, not in the solver.

A fourth pair ran on 2026-12-26 with no other simulation on the host. Commit 5b84696, which adds the row model_defaults and fits the model's defaults again, took 116.1 CPU minutes (user 6878.1 s and system 89.8 s) and 66.3 minutes of wall time on cores 0 and 1, against 116.4 CPU minutes (user 6889.5 s and system 91.3 s) and 66.7 minutes for commit 639b392, the commit before it, on cores 2 and 3, 0.2% less. Every configuration gave SIGNOFF PASS in both runs. The row tables of all seven configurations (spec/values.csv) are equal between the two runs but for the new row, and the logic bench's figures that are not rows moved with the new defaults (datasheet, section 7). The new row adds three model instances to an Icarus run that the model bench already makes. Both commits took 13% to 14% more CPU time than in the third pair on the day before, so a host 2.14 times slower would need about 142 minutes for either, and ci_cpu_time stays in signoff/pending.

A fifth pair ran later the same day, again with no other simulation on the host. Commit 52cc603, which changes only the datasheet, took 121.2 CPU minutes (user 7184.5 s and system 85.8 s) and 68.6 minutes of wall time on cores 0 and 1, against 120.2 CPU minutes (user 7122.5 s and system 87.4 s) and 68.0 minutes for commit 34d3418, the commit before it, on cores 2 and 3. Every configuration gave SIGNOFF PASS in both runs, and the row tables of all seven configurations are byte-identical between them. Both took about 4% more CPU time than the fourth pair a few hours before, though no bench, circuit or configuration changed between commit 5b84696 and commit 52cc603, and a host 2.14 times slower would need about 147 minutes.

The run of commit 48787e1, the slope trim, took 1580.4 s of wall time and 124.4 CPU minutes (user 7384.4 s and system 79.4 s of the run's children), 58% more than the run of commit 724462a where 10% is allowed, and it stands in signoff/pending (ci_cpu_time) with its causes. One ngspice run of `make slope-search` shared the host with it. A second clean-clone run, of commit 73bebf9 (docs, open items and the slope drift deck changed since), took 1503.4 s and 127.5 CPU minutes (user 7576.8 s and system 73.6 s) with the same verdicts. Most of the increase was in the whole-circuit benches, each a third slower with the slope units' four-device stacks (osc bench at tt, 37.0 CPU s before and 49.3 s after).

The slope units were then redrawn with 10 devices in place of 32 (design notes, section 1.10), and the dac bench's holds cut to 1 µs. The run of commit c8c53fe took 1399.6 s and 111.0 CPU minutes (user 6586.9 s and system 75.1 s); one ngspice run of `make slope-search` shared the host for its first 12 minutes. To measure the increase on the host of that day, the commit before the slope trim, b7337a2, was run again on a clean clone with nothing else running: 873.7 s and 77.4 CPU minutes (user 4592.3 s and system 52.8 s), so the slope trim added 43% in that pair of runs. In that pair of runs the drift, trim, startup and osc benches took 30% to 50% longer, the model bench about 95 CPU s more a corner over its six runs, and the dac bench about 6 CPU s more a run over 26 runs. The clean-clone run of commit e576d44, with the recorded runs' docs and the `make corner-mismatch` configuration added and no other change, ran on the host with nothing else running and took 1347.1 s and 110.2 CPU minutes (user 6543.7 s and system 68.1 s), with figures identical to those of commit c8c53fe, 42% more than the run of commit b7337a2. A last clean-clone run, of commit bff9ea3 after docs-only mends, took 1338.8 s and 112.2 CPU minutes (user 6663.5 s and system 66.9 s) with the same figures. The figure stands in signoff/pending (ci_cpu_time) with its three recorded attempts.

The run of commit 724462a took 868.3 s of wall time and 78.70 CPU minutes (user 4665.5 s and system 56.4 s of the run's children). The run of commit 5c61bcc before it, on the same host with the same benches but for a curvature cell of fewer units and the curvature bench's transient fallback, which no point of that run needed, took 1075.8 s and 91.25 CPU minutes (user 5404.4 s and system 70.8 s), so runs of nearly the same work on this host moved by 16%. Against the run of commit 9d2b43f on the third host (80.0 CPU minutes), the curvature correction adds the drift bench's six points at each of its eight runs, the curvature bench (about 43 CPU s a corner) and the model bench's temperature grid and settled records (118 to 191 CPU s a corner alone, about 40 s more than before, and counted twice, because the cascode fault runs the model bench again). A run of commit 95aff95 that shared the machine with six other ngspice runs (32.2 minutes, 166.4 CPU minutes) is no measure and is left out.

Savings still in place are given in the following table.

| Change | Saving |
|---|---|
| KLU solver in every configuration (same figures to the sixth digit) | 19% of the osc bench at tt |
| nodeset and two gmin steps in the dac bench, whose DC points sign-off's ngspice finds from scratch | 38 to 4 CPU s at tt, over 23 runs |
| records cut to what the measurements read: drift 3 to 2.4 µs a point, osc 3 to 2.5 µs at code 32, startup 25.5 and 25 to 23.5 and 23 µs | 23% of the drift bench's simulated time, 7% of the osc and startup benches' |
| drift records of 2.1 µs read from 0.8 µs, in place of 2.4 µs read from 0.3 µs, so that every point is read settled | 6% to 7% of the drift bench in the three pairs of runs |
| osc mismatch samples at code 32 alone | 43% and 44% of the osc bench in the second and third pairs |
| drawn leaves simulated from merged extractions, at no more instances than their schematics | 693 extracted devices run as 274 |

## 3. Use

The project needs the sign-off tool `signoff`, with ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen, KLayout (its Python module under $PYTHON_EXE) and the sky130A PDK under $PDK_ROOT. The datasheet's curves need matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in signoff/pending, which .ci/run prints after the verdicts.

The make targets are listed in the following table.

| Command | What it does |
|---|---|
| `make` | builds the trim logic for d_cosim and the drawn leaves with their merged netlists, and runs the oscillator bench at tt |
| `make layout` | draws every drawn leaf into build/layout/, extracts it through layout/extract.toml into build/extracted/ and merges its parallel units into build/merged/ |
| `make layout-png` | redraws the pictures of the drawn leaves in doc/ from their GDS |
| `make test` | runs the tests of the clock, curvature and slope measurements and of the merge of extracted netlists, and the model's check in Icarus and in Verilator |
| `make logic` | runs the trim logic's testbench and reset test in Icarus |
| `make flow` | takes denro_trim through OpenROAD-flow-scripts into build/flow/work |
| `make plots` | redraws the datasheet's curves from build/signoff/denro, the output of the last `signoff run` |
| `make signoff` | runs `signoff run` on every configuration in signoff/ |
| `make sweep-isum` | records I_SUM/VTH from -40 C to 125 C at each corner |
| `make sweep-headroom` | records I_SUM against the ramp voltage at code 63 at each corner |
| `make ptat-mismatch` | records the bandgap's I_PTAT from -40 C to 125 C in 30 seeded samples at each corner, on the extracted leaves and on their schematics |
| `make leaf-mismatch` | runs each drawn leaf's own bench with 30 seeded samples at ss_cold and at ff_hot |
| `make jitter` | estimates the period jitter from .noise at each corner |
| `make model-mismatch` | runs the model bench on 3 seeded mismatch samples at ss_cold and at ff_hot |
| `make drift-mismatch` | runs the drift bench with 10 seeded mismatch samples at ss_cold and at ff_hot |
| `make curvature-mismatch` | runs the curvature bench with 10 seeded mismatch samples at ss_cold and at ff_hot |
| `make corner-mismatch` | runs the osc and dac benches with 10 seeded mismatch samples at ss_cold and at ff_hot, against the duty and DAC-step limits (sweeps/mismatch.toml) |
| `make slope-drift` | runs the drift bench after both production trims, each sample with its own slope search at 125 C, with 10 seeded mismatch samples at ss_cold and at ff_hot (sweeps/slope.toml) |
| `make slope-search` | runs both searches of the trim logic in d_cosim around the whole circuit at tt, then the drift at the codes found (sweeps/slope.toml) |
| `make crossings` | runs each block's shortest bench at the four crossings of sweeps/crossings.toml, and drift with its trim code where the passives cross the transistors |
| `make supply-blocks` | records the supply current of each block at tt, oscillating, on the extracted core |
| `make supply-off` | records the supply current of each block with EN low at each corner |

CI (.ci/run) installs what it uses, builds the logic and the layout, runs `make test` and then `signoff run` on each configuration in signoff/, and prints signoff/pending and its own CPU time.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the blocks as hand-written SPICE subcircuits |
| layout/ | the klayout.db script of each drawn leaf, primitives.py that they share, extract.toml for `make layout`, and plot_layout.py |
| rtl/ | denro_trim and its d_cosim wrappers |
| model/ | denro_osc.sv, the real-number model for chip simulations |
| tb/ | the trim logic's self-checking testbench and reset test |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and script of denro_trim |
| doc/ | the datasheet, the design notes, the design review record and the curves |
| benches/ | ngspice benches and the scripts that read their records |
| scripts/ | clock_measure.py, the frequency and duty measurement, merge_extracted.py, which merges the parallel units of an extracted netlist, and plot_datasheet.py, which draws the datasheet's curves |
| tests/ | tests of the measurement, the generated records they read in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole macro and each drawn leaf), the locked limits and the open items |
| sweeps/ | recorded design sweeps outside sign-off |
