=====================================================
DENRO trimmed 4 MHz RC oscillator, SKY130, datasheet
=====================================================

1. Description
==============

DENRO is a 4 MHz RC relaxation oscillator hard macro on SKY130. It is the
housekeeping clock of a 2.4 GHz low-power radio SoC while the crystal is off
or starting. Each half period is C·VTH/I_SUM plus the comparator and latch
delay. I_SUM is a weighted sum of a PTAT current from the bandgap and a CTAT current
from a VEB-over-R bias, chosen so that I_SUM/VTH rises with temperature just
enough to cancel the slopes of the poly resistors and the comparator delay.
The sum leaves a curvature that puts both ends of the temperature range
about 1% below the value at 25 C, so the curvature cell sinks two hinge
currents from VTH, one above about 67 C and one below about 16 C, each about
20 nA at its end of the range, and lowers VTH there by about 0.9%. A 6-bit
DAC in the summer trims the process spread of R and C at production test,
and the synthesised trim logic denro_trim finds the code by a
successive-approximation search against a 128 MHz tester reference. A
4-bit slope trim moves current between PTAT-only and CTAT-only units of
the summer, which tilts f about 25 C, and a second search at a hot
insertion sets it for parts that are tested at two temperatures.

The signal flow is shown below.

::

    bandgap ─┬─ VBP ─┬──────────────────────► current_summer ── ISUM1, ISUM2 ──► relax_core ──► CLK_OUT
             │       └─► ctat_bias ── VBPC ─► current_summer
             ├─ VBP (comparator bias) ───────────────────────────────────────► relax_core
             └─ VTH (0.8 V) ─────────────────────────────────────────────────► relax_core
                   ▲
    curvature ─────┘ IHOT, ICOLD (VBP and VBPC in)
    denro_trim ── TRIM0..5, SLOPE0..3 ──► current_summer ◄── PH1, PH2 ── relax_core

The summer holds 64 fixed units of each kind, a binary DAC of 1 to 32 units
and a binary slope trim of 1 to 8 slope units of each kind, so
I_SUM = I_UNIT·(65.875 + code) at slope code 8. A slope unit is a quarter
of a unit, two devices of twice the unit's length in series, the upper one
shared by the four segments of its kind. Slope bit k sends the PTAT half of
its segment to the output and the CTAT half to the dump node when high, and
the other way round when low,
so each slope step moves a quarter unit from CTAT to PTAT. The two currents
are nearly equal at 25 C, so the step tilts f by about 0.12% from -40 C to
125 C and moves it at 25 C by about 0.012%. Two switched output cascodes steer I_SUM into one
of two 1.22 pF MIM capacitors at a time, and two comparators against VTH set
a NAND latch that sequences the switches and drives CLK_OUT.

The figures of this datasheet come from one ``signoff run`` of
signoff/denro.toml in .ci/run on a clean clone of commit 63c3133
(2026-12-25), except where a row names another run or a recorded make
target. Each figure names its source. Extracted means the drawn leaf cells
(bandgap_amp, bandgap_core, ctat_ota, ctat_core, curvature and relax_core),
each from its merged Magic extraction with capacitance, and the schematic
of current_summer, with the estimated wire loads and VDDA straps of the top
level.
Model means the real-number model fitted at that corner. Estimate means a
small-signal calculation.

2. Pins
=======

The pins of the macro are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - 1.62 V to 1.98 V
   * - VSSA
     - ground
     - substrate and pnp collectors
   * - EN
     - input
     - enable, active high; low stops the clock and the bias
   * - TRIM0 to TRIM5
     - input
     - trim code, TRIM5 is the MSB; buffered inside the summer
   * - SLOPE0 to SLOPE3
     - input
     - slope code, SLOPE3 is the MSB; code 8 is the nominal slope, and a
       higher code raises f when hot and lowers it when cold
   * - CLK_OUT
     - output
     - clock, rail to rail into 0.2 pF

The trim logic denro_trim is a separate synthesised block in
sky130_fd_sc_hd on the same 1.8 V supply. Its ports are listed in the
following table. Every output is driven by a register of clk_ref except
trim and slope, which are one-level selects.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - 128 MHz tester reference, used only during the search
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flip-flops
   * - osc_clk
     - input
     - CLK_OUT of the macro, synchronised by two flip-flops
   * - start
     - input
     - a rising edge starts a search; ignored while busy
   * - slope_search
     - input
     - sampled with start: low for the frequency search at 25 C, high for
       the slope search at the hot insertion
   * - code_stored[5:0]
     - input
     - trim code from the SoC's non-volatile store, static
   * - slope_stored[3:0]
     - input
     - slope code from the store with its MSB inverted, so a blank store
       (0000) gives slope code 8; static
   * - count_stored[13:0]
     - input
     - 256-cycle count of the 25 C insertion from the store; read by the
       slope search only
   * - trim[5:0]
     - output
     - to TRIM5..TRIM0; the trial code while a frequency search runs,
       code_found after a good one, code_stored otherwise
   * - slope[3:0]
     - output
     - to SLOPE3..SLOPE0; the trial code while a slope search runs,
       slope_found after a good one, the decoded slope_stored otherwise
   * - code_found[5:0]
     - output
     - result of the last frequency search, valid while counting or done is
       high
   * - count_found[13:0]
     - output
     - reference cycles in 256 oscillator cycles at code_found, 8192 at
       4.00 MHz, valid with done after a frequency search
   * - slope_found[3:0]
     - output
     - result of the last slope search as a code, valid with done; the
       store keeps it with the MSB inverted
   * - busy
     - output
     - a search or its count is running
   * - counting
     - output
     - the 256-cycle count of code_found is running; trim already holds
       code_found
   * - done
     - output
     - the last search ended with a result
   * - timed_out
     - output
     - the last search ended because the oscillator stopped (a count of
       4095 in a 32-cycle window or 16383 in a 256-cycle window); trim and
       slope return to the stored codes
   * - out_of_range
     - output
     - with done: the nearest count lies more than 1% from its target, 10
       counts from 1024 in the frequency search (the part cannot be
       trimmed into the specification) or 82 counts from count_stored in
       the slope search (the slope lies beyond the range of SLOPE)

3. Operating conditions
=======================

The macro is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDDA (V)
     - 1.62
     - 1.8
     - 1.98
   * - Junction temperature (C)
     - -40
     - 25
     - 125
   * - Load on CLK_OUT (pF)
     - 
     - 0.2
     - 
   * - Trim reference clk_ref at production test (MHz)
     - 
     - 128
     - 

The corners of the sign-off run are tt (tt transistors, 25 C, 1.8 V,
typical R and C), ss_cold (ss, -40 C, 1.62 V, R and C high) and ff_hot (ff,
125 C, 1.98 V, R and C low). Trimmed figures are taken after a search at
each corner's process, 25 C and 1.8 V.

4. Electrical characteristics
============================

The characteristics of the macro are listed in the following table, one
column for each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Frequency after trim, 25 C and 1.8 V (MHz), chosen code
     - 3.96 to 4.04
     - 4.0099 (28)
     - 3.9991 (54)
     - 4.0140 (5)
     - extracted
   * - Drift from the trimmed value, -40 C to 125 C, 1.62 V to 1.98 V (%)
     - at most 2.0 (1.0 goal)
     - 0.174
     - 0.216
     - 0.283
     - extracted
   * - Drift under mismatch, 5 samples at tt (%)
     - at most 2.0
     - 0.117 to 0.434
     - 
     - 
     - extracted
   * - Drift under mismatch, 10 samples at each extreme corner (%),
       ``make drift-mismatch`` on commit 63c3133, slope code 8
     - at most 2.0
     - 
     - 0.16 to 0.45
     - 0.13 to 0.58
     - extracted
   * - Drift after both insertions, 10 samples at each extreme corner
       (%), ``make slope-drift`` on commit 689163d, before the bias was
       drawn
     - 
     - 
     - 0.15 to 0.32
     - 0.19 to 0.37
     - extracted core, schematic bias
   * - Supply spread of f, 1.62 V to 1.98 V at one temperature (%)
     - 
     - 0.087
     - 0.240
     - 0.142
     - extracted
   * - Free-running frequency, code 32 (MHz)
     - 3.1 to 5.7
     - 4.172
     - 3.295
     - 5.465
     - extracted
   * - Frequency at code 0 / code 63 (MHz)
     - 
     - 2.851 / 5.417
     - 2.257 / 4.266
     - 3.734 / 7.100
     - extracted
   * - Smallest / largest DAC step of I_SUM (%)
     - 0.2 to 2.0
     - 0.780 / 1.515
     - 0.777 / 1.513
     - 0.781 / 1.516
     - extracted
   * - Smallest / largest DAC step under mismatch (%), 20 samples at tt,
       10 at each extreme corner (``make corner-mismatch``, commit 63c3133)
     - 0.2 to 2.0
     - 0.441 / 1.652
     - 0.302 / 1.618
     - 0.549 / 1.592
     - extracted
   * - Slope step, change of f(125 C)/f(-40 C), smallest / largest (%)
     - 0.08 to 0.18
     - 0.121 / 0.123
     - 0.122 / 0.123
     - 0.120 / 0.123
     - extracted
   * - Slope range, code 0 to 15 (%)
     - at least 1.5
     - 1.845
     - 1.849
     - 1.839
     - extracted
   * - Largest change of I_SUM at 25 C over the slope codes (%)
     - at most 0.15
     - 0.067
     - 0.066
     - 0.069
     - extracted
   * - Duty cycle into 0.2 pF (%)
     - 45 to 55
     - 49.99
     - 49.95
     - 50.00
     - extracted
   * - Duty cycle under mismatch (%), 10 samples at each corner
       (extreme corners: ``make corner-mismatch``, commit 63c3133)
     - 45 to 55
     - 49.57 to 50.49
     - 49.50 to 50.46
     - 49.59 to 50.52
     - extracted
   * - Frequency error 20 us after EN rises (%)
     - at most 1.0
     - 0.0129
     - 0.0206
     - 0.0058
     - extracted
   * - Frequency error 20 us after a 10 us supply ramp starts (%)
     - at most 1.0
     - 0.0130
     - 0.0229
     - 0.0058
     - extracted
   * - Bandgap output within 1% after a ramp or enable (us)
     - at most 15
     - 11.01
     - 13.96
     - 11.11
     - extracted
   * - Hinge currents at 125 C / -40 C (nA)
     - 
     - 19.3 / 24.1
     - 17.0 / 21.4
     - 22.6 / 28.0
     - extracted
   * - Knees of the hinges, hot / cold (C)
     - 
     - 67.3 / 15.5
     - 67.6 / 15.8
     - 66.8 / 15.3
     - extracted
   * - VTH lowered at -40 C / 125 C (%)
     - 
     - 1.01 / 0.88
     - 1.00 / 0.87
     - 1.01 / 0.89
     - extracted
   * - Hinge currents settled after EN rises (us)
     - at most 10
     - 6.54
     - 8.33
     - 6.92
     - extracted
   * - Current of the hinge that is off, far end of the range (nA)
     - at most 1.0
     - 0.044
     - 0.039
     - 0.054
     - extracted
   * - Supply current, oscillating (uA)
     - at most 160
     - 86.7
     - 
     - 
     - extracted
   * - Period jitter, rms (ps), ``make jitter`` on commit 104c6ea
     - 
     - 263
     - 240
     - 301
     - estimate, schematic
   * - Model against transistors, codes 0, 32, 63 (%)
     - at most 0.5
     - 0.009
     - 0.077
     - 0.017
     - model
   * - Model with the defaults of its file against transistors, codes 0, 32, 63 (%), ``signoff sim`` on commit 638d95f
     - at most 0.5
     - 0.009
     - 
     - 
     - model
   * - Mismatch samples trimmed within 1% (%), 200 samples
     - at least 99 (goal)
     - 100
     - 100
     - 100
     - model

The drift and its 1% goal are met at every corner and in every mismatch
sample at the nominal slope code 8, which is what a part tested at one
temperature keeps. Without the curvature cell both ends of the temperature
range lay about 1% low at every corner, the curvature of VEB and of
res_high_po left once the slope is nulled. The bandgap's settling after a
supply ramp at ss_cold is 13.96 us on the drawn halves, against 13.50 us
on the schematics before they were drawn. The bandgap can start only near
the end of the ramp there, and VTH then follows through the divider's
0.8 us time constant (design notes, section 1.11). The supply spread at
ss_cold is above the 0.2% aim of the design.

4.1 Supply current by block
---------------------------

The mean VDDA current of each block while the macro oscillates at code 32,
tt, 25 C and 1.8 V, is listed in the following table. It is taken over the
same five whole cycles of CLK_OUT as the supply current above, from one run
of the supply_blocks bench (``make supply-blocks`` on the circuits of commit
a9451bb, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Current (uA)
     - Share (%)
   * - bandgap
     - 13.40
     - 15.6
   * - ctat_bias
     - 7.63
     - 8.9
   * - curvature
     - 1.05
     - 1.2
   * - current_summer
     - 15.95
     - 18.6
   * - relax_core
     - 47.60
     - 55.6
   * - Total
     - 85.64
     - 100

The total agrees with the supply bench on the same circuits (85.63 uA) to
0.01%. The larger hinge units of commit cbf3b9c raise the supply bench's
figure to 86.49 uA (section 4), and this bench was not run on them. The share of relax_core includes the charge that its output buffer
delivers into the 0.2 pF load, about 1.5 uA at 4.11 MHz. The hinge currents
that curvature sinks from VTH come from the bandgap's output branch, whose
current is set by its mirror, so they add no supply current. The trim pins
draw 0.5 pA in all.

4.2 Supply current with EN low
------------------------------

With EN low and the trim code at 32, every block is off and the supply
current is leakage. Its mean over 20 us to 30 us of a transient is listed in
the following table, from one run of the supply_off bench at each corner
(``make supply-off`` on the circuits of commit a9451bb, extracted core). The
mean changes by less than 0.002% from the 10 us before.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - tt (nA)
     - ss_cold (nA)
     - ff_hot (nA)
   * - bandgap
     - 0.25
     - 0.20
     - 3.71
   * - ctat_bias
     - 0.19
     - 0.16
     - 2.48
   * - curvature
     - 0.04
     - 0.03
     - 0.34
   * - current_summer
     - 1.52
     - 0.04
     - 1015
   * - relax_core
     - 5.07
     - 0.10
     - 4428
   * - Total
     - 7.08
     - 0.54
     - 5449

At ff_hot, 99.8% of the current is drawn by relax_core and current_summer.
A schematic run of a variant of the same bench that read the current of
each transistor (5.28 uA in all, a one-off deck not kept in the repository)
places 99.9% of it in pfet_01v8 devices of 0.15 um length
that are off with the full supply across them. They leak about 170 nA per
um of width at 125 C and 1.98 V, and off NMOS of the same length leak
several hundred times less. The largest share is the 6 um output PMOS of
the CLK_OUT buffer (1.0 uA), because CLK_OUT is held low while EN is low.
The phase driver, the latch and the latch buffer follow with 0.32 uA to
0.54 uA each. The 1.0 uA of current_summer is seven 0.84 um PMOS in the
trim and phase buffers. At tt the same devices give 5.7 nA of the 6.3 nA of
the schematic. At ss_cold the transistors leak less than 0.1 nA, and most
of the figure is the simulator's minimum conductance of 1 pS across each
junction, so it is an upper bound.

5. Typical curves
=================

The curves are drawn by scripts/plot_datasheet.py (``make plots``) from the
run folders of the sign-off run named in section 1.

The frequency over temperature at the three supplies is shown below for
each corner, from its value at 25 C and 1.8 V at the drift bench's own code
(extracted, drift bench, five temperatures).

.. image:: frequency_temperature.png

The frequency against the trim code is shown below. The lines are the model
fitted at each corner, at that corner's own temperature and supply, and
the points are the whole circuit at codes 0, 32 and 63 (extracted).

.. image:: frequency_code.png

The frequency of each cycle after EN rises at 0.5 us, from the settled
value, is shown below (extracted, startup bench).

.. image:: startup_enable.png

The layout of relax_core, 146.3 um by 61.5 um, is shown below. C1 and C2
are four MIM units each in one common-centroid row with a dummy at each
end, between the two comparators.

.. image:: relax_core_layout.png

6. Trim logic
=============

denro_trim synchronises CLK_OUT into the clk_ref domain and counts
reference cycles over a window of oscillator cycles. After each code change
it skips two oscillator cycles. Both searches are successive
approximations that keep a bit while the count is at least the target, then
measure the result and the next code up and keep the code whose count lies
nearer the target, the lower one on a tie. The nearer code is chosen one
reference cycle after the last window closes.

The frequency search (slope_search low) runs over TRIM with 32-cycle
windows against 1024 counts, which is 4.00 MHz. It takes seven windows of
35 oscillator cycles at most. The chosen code is then counted once more
over a 256-cycle window, with counting high, and that count (8192 at
4.00 MHz) is given on count_found with done. The slope pins hold the stored
slope code throughout.

The slope search (slope_search high) runs over SLOPE from the MSB with
256-cycle windows against count_stored, the part's own count from the 25 C
insertion, while TRIM holds code_stored. One count is 0.012%, a tenth of a
slope step. A higher slope code raises f when hot, so a count at or above
count_stored keeps the bit. The search takes five windows of 259
oscillator cycles, about 324 us at 4.00 MHz.

A window whose count saturates (4095 in a 32-cycle window, 16383 in a
256-cycle window) ends the search with timed_out, and both pins return to
the stored codes. A result more than 1% from its target sets
out_of_range. Whenever no search runs and no valid result exists,
including straight after reset with clk_ref stopped, trim is code_stored
and slope is the decoded slope_stored.

The block was taken through OpenROAD-flow-scripts on sky130_fd_sc_hd at
128 MHz, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty views and a derate of 5%. The routed results are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Routed
   * - Setup slack, slow corner (ns)
     - at least 0
     - 0.634
   * - Hold slack, slow corner (ns)
     - at least 0
     - 0.295
   * - Setup slack, fast corner (ns)
     - at least 0
     - 2.325
   * - Hold slack, fast corner (ns)
     - at least 0
     - 0.104
   * - Routing and antenna violations
     - 0
     - 0
   * - Die (um), standard cells
     - 
     - 123.4 by 123.4, 933 cells and 121 flip-flops

The asynchronous inputs (rst_n, osc_clk, start, slope_search and the
stored words) land on synchronisers or are static, and carry a 3 ns bound
with no hold check. trim and slope are bounded to one reference period,
because they drive the summer's input inverters and no register.

7. Production trim procedure
============================

The part is trimmed at 25 C and 1.8 V against the tester's 128 MHz
reference, and a part that must hold about 0.5% over temperature is tested
a second time at 125 C, where the slope is trimmed. The tester uses the
pins rst_n, start, slope_search, clk_ref, busy, counting, done, timed_out,
out_of_range, code_found, count_found and slope_found of denro_trim, with
EN of the macro and CLK_OUT routed to osc_clk, and it writes three words to
the SoC's non-volatile store: the trim code (6 bits), the 25 C count
plus 12 (14 bits) and the slope code with its MSB inverted (4 bits).

The steps of the first insertion, at 25 C and 1.8 V, are:

1. Raise VDDA and EN with a blank slope store, and wait 25 us. The bandgap
   settles within 15 us (section 4) and the frequency is within 0.02% of
   its settled value 20 us after enable.
2. Run clk_ref at 128 MHz, hold rst_n low for at least two reference
   cycles, then release it. Hold start low through the release, and hold
   slope_search low.
3. Raise start for at least four reference cycles. busy rises within four.
4. Wait for busy to fall. The search takes 62.8 us at tt, 64.0 us at
   ss_cold and 57.9 us at ff_hot (trim bench, extracted, 25 C and 1.8 V),
   and the count of the chosen code about 65 us more. A part whose busy is
   still high after 400 us fails, and the logic must be reset before
   anything else, because a search that lost clk_ref stays on its trial
   code.
5. Read the flags. done high and out_of_range low is a good trim: write
   code_found, and count_found plus 12, to the store. timed_out high (a stopped
   oscillator) or out_of_range high rejects the part.

The test time is about 25 us of settling, the search and the count, under
160 us at every corner. A part tested only here keeps the blank slope store,
which reads as the nominal slope code 8, the configuration that the drift
rows of section 4 sign off.

The steps of the second insertion, at 125 C and 1.8 V, are:

1. Raise VDDA and EN with the trim code and the count in the store and the
   slope store still blank, and wait 25 us.
2. Reset the logic as in the first insertion, with slope_search high.
3. Raise start, and wait for busy to fall, about 330 us at 4.00 MHz. trim
   holds the stored code throughout.
4. done high and out_of_range low is a good slope trim: write slope_found
   with its MSB inverted to the slope store. out_of_range high means that
   the slope lies beyond the range of SLOPE, and the part keeps code 8.

At every power-up the SoC resets denro_trim and presents the stored words
on code_stored, slope_stored and count_stored, which pass to the macro's
TRIM and SLOPE pins without clk_ref running. An unprogrammed part runs at
trim code 0 and slope code 8 if its store reads 0.

The residual error after the first insertion has three parts. A code step
moves the frequency by up to 1.47% (model at tt), so the nearest code lies
within half a step. The count is resolved to one reference cycle (0.1%)
and a tie goes to the lower code, so the search can pick the neighbour near
a boundary. Over 212 process offsets across the trim range and 63 boundary
points the logic bench found the trimmed frequency within 0.726% of
4.00 MHz, with a mean of 0.26% (model with its tt defaults, ``signoff sim``
of the logic bench on commit 638d95f). The drift from the trimmed value
comes on top (section 4).
The second insertion rotates the curve about 25 C, which leaves the 25 C
frequency in place to about 0.012% a slope step. Over a sweep of slope
errors the logic bench found the slope code within 0.58 of a step of the
code that brings the 125 C count nearest the stored count (0.041% of f, the
same run).
The tester stores the count plus 12, which aims the search about two
steps (0.15% of f) below the 25 C frequency on purpose, because the cold
end of the curve lies low at ss and the best code there lies one to four
steps below the one that matches 125 C to 25 C (design notes, section
1.10).
The share of mismatch samples within 0.5% over temperature and supply
after one and after both insertions is given in section 9.

8. Period jitter
================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the period jitter is an estimate from three .noise runs at
the operating point of a ramp crossing (``make jitter`` on the circuits of
commit 104c6ea, schematic blocks and a schematic copy of the comparator).
That run came before the curvature cell, whose hinge currents can add
noise to VTH away from 25 C, and it was not made again. The summer's
output current noise is integrated on the capacitors over one period, the
noise of VTH is read at the two crossings of a period, and each
comparator's input-referred noise is taken up to its second stage's
bandwidth. Noise below 4 kHz, which changes the frequency over more than
1000 periods, is left to the drift. The kit's poly resistors carry thermal
noise in ngspice, and a 27.6 kOhm res_high_po gave exactly 4kTR at every
corner. The estimate is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part (ps rms)
     - tt
     - ss_cold
     - ff_hot
   * - I_SUM noise on the capacitors
     - 244
     - 222
     - 270
   * - VTH noise
     - 88
     - 72
     - 115
   * - Comparator input noise
     - 46
     - 55
     - 66
   * - Period jitter
     - 263
     - 240
     - 301

The period jitter is about 0.1% of the 250 ns period, mostly the flicker
noise of the summer's mirror devices.

9. Real-number model
====================

model/denro_osc.sv gives CLK_OUT against EN, TRIM, SLOPE, temperature and
supply for the SoC's chip simulations. Its ports are the macro's EN,
TRIM[5:0], SLOPE[3:0] and CLK_OUT, plus the real inputs temp_c and vdda. It
computes

    I_SUM = I_UNIT(T, V)·(65.875 + Σ w_k·TRIM[k] + (SLOPE - 8)·s(T))

    half period = K(T, V)/I_SUM + t_d(T, V)

with K = C_eff·VTH_eff and the segment weights w_k. I_SUM has cubic
temperature and quadratic supply terms. K has the same forms, times
(1 - K_HOT·max(0, T - T_HOT) - K_COLD·max(0, T_COLD - T)), the two hinges
of the curvature cell. The slope step s(T) is quadratic in temperature
and nearly zero at 25 C. t_d has a linear temperature and a quadratic
supply term. The first edge comes 1 us after EN rises, EN low stops the
clock at once, and the clock holds while TRIM or SLOPE is unknown. The
model runs in Icarus and in Verilator with ``--timing``, and ``make test``
checks its frequency and enable behaviour in both. The unknown-code case is
checked in Icarus alone, because Verilator holds no unknown values and its
run reports that case as two-state.

The model bench (``model``) fits every parameter at each corner from short
runs of the summer, the bandgap, ctat_bias and curvature (operating points
at three supplies and on a grid of 18 temperatures), and relax_core driven
at the currents of codes 0, 32 and 63, and then compares the model with the
whole circuit at those codes. The defaults in the file are the tt fit. The
bench also runs the model with those defaults and no overrides, which the
project row model_defaults holds within 0.5% of the whole circuit at tt
(0.009%, ``signoff sim`` of the model bench at tt on commit 638d95f). At
ss_cold and ff_hot the model takes that corner's own fit, which the model
bench prints in its log one parameter a line
(``model_bench: NAME = value``) and which is passed to the instance as
parameter overrides. ``rc_scale`` on the tt defaults is no substitute, and
is not held to the model rows. The model is checked against the transistors
only at each corner's own temperature and supply. Its drift over the range
at the code nearest 4.00 MHz, read on a 5 K grid at the three supplies, is
0.28% at tt, 0.21% at ss_cold and 0.32% at ff_hot (model bench figure
``drift_pct``, the clean-clone CI run of commit 52cc603), against 0.17%,
0.22% and 0.28% from the drift bench on the transistors in the same run
(section 4), so the model's drift is good to about 0.1%.

The bench's 200 mismatch samples draw the DAC and slope segment errors,
the half periods and a tilt of I_SUM over temperature, whose spread (0.20%
hot to cold, 1 sigma) comes from the seeded DC runs of the bias at -40 C
and 125 C. They carry no spread of the hinge knees and no change of the
supply term, so they read lower than the transistors after the 25 C
insertion alone. Each sample is
trimmed as in production, the frequency search at 25 C and 1.8 V and then
the slope search at 125 C against the stored count plus 12, both by
denro_trim in Icarus, and its worst deviation over the 5 K grid at the
three supplies is read at its own codes and at slope code 8. The results
are listed in the following table (model bench, the clean-clone CI run of
commit 52cc603).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Samples within 0.5% after both insertions (%)
     - 100
     - 100
     - 100
   * - Worst sample after both insertions (%)
     - 0.398
     - 0.351
     - 0.455
   * - Samples within 0.5% after the 25 C insertion alone (%)
     - 99
     - 100
     - 98
   * - Worst sample after the 25 C insertion alone (%)
     - 0.546
     - 0.466
     - 0.587
   * - Slope codes found
     - 3 to 11
     - 0 to 10
     - 4 to 10

On the transistors, ``make slope-drift`` ran both insertions on ten seeded
samples at ss_cold and at ff_hot, each with its own slope search (the
search carried out in the deck's control script with short records, the
drift bench's points at the codes found; commit 689163d). The ss_cold
samples drifted by 0.15% to 0.32% and the ff_hot samples by 0.19% to
0.37%, with slope codes 0 to 7 and 5 to 8, every sample within 0.5%. On
the first slope units, stacks of four devices, the same target gave 0.13%
to 0.50% at ss_cold, one sample at 0.501%, and 0.16% to 0.43% at ff_hot;
the seeded samples of the two circuits are not the same parts, so the
worst of ten moves between them. Without the slope insertion, at slope
code 8, the same kind of samples drifted by 0.14% to 0.48% at ss_cold and
0.10% to 0.37% at ff_hot (``make drift-mismatch`` on commit 67198eb). ``make
slope-search`` ran both searches of denro_trim in d_cosim around the whole
circuit at tt, given in the README.

10. Open items
==============

The items that are not met are listed in signoff/pending and printed by
every CI run. They are the supply spread at ss_cold (0.24% against
an aim of 0.2%), the comparator-and-latch delay of the drawn core (5.4 to
7.6 ns against about 3 ns in the drift budget), the trim bench's internal
128 MHz reference, the bandgap's settling after a supply ramp at ss_cold
(13.96 us against an aim of 12 us, with three recorded attempts), the
whole-circuit run of both searches, which is a recorded make target and not
part of CI because of its CPU time, the CPU time of CI, the spread of the
drawn leaves' own rows under mismatch, which judge each leaf without it,
and the drawing of current_summer and the top cell, whose VDDA straps and
wire loads are still estimates.
