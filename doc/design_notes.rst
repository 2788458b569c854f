=====================
DENRO design notes
=====================

1. Failures met while building
==============================

Each entry gives what failed, its cause and its fix. All runs are schematic
runs through ``signoff sim`` unless an entry says otherwise.

1.1 Bias blocks
---------------

**Mirror mismatch read six times too high.** A kit device with ``m=N`` alone
draws its mismatch once at the spread of a single unit, because the kit's
mismatch expression divides by ``sqrt(mult)`` and ``m`` does not set
``mult``. I_PTAT read 6.3% (1 sigma) before the fix. Every ``m=N`` on a kit
device now carries ``mult=N`` beside it (bandgap, ctat_bias, current_summer
and comparator).

**Bandgap amplifier with 5.5 degrees of margin.** The amplifier's bias was
first taken from VBP, its own output, so the output-stage sink tracked VBP
and added a conductance near minus gm2 that undid the pole splitting. The
bias now comes from a 2.2 MOhm res_high_po reference, which gives about
60 degrees.

**Input pair enlarged for offset cost 13 degrees.** The larger pair added
capacitance at the first-stage output. A 41 kOhm nulling resistor in series
with the Miller capacitor now places the zero near the output pole.

**CTAT OTA offset of 10 mV.** Resistor degeneration between two tails
multiplies the load's mismatch by about six. The load and tail devices were
enlarged, which lowered the mirror pole, so 9 pF of MIM now goes from VBPC to
VDDA. The offset is still 2 to 3.5 mV (1 sigma), which moves the drift by
about 0.05%.

**CTAT loop slewed for 16 us after the supply ramp at ss_cold.** The OTA alone
pulls the several pF on VBPC down too slowly. A slew-boost device pulls VBPC
down while node X is low and turns off once X passes about 0.35 V.

**Leakage held VA near 0.6 V at -40 C with EN low.** This delayed the start-up
at the next enable. VA is now grounded while EN is low.

**Comparison written as ``>`` in ngspice.** In a ``let`` it is output
redirection, so a settling time was silently wrong. The benches use ``gt``.

1.2 Summer
----------

**Cascode bias kicked by every phase change.** Each time a cascode gate
switches from VDDA to VCAS its charge lands on VCAS, which was held only by a
1 uA diode. VCAS rose from 0.38 V to 0.95 V, the next cascode turned on over
more than 10 ns, and the half period grew by 3% in a way that moves with
temperature. VCAS now has 2 pF of MIM to VDDA and a 2 uA diode.

**Whole circuit at 6.7 CPU seconds per simulated microsecond.** The 126
separate DAC unit devices cost about 40% of the transient time. Each binary
segment is now one kit device with ``m`` and ``mult`` equal to its unit count.
The kit scales the mismatch draw by ``1/sqrt(mult)``, so each segment spreads
as its units summed, and the rate fell to about 4 seconds per microsecond.

**Frequency drift of +1.9% and -3.0% at tt.** The first weights put 57% of the
current in the PTAT part, so I_SUM/VTH rose with temperature by about
300 ppm/K. The CTAT pass device went from 77 to 66 units and the bandgap
mirrors from 37 to 39 units, which moves the PTAT share to 52% and the
mid-code frequency up by about 4%. The drift at tt fell to 1.1%, where the
curvature of VEB and of res_high_po now leaves both ends about 1% low.

1.3 Relaxation core
-------------------

**First comparator stage too slow.** A single-ended first stage with a mirror
load took 7.3 ns, because its output had to slew 0.6 V with 4 uA into
35 fF. Diode loads on both sides and a two-times mirror output stage leave
only one node to slew, and the delay is 3.45 ns.

**Comparator output pulse too short to measure.** The pulse ends as soon as
the sequence resets the capacitor, so it never reaches a full swing. The
delay is measured at the inverted comparator output or at the latch.

**Bench bias left on at EN low.** A bench VBP diode whose sink stays on keeps
the comparator bias running at EN low (1.8 uA). A bench that stands in for
the bandgap must pull VBP to VDDA with EN low, as the bandgap does.

1.4 Simulation
--------------

**Time step and tolerance set the frequency.** With the default reltol of
1e-3 the frequency at tt read 0.15% to 0.7% high against reltol 1e-4, and with
a 2 ns step limit it read 1.8% high against 0.5 ns. The configuration sets
reltol to 1e-4 for every run, and the frequency benches limit the step to
1 ns, which agrees with 0.5 ns within 0.03%.

**DC sweeps of the bias blocks fail Newton at every point.** With bandgap and
ctat_bias in one circuit each DC point needs gmin stepping, although each
block alone converges directly. Skipping gmin stepping (``gminsteps=0``) made
source stepping land on a wrong solution at one code (a step of -2765%), so
the default is kept. The 64-code sweep of the ``dac`` bench first took 75 s,
because relax_core, hung on VBP as a load, also had its ramps on the held
summer outputs. Its latch has no resolved DC state there, and at ff_hot its
reset switch sank 354 uA from the held node, so the sweep read nonsense. The
core's ramps are now held at 0 V apart from the summer outputs, and the sweep
takes about 3 s.

**A 128 MHz pulse source made the trim run several times slower.** Its edges put
four breakpoints into every 7.8 ns of the whole-circuit transient, and the
run took 24 CPU minutes at tt and once hit the sign-off tool's 30-minute
limit. The ``trim`` bench now uses a wrapper whose 128 MHz reference is
generated in Verilog time inside the logic model, and took 238 CPU seconds at
tt (``signoff sim signoff/denro.toml trim --corner tt``, 2026-12-24). The
reference reaches only the logic. The pin-fed wrapper is still built; in one
earlier run at tt, not repeated since, it gave the same code and a frequency
0.005% apart.

**Unnamed d_cosim library.** ngspice's vlnggen names its library after a
``.v`` source and leaves a bare ``.so`` for SystemVerilog sources. Each
library is built in a folder of its own and renamed.

**Library path lowered.** ngspice lowers the case of an unquoted
``simulation=`` path and then fails to load it, so the path is quoted. Loading
was tried from a copy of the project under a path with capitals.

**A missing d_cosim library runs on.** ngspice prints only that the library
failed to load and continues with the logic outputs at 0. The ``trim`` bench
measures the time of ``done``, which then fails and voids the run.

1.5 Corners, crossings and the drawn core
-----------------------------------------

**The CTAT slew boost oscillated at ss and 125 C.** Node X settles at 0.49 V
there, at the threshold of the pull-down XS2, which could not hold SU against
its pull-up at 1.98 V. XS3 then pulled VBPC down, the OTA pulled it back, and
the pair ran as a relaxation oscillator near 600 ns, which scattered the
periods by 0.57% (2.3% in some mismatch samples) and raised I_CTAT by 2%.
XS2 is now four times wider and holds SU under 20 mV.

**The summer's units left saturation at ss, -40 C and 1.62 V.** Their drain
headroom is the VSG of the diode XBD less that of the output cascode, and the
cascode's body on VDDA raised its threshold, which left 0.16 V. The units then
followed the supply. A first fix used low-threshold PMOS for the diode and
the cascodes, which the specification's device list does not include. The
cascodes now sit in wells of their own, tied to their sources, and the units
keep 0.23 V.

**Met4 over the MIM units counted as ramp wiring.** Magic extracts met4 over
the bottom plate as wiring on top of the MIM device, and a full met4 plate on
each unit added 85 fF to each ramp. The top plate is now reached by a 3 um
centre strap, and the ramps carry about 52 fF of wiring each.

**The extracted comparator's delay scattered with the time step.** With
ngspice's default truncation tolerance (trtol=7) the drawn core's delay jumped
by 1.5 ns from cycle to cycle and read 0.7 ns short, which the schematic never
showed. Every configuration sets trtol=2, which costs about 20% more time
points and gives the same frequency as trtol=1 within 0.01%.

**The drawn core is slower than its schematic.** The comparator-and-latch
delay is 5.6 to 9.7 ns on the extracted core against 3.6 to 5.2 ns on the
schematic, mostly from wiring on the comparators' inner nodes, and it grows
at 1.62 V. This leaves 0.68% of supply spread at ss_cold and is listed as an
open item.

**Sample runs fill the machine.** ``signoff sim --samples N`` runs the samples
in parallel on every core unless ``-j`` is given, so the recorded mismatch
targets pass ``-j 4``.

1.6 Open points
---------------

**VBG is 0.99 V, not 1.2 V.** The VTH divider draws its current from the
output branch, and it is kept at 1.2 MOhm so that VTH settles with a time
constant under 1 us. VTH is 0.804 V at 25 C and moves by 0.42% from -40 C
to 125 C at tt (``make sweep-isum``, schematic, 2026-12-24).

**Start-up after a supply ramp takes 10.7 to 12.6 us** against an aim of
10 us (limit 15 us), on the schematic in the ``signoff run`` of .ci/run of
2026-12-24. At ss_cold the bandgap amplifier has no headroom until
VDDA passes about 1.6 V, near the end of the ramp.

**Drift is 1.06% to 1.39% with the extracted core** (the ``signoff run`` of
.ci/run on the commit that drew the core, 2026-12-24), inside the 2% limit but
above the 1% stretch goal. Both ends of the temperature range lie about 1% low, which
is the curvature of VEB and of res_high_po left once the slope is nulled.
