# DENRO

DENRO is a trimmed 4 MHz RC relaxation oscillator hard macro on SKY130. It is the housekeeping clock of a 2.4 GHz low-power radio SoC while the crystal is off or starting. A PTAT current from the bandgap and a CTAT current from a VEB-over-R bias are weighted and summed, and the sum charges two MIM capacitors in turn to a threshold taken from the bandgap, so the frequency f = I_SUM/(2·VTH·C) stays flat over temperature and supply. A 6-bit DAC in the summer trims the process spread of R and C, and a successive-approximation search in synthesisable SystemVerilog finds the code against a 128 MHz tester reference.

## 1. Block diagram

The signal flow is shown below.

    bandgap ─┬─ VBP ─┬──────────────────────► current_summer ── ISUM1, ISUM2 ──► relax_core ──► CLK_OUT (0.2 pF)
             │       └─► ctat_bias ── VBPC ─► current_summer
             ├─ VBP (comparator bias) ───────────────────────────────────────► relax_core
             └─ VTH (0.8 V) ─────────────────────────────────────────────────► relax_core
    denro_trim (SAR) ── TRIM0..5 ──► current_summer ◄── PH1, PH2 ── relax_core

Each block is one SPICE subcircuit in circuits/. The top level, circuits/denro.spice, connects them and carries the estimated wire loads.

| Block | Function |
|---|---|
| bandgap | pnp_05v5 core with a two-stage Miller op-amp, start-up, PTAT gate line VBP and VTH from a divider |
| ctat_bias | OTA and PMOS pass device forcing VEB4 across R3, CTAT gate line VBPC |
| current_summer | 76 fixed units and a binary DAC of 63 units, each unit a PTAT and a CTAT PMOS, steered into two switched output cascodes |
| relax_core | two 1.48 pF MIM capacitors, two comparators, NAND latch, switch sequencer, lock-up guard and output buffer |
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

RESULTS_TABLE

## 3. Use

The project needs the sign-off tool `signoff`, with ngspice, Verilator and the sky130A PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in signoff/pending, which .ci/run prints after the verdict.

| Command | What it does |
|---|---|
| `make` | builds the trim logic for d_cosim and runs the oscillator bench at tt |
| `make test` | runs the tests of the clock measurement |
| `make signoff` | runs `signoff run signoff/denro.toml`, every bench at every corner |
| `make sweep-isum` | records I_SUM/VTH from -40 C to 125 C at each corner |
| `make sweep-headroom` | records I_SUM against the ramp voltage at code 63 at each corner |

CI (.ci/run) installs what it uses, builds the logic, runs `make test` and then `signoff run` on the configuration, and prints signoff/pending.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the blocks as hand-written SPICE subcircuits |
| rtl/ | denro_trim and its d_cosim wrappers |
| benches/ | ngspice benches and the scripts that read their records |
| scripts/ | clock_measure.py, the frequency and duty measurement |
| tests/ | tests of the measurement, and the generated records they read in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| sweeps/ | recorded design sweeps outside sign-off |
| doc/ | design review record and design notes |
